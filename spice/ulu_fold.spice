* ulu_fold: the whole mixer macro. core + cmfb + bias + trim, hand-written above the leaf schematics.
* Pins as in the architecture: RF and LO AC-coupled inside, IF out with its CM set by the CMFB near 0.62 vdd,
* trim3..trim0 static CMOS (trim3 the MSB, default 1000), one ground.
*
* ulu_fold_open is the same macro with two nets brought out for the benches that need them (design
* review DR3): the quad's gates gp, gn (to hold an LO phase) and the CMFB loop cut at the amplifier
* output into vcmfb_amp and vcmfb_load (for the loop-gain probe). ulu_fold joins them again, so every
* bench simulates the one netlist.
*
* Wire loads (cparasitic, the kit's wire-load capacitor) are estimates of the routing between the
* blocks until the macro is drawn: about 0.1 fF/um of Metal2 over the run lengths in brackets.
.subckt ulu_fold_open rfp rfn lop lon ifp ifn gp gn vcmfb_amp vcmfb_load trim3 trim2 trim1 trim0 vdd vss
xcore rfp rfn lop lon ifp ifn gp gn vcmfb_load igm iq il vdd vss core
xcmfb ifp ifn vcmfb_amp icm vdd vss cmfb
xbias itrim iq icm il vdd vss bias
xtrim itrim igm trim3 trim2 trim1 trim0 vdd vss trim
* pins to the core (50 um each)
xwrfp rfp vss cparasitic C=5f
xwrfn rfn vss cparasitic C=5f
xwlop lop vss cparasitic C=5f
xwlon lon vss cparasitic C=5f
* IF: core to pins and to the CMFB sense (150 um each)
xwifp ifp vss cparasitic C=15f
xwifn ifn vss cparasitic C=15f
* bias and control nets between blocks (100 um each; vcmfb split evenly over its two halves)
xwca vcmfb_amp vss cparasitic C=5f
xwcl vcmfb_load vss cparasitic C=5f
xwgm igm vss cparasitic C=10f
xwiq iq vss cparasitic C=10f
xwil il vss cparasitic C=10f
xwic icm vss cparasitic C=10f
xwit itrim vss cparasitic C=10f
.ends ulu_fold_open

.subckt ulu_fold rfp rfn lop lon ifp ifn trim3 trim2 trim1 trim0 vdd vss
xm rfp rfn lop lon ifp ifn gp gn vcmfb vcmfb trim3 trim2 trim1 trim0 vdd vss ulu_fold_open
.ends ulu_fold
