v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dt_dac.sch    5-bit steered current DAC, 16 base units
------------------------------------------------------------} -320 -420 0 0 0.4 0.4 {}
T {bit switches, one set per code bit} -40 -40 0 0 0.3 0.3 {}
T {code inverter} -40 0 0 0 0.25 0.25 {}
T {out cascode gate} 160 0 0 0 0.25 0.25 {}
T {dump cascode gate} 360 0 0 0 0.25 0.25 {}
T {Each gate driver is an inverter between vdd and vbc. The pull-down
to vbc is stronger than the pull-up, so a unit turns on before its
other cascode turns off and the source never leaves saturation.} -40 270 0 0 0.25 0.25 {}
T {unit array, every unit its own instance} 700 -340 0 0 0.3 0.3 {}
T {base, always on} 920 -230 0 0 0.25 0.25 {}
T {code[4], 16 units} 920 -30 0 0 0.25 0.25 {}
T {code[3], 8 units} 920 170 0 0 0.25 0.25 {}
T {code[2], 4 units} 920 370 0 0 0.25 0.25 {}
T {code[1], 2 units} 920 570 0 0 0.25 0.25 {}
T {code[0], 1 unit} 920 770 0 0 0.25 0.25 {}
T {dummy units, every terminal on vdd: the ring
around the 9 x 7 array less the mirror units in
its top side, and the 16 unused sites inside it,
a source and two switches each} 920 970 0 0 0.25 0.25 {}

C {iopin.sym} -300 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 -200 0 0 {name=p4 lab=vbc}
C {ipin.sym} -300 -160 0 0 {name=p5 lab=code[4:0]}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=cal}
C {opin.sym} -260 -80 0 0 {name=p6 lab=out}
C {opin.sym} -260 -40 0 0 {name=p7 lab=dump}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP1[4:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=code[4:0]}
C {lab_pin.sym} 20 70 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l4 sig_type=std_logic lab=codeb[4:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1[4:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=code[4:0]}
C {lab_pin.sym} 20 170 0 1 {name=l6 sig_type=std_logic lab=codeb[4:0]}
C {lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l8 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP2[4:0] l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l9 sig_type=std_logic lab=code[4:0]}
C {lab_pin.sym} 220 70 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l12 sig_type=std_logic lab=on[4:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN2[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l13 sig_type=std_logic lab=code[4:0]}
C {lab_pin.sym} 220 170 0 1 {name=l14 sig_type=std_logic lab=on[4:0]}
C {lab_pin.sym} 220 200 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=l16 sig_type=std_logic lab=vbc}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MP3[4:0] l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l17 sig_type=std_logic lab=codeb[4:0]}
C {lab_pin.sym} 420 70 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 130 0 1 {name=l20 sig_type=std_logic lab=onb[4:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN3[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l21 sig_type=std_logic lab=codeb[4:0]}
C {lab_pin.sym} 420 170 0 1 {name=l22 sig_type=std_logic lab=onb[4:0]}
C {lab_pin.sym} 420 200 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l24 sig_type=std_logic lab=vbc}

C {dt_dac_unit.sym} 800 -200 0 0 {name=xbase[15:0]}
C {lab_pin.sym} 720 -240 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -220 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -200 0 0 {name=l32 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 720 -180 0 0 {name=l33 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 720 -160 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -220 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 -180 0 1 {name=l36 sig_type=std_logic lab=dump}

C {dt_dac_unit.sym} 800 0 0 0 {name=xbit4[15:0]}
C {lab_pin.sym} 720 -40 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -20 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 0 0 0 {name=l42 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 720 20 0 0 {name=l43 sig_type=std_logic lab=on[4]}
C {lab_pin.sym} 720 40 0 0 {name=l44 sig_type=std_logic lab=onb[4]}
C {lab_pin.sym} 880 -20 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 20 0 1 {name=l46 sig_type=std_logic lab=dump}

C {dt_dac_unit.sym} 800 200 0 0 {name=xbit3[7:0]}
C {lab_pin.sym} 720 160 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 180 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 200 0 0 {name=l52 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 720 220 0 0 {name=l53 sig_type=std_logic lab=on[3]}
C {lab_pin.sym} 720 240 0 0 {name=l54 sig_type=std_logic lab=onb[3]}
C {lab_pin.sym} 880 180 0 1 {name=l55 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 220 0 1 {name=l56 sig_type=std_logic lab=dump}

C {dt_dac_unit.sym} 800 400 0 0 {name=xbit2[3:0]}
C {lab_pin.sym} 720 360 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 380 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 400 0 0 {name=l62 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 720 420 0 0 {name=l63 sig_type=std_logic lab=on[2]}
C {lab_pin.sym} 720 440 0 0 {name=l64 sig_type=std_logic lab=onb[2]}
C {lab_pin.sym} 880 380 0 1 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 420 0 1 {name=l66 sig_type=std_logic lab=dump}

C {dt_dac_unit.sym} 800 600 0 0 {name=xbit1[1:0]}
C {lab_pin.sym} 720 560 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 580 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 600 0 0 {name=l72 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 720 620 0 0 {name=l73 sig_type=std_logic lab=on[1]}
C {lab_pin.sym} 720 640 0 0 {name=l74 sig_type=std_logic lab=onb[1]}
C {lab_pin.sym} 880 580 0 1 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 620 0 1 {name=l76 sig_type=std_logic lab=dump}

C {dt_dac_unit.sym} 800 800 0 0 {name=xbit0}
C {lab_pin.sym} 720 760 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 780 0 0 {name=l81 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 800 0 0 {name=l82 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 720 820 0 0 {name=l83 sig_type=std_logic lab=on[0]}
C {lab_pin.sym} 720 840 0 0 {name=l84 sig_type=std_logic lab=onb[0]}
C {lab_pin.sym} 880 780 0 1 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 820 0 1 {name=l86 sig_type=std_logic lab=dump}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MDS[42:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 970 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1000 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1030 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MDW[85:0] l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1000 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 970 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1000 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1030 0 1 {name=l97 sig_type=std_logic lab=vdd}

T {half unit, off while cal is high} 1300 -340 0 0 0.3 0.3 {}
T {The search ends with the delay of its code at or above the clock's
high time and that of the next code below it. Half a unit more
current after the search moves the trimmed delay to the middle of
that step. Two unit sources in series carry half a unit. The
switches see cal once, after the search, so they take the full
swing without the vbc drivers of the code bits.} 1300 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -120 0 0 {name=MH1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -120 0 0 {name=l300 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1360 -150 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 -120 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 -90 0 1 {name=l303 sig_type=std_logic lab=half1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 0 0 0 {name=MH2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 0 {name=l304 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1360 -30 0 1 {name=l305 sig_type=std_logic lab=half1}
C {lab_pin.sym} 1360 0 0 1 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 30 0 1 {name=l307 sig_type=std_logic lab=half2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MH3 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -60 0 0 {name=l308 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1520 -90 0 1 {name=l309 sig_type=std_logic lab=half2}
C {lab_pin.sym} 1520 -60 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -30 0 1 {name=l311 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=MH4 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 60 0 0 {name=l312 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1520 30 0 1 {name=l313 sig_type=std_logic lab=half2}
C {lab_pin.sym} 1520 60 0 1 {name=l314 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 90 0 1 {name=l315 sig_type=std_logic lab=dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 200 0 0 {name=MH5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 200 0 0 {name=l316 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1360 170 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 200 0 1 {name=l318 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 230 0 1 {name=l319 sig_type=std_logic lab=calb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MH6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l320 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1520 170 0 1 {name=l321 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1520 200 0 1 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 230 0 1 {name=l323 sig_type=std_logic lab=vss}
