v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dt_hvlatch.sch    sg13_hv set-reset latch, clear dominant
------------------------------------------------------------} -60 -340 0 0 0.3 0.3 {}
T {set and reset are active low, straight from the dt_shift nodes. q is high while set.
out is the complement of q, low while the channel is on, and clear forces it high.
The shifter node that is not switching stays low until its weak PMOS raises it,
so set and reset are both asserted for 0.6 to 1.5 ns after every input edge.
Set is therefore accepted only while the delayed copy of q is low, and reset only
while it is high. The copy follows the switching shifter node by 1.4 to 4.4 ns
and outlasts the stale low level by at least 0.45 ns at every corner, so the first
falling node decides. An input pulse shorter than that delay is stretched to it.} -60 -280 0 0 0.25 0.25 {}
C {iopin.sym} -260 -120 0 0 {name=p1 lab=vddh}
C {iopin.sym} -260 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -260 -40 0 0 {name=p3 lab=set}
C {ipin.sym} -260 0 0 0 {name=p4 lab=reset}
C {ipin.sym} -260 40 0 0 {name=p5 lab=clear}
C {opin.sym} -180 -40 0 0 {name=p6 lab=out}

C {sg13g2_pr/sg13_hv_pmos.sym} -100 100 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l1 sig_type=std_logic lab=vddh}
C {lab_pin.sym} -80 100 0 1 {name=l2 sig_type=std_logic lab=vddh}
C {lab_pin.sym} -120 100 0 0 {name=l3 sig_type=std_logic lab=reset}
C {lab_pin.sym} -80 130 0 1 {name=l4 sig_type=std_logic lab=reset_high}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 200 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l5 sig_type=std_logic lab=reset_high}
C {lab_pin.sym} -80 200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 200 0 0 {name=l7 sig_type=std_logic lab=reset}
C {lab_pin.sym} -80 230 0 0 {name=l8 sig_type=std_logic lab=vss}
T {reset inverter, strong PMOS for a high
trip point on the falling reset node} -140 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 0 0 1 {name=l10 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 180 0 0 0 {name=l11 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 220 30 0 1 {name=l12 sig_type=std_logic lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 100 0 1 {name=l14 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 180 100 0 0 {name=l15 sig_type=std_logic lab=clear}
C {lab_pin.sym} 220 130 0 1 {name=l16 sig_type=std_logic lab=p2}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 200 0 1 {name=l18 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 180 200 0 0 {name=l19 sig_type=std_logic lab=set}
C {lab_pin.sym} 220 230 0 1 {name=l20 sig_type=std_logic lab=q}
T {set path, the switching device
sits next to q} 140 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M6 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l21 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 300 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l23 sig_type=std_logic lab=reset_high}
C {lab_pin.sym} 220 330 0 1 {name=l24 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=M7 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 400 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l27 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 220 430 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 300 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l31 sig_type=std_logic lab=clear}
C {lab_pin.sym} 420 330 0 0 {name=l32 sig_type=std_logic lab=vss}
T {reset path and clear pull-down} 140 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l33 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 100 0 1 {name=l34 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 580 100 0 0 {name=l35 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 130 0 1 {name=l36 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M9 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l39 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 230 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output inverter} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=M12 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l41 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 100 0 1 {name=l42 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 780 100 0 0 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 130 0 1 {name=l44 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M11 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 230 0 0 {name=l48 sig_type=std_logic lab=vss}
T {weak keeper, overpowered by
both paths and by clear} 760 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=M14 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l49 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 100 0 1 {name=l50 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 980 100 0 0 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 130 0 1 {name=l52 sig_type=std_logic lab=delay1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M13 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l53 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 1020 200 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l55 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 230 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=M16 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l57 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 100 0 1 {name=l58 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1180 100 0 0 {name=l59 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 1220 130 0 1 {name=l60 sig_type=std_logic lab=delay2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M15 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l61 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1220 200 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l63 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 1220 230 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=M18 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l65 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 100 0 1 {name=l66 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1380 100 0 0 {name=l67 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1420 130 0 1 {name=l68 sig_type=std_logic lab=delayed}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=M17 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l69 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 1420 200 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l71 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1420 230 0 0 {name=l72 sig_type=std_logic lab=vss}
T {delay chain, long-L sg13_hv inverters so that the delay
tracks the shifter PMOS over process and temperature} 960 260 0 0 0.2 0.2 {}

C {capa.sym} 600 400 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 600 370 0 0 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 600 430 0 0 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 700 400 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 700 370 0 0 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 430 0 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 800 400 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 800 370 0 0 {name=l77 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 800 430 0 0 {name=l78 sig_type=std_logic lab=vss}
T {estimated wire load} 600 460 0 0 0.2 0.2 {}
