v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vdd dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=vddh dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=clear dir=out}
T {vdd} -35 -26 0 0 0.15 0.15 {}
T {vddh} -35 -6 0 0 0.15 0.15 {}
T {vss} -35 14 0 0 0.15 0.15 {}
T {clear} 35 -6 0 1 0.15 0.15 {}
T {@symname} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
