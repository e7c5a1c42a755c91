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
L 4 80 -10 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -10 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=Q3 dir=inout}
T {Q3} -75 3 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VSS dir=inout}
T {VSS} 75 3 0 1 0.15 0.15 {}
T {@name} -80 -30 0 0 0.2 0.2 {}
T {@symname} -80 35 0 0 0.15 0.15 {}
T {Q3} -70 10 0 0 0.12 0.12 {}
