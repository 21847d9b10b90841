* ulu_fold: the whole mixer macro. core + cmfb + bias + trim, hand-written above the leaf schematics.
* Pins as in the architecture: RF and LO AC-coupled inside, IF out with its CM set by the CMFB near 0.62 vdd,
* trim3..trim0 static CMOS (trim3 the MSB, default 1000), one ground.
* Wire loads (cparasitic, the kit's wire-load capacitor) are estimates of the routing between the
* blocks until the macro is drawn: about 0.1 fF/um of Metal2 over the estimated run lengths in brackets.
.subckt ulu_fold rfp rfn lop lon ifp ifn trim3 trim2 trim1 trim0 vdd vss
xcore rfp rfn lop lon ifp ifn gp gn vcmfb igm iq il vdd vss core
xcmfb ifp ifn vcmfb icm vdd vss cmfb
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
* bias and control nets between blocks (100 um each)
xwcm vcmfb vss cparasitic C=10f
xwgm igm vss cparasitic C=10f
xwiq iq vss cparasitic C=10f
xwil il vss cparasitic C=10f
xwic icm vss cparasitic C=10f
xwit itrim vss cparasitic C=10f
.ends ulu_fold
