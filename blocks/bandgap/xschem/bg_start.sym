v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 80 -10 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -10 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
T {VDD} -75 3 0 0 0.15 0.15 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=PG dir=inout}
T {PG} -75 23 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VSS dir=inout}
T {VSS} 75 3 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=Q3 dir=inout}
T {Q3} 75 23 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=TAIL dir=inout}
T {TAIL} 75 43 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=GATE dir=inout}
T {GATE} 75 63 0 1 0.15 0.15 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=COMP dir=inout}
T {COMP} 75 83 0 1 0.15 0.15 {}
T {@name} -80 -30 0 0 0.2 0.2 {}
T {@symname} -80 115 0 0 0.15 0.15 {}
T {startup} -70 90 0 0 0.12 0.12 {}
