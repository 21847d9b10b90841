v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad: switching quad and its bias} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -360 0 0 {name=p0 lab=dp}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=dn}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=lop}
C {iopin.sym} -200 -300 0 0 {name=p3 lab=lon}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=gp}
C {iopin.sym} -200 -260 0 0 {name=p5 lab=gn}
C {iopin.sym} -200 -240 0 0 {name=p6 lab=ifp}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=ifn}
C {iopin.sym} -200 -200 0 0 {name=p8 lab=iq}
C {iopin.sym} -200 -180 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M5 w=40u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l104 lab=ifp}
C {lab_pin.sym} 1260 0 0 0 {name=l105 lab=gp}
C {lab_pin.sym} 1300 30 0 1 {name=l106 lab=csp}
C {lab_pin.sym} 1300 0 0 1 {name=l107 lab=vss}
T {M5: switch, weak to moderate inversion for gm against csp} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M6 w=40u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l108 lab=ifn}
C {lab_pin.sym} -20 220 0 0 {name=l109 lab=gn}
C {lab_pin.sym} 20 250 0 1 {name=l110 lab=csp}
C {lab_pin.sym} 20 220 0 1 {name=l111 lab=vss}
T {M6: as M5} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=M7 w=40u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l112 lab=ifn}
C {lab_pin.sym} 620 220 0 0 {name=l113 lab=gp}
C {lab_pin.sym} 660 250 0 1 {name=l114 lab=csn}
C {lab_pin.sym} 660 220 0 1 {name=l115 lab=vss}
T {M7: as M5} 700 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=M8 w=40u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l116 lab=ifp}
C {lab_pin.sym} 1260 220 0 0 {name=l117 lab=gn}
C {lab_pin.sym} 1300 250 0 1 {name=l118 lab=csn}
C {lab_pin.sym} 1300 220 0 1 {name=l119 lab=vss}
T {M8: as M5} 1340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M9 w=60u l=0.2u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l120 lab=csp}
C {lab_pin.sym} -20 440 0 0 {name=l121 lab=iq}
C {lab_pin.sym} 20 470 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l123 lab=vss}
T {M9: sink, 10 x MQD, short and narrow to keep csp small. Its Vds moves with the LO, and MQCA, MQCB make the diode follow.} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=M10 w=60u l=0.2u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l124 lab=csn}
C {lab_pin.sym} 620 440 0 0 {name=l125 lab=iq}
C {lab_pin.sym} 660 470 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 660 440 0 1 {name=l127 lab=vss}
T {M10: as M9} 700 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=MQD w=6u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l128 lab=dq}
C {lab_pin.sym} 1260 440 0 0 {name=l129 lab=iq}
C {lab_pin.sym} 1300 470 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1300 440 0 1 {name=l131 lab=vss}
T {MQD: sink diode, two 3 um fingers} 1340 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MQCA w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l132 lab=iq}
C {lab_pin.sym} -20 660 0 0 {name=l133 lab=gp}
C {lab_pin.sym} 20 690 0 1 {name=l134 lab=dq}
C {lab_pin.sym} 20 660 0 1 {name=l135 lab=vss}
T {MQCA: switch replica on gp. With MQCB it forms one quad side at 1/20 and holds dq at the source nodes in every LO state.} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 660 0 0 {name=Cbq w=20u l=20u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l136 lab=iq}
C {lab_pin.sym} 640 690 0 1 {name=l137 lab=vss}
T {Cbq: 0.6 pF against the 2 fLO ripple of csp} 700 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=MQ3 w=1u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l138 lab=q3}
C {lab_pin.sym} 1260 660 0 0 {name=l139 lab=iq}
C {lab_pin.sym} 1300 690 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1300 660 0 1 {name=l141 lab=vss}
T {MQ3: replica feed, MQD/6} 1340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MQP3 w=3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l143 lab=q3}
C {lab_pin.sym} 20 910 0 1 {name=l144 lab=q3}
C {lab_pin.sym} 20 880 0 1 {name=l145 lab=vdd}
T {MQP3: replica feed diode} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 880 0 0 {name=MQP4 w=3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 850 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 620 880 0 0 {name=l147 lab=q3}
C {lab_pin.sym} 660 910 0 1 {name=l148 lab=vbl}
C {lab_pin.sym} 660 880 0 1 {name=l149 lab=vdd}
T {MQP4: replica stack source} 700 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 880 0 0 {name=MQR1 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l150 lab=vbl}
C {lab_pin.sym} 1260 880 0 0 {name=l151 lab=vbl}
C {lab_pin.sym} 1300 910 0 1 {name=l152 lab=xq}
C {lab_pin.sym} 1300 880 0 1 {name=l153 lab=vss}
T {MQR1: switch replica at 1/40} 1340 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=Rxq w=0.5u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l154 lab=xq}
C {lab_pin.sym} 0 1130 0 1 {name=l156 lab=vss}
T {Rxq: 27 kohm, sets the source nodes at I_rep Rxq (about 0.3 V)} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1100 0 0 {name=Cbl w=20u l=20u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 1 {name=l158 lab=vbl}
C {lab_pin.sym} 640 1130 0 1 {name=l159 lab=vss}
T {Cbl: 0.6 pF LO bias decoupling} 700 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1100 0 0 {name=CL1 w=21u l=21u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l160 lab=lop}
C {lab_pin.sym} 1280 1130 0 1 {name=l161 lab=gp}
T {CL1: 0.66 pF LO coupling, about 0.4 V peak at the gate} 1340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1320 0 0 {name=CL2 w=21u l=21u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 1 {name=l162 lab=lon}
C {lab_pin.sym} 0 1350 0 1 {name=l163 lab=gn}
T {CL2: as CL1} 60 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1320 0 0 {name=RL1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1290 0 1 {name=l164 lab=gp}
C {lab_pin.sym} 640 1350 0 1 {name=l165 lab=vbl}
T {RL1: 10 kohm LO gate bias} 700 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1320 0 0 {name=RL2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1290 0 1 {name=l166 lab=gn}
C {lab_pin.sym} 1280 1350 0 1 {name=l167 lab=vbl}
T {RL2: as RL1} 1340 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=Cwcp C=62f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l168 lab=csp}
C {lab_pin.sym} 0 1570 0 1 {name=l169 lab=vss}
T {Cwcp: csp load from the extracted core} 60 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1540 0 0 {name=Cwcn C=62f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 640 1510 0 1 {name=l170 lab=csn}
C {lab_pin.sym} 640 1570 0 1 {name=l171 lab=vss}
T {Cwcn: as Cwcp} 700 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1540 0 0 {name=Cwgp C=29f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1280 1510 0 1 {name=l172 lab=gp}
C {lab_pin.sym} 1280 1570 0 1 {name=l173 lab=vss}
T {Cwgp: gp load from the extracted core} 1340 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=Cwgn C=29f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1730 0 1 {name=l174 lab=gn}
C {lab_pin.sym} 0 1790 0 1 {name=l175 lab=vss}
T {Cwgn: as Cwgp} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 660 0 0 {name=MQCB w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l900 lab=iq}
C {lab_pin.sym} 2980 660 0 0 {name=l901 lab=gn}
C {lab_pin.sym} 3020 690 0 1 {name=l902 lab=dq}
C {lab_pin.sym} 3020 660 0 1 {name=l903 lab=vss}
T {MQCB: as MQCA, on gn} 3060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1000 0 0 {name=Cc1a w=24u l=24u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3000 970 0 1 {name=lcc10t lab=dp}
C {lab_pin.sym} 3000 1030 0 1 {name=lcc10b lab=csp}
C {sg13g2_pr/cap_cmim.sym} 3320 1000 0 0 {name=Cc1b w=24u l=24u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3320 970 0 1 {name=lcc11t lab=dp}
C {lab_pin.sym} 3320 1030 0 1 {name=lcc11b lab=csp}
C {sg13g2_pr/cap_cmim.sym} 3640 1000 0 0 {name=Cc1c w=24u l=24u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3640 970 0 1 {name=lcc12t lab=dp}
C {lab_pin.sym} 3640 1030 0 1 {name=lcc12b lab=csp}
C {sg13g2_pr/cap_cmim.sym} 3960 1000 0 0 {name=Cc1d w=24u l=24u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3960 970 0 1 {name=lcc13t lab=dp}
C {lab_pin.sym} 3960 1030 0 1 {name=lcc13b lab=csp}
T {Cc1a..d: 3.4 pF coupling, 8 ohm at 5.8 GHz. The bottom plate is on the low-impedance source node.} 3000 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1200 0 0 {name=Cc2a w=24u l=24u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 1 {name=lcc20t lab=dn}
C {lab_pin.sym} 3000 1230 0 1 {name=lcc20b lab=csn}
C {sg13g2_pr/cap_cmim.sym} 3320 1200 0 0 {name=Cc2b w=24u l=24u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3320 1170 0 1 {name=lcc21t lab=dn}
C {lab_pin.sym} 3320 1230 0 1 {name=lcc21b lab=csn}
C {sg13g2_pr/cap_cmim.sym} 3640 1200 0 0 {name=Cc2c w=24u l=24u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3640 1170 0 1 {name=lcc22t lab=dn}
C {lab_pin.sym} 3640 1230 0 1 {name=lcc22b lab=csn}
C {sg13g2_pr/cap_cmim.sym} 3960 1200 0 0 {name=Cc2d w=24u l=24u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3960 1170 0 1 {name=lcc23t lab=dn}
C {lab_pin.sym} 3960 1230 0 1 {name=lcc23b lab=csn}
T {Cc2a..d: as Cc1a..d} 3000 1260 0 0 0.2 0.2 {}
