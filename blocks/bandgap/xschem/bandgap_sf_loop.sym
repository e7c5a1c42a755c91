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
L 4 80 -10 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -10 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
T {VDD} -75 3 0 0 0.15 0.15 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
T {VSS} -75 23 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VREF dir=inout}
T {VREF} 75 3 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=DRIVE dir=inout}
T {DRIVE} 75 23 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=GATE dir=inout}
T {GATE} 75 43 0 1 0.15 0.15 {}
T {@name} -80 -30 0 0 0.2 0.2 {}
T {@symname} -80 75 0 0 0.15 0.15 {}
T {bandgap, sf output, loop opened} -70 50 0 0 0.12 0.12 {}
