v {xschem version=3.4.7 file_version=1.2}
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
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=d dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=g dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
T {vdd} -55 -36 0 0 0.2 0.2 {}
T {vss} -55 -16 0 0 0.2 0.2 {}
T {d} -55 4 0 0 0.2 0.2 {}
T {g} -55 24 0 0 0.2 0.2 {}
T {q} 45 -6 0 0 0.2 0.2 {}
T {@symname} -30 -70 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
