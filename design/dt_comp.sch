v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dt_comp.sch    continuous-time comparator, PMOS input pair
------------------------------------------------------------} -320 -420 0 0 0.4 0.4 {}
T {tail, about 24 uA from vbp} -40 -300 0 0 0.3 0.3 {}
T {input pair} 60 -160 0 0 0.3 0.3 {}
T {The pair sits in its own n-well tied to the tail, so it has no body
effect and keeps the tail in saturation with inn at 0.27 V (1.08 V).} 60 -120 0 0 0.25 0.25 {}
T {mirror load} 60 80 0 0 0.3 0.3 {}
T {short and small: the mirror pole and the
capacitance of first set the delay} 60 190 0 0 0.25 0.25 {}
T {gain stage, about 12 uA} 480 -300 0 0 0.3 0.3 {}
T {M1 and M7 are short and narrow. Their drains swing on every
cycle, and a large gate would kick vbp and shift the DAC current.} 480 -400 0 0 0.25 0.25 {}
T {M6 matches M4, so the stage trips near balance} 480 160 0 0 0.25 0.25 {}
T {output inverter} 760 -300 0 0 0.3 0.3 {}
T {layout dummies at both ends of the input pair and of the mirror load} 1000 -300 0 0 0.3 0.3 {}

C {iopin.sym} -300 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -200 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 -160 0 0 {name=p5 lab=vbp}
C {opin.sym} -260 -120 0 0 {name=p6 lab=out}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=M1 l=0.25u w=5.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -240 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -270 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -240 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -210 0 1 {name=l4 sig_type=std_logic lab=tail}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M2 l=0.2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -70 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -40 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -10 0 1 {name=l8 sig_type=std_logic lab=mirror}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -40 0 0 {name=M3 l=0.2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -40 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 260 -70 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 -40 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 -10 0 1 {name=l12 sig_type=std_logic lab=first}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 90 0 1 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 120 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 0 {name=M5 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 260 90 0 1 {name=l18 sig_type=std_logic lab=first}
C {lab_pin.sym} 260 120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 150 0 1 {name=l20 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M7 l=0.25u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 -230 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -200 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -170 0 1 {name=l24 sig_type=std_logic lab=second}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=M6 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 80 0 0 {name=l25 sig_type=std_logic lab=first}
C {lab_pin.sym} 520 50 0 1 {name=l26 sig_type=std_logic lab=second}
C {lab_pin.sym} 520 80 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 110 0 1 {name=l28 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l29 sig_type=std_logic lab=second}
C {lab_pin.sym} 820 -230 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -200 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -170 0 1 {name=l32 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l33 sig_type=std_logic lab=second}
C {lab_pin.sym} 820 -130 0 1 {name=l34 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 -100 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -70 0 1 {name=l36 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=MD1 l=0.2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -200 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 -230 0 1 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 -200 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 -170 0 1 {name=l40 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MD2 l=0.2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 -230 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 -200 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 -170 0 1 {name=l44 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -60 0 0 {name=MD3 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -60 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -90 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -60 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -30 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=MD4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -60 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -90 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -60 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -30 0 1 {name=l52 sig_type=std_logic lab=vss}
