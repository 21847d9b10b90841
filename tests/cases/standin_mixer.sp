ulu-fold trim stand-in bench (tests only): the shape of bench/mixer.sp around an ideal mixer
* Contract of bench/mixer.sp: exactly one .param trim_code line and one .param prf_dbm line;
* the RF port is two antiphase 25 ohm sources; the run writes mixer.raw with time, v(rfp),
* v(rfn), v(ifp), v(ifn), v(vdd) and i(vsup).
.include $ROOT/tests/cases/standin_top.spice
.param trim_code=8
.param prf_dbm=-30
* differential EMF peak sqrt(8 x 50 ohm x P), half of it on each side
.param vrf={sqrt(400*pwr(10, prf_dbm/10)*1e-3)/2}
.option method=gear reltol=1e-4
vsup vdd 0 {vdd}
vrp rfpe 0 sin(0 {vrf} 5.8g 0 0 0)
vrn rfne 0 sin(0 {vrf} 5.8g 0 0 180)
rsp rfpe rfp 25
rsn rfne rfn 25
vlp lop 0 sin(0 0.316 5.7g 0 0 0)
vln lon 0 sin(0 0.316 5.7g 0 0 180)
xdut rfp rfn lop lon ifp ifn vdd 0 standin_top code={trim_code}
.control
set num_threads=1
tran 5.7p 25n 0 5.7p
write mixer.raw time v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) i(vsup)
.endc
.end
