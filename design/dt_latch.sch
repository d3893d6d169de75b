v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dt_latch.sch    level-sensitive latch, open while g is high
------------------------------------------------------------} -40 -420 0 0 0.4 0.4 {}
T {gate inverter} -40 -290 0 0 0.3 0.3 {}
T {input stage, on while g high} 260 -330 0 0 0.3 0.3 {}
T {output inverter} 560 -290 0 0 0.3 0.3 {}
T {hold stage, on while g low} 860 -330 0 0 0.3 0.3 {}
T {decision and q flip-flops share this cell,
so setup and q delay track (0.20 ns budget)} 260 300 0 0 0.3 0.3 {}
T {x drives the output inverter alone,
q carries the next stage} 560 180 0 0 0.25 0.25 {}
T {hold stage clocked, not ratioed,
so it is minimum size} 860 260 0 0 0.25 0.25 {}
T {estimated wire load} 1120 -160 0 0 0.25 0.25 {}
T {minimum L for speed, PMOS twice NMOS
width for balanced edges} -40 180 0 0 0.25 0.25 {}

C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=d}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=g}
C {opin.sym} -160 -40 0 0 {name=p5 lab=q}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 -130 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l4 sig_type=std_logic lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 70 0 1 {name=l6 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l9 sig_type=std_logic lab=d}
C {lab_pin.sym} 320 -230 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l12 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l13 sig_type=std_logic lab=gb}
C {lab_pin.sym} 320 -130 0 1 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 -100 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -70 0 1 {name=l16 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l17 sig_type=std_logic lab=g}
C {lab_pin.sym} 320 70 0 1 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 130 0 1 {name=l20 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l21 sig_type=std_logic lab=d}
C {lab_pin.sym} 320 170 0 1 {name=l22 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 200 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 230 0 1 {name=l24 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M7 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 -130 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l28 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 70 0 1 {name=l30 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 100 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l32 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l33 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 -230 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l36 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l37 sig_type=std_logic lab=g}
C {lab_pin.sym} 920 -130 0 1 {name=l38 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 -100 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -70 0 1 {name=l40 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l41 sig_type=std_logic lab=gb}
C {lab_pin.sym} 920 70 0 1 {name=l42 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 100 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 130 0 1 {name=l44 sig_type=std_logic lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 170 0 1 {name=l46 sig_type=std_logic lab=n4}
C {lab_pin.sym} 920 200 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 230 0 1 {name=l48 sig_type=std_logic lab=vss}

C {capa.sym} 1100 -100 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -130 0 1 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 1100 -70 0 1 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 1200 -100 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -130 0 1 {name=l51 sig_type=std_logic lab=q}
C {lab_pin.sym} 1200 -70 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 1300 -100 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -130 0 1 {name=l53 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1300 -70 0 1 {name=l54 sig_type=std_logic lab=vss}
