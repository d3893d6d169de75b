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

C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 100 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 100 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 130 0 1 {name=l4 sig_type=std_logic lab=inb}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} -80 200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 200 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 230 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input complement from vdd} -140 260 0 0 0.2 0.2 {}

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
C {lab_pin.sym} 180 100 0 0 {name=l19 sig_type=std_logic lab=in}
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
