* Stand-in leaf netlist for the trim tests only; not a circuit of the macro.
* An ideal multiplier whose conversion gain follows the transconductor current
* igm = I_u (7.5 + code) as gain ~ igm^0.4, 10.1 dB at code 0101, 27 C and 1.2 V; it falls
* 0.4 %/K and in proportion to the supply, and compresses softly (tanh, 0.5 V differential).
* The supply draws 2.5 mA plus 0.1 mA a code at 1.2 V.
.subckt standin_core rfp rfn lop lon ifp ifn vdd vss code=8
.param gc={3.1989*pwr((7.5+code)/12.5, 0.4)}
* RF port matched: 25 ohm a side, so the pin amplitude is half the source EMF
rinp rfp vss 25
rinn rfn vss 25
* LO normalised by its pin amplitude, 0.632 V differential at 0 dBm unloaded
bifp ifp vss v = 0.6 + 0.25*tanh(4*gc*(1-0.004*(temper-27))*v(vdd)/1.2*v(rfp,rfn)*v(lop,lon)/0.632)
bifn ifn vss v = 0.6 - 0.25*tanh(4*gc*(1-0.004*(temper-27))*v(vdd)/1.2*v(rfp,rfn)*v(lop,lon)/0.632)
rsup vdd vss {1.2/(2.5e-3 + 0.1e-3*code)}
.ends standin_core
