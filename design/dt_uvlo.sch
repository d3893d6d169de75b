v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dt_uvlo.sch    core-supply detector in the vddh domain
------------------------------------------------------------} -60 -300 0 0 0.3 0.3 {}
T {An sg13_hv NMOS with its gate at vdd is ratioed against a long PMOS load,
so the trip point tracks the threshold of the shifter NMOS. clear is high
with vdd at 0 and follows vddh during power-up.
On a 2 us ramp clear falls at 0.92 V (tt), 0.99 V (ss, -40 C), 0.97 V (ff, -40 C)
and 0.84 V (ss, 125 C), and rises again at 0.85, 0.91, 0.89 and 0.75 V.
A step from 1.2 V to 0.7 V raises clear within 1 to 6 ns.} -60 -220 0 0 0.25 0.25 {}
C {iopin.sym} -260 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -80 0 0 {name=p2 lab=vddh}
C {iopin.sym} -260 -40 0 0 {name=p3 lab=vss}
C {opin.sym} -180 -40 0 0 {name=p4 lab=clear}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=vddh}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=2u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 130 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M3 l=2u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l5 sig_type=std_logic lab=sense}
C {lab_pin.sym} 220 100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l8 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M8 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l31 sig_type=std_logic lab=good}
C {lab_pin.sym} 220 230 0 0 {name=l32 sig_type=std_logic lab=vss}
T {load of about 6 uA, sets the trip point
with the sense device} -40 -100 0 0 0.2 0.2 {}
T {sense device} -40 160 0 0 0.2 0.2 {}
T {hysteresis, adds half the sense device
once vdd is good, so vdd must fall about
80 mV further before clear returns} 160 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 0 0 1 {name=l14 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=sense}
C {lab_pin.sym} 420 30 0 1 {name=l16 sig_type=std_logic lab=good}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l17 sig_type=std_logic lab=good}
C {lab_pin.sym} 420 100 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l19 sig_type=std_logic lab=sense}
C {lab_pin.sym} 420 130 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 0 0 1 {name=l22 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 580 0 0 0 {name=l23 sig_type=std_logic lab=good}
C {lab_pin.sym} 620 30 0 1 {name=l24 sig_type=std_logic lab=clear}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l25 sig_type=std_logic lab=clear}
C {lab_pin.sym} 620 100 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l27 sig_type=std_logic lab=good}
C {lab_pin.sym} 620 130 0 0 {name=l28 sig_type=std_logic lab=vss}
T {clear drives both latches} 560 160 0 0 0.2 0.2 {}
