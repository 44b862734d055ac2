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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 100 0 80 0 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 97.5 -2.5 102.5 2.5 {name=TOP dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VCM dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=TOPS dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {TOP} 75 -6 0 1 0.2 0.2 {}
T {VCM} -75 -26 0 0 0.2 0.2 {}
T {TOPS} -75 14 0 0 0.2 0.2 {}
T {VDD} -12 -56 0 0 0.2 0.2 {}
T {VSS} -12 44 0 0 0.2 0.2 {}
T {@symname} -80 -82 0 0 0.3 0.3 {}
T {@name} -80 64 0 0 0.25 0.25 {}
