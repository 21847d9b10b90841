ulu-fold iip3 bench: two equal RF tones at 5.80 and 5.82 GHz, -24 dBm each, LO 5.7 GHz at 0 dBm, code 1000
* Tones at -24 dBm so that the two-tone peak stays under the quad's DC (design review DR4). IF tones at 100 and
* 120 MHz, IM3 at 80 and 140 MHz; the post script (trim/measure.tcl iip3) reads iip3.raw over the coherent
* window 15 to 65 ns and prints IIP3 = P + (P_fund - P_IM3)/2 for each side and the worse one.
* Ports as in the mixer bench: 50 ohm differential RF and LO ports, IF 2 kohm differential and 0.5 pF each.
.include $ROOT/spice/core.spice
.include $ROOT/spice/ulu_fold.spice
.param prf_dbm=-24
.param arf={sqrt(8*50*1e-3*10**(prf_dbm/10))/2}
.param alo={sqrt(8*50*1e-3)/2}
.option method=gear reltol=1e-4
xdut rfp rfn lop lon ifp ifn trim3 trim2 trim1 trim0 vdd vss ulu_fold
vsup vdd 0 {vdd}
vgnd vss 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
* each side's EMF is the sum of the two tones
vr1a sr1 sr1b sin(0 {arf} 5.80g)
vr1b sr1b 0 sin(0 {arf} 5.82g)
vr2a sr2 sr2b sin(0 {-arf} 5.80g)
vr2b sr2b 0 sin(0 {-arf} 5.82g)
rr1 sr1 rfp 25
rr2 sr2 rfn 25
vl1 sl1 0 sin(0 {alo} 5.7g)
vl2 sl2 0 sin(0 {-alo} 5.7g)
rl1 sl1 lop 25
rl2 sl2 lon 25
rif ifp ifn 2k
cifp ifp vss 0.5p
cifn ifn vss 0.5p
.save v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) i(vsup)
.control
set num_threads=1
* settle 15 ns, window 15 to 65 ns (whole periods of 20 MHz); largest step 5 ps
tran 2p 65n 0 5p
set filetype=binary
write iip3.raw v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) i(vsup)
.endc
.end
