* pair, extracted by Magic
.subckt pair d s g vss
X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0
X3 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0
X5 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0
X6 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0
X7 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0
X8 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0
X9 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X10 s vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0
X11 g vss cap_cmim l=10u w=10u
Cw0 d g 1.5e-16
Cw1 s vss 2.25e-15
Rfloat0 net_1_2 0 1e15
.ends pair
