v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=io1 lab=itrim}
C {iopin.sym} -400 -380 0 0 {name=io2 lab=iq}
C {iopin.sym} -400 -360 0 0 {name=io3 lab=icm}
C {iopin.sym} -400 -340 0 0 {name=io4 lab=il}
C {iopin.sym} -400 -320 0 0 {name=io7 lab=pd}
C {iopin.sym} -400 -300 0 0 {name=io5 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=io6 lab=vss}
T {bias: reference currents} -400 -700 0 0 0.3 0.3 {}
T {Beta-multiplier core} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP2 l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=vp}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
T {MP2: core PMOS diode, 8 units of 2.5 uA.
L=4u for matching, W/L 1.25 a unit to
leave the NMOS cascode room at 1.08 V.} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 100 0 0 {name=MP1 l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 100 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 340 130 0 1 {name=l7 lab=vn}
C {lab_pin.sym} 340 100 0 1 {name=l8 lab=vdd}
T {MP1: 1:1 with MP2} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=MN1C l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l9 lab=vn}
C {lab_pin.sym} 620 100 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 660 130 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 660 100 0 1 {name=l12 lab=vss}
T {MN1C: cascode, same density as MN2C
so MN1 and MN2 see like drains} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=MN1 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 70 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 940 100 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 980 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 100 0 1 {name=l16 lab=vss}
T {MN1: core diode, 8 units of 2.5 uA} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MN2C l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=vp}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 20 390 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=vss}
T {MN2C: cascode, holds MN2's drain
against the supply} 40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 360 0 0 {name=MN2 l=4u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 300 360 0 0 {name=l22 lab=vn}
C {lab_pin.sym} 340 390 0 1 {name=l23 lab=ns}
C {lab_pin.sym} 340 360 0 1 {name=l24 lab=vss}
T {MN2: K = 4 to MN1} 360 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 360 0 0 {name=R1 w=1u l=22.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 330 0 1 {name=l25 lab=ns}
C {lab_pin.sym} 640 390 0 1 {name=l26 lab=vss}
T {R1: about 6 kohm for I_REF = 20 uA} 680 400 0 0 0.2 0.2 {}
T {Cascode bias} -40 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPC l=4u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l28 lab=vp}
C {lab_pin.sym} 20 1230 0 1 {name=l29 lab=vcn}
C {lab_pin.sym} 20 1200 0 1 {name=l30 lab=vdd}
T {MPC: half a core unit} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MNCB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l31 lab=vcn}
C {lab_pin.sym} 300 1200 0 0 {name=l32 lab=vcn}
C {lab_pin.sym} 340 1230 0 1 {name=l33 lab=ce}
C {lab_pin.sym} 340 1200 0 1 {name=l34 lab=vss}
T {MNCB: cascode replica at its
current density} 360 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MNE l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l35 lab=ce}
C {lab_pin.sym} 620 1200 0 0 {name=l36 lab=ce}
C {lab_pin.sym} 660 1230 0 1 {name=l37 lab=ce2}
C {lab_pin.sym} 660 1200 0 1 {name=l38 lab=vss}
T {MNE: with RE, holds n2 flat
over temperature} 680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1200 0 0 {name=RE w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1170 0 1 {name=l39 lab=ce2}
C {lab_pin.sym} 960 1230 0 1 {name=l40 lab=re0}
T {RE: about 26 kohm, PTAT drop} 1000 1240 0 0 0.2 0.2 {}
T {Constant-gm output} 1260 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MTR l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l41 lab=ntr}
C {lab_pin.sym} 1280 100 0 0 {name=l42 lab=vn}
C {lab_pin.sym} 1320 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l44 lab=vss}
T {MTR: itrim, half of MN1} 1340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 100 0 0 {name=MTRC l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 70 0 1 {name=l45 lab=itrim}
C {lab_pin.sym} 1600 100 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 1640 130 0 1 {name=l47 lab=ntr}
C {lab_pin.sym} 1640 100 0 1 {name=l48 lab=vss}
T {MTRC: cascode as MN1C} 1660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 100 0 0 {name=MCM l=2u w=12.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1920 100 0 0 {name=l50 lab=vq}
C {lab_pin.sym} 1960 130 0 1 {name=l51 lab=icm}
C {lab_pin.sym} 1960 100 0 1 {name=l52 lab=vdd}
T {MCM: icm = 2.5 I_flat, from the flat branch
so that the CMFB's range tracks the quad sinks} 1980 140 0 0 0.2 0.2 {}
T {Temperature-flat branch} 1260 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MPB l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l54 lab=vp}
C {lab_pin.sym} 1320 830 0 1 {name=l55 lab=y}
C {lab_pin.sym} 1320 800 0 1 {name=l56 lab=vdd}
T {MPB: one core unit, PTAT bias of MA} 1340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 800 0 0 {name=MA l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 770 0 1 {name=l57 lab=y}
C {lab_pin.sym} 1600 800 0 0 {name=l58 lab=x}
C {lab_pin.sym} 1640 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1640 800 0 1 {name=l60 lab=vss}
T {MA: sets x = Vgs(MA), the CTAT
voltage across R2} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1940 800 0 0 {name=RZ w=1u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1940 770 0 1 {name=l61 lab=y}
C {lab_pin.sym} 1940 830 0 1 {name=l62 lab=yz}
T {RZ: about 10.5 kohm, zero near
the crossover} 1980 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2260 800 0 0 {name=CYa w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2260 770 0 1 {name=l63 lab=yz}
C {lab_pin.sym} 2260 830 0 1 {name=l64 lab=vss}
T {CYa..CYd: about 2.4 pF in all, the dominant pole
of the x-y-vq loop, drawn as four 20u units} 2300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2620 800 0 0 {name=CYb w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l349 lab=yz}
C {lab_pin.sym} 2620 830 0 1 {name=l350 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2780 800 0 0 {name=CYc w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2780 770 0 1 {name=l351 lab=yz}
C {lab_pin.sym} 2780 830 0 1 {name=l352 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2940 800 0 0 {name=CYd w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2940 770 0 1 {name=l353 lab=yz}
C {lab_pin.sym} 2940 830 0 1 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1060 0 0 {name=MB l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 1 {name=l65 lab=vq}
C {lab_pin.sym} 1280 1060 0 0 {name=l66 lab=y}
C {lab_pin.sym} 1320 1090 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1320 1060 0 1 {name=l68 lab=vss}
T {MB: I_flat, master for il} 1340 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1060 0 0 {name=MQD l=2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1030 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1600 1060 0 0 {name=l70 lab=vq}
C {lab_pin.sym} 1640 1090 0 1 {name=l71 lab=vq}
C {lab_pin.sym} 1640 1060 0 1 {name=l72 lab=vdd}
T {MQD: I_flat diode, master for iq.
L=2u because at L=4u the 20 units of gate
on vq cost the loop its phase margin.} 1660 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1060 0 0 {name=MQX l=2u w=12.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 1030 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1920 1060 0 0 {name=l74 lab=vq}
C {lab_pin.sym} 1960 1090 0 1 {name=l75 lab=x}
C {lab_pin.sym} 1960 1060 0 1 {name=l76 lab=vdd}
T {MQX: returns 2.5 I_flat into x, which gives
I_flat = (Vgs(MA)/R2 + I_ptat)/2.5} 1980 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2260 1060 0 0 {name=R2 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 1030 0 1 {name=l77 lab=x}
C {lab_pin.sym} 2260 1090 0 1 {name=l78 lab=vss}
T {R2: about 31 kohm, CTAT current} 2300 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1320 0 0 {name=MSK l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 1 {name=l79 lab=x}
C {lab_pin.sym} 1280 1320 0 0 {name=l80 lab=vn}
C {lab_pin.sym} 1320 1350 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1320 1320 0 1 {name=l82 lab=vss}
T {MSK: one core unit, PTAT current out of x.
Its ratio to the R2 current flattens I_flat.} 1340 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1320 0 0 {name=MIQ l=2u w=50u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1290 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1600 1320 0 0 {name=l84 lab=vq}
C {lab_pin.sym} 1640 1350 0 1 {name=l85 lab=iq}
C {lab_pin.sym} 1640 1320 0 1 {name=l86 lab=vdd}
T {MIQ: iq = 10 I_flat. No cascode, because the
quad node reaches vdd - 0.3 V at 1.08 V.} 1660 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1320 0 0 {name=MIL l=4u w=11u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 1290 0 1 {name=l87 lab=il}
C {lab_pin.sym} 1920 1320 0 0 {name=l88 lab=y}
C {lab_pin.sym} 1960 1350 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1960 1320 0 1 {name=l90 lab=vss}
T {MIL: il = 5.5 I_flat, from the branch
of iq so that il tracks it} 1980 1360 0 0 0.2 0.2 {}
T {Start-up} 2560 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=MSP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2580 100 0 0 {name=l92 lab=vn}
C {lab_pin.sym} 2620 130 0 1 {name=l93 lab=sd}
C {lab_pin.sym} 2620 100 0 1 {name=l94 lab=vdd}
T {MSP: weak pull-up of the sense node sd while
vn is low; 0.02-0.43 uA once the core runs} 2640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 100 0 0 {name=MSN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 70 0 1 {name=l95 lab=sdn}
C {lab_pin.sym} 2900 100 0 0 {name=l96 lab=vn}
C {lab_pin.sym} 2940 130 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2940 100 0 1 {name=l98 lab=vss}
T {MSN: senses vn (0.41-0.53 V running), the
foot of the NAND under MSNC} 2960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 360 0 0 {name=MSPC l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 2580 360 0 0 {name=l356 lab=vcn}
C {lab_pin.sym} 2620 390 0 1 {name=l357 lab=sd}
C {lab_pin.sym} 2620 360 0 1 {name=l358 lab=vdd}
T {MSPC: weak pull-up of sd while vcn is low,
sized as MSP. At ff_cold vcn sits at 0.64 V
of 1.32 V and MSPC adds 0.17 uA to MSP's 0.43} 2640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 360 0 0 {name=MSNC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 330 0 1 {name=l359 lab=sd}
C {lab_pin.sym} 2900 360 0 0 {name=l360 lab=vcn}
C {lab_pin.sym} 2940 390 0 1 {name=l361 lab=sdn}
C {lab_pin.sym} 2940 360 0 1 {name=l362 lab=vss}
T {MSNC: senses vcn (0.64-0.81 V running) in
series with MSN, so the start-up lets go only
with vn and vcn both up. Sized as MSN: sd 8 mV
against 0.6 uA at ff_cold. sd trips at vcn
0.23-0.34 V, far above the 0.06 V of a core
that leakage holds off.} 2960 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 100 0 0 {name=MSU l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 70 0 1 {name=l99 lab=vp}
C {lab_pin.sym} 3220 100 0 0 {name=l100 lab=sd}
C {lab_pin.sym} 3260 130 0 1 {name=l101 lab=nsx}
C {lab_pin.sym} 3260 100 0 1 {name=l102 lab=vss}
T {MSU: start-up device, pulls vp down through MSUS
while the core is dead} 3280 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3560 100 0 0 {name=RSU w=0.5u l=19.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 70 0 1 {name=l103 lab=nsu}
C {lab_pin.sym} 3560 130 0 1 {name=l104 lab=vss}
T {RSU: about 10 kohm, at least 8.9 kohm
at every corner, limits the kick} 3600 140 0 0 0.2 0.2 {}
T {Power-down} 3900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 100 0 0 {name=MPDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 70 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 3920 100 0 0 {name=l302 lab=pd}
C {lab_pin.sym} 3960 130 0 1 {name=l303 lab=pdb}
C {lab_pin.sym} 3960 100 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 100 0 0 {name=MPDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 70 0 1 {name=l305 lab=pdb}
C {lab_pin.sym} 4240 100 0 0 {name=l306 lab=pd}
C {lab_pin.sym} 4280 130 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 4280 100 0 1 {name=l308 lab=vss}
T {MPDP/MPDN: pd inverter} 4040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 360 0 0 {name=MSUS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 330 0 1 {name=l309 lab=nsx}
C {lab_pin.sym} 3220 360 0 0 {name=l310 lab=pdb}
C {lab_pin.sym} 3260 390 0 1 {name=l311 lab=nsu}
C {lab_pin.sym} 3260 360 0 1 {name=l312 lab=vss}
T {MSUS: opens the start-up source in power-down,
so nothing clamps nsu and no current flows} 3280 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1460 0 0 {name=MRES l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1430 0 1 {name=l313 lab=re0}
C {lab_pin.sym} 940 1460 0 0 {name=l314 lab=pdb}
C {lab_pin.sym} 980 1490 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 980 1460 0 1 {name=l316 lab=vss}
T {MRES: opens RE, which vcn at vdd would feed} 1000 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 360 0 0 {name=MXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 330 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 3920 360 0 0 {name=l318 lab=pdb}
C {lab_pin.sym} 3960 390 0 1 {name=l319 lab=vp}
C {lab_pin.sym} 3960 360 0 1 {name=l320 lab=vdd}
T {MXP: vp to vdd, the PMOS mirrors off} 3980 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 360 0 0 {name=MXN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 330 0 1 {name=l321 lab=vn}
C {lab_pin.sym} 4240 360 0 0 {name=l322 lab=pd}
C {lab_pin.sym} 4280 390 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 4280 360 0 1 {name=l324 lab=vss}
T {MXN: vn to vss, the NMOS mirrors off} 4300 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 620 0 0 {name=MXC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 590 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 3920 620 0 0 {name=l326 lab=pdb}
C {lab_pin.sym} 3960 650 0 1 {name=l327 lab=vcn}
C {lab_pin.sym} 3960 620 0 1 {name=l328 lab=vdd}
T {MXC: vcn to vdd, so that the cascodes
already conduct when pd falls and the start-up
finds a path} 3980 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 620 0 0 {name=MXQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4280 590 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 4240 620 0 0 {name=l330 lab=pdb}
C {lab_pin.sym} 4280 650 0 1 {name=l331 lab=vq}
C {lab_pin.sym} 4280 620 0 1 {name=l332 lab=vdd}
T {MXQ: vq to vdd} 4300 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 880 0 0 {name=MXY l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 850 0 1 {name=l333 lab=y}
C {lab_pin.sym} 3920 880 0 0 {name=l334 lab=pd}
C {lab_pin.sym} 3960 910 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 3960 880 0 1 {name=l336 lab=vss}
T {MXY: y to vss} 3980 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 880 0 0 {name=MOQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 850 0 1 {name=l337 lab=iq}
C {lab_pin.sym} 4240 880 0 0 {name=l338 lab=pd}
C {lab_pin.sym} 4280 910 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 4280 880 0 1 {name=l340 lab=vss}
T {MOQ: iq to vss, so that the quad
diode does not leak down for microseconds} 4300 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 1140 0 0 {name=MOC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 1110 0 1 {name=l341 lab=icm}
C {lab_pin.sym} 3920 1140 0 0 {name=l342 lab=pd}
C {lab_pin.sym} 3960 1170 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 3960 1140 0 1 {name=l344 lab=vss}
T {MOC: icm to vss} 3980 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 1140 0 0 {name=MOL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4280 1110 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 4240 1140 0 0 {name=l346 lab=pdb}
C {lab_pin.sym} 4280 1170 0 1 {name=l347 lab=il}
C {lab_pin.sym} 4280 1140 0 1 {name=l348 lab=vdd}
T {MOL: il to vdd. Pulling il to vss
instead would run 0.4 mA through MPL.} 4300 1180 0 0 0.2 0.2 {}
