v {xschem version=3.4.7 file_version=1.2
* Template drawn by schematics/draw.py. inuvar writes the sizes into a copy of it.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 100 0 80 0 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 -60 -80 -60 {}
L 4 0 -160 0 -140 {}
L 4 0 160 0 140 {}
B 5 97.5 -2.5 102.5 2.5 {name=BP dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VIN dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BOOT dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=BODY dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=D dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=HOLD dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VREF dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {BP} 75 -6 0 1 0.2 0.2 {}
T {VIN} -75 -106 0 0 0.2 0.2 {}
T {BOOT} -75 -26 0 0 0.2 0.2 {}
T {BODY} -75 14 0 0 0.2 0.2 {}
T {D} -75 54 0 0 0.2 0.2 {}
T {HOLD} -75 94 0 0 0.2 0.2 {}
T {VREF} -75 -66 0 0 0.2 0.2 {}
T {VDD} -12 -136 0 0 0.2 0.2 {}
T {VSS} -12 124 0 0 0.2 0.2 {}
T {@symname} -80 -162 0 0 0.3 0.3 {}
T {@name} -80 144 0 0 0.25 0.25 {}
