v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dt_shift.sch    cross-coupled 1.2 V to 3.3 V level shifter
------------------------------------------------------------} -60 -300 0 0 0.3 0.3 {}
T {set and reset are the two shifter nodes and are both active low.
set falls when in rises and reset falls when in falls, so every output edge
of the channel starts with an NMOS pull-down. The other node rises later
through its PMOS, and dt_hvlatch ignores that stale low level.} -60 -220 0 0 0.25 0.25 {}
C {iopin.sym} -260 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -80 0 0 {name=p2 lab=vddh}
C {iopin.sym} -260 -40 0 0 {name=p3 lab=vss}
C {ipin.sym} -260 0 0 0 {name=p4 lab=in}
C {opin.sym} -180 -40 0 0 {name=p5 lab=set}
C {opin.sym} -180 0 0 0 {name=p6 lab=reset}

T {gate drivers of the pull-downs, three stages to M4 and two to M3,
so turn-on and turn-off keep the one-stage offset that the latch
skew was tuned with} -560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 70 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 100 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 100 0 0 {name=l42 sig_type=std_logic lab=in}
C {lab_pin.sym} -480 130 0 1 {name=l43 sig_type=std_logic lab=inc}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 170 0 1 {name=l44 sig_type=std_logic lab=inc}
C {lab_pin.sym} -480 200 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 200 0 0 {name=l46 sig_type=std_logic lab=in}
C {lab_pin.sym} -480 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 100 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 100 0 0 {name=l52 sig_type=std_logic lab=inc}
C {lab_pin.sym} -280 130 0 1 {name=l53 sig_type=std_logic lab=ind}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l54 sig_type=std_logic lab=ind}
C {lab_pin.sym} -280 200 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 200 0 0 {name=l56 sig_type=std_logic lab=inc}
C {lab_pin.sym} -280 230 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 100 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 100 0 0 {name=l62 sig_type=std_logic lab=ind}
C {lab_pin.sym} -80 130 0 1 {name=l63 sig_type=std_logic lab=inb}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=M1 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l64 sig_type=std_logic lab=inb}
C {lab_pin.sym} -80 200 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 200 0 0 {name=l66 sig_type=std_logic lab=ind}
C {lab_pin.sym} -80 230 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 400 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 400 0 0 {name=l72 sig_type=std_logic lab=in}
C {lab_pin.sym} -280 430 0 1 {name=l73 sig_type=std_logic lab=inx}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 500 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 470 0 1 {name=l74 sig_type=std_logic lab=inx}
C {lab_pin.sym} -280 500 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 500 0 0 {name=l76 sig_type=std_logic lab=in}
C {lab_pin.sym} -280 530 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 400 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 370 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 400 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 400 0 0 {name=l82 sig_type=std_logic lab=inx}
C {lab_pin.sym} -80 430 0 1 {name=l83 sig_type=std_logic lab=ing}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 500 0 0 {name=M9 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 470 0 1 {name=l84 sig_type=std_logic lab=ing}
C {lab_pin.sym} -80 500 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 500 0 0 {name=l86 sig_type=std_logic lab=inx}
C {lab_pin.sym} -80 530 0 0 {name=l87 sig_type=std_logic lab=vss}
T {Weak pull-downs (M1, M9) turn each HV NMOS off over about 0.5 ns.
A hard gate edge coupled through its gate-drain overlap and drove the
shifter node 0.6 to 0.7 V below ground, into the drain junction. The
strong pull-ups keep the turn-on of each NMOS fast.} -560 560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 0 0 1 {name=l10 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 180 0 0 0 {name=l11 sig_type=std_logic lab=reset}
C {lab_pin.sym} 220 30 0 1 {name=l12 sig_type=std_logic lab=set}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l13 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 520 0 0 1 {name=l14 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=set}
C {lab_pin.sym} 520 30 0 1 {name=l16 sig_type=std_logic lab=reset}
T {weak loads, L = 1 um. At ss, -40 C, 1.08 V and 3.6 V
the NMOS carries 2.0 times the PMOS current at mid-rail.
4 sigma of mismatch (15 mV on the NMOS) lowers that to about 1.7.} 140 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M3 l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l17 sig_type=std_logic lab=set}
C {lab_pin.sym} 220 100 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l19 sig_type=std_logic lab=ing}
C {lab_pin.sym} 220 130 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M4 l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l21 sig_type=std_logic lab=reset}
C {lab_pin.sym} 520 100 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l23 sig_type=std_logic lab=inb}
C {lab_pin.sym} 520 130 0 0 {name=l24 sig_type=std_logic lab=vss}
T {pull-downs driven at Vgs = vdd, sized for the 0.6 ns
falling node at ss, 1.08 V. L = 0.6 um because the drain
holds off the whole driver supply.} 140 170 0 0 0.2 0.2 {}

C {capa.sym} 700 100 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 700 70 0 0 {name=l25 sig_type=std_logic lab=set}
C {lab_pin.sym} 700 130 0 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 800 100 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 800 70 0 0 {name=l27 sig_type=std_logic lab=reset}
C {lab_pin.sym} 800 130 0 0 {name=l28 sig_type=std_logic lab=vss}
T {estimated wire load} 700 160 0 0 0.2 0.2 {}
