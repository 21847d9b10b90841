v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ifload: IF loads, each a fixed PMOS from il (about 85%) and a small PMOS steered by vcmfb (about 15%, DR6)} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -360 0 0 {name=p0 lab=ifp}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=ifn}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=vcmfb}
C {iopin.sym} -200 -300 0 0 {name=p3 lab=il}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPL w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=il}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=il}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vdd}
T {MPL: il diode: 30 uA from the temperature-flat branch that also feeds the quad sinks} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=Cbl w=20u l=20u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 640 30 0 1 {name=l105 lab=il}
T {Cbl: 0.6 pF: holds the load gates against IF-node ripple coupled through Cgd} 700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MF1 w=36u l=0.5u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l106 lab=ifp}
C {lab_pin.sym} 1260 0 0 0 {name=l107 lab=il}
C {lab_pin.sym} 1300 30 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l109 lab=vdd}
T {MF1: fixed load, 0.54 mA: 18 fingers of the diode's 2 um; L=0.5u for r_o well above the 1 kohm external load} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MF2 w=36u l=0.5u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l110 lab=ifn}
C {lab_pin.sym} -20 220 0 0 {name=l111 lab=il}
C {lab_pin.sym} 20 250 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l113 lab=vdd}
T {MF2: as XMF1} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=MS1 w=9u l=0.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l114 lab=ifp}
C {lab_pin.sym} 620 220 0 0 {name=l115 lab=vcmfb}
C {lab_pin.sym} 660 250 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 660 220 0 1 {name=l117 lab=vdd}
T {MS1: steered load, 90 uA nominal: 9 fingers of the CMFB amplifier's 1 um diode; small, so the CM crossover stays near 130 MHz x A} 700 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 220 0 0 {name=MS2 w=9u l=0.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l118 lab=ifn}
C {lab_pin.sym} 1260 220 0 0 {name=l119 lab=vcmfb}
C {lab_pin.sym} 1300 250 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1300 220 0 1 {name=l121 lab=vdd}
T {MS2: as XMS1} 1340 200 0 0 0.2 0.2 {}
