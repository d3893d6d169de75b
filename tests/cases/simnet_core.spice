* simnet test case: two shorted dummies on the rails, three devices to keep
.subckt core vdd vss out
Xa vdd vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
Xb vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.25u pre_layout=0
Xc tail tail tail tail sg13_lv_pmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=0.2u pre_layout=0
Xd vdd vdd x vdd sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.2u pre_layout=0
Xe out x vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.2u pre_layout=0
X0 vdd vdd vss rppd l=38.6u w=0.5u
C0 vdd vss 1.5f
C1 x vdd 0.2f
.ends core
