v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dt_mirror.sch    PMOS cascode mirror and cascode gate rail
------------------------------------------------------------} -320 -420 0 0 0.4 0.4 {}
T {reference, 36 unit sources} 60 -260 0 0 0.3 0.3 {}
T {same 1u/4u device as the DAC unit,
repeated so that each has its own draw} 60 -220 0 0 0.25 0.25 {}
T {cascode, wide so that it sits in weak inversion} 60 -100 0 0 0.3 0.3 {}
T {64 um lowers its Vsg by about 60 mV at 125 C, which gives
the reference sources their headroom with the short R1} 60 -60 0 0 0.25 0.25 {}
T {R1 leaves the pin at 0.32 V at ss, -40 C, 1.08 V, 12 uA and wcs
resistors, and keeps the reference sources 22 mV into saturation
at ff, 125 C, 1.32 V, 8 uA and bcs resistors.} 60 20 0 0 0.25 0.25 {}
T {R2 keeps the pin off the cascode gate} -200 170 0 0 0.25 0.25 {}
T {cascode gate rail, vdd / 6} 360 -300 0 0 0.3 0.3 {}
T {The DAC switches pull cascode gates down to vbc at every code
change. The rail is kept apart from the bias loop, so that this
charge never reaches vbp. Its level is not critical, because the
cascodes only need to keep the unit sources saturated.} 360 -260 0 0 0.25 0.25 {}
T {six equal 20 kohm segments, 10 uA at 1.2 V} 480 130 0 0 0.25 0.25 {}
T {C1 to vdd and C2 to C7 to vss divide as the resistors do,
5 : 1 with the rail's own load counted, so vbc follows vdd / 6
at every frequency. Each bottom plate is on its supply.} 680 -160 0 0 0.25 0.25 {}

C {iopin.sym} -300 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=rst}
C {opin.sym} -260 -160 0 0 {name=p4 lab=vbp}
C {opin.sym} -260 -120 0 0 {name=p5 lab=vbc}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1[35:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=x}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l5 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 20 -90 0 1 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -60 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=vbpd}

C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R1 w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 1 {name=l9 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 0 90 0 1 {name=l10 sig_type=std_logic lab=cascode}

C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R2 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 1 {name=l11 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 0 190 0 1 {name=l12 sig_type=std_logic lab=iref}

C {sg13g2_pr/rppd.sym} 400 -160 0 0 {name=R3 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -190 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -130 0 1 {name=l14 sig_type=std_logic lab=rail1}
C {sg13g2_pr/rppd.sym} 400 -80 0 0 {name=R4 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -110 0 1 {name=l15 sig_type=std_logic lab=rail1}
C {lab_pin.sym} 400 -50 0 1 {name=l16 sig_type=std_logic lab=rail2}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R5 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l17 sig_type=std_logic lab=rail2}
C {lab_pin.sym} 400 30 0 1 {name=l18 sig_type=std_logic lab=rail3}
C {sg13g2_pr/rppd.sym} 540 -160 0 0 {name=R6 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -190 0 1 {name=l19 sig_type=std_logic lab=rail3}
C {lab_pin.sym} 540 -130 0 1 {name=l20 sig_type=std_logic lab=rail4}
C {sg13g2_pr/rppd.sym} 540 -80 0 0 {name=R7 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -110 0 1 {name=l21 sig_type=std_logic lab=rail4}
C {lab_pin.sym} 540 -50 0 1 {name=l22 sig_type=std_logic lab=vbc}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=R8 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -30 0 1 {name=l23 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 540 30 0 1 {name=l24 sig_type=std_logic lab=vss}

C {sg13g2_pr/cap_cmim.sym} 700 -80 0 0 {name=C1 model=cap_cmim w=32.55e-6 l=32.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -110 0 1 {name=l25 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 700 -50 0 1 {name=l26 sig_type=std_logic lab=vdd}

T {C2 to C7 lie over the DAC array and decouple vbc
against the charge of the switch lines} 820 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 820 -80 0 0 {name=C2 model=cap_cmim w=29e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l100 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 820 -50 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 -80 0 0 {name=C3 model=cap_cmim w=29e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 -110 0 1 {name=l102 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 940 -50 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1060 -80 0 0 {name=C4 model=cap_cmim w=29e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 1 {name=l104 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1060 -50 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 -80 0 0 {name=C5 model=cap_cmim w=29e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 -110 0 1 {name=l106 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1180 -50 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -80 0 0 {name=C6 model=cap_cmim w=29e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -110 0 1 {name=l108 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1300 -50 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1420 -80 0 0 {name=C7 model=cap_cmim w=29e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -110 0 1 {name=l110 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1420 -50 0 1 {name=l111 sig_type=std_logic lab=vss}

T {bias rail filter} 360 200 0 0 0.3 0.3 {}
T {24 units of the divider strip in series, 474 kohm, with the
3.8 pF of C8 give 1.8 us (1.4 us with bcs passives), so a
disturbance of the diode node by the pin capacitance reaches vbp
at least five times smaller. vbp settles to 0.1 % about 15 us
after power-on with wcs passives without the start-up switch.
C9 and the wiring from vbp to vss make the filter a divider
that follows vdd as the diode node does at DC once the supply
share moves Vsg, about 0.96 : 1, so a supply step finds the
trimmed current at once. Keep vbp's wiring to vss near 50 fF.} 360 220 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 360 0 0 {name=RF[23:0] w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 330 0 1 {name=l50 sig_type=std_logic lab=vbpd,filter[22:0]}
C {lab_pin.sym} 400 390 0 1 {name=l51 sig_type=std_logic lab=filter[22:0],vbp}
C {sg13g2_pr/cap_cmim.sym} 560 360 0 0 {name=C8 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 330 0 1 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 560 390 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 680 360 0 0 {name=C9 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 330 0 1 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 390 0 1 {name=l57 sig_type=std_logic lab=vss}

T {supply share} 360 440 0 0 0.3 0.3 {}
T {Five units of the divider strip from the diode node to vss draw
(vdd - Vsg) / 99 kohm through the diode, about 6.6 uA at 1.2 V. This
share of the mirror current follows vdd as vref does, which cancels
the growth of the ramp time with the supply. Four units left the
whole circuit 0.4 ns over-compensated at ss_cold, so the fifth
centres the residual drift over the corners.} 360 470 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RS[4:0] w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l54 sig_type=std_logic lab=vbpd,share[3:0]}
C {lab_pin.sym} 400 630 0 1 {name=l55 sig_type=std_logic lab=share[3:0],vss}

T {layout dummies, every terminal on vdd: the switch pair
of each reference unit, and the units around the reference} -200 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=MD[71:0] l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 300 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 270 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 330 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 460 0 0 {name=MDS[16:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 460 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 430 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 460 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 490 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 460 0 0 {name=MDW[33:0] l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 460 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 430 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 460 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 490 0 1 {name=l41 sig_type=std_logic lab=vdd}

T {start-up switch across the filter} 760 200 0 0 0.3 0.3 {}
T {Closed while rst is high, so that vbp follows the diode node from
power-up and the filter starts settled at reset release. A
transmission gate, because at ss, -40 C and 1.08 V an NMOS alone has
less than its threshold of drive while C8 holds vbp near vdd.
Minimum devices keep the charge that vbp takes at release below
0.4 mV.} 760 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 380 0 0 {name=MT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 380 0 0 {name=l200 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 350 0 1 {name=l201 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 820 380 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 410 0 1 {name=l203 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 380 0 0 {name=MT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 380 0 0 {name=l204 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 980 350 0 1 {name=l205 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 980 380 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 410 0 1 {name=l207 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=MT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 520 0 0 {name=l208 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 490 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 520 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 550 0 1 {name=l211 sig_type=std_logic lab=rstb}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 520 0 0 {name=l212 sig_type=std_logic lab=rst}
C {lab_pin.sym} 980 490 0 1 {name=l213 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 980 520 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 550 0 1 {name=l215 sig_type=std_logic lab=vss}
