v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 80 60 80 {}
L 4 -60 -60 -60 80 {}
L 4 60 -60 60 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vbc dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=code[4:0] dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=cal dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=dump dir=out}
T {vdd} -55 -46 0 0 0.15 0.15 {}
T {vss} -55 -26 0 0 0.15 0.15 {}
T {vbp} -55 -6 0 0 0.15 0.15 {}
T {vbc} -55 14 0 0 0.15 0.15 {}
T {code[4:0]} -55 34 0 0 0.15 0.15 {}
T {cal} -55 54 0 0 0.15 0.15 {}
T {out} 55 -26 0 1 0.15 0.15 {}
T {dump} 55 14 0 1 0.15 0.15 {}
T {@symname} -50 -80 0 0 0.2 0.2 {}
T {@name} -50 85 0 0 0.2 0.2 {}
