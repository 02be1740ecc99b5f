* lv4, extracted by Magic
.subckt lv4 d g s vss
X0 s g d vss sg13_lv_nmos ad=0.2448p pd=2.12u as=0.1368p ps=1.1u w=0.72u l=0.13u pre_layout=0
X1 d g s vss sg13_lv_nmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.1368p pd=1.1u as=0.2448p ps=2.12u w=0.72u l=0.13u pre_layout=0
X3 s g d vss sg13_lv_nmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.13u pre_layout=0
Cw0 d g 4.457e-17
Cw1 d s 1.19574e-15
Cw2 d vss 3.6851e-16
Cw3 g s 4.908e-17
Cw4 g vss 5.382e-16
Cw5 s vss 4.7551e-16
.ends lv4
