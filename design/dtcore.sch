v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dtcore.sch    dead-time core: mirror, DAC, ramp and comparator
------------------------------------------------------------} -320 -520 0 0 0.4 0.4 {}
T {bias} -60 -380 0 0 0.3 0.3 {}
T {DAC, (16 + code) x 0.5 uA into the ramp, and half a unit more after the search} 220 -400 0 0 0.3 0.3 {}
T {ramp and reference} -60 -80 0 0 0.3 0.3 {}
T {comparator, trip high while ramp > vref} 220 -100 0 0 0.3 0.3 {}
T {The core is drawn, so its wire loads come from the extracted layout.} 560 -400 0 0 0.3 0.3 {}

C {iopin.sym} -300 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 -300 0 0 {name=p8 lab=rst}
C {ipin.sym} -300 -280 0 0 {name=p9 lab=cal}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=start}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=code[4:0]}
C {opin.sym} -260 -160 0 0 {name=p6 lab=ramp}
C {opin.sym} -260 -120 0 0 {name=p7 lab=trip}

C {dt_mirror.sym} 0 -300 0 0 {name=x1}
C {lab_pin.sym} -80 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -280 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 -260 0 0 {name=l24 sig_type=std_logic lab=rst}
C {lab_pin.sym} 80 -320 0 1 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 -300 0 1 {name=l5 sig_type=std_logic lab=vbc}

C {dt_dac.sym} 300 -300 0 0 {name=x2}
C {lab_pin.sym} 220 -340 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -320 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -300 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -280 0 0 {name=l9 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 220 -260 0 0 {name=l10 sig_type=std_logic lab=code[4:0]}
C {lab_pin.sym} 220 -240 0 0 {name=l25 sig_type=std_logic lab=cal}
C {lab_pin.sym} 380 -320 0 1 {name=l11 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 380 -280 0 1 {name=l12 sig_type=std_logic lab=vss}

C {dt_ramp.sym} 0 0 0 0 {name=x3}
C {lab_pin.sym} -80 -20 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 20 0 0 {name=l15 sig_type=std_logic lab=start}
C {lab_pin.sym} 80 -20 0 1 {name=l16 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 80 0 0 1 {name=l17 sig_type=std_logic lab=vref}

C {dt_comp.sym} 300 0 0 0 {name=x4}
C {lab_pin.sym} 220 -40 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -20 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 220 20 0 0 {name=l21 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 40 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 0 0 1 {name=l23 sig_type=std_logic lab=trip}
