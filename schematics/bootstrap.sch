v {xschem version=3.4.7 file_version=1.2
* Template drawn by schematics/draw.py. inuvar writes the sizes into a copy of it.
}
G {}
K {}
V {}
S {}
E {}
T {Bootstrap} -400 -480 0 0 0.6 0.6 {}
N 0 -160 0 -30 {lab=T}
N 0 -160 100 -160 {lab=T}
N 100 -160 220 -160 {lab=T}
N 220 -160 300 -160 {lab=T}
N 300 -160 420 -160 {lab=T}
N 420 -160 500 -160 {lab=T}
N 500 -160 860 -160 {lab=T}
N 860 -160 940 -160 {lab=T}
N 420 -230 420 -160 {lab=T}
N 420 -310 420 -290 {lab=VDD}
N 420 -330 420 -310 {lab=VDD}
N 420 -260 500 -260 {lab=T}
N 500 -260 500 -160 {lab=T}
N 320 -260 380 -260 {lab=BOOT}
N 220 -160 220 -90 {lab=T}
N 220 -60 300 -60 {lab=T}
N 300 -160 300 -60 {lab=T}
N 860 -160 860 -90 {lab=T}
N 860 -60 940 -60 {lab=T}
N 940 -160 940 -60 {lab=T}
N 120 -60 180 -60 {lab=BOOT}
N 220 -30 220 0 {lab=P}
N 220 0 360 0 {lab=P}
N 360 0 580 0 {lab=P}
N 580 0 780 0 {lab=P}
N 780 -60 780 0 {lab=P}
N 780 -60 820 -60 {lab=P}
N 220 0 220 60 {lab=P}
N 580 0 580 60 {lab=P}
N 220 90 300 90 {lab=VSS}
N 120 90 180 90 {lab=SI}
N 480 90 540 90 {lab=BOOT}
N 0 30 0 200 {lab=BODY}
N -220 0 -220 60 {lab=VIN}
N -400 0 -220 0 {lab=VIN}
N -320 90 -260 90 {lab=BOOT}
N -400 200 -220 200 {lab=BODY}
N -220 200 -140 200 {lab=BODY}
N -140 200 0 200 {lab=BODY}
N 0 200 140 200 {lab=BODY}
N 140 200 220 200 {lab=BODY}
N 220 200 420 200 {lab=BODY}
N 420 200 580 200 {lab=BODY}
N 580 200 660 200 {lab=BODY}
N -220 120 -220 200 {lab=BODY}
N 220 120 220 200 {lab=BODY}
N 580 120 580 200 {lab=BODY}
N -220 90 -140 90 {lab=BODY}
N -140 90 -140 200 {lab=BODY}
N 580 90 660 90 {lab=BODY}
N 660 90 660 200 {lab=BODY}
N 140 200 140 260 {lab=BODY}
N 140 320 140 340 {lab=VSS}
N 140 340 140 360 {lab=VSS}
N 140 290 220 290 {lab=VSS}
N 220 290 220 340 {lab=VSS}
N 140 340 220 340 {lab=VSS}
N 40 290 100 290 {lab=SB}
N 420 200 420 260 {lab=BODY}
N 420 320 420 340 {lab=VSS}
N 420 340 420 360 {lab=VSS}
N 420 290 500 290 {lab=VSS}
N 500 290 500 340 {lab=VSS}
N 420 340 500 340 {lab=VSS}
N 320 290 380 290 {lab=BG}
N 860 -30 860 0 {lab=BOOT}
N 860 0 860 60 {lab=BOOT}
N 860 0 1040 0 {lab=BOOT}
N 860 120 860 165 {lab=X}
N 860 165 860 210 {lab=X}
N 860 165 900 165 {lab=X}
N 860 90 940 90 {lab=VSS}
N 760 90 820 90 {lab=VDD}
N 760 240 820 240 {lab=GG}
N 860 270 860 290 {lab=VSS}
N 860 290 860 310 {lab=VSS}
N 860 240 940 240 {lab=VSS}
N 940 240 940 290 {lab=VSS}
N 860 290 940 290 {lab=VSS}
N -40 620 -20 620 {lab=S}
N -40 620 -40 700 {lab=S}
N -40 700 -40 780 {lab=S}
N -40 780 -20 780 {lab=S}
N 20 650 20 700 {lab=SB}
N 20 700 20 750 {lab=SB}
N 20 570 20 590 {lab=VDD}
N 20 550 20 570 {lab=VDD}
N 20 620 100 620 {lab=VDD}
N 100 570 100 620 {lab=VDD}
N 20 570 100 570 {lab=VDD}
N 20 810 20 830 {lab=VSS}
N 20 830 20 850 {lab=VSS}
N 20 780 100 780 {lab=VSS}
N 100 780 100 830 {lab=VSS}
N 20 830 100 830 {lab=VSS}
N -160 700 -40 700 {lab=S}
N 200 620 220 620 {lab=SB}
N 200 620 200 700 {lab=SB}
N 200 700 200 780 {lab=SB}
N 200 780 220 780 {lab=SB}
N 260 650 260 700 {lab=SI}
N 260 700 260 750 {lab=SI}
N 260 570 260 590 {lab=VDD}
N 260 550 260 570 {lab=VDD}
N 260 620 340 620 {lab=VDD}
N 340 570 340 620 {lab=VDD}
N 260 570 340 570 {lab=VDD}
N 260 810 260 830 {lab=VSS}
N 260 830 260 850 {lab=VSS}
N 260 780 340 780 {lab=VSS}
N 340 780 340 830 {lab=VSS}
N 260 830 340 830 {lab=VSS}
N 20 700 120 700 {lab=SB}
N 120 700 200 700 {lab=SB}
N 440 620 460 620 {lab=SI}
N 440 620 440 700 {lab=SI}
N 440 700 440 780 {lab=SI}
N 440 780 460 780 {lab=SI}
N 500 650 500 700 {lab=D1}
N 500 700 500 750 {lab=D1}
N 500 570 500 590 {lab=VDD}
N 500 550 500 570 {lab=VDD}
N 500 620 580 620 {lab=VDD}
N 580 570 580 620 {lab=VDD}
N 500 570 580 570 {lab=VDD}
N 500 810 500 830 {lab=VSS}
N 500 830 500 850 {lab=VSS}
N 500 780 580 780 {lab=VSS}
N 580 780 580 830 {lab=VSS}
N 500 830 580 830 {lab=VSS}
N 260 700 360 700 {lab=SI}
N 360 700 440 700 {lab=SI}
N 680 620 700 620 {lab=D1}
N 680 620 680 700 {lab=D1}
N 680 700 680 780 {lab=D1}
N 680 780 700 780 {lab=D1}
N 740 650 740 700 {lab=SD1}
N 740 700 740 750 {lab=SD1}
N 740 570 740 590 {lab=VDD}
N 740 550 740 570 {lab=VDD}
N 740 620 820 620 {lab=VDD}
N 820 570 820 620 {lab=VDD}
N 740 570 820 570 {lab=VDD}
N 740 810 740 830 {lab=VSS}
N 740 830 740 850 {lab=VSS}
N 740 780 820 780 {lab=VSS}
N 820 780 820 830 {lab=VSS}
N 740 830 820 830 {lab=VSS}
N 500 700 600 700 {lab=D1}
N 600 700 680 700 {lab=D1}
N 920 620 940 620 {lab=SD1}
N 920 620 920 700 {lab=SD1}
N 920 700 920 780 {lab=SD1}
N 920 780 940 780 {lab=SD1}
N 980 650 980 700 {lab=D3}
N 980 700 980 750 {lab=D3}
N 980 570 980 590 {lab=VDD}
N 980 550 980 570 {lab=VDD}
N 980 620 1060 620 {lab=VDD}
N 1060 570 1060 620 {lab=VDD}
N 980 570 1060 570 {lab=VDD}
N 980 810 980 830 {lab=VSS}
N 980 830 980 850 {lab=VSS}
N 980 780 1060 780 {lab=VSS}
N 1060 780 1060 830 {lab=VSS}
N 980 830 1060 830 {lab=VSS}
N 740 700 840 700 {lab=SD1}
N 840 700 920 700 {lab=SD1}
N 1160 620 1180 620 {lab=D3}
N 1160 620 1160 700 {lab=D3}
N 1160 700 1160 780 {lab=D3}
N 1160 780 1180 780 {lab=D3}
N 1220 650 1220 700 {lab=SD2}
N 1220 700 1220 750 {lab=SD2}
N 1220 570 1220 590 {lab=VDD}
N 1220 550 1220 570 {lab=VDD}
N 1220 620 1300 620 {lab=VDD}
N 1300 570 1300 620 {lab=VDD}
N 1220 570 1300 570 {lab=VDD}
N 1220 810 1220 830 {lab=VSS}
N 1220 830 1220 850 {lab=VSS}
N 1220 780 1300 780 {lab=VSS}
N 1300 780 1300 830 {lab=VSS}
N 1220 830 1300 830 {lab=VSS}
N 980 700 1080 700 {lab=D3}
N 1080 700 1160 700 {lab=D3}
N 1220 700 1320 700 {lab=SD2}
N 600 700 600 1020 {lab=D1}
N 600 1020 640 1020 {lab=D1}
N 680 1050 680 1070 {lab=VSS}
N 680 1070 680 1090 {lab=VSS}
N 680 1020 760 1020 {lab=VSS}
N 760 1020 760 1070 {lab=VSS}
N 680 1070 760 1070 {lab=VSS}
N 680 990 720 990 {lab=VSS}
N 840 700 840 1020 {lab=SD1}
N 840 1020 880 1020 {lab=SD1}
N 920 1050 920 1070 {lab=VSS}
N 920 1070 920 1090 {lab=VSS}
N 920 1020 1000 1020 {lab=VSS}
N 1000 1020 1000 1070 {lab=VSS}
N 920 1070 1000 1070 {lab=VSS}
N 920 990 960 990 {lab=VSS}
N 1080 700 1080 1020 {lab=D3}
N 1080 1020 1120 1020 {lab=D3}
N 1160 1050 1160 1070 {lab=VSS}
N 1160 1070 1160 1090 {lab=VSS}
N 1160 1020 1240 1020 {lab=VSS}
N 1240 1020 1240 1070 {lab=VSS}
N 1160 1070 1240 1070 {lab=VSS}
N 1160 990 1200 990 {lab=VSS}
N 1320 700 1320 1020 {lab=SD2}
N 1320 1020 1360 1020 {lab=SD2}
N 1400 1050 1400 1070 {lab=VSS}
N 1400 1070 1400 1090 {lab=VSS}
N 1400 1020 1480 1020 {lab=VSS}
N 1480 1020 1480 1070 {lab=VSS}
N 1400 1070 1480 1070 {lab=VSS}
N 1400 990 1440 990 {lab=VSS}
N 1480 620 1500 620 {lab=SD1}
N 1480 620 1480 700 {lab=SD1}
N 1480 700 1480 780 {lab=SD1}
N 1480 780 1500 780 {lab=SD1}
N 1540 650 1540 700 {lab=BG}
N 1540 700 1540 750 {lab=BG}
N 1540 570 1540 590 {lab=VDD}
N 1540 550 1540 570 {lab=VDD}
N 1540 620 1620 620 {lab=VDD}
N 1620 570 1620 620 {lab=VDD}
N 1540 570 1620 570 {lab=VDD}
N 1540 810 1540 830 {lab=VSS}
N 1540 830 1540 850 {lab=VSS}
N 1540 780 1620 780 {lab=VSS}
N 1620 780 1620 830 {lab=VSS}
N 1540 830 1620 830 {lab=VSS}
N 1420 700 1480 700 {lab=SD1}
N 1540 700 1600 700 {lab=BG}
N 1800 620 1820 620 {lab=SD1}
N 1800 620 1800 700 {lab=SD1}
N 1800 700 1800 780 {lab=SD1}
N 1800 780 1820 780 {lab=SD1}
N 1860 530 1860 560 {lab=MGGX}
N 1860 560 1860 590 {lab=MGGX}
N 1860 560 1900 560 {lab=MGGX}
N 1860 650 1860 700 {lab=GG}
N 1860 700 1860 750 {lab=GG}
N 1860 700 2140 700 {lab=GG}
N 2140 700 2140 750 {lab=GG}
N 1860 450 1860 470 {lab=VDD}
N 1860 430 1860 450 {lab=VDD}
N 1860 500 1940 500 {lab=VDD}
N 1940 450 1940 500 {lab=VDD}
N 1860 450 1940 450 {lab=VDD}
N 1860 810 1860 830 {lab=VSS}
N 1860 830 1860 850 {lab=VSS}
N 1860 780 1940 780 {lab=VSS}
N 1940 780 1940 830 {lab=VSS}
N 1860 830 1940 830 {lab=VSS}
N 2140 810 2140 830 {lab=VSS}
N 2140 830 2140 850 {lab=VSS}
N 2140 780 2220 780 {lab=VSS}
N 2220 780 2220 830 {lab=VSS}
N 2140 830 2220 830 {lab=VSS}
N 1860 620 1940 620 {lab=VDD}
N 1760 500 1820 500 {lab=SI}
N 2040 780 2100 780 {lab=SI}
N 1740 700 1800 700 {lab=SD1}
N 2140 700 2200 700 {lab=GG}
N 2360 620 2380 620 {lab=SD2}
N 2360 620 2360 700 {lab=SD2}
N 2360 700 2360 780 {lab=SD2}
N 2360 780 2380 780 {lab=SD2}
N 2420 530 2420 560 {lab=MHX}
N 2420 560 2420 590 {lab=MHX}
N 2420 560 2460 560 {lab=MHX}
N 2420 650 2420 700 {lab=HOLD}
N 2420 700 2420 750 {lab=HOLD}
N 2420 700 2700 700 {lab=HOLD}
N 2700 700 2700 750 {lab=HOLD}
N 2420 450 2420 470 {lab=VDD}
N 2420 430 2420 450 {lab=VDD}
N 2420 500 2500 500 {lab=VDD}
N 2500 450 2500 500 {lab=VDD}
N 2420 450 2500 450 {lab=VDD}
N 2420 810 2420 830 {lab=VSS}
N 2420 830 2420 850 {lab=VSS}
N 2420 780 2500 780 {lab=VSS}
N 2500 780 2500 830 {lab=VSS}
N 2420 830 2500 830 {lab=VSS}
N 2700 810 2700 830 {lab=VSS}
N 2700 830 2700 850 {lab=VSS}
N 2700 780 2780 780 {lab=VSS}
N 2780 780 2780 830 {lab=VSS}
N 2700 830 2780 830 {lab=VSS}
N 2420 620 2500 620 {lab=VDD}
N 2320 500 2380 500 {lab=SI}
N 2600 780 2660 780 {lab=SI}
N 2300 700 2360 700 {lab=SD2}
N 2700 700 2820 700 {lab=HOLD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_wire.sym} 100 -160 0 0 {name=l1 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=MT L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -260 0 0 {name=l3 sig_type=std_logic lab=BOOT}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPT L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 -60 0 0 {name=MTG L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -60 0 0 {name=l4 sig_type=std_logic lab=BOOT}
C {sky130_fd_pr/nfet_01v8.sym} 200 90 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 90 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 360 0 0 0 {name=l5 sig_type=std_logic lab=P}
C {lab_pin.sym} 300 90 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 90 0 0 {name=l7 sig_type=std_logic lab=SI}
C {lab_pin.sym} 480 90 0 0 {name=l8 sig_type=std_logic lab=BOOT}
C {sky130_fd_pr/nfet_01v8.sym} -240 90 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VIN}
C {lab_pin.sym} -320 90 0 0 {name=l9 sig_type=std_logic lab=BOOT}
C {opin.sym} -400 200 0 1 {name=p3 lab=BODY}
C {sky130_fd_pr/nfet_01v8.sym} 120 290 0 0 {name=MB1W L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 290 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 360 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 290 0 0 {name=l11 sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 360 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 290 0 0 {name=l13 sig_type=std_logic lab=BG}
C {sky130_fd_pr/nfet_01v8.sym} 840 90 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=MG2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {opin.sym} 1040 0 0 0 {name=p2 lab=BOOT}
C {lab_pin.sym} 900 165 0 1 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 940 90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 90 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 240 0 0 {name=l17 sig_type=std_logic lab=GG}
C {lab_pin.sym} 860 310 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {ipin.sym} -160 700 0 0 {name=p4 lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=MSP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 850 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 120 700 0 0 {name=l21 sig_type=std_logic lab=SB}
C {sky130_fd_pr/pfet_01v8.sym} 240 620 0 0 {name=MSIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 780 0 0 {name=MSIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 550 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 850 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 360 700 0 0 {name=l24 sig_type=std_logic lab=SI}
C {sky130_fd_pr/pfet_01v8.sym} 480 620 0 0 {name=MD1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 780 0 0 {name=MD1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 550 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 850 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 600 700 0 0 {name=l27 sig_type=std_logic lab=D1}
C {sky130_fd_pr/pfet_01v8.sym} 720 620 0 0 {name=MD2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=MD2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 550 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 850 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 840 700 0 0 {name=l30 sig_type=std_logic lab=SD1}
C {sky130_fd_pr/pfet_01v8.sym} 960 620 0 0 {name=MD3P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=MD3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 850 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1080 700 0 0 {name=l33 sig_type=std_logic lab=D3}
C {sky130_fd_pr/pfet_01v8.sym} 1200 620 0 0 {name=MD4P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MD4N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 850 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 700 0 1 {name=l36 sig_type=std_logic lab=SD2}
C {sky130_fd_pr/nfet_01v8.sym} 660 1020 0 0 {name=MC1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1090 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 990 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1020 0 0 {name=MC2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1090 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 990 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1020 0 0 {name=MC3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1090 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 990 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1020 0 0 {name=MC4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1090 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 990 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1520 620 0 0 {name=MBGP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 780 0 0 {name=MBGN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 550 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 850 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 700 0 0 {name=l47 sig_type=std_logic lab=SD1}
C {lab_pin.sym} 1600 700 0 1 {name=l48 sig_type=std_logic lab=BG}
C {sky130_fd_pr/pfet_01v8.sym} 1840 500 0 0 {name=MGGP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 620 0 0 {name=MGGP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 780 0 0 {name=MGGN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 780 0 0 {name=MGGN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 560 0 1 {name=l49 sig_type=std_logic lab=MGGX}
C {lab_pin.sym} 1860 430 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 850 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 850 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 620 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 500 0 0 {name=l54 sig_type=std_logic lab=SI}
C {lab_pin.sym} 2040 780 0 0 {name=l55 sig_type=std_logic lab=SI}
C {lab_pin.sym} 1740 700 0 0 {name=l56 sig_type=std_logic lab=SD1}
C {lab_pin.sym} 2200 700 0 1 {name=l57 sig_type=std_logic lab=GG}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=MHP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 620 0 0 {name=MHP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 780 0 0 {name=MHN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 780 0 0 {name=MHN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 560 0 1 {name=l58 sig_type=std_logic lab=MHX}
C {lab_pin.sym} 2420 430 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 850 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 850 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 620 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 500 0 0 {name=l63 sig_type=std_logic lab=SI}
C {lab_pin.sym} 2600 780 0 0 {name=l64 sig_type=std_logic lab=SI}
C {lab_pin.sym} 2300 700 0 0 {name=l65 sig_type=std_logic lab=SD2}
C {opin.sym} 2820 700 0 0 {name=p5 lab=HOLD}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=VSS}
