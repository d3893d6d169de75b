v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dt_driver.sch    tapered sg13_hv gate driver into 5 pF
------------------------------------------------------------} -60 -300 0 0 0.3 0.3 {}
T {Three inverting stages at a taper of about 4. L is 0.5 um (PMOS) and 0.6 um (NMOS)
on every device, because each one holds off the whole driver supply.
in is the latch output, low while the channel is on, so out is high then.} -60 -200 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vddh}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=in}
C {opin.sym} -120 -40 0 0 {name=p4 lab=out}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=vddh}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=0.6u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l8 sig_type=std_logic lab=vss}
T {first stage, 4x the latch output} -40 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M4 l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 320 0 0 1 {name=l10 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 30 0 1 {name=l12 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M3 l=0.6u w=13u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 sig_type=std_logic lab=s2}
C {lab_pin.sym} 320 100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l15 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 130 0 0 {name=l16 sig_type=std_logic lab=vss}
T {second stage, taper 3.8} 260 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M6 l=0.5u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 0 0 1 {name=l18 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 30 0 1 {name=l20 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M5 l=0.6u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 100 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 130 0 0 {name=l24 sig_type=std_logic lab=vss}
T {output stage, 2 ns edge into 5 pF at ss, 3.0 V, 125 C
needs about 6 mA of mean drive} 560 160 0 0 0.2 0.2 {}

C {capa.sym} 160 300 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 160 270 0 0 {name=l25 sig_type=std_logic lab=s1}
C {lab_pin.sym} 160 330 0 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 460 300 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 460 270 0 0 {name=l27 sig_type=std_logic lab=s2}
C {lab_pin.sym} 460 330 0 0 {name=l28 sig_type=std_logic lab=vss}
T {estimated wire load, s2 spans the output stage} 140 360 0 0 0.2 0.2 {}
