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
T {with the drawn wiring, the 10 ns code lies at
the log middle of the operating space: 25.9 with
worst passives, 1.32 V and 8 uA, 3.5 with best
passives, 1.08 V and 12 uA, 12.0 at tt} 300 -200 0 0 0.25 0.25 {}
T {reference, vdd / 4} 560 -300 0 0 0.3 0.3 {}
T {dummy strips, two at each end of the strip} 860 -300 0 0 0.3 0.3 {}
T {twelve 20 kohm segments, the unit of the cascode rail,
interleaved with it in one strip for ratio matching,
240 kohm in all for 5 uA at 1.2 V} 600 160 0 0 0.25 0.25 {}
T {filter, C3 to vdd and C2 to vss in the divider's 1 : 3,
so vref follows vdd / 4 at every frequency} 1000 -160 0 0 0.25 0.25 {}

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

C {sg13g2_pr/cap_cmim.sym} 300 -120 0 0 {name=C1 model=cap_cmim w=14.6e-6 l=11.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -150 0 1 {name=l13 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 300 -90 0 1 {name=l14 sig_type=std_logic lab=vss}

C {sg13g2_pr/rppd.sym} 600 -220 0 0 {name=R1 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -250 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -190 0 1 {name=l101 sig_type=std_logic lab=div1}
C {sg13g2_pr/rppd.sym} 600 -140 0 0 {name=R2 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -170 0 1 {name=l102 sig_type=std_logic lab=div1}
C {lab_pin.sym} 600 -110 0 1 {name=l103 sig_type=std_logic lab=div2}
C {sg13g2_pr/rppd.sym} 600 -60 0 0 {name=R3 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -90 0 1 {name=l104 sig_type=std_logic lab=div2}
C {lab_pin.sym} 600 -30 0 1 {name=l105 sig_type=std_logic lab=div3}
C {sg13g2_pr/rppd.sym} 600 20 0 0 {name=R4 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -10 0 1 {name=l106 sig_type=std_logic lab=div3}
C {lab_pin.sym} 600 50 0 1 {name=l107 sig_type=std_logic lab=div4}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R5 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=l108 sig_type=std_logic lab=div4}
C {lab_pin.sym} 600 130 0 1 {name=l109 sig_type=std_logic lab=div5}
C {sg13g2_pr/rppd.sym} 600 180 0 0 {name=R6 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 150 0 1 {name=l110 sig_type=std_logic lab=div5}
C {lab_pin.sym} 600 210 0 1 {name=l111 sig_type=std_logic lab=div6}
C {sg13g2_pr/rppd.sym} 740 -220 0 0 {name=R7 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -250 0 1 {name=l112 sig_type=std_logic lab=div6}
C {lab_pin.sym} 740 -190 0 1 {name=l113 sig_type=std_logic lab=div7}
C {sg13g2_pr/rppd.sym} 740 -140 0 0 {name=R8 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -170 0 1 {name=l114 sig_type=std_logic lab=div7}
C {lab_pin.sym} 740 -110 0 1 {name=l115 sig_type=std_logic lab=div8}
C {sg13g2_pr/rppd.sym} 740 -60 0 0 {name=R9 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -90 0 1 {name=l116 sig_type=std_logic lab=div8}
C {lab_pin.sym} 740 -30 0 1 {name=l117 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} 740 20 0 0 {name=R10 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -10 0 1 {name=l118 sig_type=std_logic lab=vref}
C {lab_pin.sym} 740 50 0 1 {name=l119 sig_type=std_logic lab=div9}
C {sg13g2_pr/rppd.sym} 740 100 0 0 {name=R11 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 70 0 1 {name=l120 sig_type=std_logic lab=div9}
C {lab_pin.sym} 740 130 0 1 {name=l121 sig_type=std_logic lab=div10}
C {sg13g2_pr/rppd.sym} 740 180 0 0 {name=R12 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 150 0 1 {name=l122 sig_type=std_logic lab=div10}
C {lab_pin.sym} 740 210 0 1 {name=l123 sig_type=std_logic lab=vss}

C {sg13g2_pr/rppd.sym} 880 -220 0 0 {name=RD1 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -250 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -190 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 880 -140 0 0 {name=RD2 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -170 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -110 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 880 -60 0 0 {name=RD3 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -90 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -30 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 880 20 0 0 {name=RD4 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -10 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 50 0 1 {name=l137 sig_type=std_logic lab=vss}

C {sg13g2_pr/cap_cmim.sym} 1000 -20 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -50 0 1 {name=l23 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1000 10 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 -20 0 0 {name=C3 model=cap_cmim w=15.5e-6 l=15.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 1 {name=l25 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1120 10 0 1 {name=l26 sig_type=std_logic lab=vdd}
