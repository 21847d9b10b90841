ulu-fold operating point of the core inside the whole macro: currents and margins of every sink, pair device, switch and load
* Design review DR5: prints Vds and Vdsat of each, code 1000, LO pins at zero through 25 ohm (balanced quad).
.include $ROOT/spice/core.spice
.include $ROOT/spice/ulu_fold.spice
.option method=gear reltol=1e-4
xdut rfp rfn lop lon ifp ifn trim3 trim2 trim1 trim0 vdd vss ulu_fold
vsup vdd 0 {vdd}
vgnd vss 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
rr1 rfp 0 25
rr2 rfn 0 25
rl1 lop 0 25
rl2 lon 0 25
rif ifp ifn 2k
cifp ifp vss 0.5p
cifn ifn vss 0.5p
.control
set num_threads=1
op
let isup = -i(vsup)*1000
echo "supply_ma = $&isup"
foreach n ifp ifn xdut.vcmfb xdut.xm.igm xdut.xm.iq xdut.xm.il xdut.xm.icm xdut.xm.itrim xdut.xm.xcore.dp xdut.xm.xcore.xgm.s1 xdut.xm.xcore.xgm.vbg xdut.xm.xcore.xgm.gl xdut.xm.xcore.xquad.csp xdut.xm.xcore.xquad.vbl xdut.xm.xcore.xquad.dq
  let vv = v($n)
  echo "v_$n = $&vv"
end
let id = @n.xdut.xm.xcore.xgm.xm1.nsg13_lv_nmos[ids]*1e6
let vds = @n.xdut.xm.xcore.xgm.xm1.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xm.xcore.xgm.xm1.nsg13_lv_nmos[vdss]
echo "gm.xm1: id_ua $&id vds $&vds vdsat $&vdss"
let id = @n.xdut.xm.xcore.xgm.xm3.nsg13_lv_nmos[ids]*1e6
let vds = @n.xdut.xm.xcore.xgm.xm3.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xm.xcore.xgm.xm3.nsg13_lv_nmos[vdss]
echo "gm.xm3: id_ua $&id vds $&vds vdsat $&vdss"
let id = @n.xdut.xm.xcore.xgm.xmp1.nsg13_lv_pmos[ids]*1e6
let vds = @n.xdut.xm.xcore.xgm.xmp1.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xm.xcore.xgm.xmp1.nsg13_lv_pmos[vdss]
echo "gm.xmp1: id_ua $&id vds $&vds vdsat $&vdss"
let id = @n.xdut.xm.xcore.xquad.xm5.nsg13_lv_nmos[ids]*1e6
let vds = @n.xdut.xm.xcore.xquad.xm5.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xm.xcore.xquad.xm5.nsg13_lv_nmos[vdss]
echo "quad.xm5: id_ua $&id vds $&vds vdsat $&vdss"
let id = @n.xdut.xm.xcore.xquad.xm9.nsg13_lv_nmos[ids]*1e6
let vds = @n.xdut.xm.xcore.xquad.xm9.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xm.xcore.xquad.xm9.nsg13_lv_nmos[vdss]
echo "quad.xm9: id_ua $&id vds $&vds vdsat $&vdss"
let id = @n.xdut.xm.xcore.xquad.xmqd.nsg13_lv_nmos[ids]*1e6
let vds = @n.xdut.xm.xcore.xquad.xmqd.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xm.xcore.xquad.xmqd.nsg13_lv_nmos[vdss]
echo "quad.xmqd: id_ua $&id vds $&vds vdsat $&vdss"
let id = @n.xdut.xm.xcore.xquad.xmqca.nsg13_lv_nmos[ids]*1e6
let vds = @n.xdut.xm.xcore.xquad.xmqca.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xm.xcore.xquad.xmqca.nsg13_lv_nmos[vdss]
echo "quad.xmqca: id_ua $&id vds $&vds vdsat $&vdss"
let id = @n.xdut.xm.xcore.xifl.xmf1.nsg13_lv_pmos[ids]*1e6
let vds = @n.xdut.xm.xcore.xifl.xmf1.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xm.xcore.xifl.xmf1.nsg13_lv_pmos[vdss]
echo "ifl.xmf1: id_ua $&id vds $&vds vdsat $&vdss"
let id = @n.xdut.xm.xcore.xifl.xms1.nsg13_lv_pmos[ids]*1e6
let vds = @n.xdut.xm.xcore.xifl.xms1.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xm.xcore.xifl.xms1.nsg13_lv_pmos[vdss]
echo "ifl.xms1: id_ua $&id vds $&vds vdsat $&vdss"
.endc
.end
