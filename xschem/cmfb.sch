v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: IF common-mode feedback. rppd sense, reference 0.62 vdd from an rppd divider, low-gain NMOS-pair amplifier} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -360 0 0 {name=p0 lab=ifp}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=ifn}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=vcmfb}
C {iopin.sym} -200 -300 0 0 {name=p3 lab=icm}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -260 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rs1 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l100 lab=ifp}
C {lab_pin.sym} 0 30 0 1 {name=l101 lab=cm}
T {Rs1: 40 kohm CM sense: 2.5% of the 1 kohm side load} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=Rs2 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l102 lab=ifn}
C {lab_pin.sym} 640 30 0 1 {name=l103 lab=cm}
T {Rs2: as XRs1} 700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=Cs1 w=6u l=6u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l104 lab=ifp}
C {lab_pin.sym} 1280 30 0 1 {name=l105 lab=cm}
T {Cs1: 54 fF across the sense: cm follows at high frequency (no pole from 20 kohm and the gate)} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=Cs2 w=6u l=6u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l106 lab=ifn}
C {lab_pin.sym} 0 250 0 1 {name=l107 lab=cm}
T {Cs2: as XCs1} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 220 0 0 {name=Rr1 w=0.5u l=73u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 190 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 640 250 0 1 {name=l109 lab=ref}
T {Rr1: reference divider top, 38 kohm} 700 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 220 0 0 {name=Rr2 w=0.5u l=119u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 190 0 1 {name=l110 lab=ref}
C {lab_pin.sym} 1280 250 0 1 {name=l111 lab=vss}
T {Rr2: reference divider bottom, 62 kohm: ref = 0.62 vdd, 12 uA at 1.2 V} 1340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MC1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l112 lab=o1}
C {lab_pin.sym} -20 440 0 0 {name=l113 lab=cm}
C {lab_pin.sym} 20 470 0 1 {name=l114 lab=t}
C {lab_pin.sym} 20 440 0 1 {name=l115 lab=vss}
T {MC1: pair, 10 uA each in weak inversion} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=MC2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l116 lab=vcmfb}
C {lab_pin.sym} 620 440 0 0 {name=l117 lab=ref}
C {lab_pin.sym} 660 470 0 1 {name=l118 lab=t}
C {lab_pin.sym} 660 440 0 1 {name=l119 lab=vss}
T {MC2: as XMC1; output side: cm up, vcmfb up, steered loads less current} 700 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=MC5 w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l120 lab=t}
C {lab_pin.sym} 1260 440 0 0 {name=l121 lab=icm}
C {lab_pin.sym} 1300 470 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1300 440 0 1 {name=l123 lab=vss}
T {MC5: tail 20 uA: two fingers of the diode's 2 um} 1340 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MCD w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l124 lab=icm}
C {lab_pin.sym} -20 660 0 0 {name=l125 lab=icm}
C {lab_pin.sym} 20 690 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l127 lab=vss}
T {MCD: icm diode, 10 uA from the bias block} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 660 0 0 {name=MC3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l128 lab=o1}
C {lab_pin.sym} 620 660 0 0 {name=l129 lab=o1}
C {lab_pin.sym} 660 690 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 660 660 0 1 {name=l131 lab=vdd}
T {MC3: diode load: gain gm_n/(2 gm_p) about 1, output pole near 1.5 GHz} 700 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 660 0 0 {name=MC4 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l132 lab=vcmfb}
C {lab_pin.sym} 1260 660 0 0 {name=l133 lab=vcmfb}
C {lab_pin.sym} 1300 690 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1300 660 0 1 {name=l135 lab=vdd}
T {MC4: diode load and the reference of the steered loads (ratio 9)} 1340 640 0 0 0.2 0.2 {}
