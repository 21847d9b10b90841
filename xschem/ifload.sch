v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ifload: fixed and steered IF loads} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -360 0 0 {name=p0 lab=ifp}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=ifn}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=vcmfb}
C {iopin.sym} -200 -300 0 0 {name=p3 lab=il}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPL w=12u l=1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=il}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=il}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vdd}
T {MPL: il diode, three 4 um fingers} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=Cbl w=20u l=20u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 640 30 0 1 {name=l105 lab=il}
T {Cbl: 0.6 pF against ripple through Cgd} 700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MF1 w=216u l=1u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l107 lab=il}
C {lab_pin.sym} 1300 30 0 1 {name=l108 lab=ifp}
C {lab_pin.sym} 1300 0 0 1 {name=l109 lab=vdd}
T {MF1: fixed load, 18 x MPL. L=1u for r_o, 54 fingers for a 0.26 V vdsat at ss_hot.} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MF2 w=216u l=1u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l111 lab=il}
C {lab_pin.sym} 20 250 0 1 {name=l112 lab=ifn}
C {lab_pin.sym} 20 220 0 1 {name=l113 lab=vdd}
T {MF2: as MF1} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=MSD w=4u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 620 220 0 0 {name=l115 lab=vcmfb}
C {lab_pin.sym} 660 250 0 1 {name=l116 lab=vcmfb}
C {lab_pin.sym} 660 220 0 1 {name=l117 lab=vdd}
T {MSD: steered-load diode} 700 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 220 0 0 {name=MS1 w=32u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1260 220 0 0 {name=l119 lab=vcmfb}
C {lab_pin.sym} 1300 250 0 1 {name=l120 lab=ifp}
C {lab_pin.sym} 1300 220 0 1 {name=l121 lab=vdd}
T {MS1: steered load, 8 x MSD. 16 fingers keep its vdsat no higher than MF1's.} 1340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MS2 w=32u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l123 lab=vcmfb}
C {lab_pin.sym} 20 470 0 1 {name=l124 lab=ifn}
C {lab_pin.sym} 20 440 0 1 {name=l125 lab=vdd}
T {MS2: as MS1} 60 420 0 0 0.2 0.2 {}
