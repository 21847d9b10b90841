* core: the part of ulu-fold that is drawn: transconductor, coupling capacitors, switching quad, IF loads.
* Hand-written level above the leaf schematics (xschem/gm.sch, quad.sch, ifload.sch).
* gp, gn are the quad's gate nets, ports so that benches can hold an LO phase (design review DR3);
* vcmfb comes from the cmfb block, igm from trim, iq and il from bias, each as a current into a diode here.
.subckt core rfp rfn lop lon ifp ifn gp gn vcmfb igm iq il vdd vss
xgm   rfp rfn dp dn igm vdd vss gm
xquad dp dn lop lon gp gn ifp ifn iq vdd vss quad
xifl  ifp ifn vcmfb il vdd ifload
.ends core
