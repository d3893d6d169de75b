v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dt_ramp.sch    ramp capacitor, reset switch and reference divider
------------------------------------------------------------} -320 -420 0 0 0.4 0.4 {}
T {reset, on while start is low} -40 -300 0 0 0.3 0.3 {}
T {The DAC current keeps flowing into the switch during reset.
At 4u the switch holds the ramp within about 6 mV of ground
at 31.5 uA.} -40 100 0 0 0.25 0.25 {}
T {ramp capacitor} 260 -300 0 0 0.3 0.3 {}
T {sets 10 ns at code 16 with the
comparator delay included} 300 -200 0 0 0.25 0.25 {}
T {reference, vdd / 4} 560 -300 0 0 0.3 0.3 {}
T {four equal segments for ratio matching,
200 kohm in all for 6 uA at 1.2 V} 600 160 0 0 0.25 0.25 {}
T {filter, about 37 ns with the divider} 760 -120 0 0 0.25 0.25 {}

C {iopin.sym} -300 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=start}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=ramp}
C {opin.sym} -260 -160 0 0 {name=p5 lab=vref}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=startb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=startb}
C {lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -70 0 1 {name=l8 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 20 0 0 {name=l9 sig_type=std_logic lab=startb}
C {lab_pin.sym} 120 -10 0 1 {name=l10 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 120 20 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 50 0 1 {name=l12 sig_type=std_logic lab=vss}

C {sg13g2_pr/cap_cmim.sym} 300 -120 0 0 {name=C1 model=cap_cmim w=21.1e-6 l=21.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -150 0 1 {name=l13 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 300 -90 0 1 {name=l14 sig_type=std_logic lab=vss}

C {sg13g2_pr/rppd.sym} 600 -220 0 0 {name=R1 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -250 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -190 0 1 {name=l16 sig_type=std_logic lab=div1}
C {sg13g2_pr/rppd.sym} 600 -120 0 0 {name=R2 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -150 0 1 {name=l17 sig_type=std_logic lab=div1}
C {lab_pin.sym} 600 -90 0 1 {name=l18 sig_type=std_logic lab=div2}
C {sg13g2_pr/rppd.sym} 600 -20 0 0 {name=R3 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -50 0 1 {name=l19 sig_type=std_logic lab=div2}
C {lab_pin.sym} 600 10 0 1 {name=l20 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} 600 80 0 0 {name=R4 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 50 0 1 {name=l21 sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 110 0 1 {name=l22 sig_type=std_logic lab=vss}

C {sg13g2_pr/cap_cmim.sym} 760 -20 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -50 0 1 {name=l23 sig_type=std_logic lab=vref}
C {lab_pin.sym} 760 10 0 1 {name=l24 sig_type=std_logic lab=vss}
