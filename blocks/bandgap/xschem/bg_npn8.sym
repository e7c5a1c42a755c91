v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=BC1 dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=E1 dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=BC2 dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=E2 dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {BC1} -55 -37 0 0 0.15 0.15 {}
T {E1} -55 -17 0 0 0.15 0.15 {}
T {BC2} 55 -37 0 1 0.15 0.15 {}
T {E2} 55 -17 0 1 0.15 0.15 {}
T {VSS} -8 35 0 0 0.15 0.15 {}
T {Q1 x8 : Q2 x1} -40 10 0 0 0.15 0.15 {}
T {@name} -60 -65 0 0 0.2 0.2 {}
T {@symname} -60 55 0 0 0.15 0.15 {}
