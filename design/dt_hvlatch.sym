v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 40 0 60 0 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vddh dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=set dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=reset dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=clear dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {vddh} -35 -46 0 0 0.15 0.15 {}
T {vss} -35 -26 0 0 0.15 0.15 {}
T {set} -35 -6 0 0 0.15 0.15 {}
T {reset} -35 14 0 0 0.15 0.15 {}
T {clear} -35 34 0 0 0.15 0.15 {}
T {out} 35 -6 0 1 0.15 0.15 {}
T {@symname} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
