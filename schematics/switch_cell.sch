v {xschem version=3.4.7 file_version=1.2
* Template drawn by schematics/draw.py. inuvar writes the sizes into a copy of it.
}
G {}
K {}
V {}
S {}
E {}
T {Switch cell} -440 -620 0 0 0.6 0.6 {}
N -40 -380 -20 -380 {lab=D}
N -40 -380 -40 -300 {lab=D}
N -40 -300 -40 -220 {lab=D}
N -40 -220 -20 -220 {lab=D}
N -160 -300 -40 -300 {lab=D}
N 20 -350 20 -300 {lab=PA}
N 20 -300 20 -250 {lab=PA}
N 20 -190 20 -160 {lab=PX}
N 20 -160 20 -130 {lab=PX}
N 20 -160 60 -160 {lab=PX}
N 300 -350 300 -300 {lab=PA}
N 20 -430 20 -410 {lab=VDD}
N 20 -450 20 -430 {lab=VDD}
N 20 -380 100 -380 {lab=VDD}
N 100 -430 100 -380 {lab=VDD}
N 20 -430 100 -430 {lab=VDD}
N 300 -430 300 -410 {lab=VDD}
N 300 -450 300 -430 {lab=VDD}
N 300 -380 380 -380 {lab=VDD}
N 380 -430 380 -380 {lab=VDD}
N 300 -430 380 -430 {lab=VDD}
N 20 -70 20 -50 {lab=VSS}
N 20 -50 20 -30 {lab=VSS}
N 20 -100 100 -100 {lab=VSS}
N 100 -100 100 -50 {lab=VSS}
N 20 -50 100 -50 {lab=VSS}
N 20 -220 100 -220 {lab=VSS}
N 200 -380 260 -380 {lab=HOLD}
N -80 -100 -20 -100 {lab=HOLD}
N -320 260 -300 260 {lab=HOLD}
N -320 260 -320 340 {lab=HOLD}
N -320 340 -320 420 {lab=HOLD}
N -320 420 -300 420 {lab=HOLD}
N -260 290 -260 340 {lab=HOLDB}
N -260 340 -260 390 {lab=HOLDB}
N -260 210 -260 230 {lab=VDD}
N -260 190 -260 210 {lab=VDD}
N -260 260 -180 260 {lab=VDD}
N -180 210 -180 260 {lab=VDD}
N -260 210 -180 210 {lab=VDD}
N -260 450 -260 470 {lab=VSS}
N -260 470 -260 490 {lab=VSS}
N -260 420 -180 420 {lab=VSS}
N -180 420 -180 470 {lab=VSS}
N -260 470 -180 470 {lab=VSS}
N -440 340 -320 340 {lab=HOLD}
N -40 260 -20 260 {lab=HOLDB}
N -40 260 -40 340 {lab=HOLDB}
N -40 340 -40 420 {lab=HOLDB}
N -40 420 -20 420 {lab=HOLDB}
N 20 170 20 200 {lab=NX}
N 20 200 20 230 {lab=NX}
N 20 200 60 200 {lab=NX}
N 20 290 20 340 {lab=NA}
N 20 340 20 390 {lab=NA}
N 20 340 300 340 {lab=NA}
N 300 340 300 390 {lab=NA}
N 20 90 20 110 {lab=VDD}
N 20 70 20 90 {lab=VDD}
N 20 140 100 140 {lab=VDD}
N 100 90 100 140 {lab=VDD}
N 20 90 100 90 {lab=VDD}
N 20 450 20 470 {lab=VSS}
N 20 470 20 490 {lab=VSS}
N 20 420 100 420 {lab=VSS}
N 100 420 100 470 {lab=VSS}
N 20 470 100 470 {lab=VSS}
N 300 450 300 470 {lab=VSS}
N 300 470 300 490 {lab=VSS}
N 300 420 380 420 {lab=VSS}
N 380 420 380 470 {lab=VSS}
N 300 470 380 470 {lab=VSS}
N 20 260 100 260 {lab=VDD}
N -80 140 -20 140 {lab=D}
N 200 420 260 420 {lab=D}
N -260 340 -140 340 {lab=HOLDB}
N -140 340 -40 340 {lab=HOLDB}
N 440 -380 460 -380 {lab=PA}
N 440 -380 440 -300 {lab=PA}
N 440 -300 440 -220 {lab=PA}
N 440 -220 460 -220 {lab=PA}
N 500 -350 500 -300 {lab=PB}
N 500 -300 500 -250 {lab=PB}
N 500 -430 500 -410 {lab=VDD}
N 500 -450 500 -430 {lab=VDD}
N 500 -380 580 -380 {lab=VDD}
N 580 -430 580 -380 {lab=VDD}
N 500 -430 580 -430 {lab=VDD}
N 500 -190 500 -170 {lab=VSS}
N 500 -170 500 -150 {lab=VSS}
N 500 -220 580 -220 {lab=VSS}
N 580 -220 580 -170 {lab=VSS}
N 500 -170 580 -170 {lab=VSS}
N 20 -300 300 -300 {lab=PA}
N 300 -300 380 -300 {lab=PA}
N 380 -300 440 -300 {lab=PA}
N 680 -380 700 -380 {lab=PB}
N 680 -380 680 -300 {lab=PB}
N 680 -300 680 -220 {lab=PB}
N 680 -220 700 -220 {lab=PB}
N 740 -350 740 -300 {lab=PG}
N 740 -300 740 -250 {lab=PG}
N 740 -430 740 -410 {lab=VDD}
N 740 -450 740 -430 {lab=VDD}
N 740 -380 820 -380 {lab=VDD}
N 820 -430 820 -380 {lab=VDD}
N 740 -430 820 -430 {lab=VDD}
N 740 -190 740 -170 {lab=VSS}
N 740 -170 740 -150 {lab=VSS}
N 740 -220 820 -220 {lab=VSS}
N 820 -220 820 -170 {lab=VSS}
N 740 -170 820 -170 {lab=VSS}
N 500 -300 620 -300 {lab=PB}
N 620 -300 680 -300 {lab=PB}
N 740 -300 920 -300 {lab=PG}
N 920 -300 1020 -300 {lab=PG}
N 440 260 460 260 {lab=NA}
N 440 260 440 340 {lab=NA}
N 440 340 440 420 {lab=NA}
N 440 420 460 420 {lab=NA}
N 500 290 500 340 {lab=NB}
N 500 340 500 390 {lab=NB}
N 500 210 500 230 {lab=VDD}
N 500 190 500 210 {lab=VDD}
N 500 260 580 260 {lab=VDD}
N 580 210 580 260 {lab=VDD}
N 500 210 580 210 {lab=VDD}
N 500 450 500 470 {lab=VSS}
N 500 470 500 490 {lab=VSS}
N 500 420 580 420 {lab=VSS}
N 580 420 580 470 {lab=VSS}
N 500 470 580 470 {lab=VSS}
N 300 340 380 340 {lab=NA}
N 380 340 440 340 {lab=NA}
N 680 260 700 260 {lab=NB}
N 680 260 680 340 {lab=NB}
N 680 340 680 420 {lab=NB}
N 680 420 700 420 {lab=NB}
N 740 290 740 340 {lab=NG}
N 740 340 740 390 {lab=NG}
N 740 210 740 230 {lab=VDD}
N 740 190 740 210 {lab=VDD}
N 740 260 820 260 {lab=VDD}
N 820 210 820 260 {lab=VDD}
N 740 210 820 210 {lab=VDD}
N 740 450 740 470 {lab=VSS}
N 740 470 740 490 {lab=VSS}
N 740 420 820 420 {lab=VSS}
N 820 420 820 470 {lab=VSS}
N 740 470 820 470 {lab=VSS}
N 500 340 620 340 {lab=NB}
N 620 340 680 340 {lab=NB}
N 740 340 920 340 {lab=NG}
N 920 340 1020 340 {lab=NG}
N 1060 -400 1060 -330 {lab=VREF}
N 1060 -400 1240 -400 {lab=VREF}
N 1060 -300 1140 -300 {lab=VDD}
N 1060 370 1060 390 {lab=VSS}
N 1060 390 1060 410 {lab=VSS}
N 1060 340 1140 340 {lab=VSS}
N 1140 340 1140 390 {lab=VSS}
N 1060 390 1140 390 {lab=VSS}
N 1060 -270 1060 0 {lab=BP}
N 1060 0 1060 310 {lab=BP}
N 1060 0 1320 0 {lab=BP}
N 1320 0 1320 30 {lab=BP}
N 1320 0 1480 0 {lab=BP}
N 1180 60 1280 60 {lab=BOOT}
N 1320 60 1480 60 {lab=BODY}
N 1320 90 1320 160 {lab=VIN}
N 1320 160 1480 160 {lab=VIN}
N 1320 160 1320 270 {lab=VIN}
N 1320 330 1360 330 {lab=BP}
N 1220 300 1280 300 {lab=HOLD}
N 1320 300 1400 300 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MAP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MAN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MAN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -380 0 0 {name=MAP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {ipin.sym} -160 -300 0 0 {name=p5 lab=D}
C {lab_pin.sym} 60 -160 0 1 {name=l1 sig_type=std_logic lab=PX}
C {lab_pin.sym} 20 -450 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -450 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -220 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -380 0 0 {name=l6 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -80 -100 0 0 {name=l7 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} -280 260 0 0 {name=MHP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 420 0 0 {name=MHN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 190 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 490 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {ipin.sym} -440 340 0 0 {name=p6 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MOP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MOP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MON2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 420 0 0 {name=MON1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 200 0 1 {name=l10 sig_type=std_logic lab=NX}
C {lab_pin.sym} 20 70 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 490 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 490 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 260 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 140 0 0 {name=l15 sig_type=std_logic lab=D}
C {lab_pin.sym} 200 420 0 0 {name=l16 sig_type=std_logic lab=D}
C {lab_wire.sym} -140 340 0 0 {name=l17 sig_type=std_logic lab=HOLDB}
C {sky130_fd_pr/pfet_01v8.sym} 480 -380 0 0 {name=MP1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -220 0 0 {name=MP1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -450 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -150 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 380 -300 0 0 {name=l20 sig_type=std_logic lab=PA}
C {sky130_fd_pr/pfet_01v8.sym} 720 -380 0 0 {name=MP2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -220 0 0 {name=MP2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -450 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -150 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 620 -300 0 0 {name=l23 sig_type=std_logic lab=PB}
C {lab_wire.sym} 920 -300 0 0 {name=l24 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 480 260 0 0 {name=MN1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 420 0 0 {name=MN1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 490 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 380 340 0 0 {name=l27 sig_type=std_logic lab=NA}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=MN2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 0 {name=MN2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 490 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 620 340 0 0 {name=l30 sig_type=std_logic lab=NB}
C {lab_wire.sym} 920 340 0 0 {name=l31 sig_type=std_logic lab=NG}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=MREF L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 340 0 0 {name=MGND L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 1240 -400 0 0 {name=p7 lab=VREF}
C {lab_pin.sym} 1140 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 410 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {iopin.sym} 1480 0 0 0 {name=p1 lab=BP}
C {ipin.sym} 1180 60 0 0 {name=p3 lab=BOOT}
C {ipin.sym} 1480 60 0 1 {name=p4 lab=BODY}
C {iopin.sym} 1480 160 0 0 {name=p2 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MINP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 330 0 1 {name=l34 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1220 300 0 0 {name=l35 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1400 300 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {iopin.sym} -440 -560 0 0 {name=p8 lab=VDD}
C {iopin.sym} -440 -520 0 0 {name=p9 lab=VSS}
