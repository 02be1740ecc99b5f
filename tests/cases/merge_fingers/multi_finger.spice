* mixed fingers, in the form of an extracted netlist
.subckt mixed d g s vss
X0 d g s vss sg13_lv_nmos ad=0.2736p pd=2.2u as=0.3816p ps=3.22u w=2.88u l=0.13u ng=4 pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=1.44u l=0.13u ng=2 pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.1368p pd=1.1u as=0.2448p ps=2.12u w=0.72u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.13u rfmode=1 pre_layout=0
X4 d g s vss sg13_hv_nmos ad=1.9p pd=10.76u as=2.85p ps=16.14u w=10u l=0.45u ng=2 pre_layout=0
X5 d g s vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
Cw0 d g 2.2e-17
Cw1 g s 2.5e-17
Cw2 g vss 5.4e-16
.ends mixed
