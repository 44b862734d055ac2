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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 20 -80 20 {}
L 4 100 -40 80 -40 {}
L 4 100 0 80 0 {}
L 4 -100 -20 -80 -20 {}
L 4 100 40 80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VIN dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=BOOT dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=BODY dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=S dir=in}
B 5 97.5 37.5 102.5 42.5 {name=HOLD dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VIN} -75 14 0 0 0.2 0.2 {}
T {BOOT} 75 -46 0 1 0.2 0.2 {}
T {BODY} 75 -6 0 1 0.2 0.2 {}
T {S} -75 -26 0 0 0.2 0.2 {}
T {HOLD} 75 34 0 1 0.2 0.2 {}
T {VDD} -12 -76 0 0 0.2 0.2 {}
T {VSS} -12 64 0 0 0.2 0.2 {}
T {@symname} -80 -102 0 0 0.3 0.3 {}
T {@name} -80 84 0 0 0.25 0.25 {}
