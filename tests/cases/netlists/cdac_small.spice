* two-sided 3-bit array with parasitics, in the form Magic extracts
.subckt cdac TOPP TOPN BP2 BP1 BP0 BPT BN2 BN1 BN0 BNT VSS
X0 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 TOPP BPT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 TOPN BN2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 TOPN BN2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X10 TOPN BN2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X11 TOPN BN2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X12 TOPN BN1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X13 TOPN BN1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X14 TOPN BN0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X15 TOPN BNT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X16 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 TOPP VSS 2.1f
C1 TOPN VSS 2.1f
C2 TOPP BP0 0.05f
C3 BP1 a_10_20# 0.3f
C4 TOPP TOPN 0.01f
.ends
