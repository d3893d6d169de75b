v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dt_dac_unit.sch    0.5 uA cascoded source with steering pair
------------------------------------------------------------} -320 -330 0 0 0.4 0.4 {}
T {source} 40 -170 0 0 0.3 0.3 {}
T {0.5 uA unit, L=4u for matching
(estimated 1.6 % current sigma)} 60 -120 0 0 0.25 0.25 {}
T {steering pair} -60 -70 0 0 0.3 0.3 {}
T {The cascodes are the switches. Each gate sits at vbc (on) or vdd (off),
so the ramp peak alone sets the headroom of the unit.} -220 90 0 0 0.25 0.25 {}
T {small cascodes keep the charge
switched onto vbc low} -60 150 0 0 0.25 0.25 {}
T {vbc crosses the tile to the bit switches} -320 -100 0 0 0.25 0.25 {}

C {iopin.sym} -300 -240 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 -200 0 0 {name=p2 lab=vbp}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=vbc}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=on}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=onb}
C {opin.sym} -260 -40 0 0 {name=p6 lab=out}
C {opin.sym} -260 0 0 0 {name=p7 lab=dump}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l4 sig_type=std_logic lab=x}

C {sg13g2_pr/sg13_lv_pmos.sym} -100 20 0 0 {name=M2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 20 0 0 {name=l5 sig_type=std_logic lab=on}
C {lab_pin.sym} -80 -10 0 1 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} -80 20 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 50 0 1 {name=l8 sig_type=std_logic lab=out}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 20 0 0 {name=M3 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 20 0 0 {name=l9 sig_type=std_logic lab=onb}
C {lab_pin.sym} 120 -10 0 1 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 20 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 50 0 1 {name=l12 sig_type=std_logic lab=dump}
