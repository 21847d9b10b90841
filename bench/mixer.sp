ulu-fold mixer bench: the whole macro converts 5.8 GHz RF at -30 dBm to 100 MHz, LO 5.7 GHz at 0 dBm
* RF and LO each through a 50 ohm differential port (two antiphase 25 ohm sources, no DC); EMF peak of the
* differential source sqrt(8 x 50 ohm x P). IF pins loaded with 2 kohm differential and 0.5 pF each to vss.
* Trim pins driven static from trim_code (default 1000). The trim procedure (trim/trim.tcl) uses this deck as
* its template and replaces the two .param lines below; the post script (trim/measure.tcl mixer) takes gain
* and power from mixer.raw by a DFT over the coherent window 15 to 25 ns.
.include $ROOT/spice/core.spice
.include $ROOT/spice/ulu_fold.spice
.include $ROOT/spice/blocks.spice
.param trim_code=8
.param prf_dbm=-30
.param arf={sqrt(8*50*1e-3*10**(prf_dbm/10))/2}
.param alo={sqrt(8*50*1e-3)/2}
.param b3={floor(trim_code/8)-2*floor(trim_code/16)}
.param b2={floor(trim_code/4)-2*floor(trim_code/8)}
.param b1={floor(trim_code/2)-2*floor(trim_code/4)}
.param b0={trim_code-2*floor(trim_code/2)}
.option method=gear reltol=1e-4
xdut rfp rfn lop lon ifp ifn trim3 trim2 trim1 trim0 vdd vss ulu_fold
vsup vdd 0 {vdd}
vgnd vss 0 0
vt3 trim3 0 {b3*vdd}
vt2 trim2 0 {b2*vdd}
vt1 trim1 0 {b1*vdd}
vt0 trim0 0 {b0*vdd}
vr1 sr1 0 sin(0 {arf} 5.8g)
vr2 sr2 0 sin(0 {-arf} 5.8g)
rr1 sr1 rfp 25
rr2 sr2 rfn 25
vl1 sl1 0 sin(0 {alo} 5.7g)
vl2 sl2 0 sin(0 {-alo} 5.7g)
rl1 sl1 lop 25
rl2 sl2 lon 25
rif ifp ifn 2k
cifp ifp vss 0.5p
cifn ifn vss 0.5p
* pins only: the core may be the flat extracted one, whose inner nets and devices are renamed
.save v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) i(vsup)
.control
set num_threads=1
* settle 15 ns, window 15 to 25 ns; largest step 5 ps, under 1/30 of the RF period
tran 2p 25n 0 5p
set filetype=binary
write mixer.raw v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) i(vsup)
.endc
.end
