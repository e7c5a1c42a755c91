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
L 4 80 -10 80 150 {}
L 4 80 150 -80 150 {}
L 4 -80 150 -80 -10 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
T {VDD} -75 3 0 0 0.15 0.15 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=PG dir=inout}
T {PG} -75 23 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=Q3 dir=inout}
T {Q3} 75 3 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=A dir=inout}
T {A} 75 23 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=VB dir=inout}
T {VB} 75 43 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=E1 dir=inout}
T {E1} 75 63 0 1 0.15 0.15 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=E2 dir=inout}
T {E2} 75 83 0 1 0.15 0.15 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=TAIL dir=inout}
T {TAIL} 75 103 0 1 0.15 0.15 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=NREF dir=inout}
T {NREF} 75 123 0 1 0.15 0.15 {}
T {@name} -80 -30 0 0 0.2 0.2 {}
T {@symname} -80 155 0 0 0.15 0.15 {}
T {pMOS bank} -70 130 0 0 0.12 0.12 {}
