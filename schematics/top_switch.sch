v {xschem version=3.4.7 file_version=1.2
* Template drawn by schematics/draw.py. inuvar writes the sizes into a copy of it.
}
G {}
K {}
V {}
S {}
E {}
T {Top-plate switch} -240 -300 0 0 0.6 0.6 {}
N -240 -20 -100 -20 {lab=TOPS}
N 100 -40 180 -40 {lab=GT}
N 180 -40 300 -40 {lab=GT}
N 100 0 160 0 {lab=BT}
N 100 40 160 40 {lab=HOLDT}
N 0 -140 0 -100 {lab=VDD}
N 0 100 0 140 {lab=VSS}
N 340 -160 340 -70 {lab=TOP}
N 340 -160 480 -160 {lab=TOP}
N 340 -40 420 -40 {lab=BT}
N -160 20 -100 20 {lab=VCM}
N -160 20 -160 200 {lab=VCM}
N -160 200 340 200 {lab=VCM}
N 340 -10 340 200 {lab=VCM}
N -240 200 -160 200 {lab=VCM}
C {bootstrap.sym} 0 0 0 0 {name=XB}
C {sky130_fd_pr/nfet_01v8.sym} 320 -40 0 0 {name=MTOP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {ipin.sym} -240 -20 0 0 {name=p3 lab=TOPS}
C {lab_wire.sym} 180 -40 0 0 {name=l1 sig_type=std_logic lab=GT}
C {lab_pin.sym} 160 0 0 1 {name=l2 sig_type=std_logic lab=BT}
C {lab_pin.sym} 160 40 0 1 {name=l3 sig_type=std_logic lab=HOLDT}
C {lab_pin.sym} 0 -140 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 140 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {iopin.sym} 480 -160 0 0 {name=p1 lab=TOP}
C {lab_pin.sym} 420 -40 0 1 {name=l6 sig_type=std_logic lab=BT}
C {iopin.sym} -240 200 0 1 {name=p2 lab=VCM}
C {iopin.sym} -240 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -240 -200 0 0 {name=p5 lab=VSS}
