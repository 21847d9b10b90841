fingers m ng
* ten 4/0.13 um fingers, one m=10 instance and one ng=10 instance, each at Vgs = Vds = 0.6 V
vd1 d1 0 0.6
vg1 g1 0 0.6 ac 1
X1 d1 g1 0 0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 d1 g1 0 0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 d1 g1 0 0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 d1 g1 0 0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 d1 g1 0 0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X6 d1 g1 0 0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X7 d1 g1 0 0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X8 d1 g1 0 0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X9 d1 g1 0 0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X10 d1 g1 0 0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
vd2 d2 0 0.6
vg2 g2 0 0.6 ac 1
X11 d2 g2 0 0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0 m=10
vd3 d3 0 0.6
vg3 g3 0 0.6 ac 1
X12 d3 g3 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 pre_layout=0
.control
op
let id_fingers = -i(vd1)
let id_m = -i(vd2)
let id_ng = -i(vd3)
ac lin 1 5.8g 5.8g
let cgg_fingers = -imag(i(vg1))/(2*pi*5.8e9)
let cgg_m = -imag(i(vg2))/(2*pi*5.8e9)
let cgg_ng = -imag(i(vg3))/(2*pi*5.8e9)
let a = op1.id_fingers
let b = op1.id_m
let c = op1.id_ng
echo "id_fingers = $&a"
echo "id_m = $&b"
echo "id_ng = $&c"
echo "cgg_fingers = $&cgg_fingers"
echo "cgg_m = $&cgg_m"
echo "cgg_ng = $&cgg_ng"
.endc
.end
