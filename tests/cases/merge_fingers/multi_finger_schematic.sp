* mixed fingers, drawn units
.subckt mixed d g s vss
XM1 d g s vss sg13_lv_nmos w=5.04u l=0.13u ng=7
XM2 d g s vss sg13_lv_nmos w=0.72u l=0.13u
XM3 d g s vss sg13_hv_nmos w=15u l=0.45u ng=3
.ends mixed
