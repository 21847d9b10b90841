# ulu-fold datasheet

ulu-fold is a down-conversion mixer hard macro for a 5.8 GHz ISM receiver on IHP SG13G2. It takes
RF at 5.8 GHz and a 0 dBm LO at 5.7 GHz, both differential from 50 ohm, and gives a 100 MHz IF on
two DC-coupled output pins. It runs from one 1.2 V supply (1.08 to 1.32 V) over -40 to 85 C, and a
pd pin turns it off. It is delivered as a drawn macro of 249.41 um by 352.54 um with its own
supply decoupling, a LEF abstract, a real-number model and an xschem symbol.

The mixer is a folded double-balanced Gilbert cell. An NMOS differential pair with PMOS loads
converts the RF voltage to current, and cmim coupling capacitors pass only that RF current into an
NMOS switching quad biased at about 0.5 mA a side. Because the pair and the quad have separate DC
paths, the pair's current can be trimmed without moving the quad's bias, its IF loads or the IF
common mode. A binary-weighted mirror sets the pair's current from a 4-bit code,
igm = I_u (12 + code) with I_u = 2.5 uA, and a continuous-time common-mode loop holds the IF
outputs at 0.64 vdd. A self-biased reference with start-up feeds every block, and the reference
and the trim mirror are drawn together as one block, ref.

```
 rfp,rfn ──Cin──▶ [gm] ══Cc══▶ [quad] ◀──Cin── lop,lon
                   ▲ igm         │ ifp,ifn ──────────▶ IF pins
 trim3..0 ──▶ [trim]            [ifload] ◀── vcmfb ── [cmfb] ◀── ifp,ifn
       pd ──┐      ▲ itrim        ▲ il                  ▲ icm
            └──▶ [bias] ──────────┴─────────────────────┘
                 (ref = bias + trim; pd also reaches cmfb and gm)
```

## Pins

| pin | direction | description |
|---|---|---|
| rfp, rfn | in | RF, 5.8 GHz, AC-coupled inside. The source needs no DC path. |
| lop, lon | in | LO, 5.7 GHz at 0 dBm, AC-coupled inside. |
| ifp, ifn | out | IF, 100 MHz, common mode 0.64 vdd. |
| trim3..trim0 | in | Trim code, static CMOS levels, trim3 is the MSB. |
| pd | in | Power-down, static CMOS level, high for off. It drives gates only. |
| vdd | supply | 1.08 to 1.32 V. |
| vss | ground | |

Each pin is a rectangle at the macro's edge, in the LEF with its direction and use (ANALOG on the
RF, LO and IF pins, POWER and GROUND on the rails, and an ANTENNAGATEAREA on trim3..trim0 and pd).
Coordinates are in um from the lower-left corner of the macro (`make lay`, build/layout/ulu_fold.lef).

| pin | edge | layer | place |
|---|---|---|---|
| rfp, rfn | left | Metal5 | y 249.29, 223.59 |
| lop, lon | bottom | TopMetal1 | x 248.27, 244.27 |
| ifp, ifn | right | Metal3 | y 330.82, 330.02 |
| trim3, trim2, trim1, trim0, pd | bottom | Metal4 | x 2.80, 3.80, 4.80, 5.80, 6.80 |
| vdd | top | Metal3 | the whole top edge, 1 um deep |
| vss | bottom | Metal3 | the whole bottom edge, 1 um deep |

## Electrical characteristics

Conditions unless noted: RF -30 dBm at 5.8 GHz and LO 0 dBm at 5.7 GHz, both from 50 ohm
differential sources, IF pins loaded with 2 kohm differential and 0.5 pF each to vss, pd low. Gain
is the IF amplitude over the RF pin amplitude. Min and max are taken over the four sign-off corners
tt (27 C, 1.2 V), ss_hot (85 C, 1.08 V), ss_cold (-40 C, 1.08 V) and ff_cold (-40 C, 1.32 V), where
slow and fast also move rppd and cmim to their worst and best cases. Typ is tt.

The view says where a figure comes from. *Leaves* means the three drawn leaves (core, cmfb and ref)
extracted from their layouts by Magic, with each group of parallel fingers merged into one kit
instance with m (the project's extraction, build/merged, which gives the same gain as Magic's
one-finger netlist to 0.0001 dB, doc/views_compare.md), and the wires between them estimated.
*Macro* means the whole drawn macro extracted by Magic, a device a finger, the wires between the
leaves and the decoupling included. *Schematic* is the xschem netlists, and *model* the real-number model with parameters fitted on
extracted runs at the same corner. The runs, all of 2026-12-25, are:

- S: `signoff run signoff/ulu_fold.toml` (leaves).
- X: `signoff run signoff/macro.toml` (macro).
- C, R: `signoff run signoff/cmfb.toml` and `signoff/ref.toml`, each with its own leaf drawn and the
  other blocks as schematics.
- Q: `signoff run signoff/schematic.toml` (schematic; loops cut by the bench in a copy of a block).
- T: `make mc` (leaves), doc/mc_tt.md; L: `make lo-drive` (macro), doc/lo_drive.md; P: `make psrr`
  (macro), doc/supply_rejection.md.
- H: `make hold CORNER=tt|ss|ff` (leaves; ss with mismatch seed 7), doc/trim_hold_*.md, and M:
  `make -j4 model-records` (model, fitted on the leaves), doc/model_records.md.

| parameter | limit | min | typ | max | unit | view | run |
|---|---|---|---|---|---|---|---|
| Gain at the default code 1000 | >= 8 at tt | 8.72 | 9.94 | 10.36 | dB | leaves | S (mixer) |
| Gain at the default code 1000 | >= 8 | 8.71 | 9.92 | 10.34 | dB | macro | X (mixer) |
| Gain after trim, 27 C and 1.2 V | 9.5 to 10.5 | 9.94 | 9.94 | 10.06 | dB | leaves | S (trim) |
| Gain after trim, at the corner | 8 to 12 | 9.23 | 9.94 | 9.94 | dB | leaves | S (trim) |
| Gain after trim, 6 mismatch samples at tt | 9.5 to 10.5 | 9.90 |  | 10.12 | dB | leaves | S (trim) |
| Gain after trim, 30 mismatch seeds at tt (typ: mean) | 9.5 to 10.5 | 9.87 | 9.99 | 10.15 | dB | leaves | T |
| Gain before trim, 30 mismatch seeds at tt (typ: mean) |  | 9.52 | 9.91 | 10.25 | dB | leaves | T |
| Gain after trim, 1.08 to 1.32 V, -40 to 85 C | 8 to 12 | 8.94 | 9.94 | 10.64 | dB | leaves | H |
| Gain step between adjacent codes |  | 0.20 |  | 0.44 | dB | model | M |
| Gain change from -30 to -20 dBm | >= -1 | -0.23 | -0.18 | -0.17 | dB | leaves | S (trim) |
| Input 1 dB compression point |  | -14.34 | -13.09 | -13.03 | dBm | model | M |
| IIP3, tones at 5.80 and 5.82 GHz | >= -8 |  | -3.15 |  | dBm | leaves | S (iip3) |
| Gain flatness, 5.15 to 5.85 GHz, LO tracking | <= 2 (goal) |  | 0.55 |  | dB | leaves | S (band) |
| DSB noise figure, estimate from .noise | <= 14 (goal) |  | 13.17 |  | dB | leaves | S (nf) |
| Gain change over LO drive -3 to +3 dBm, from 0 dBm |  | -0.44 |  | +0.08 | dB | macro | L |
| Supply power after trim | <= 4.6 at tt |  | 4.48 |  | mW | leaves | S (trim) |
| Supply power at the default code | <= 4.6 at tt |  | 4.48 |  | mW | macro | X (mixer) |
| Supply power after trim, 30 mismatch seeds at tt (typ: mean) |  | 4.41 | 4.51 | 4.68 | mW | leaves | T |
| Supply power, 1.08 to 1.32 V, -40 to 85 C |  | 3.03 | 4.48 | 6.50 | mW | leaves | H |
| Supply current in power-down, 20 us after pd rises | <= 1 | 0.008 | 0.060 | 0.096 | uA | leaves | S (pd) |
| Supply current in power-down at ff, 85 C, 1.32 V |  |  | 1.77 |  | uA | leaves | S (pd, `--at temp=85`) |
| Wake-up from pd falling, after 100 us of power-down | <= 5 | 0.62 | 0.72 | 1.05 | us | leaves | S (pd) |
| IF common-mode loop phase margin | >= 55 | 68.9 | 79.3 | 84.0 | deg | leaves | S (cmfb) |
| IF common-mode loop gain | >= 20 | 37.2 | 39.9 | 42.2 | dB | leaves | S (cmfb) |
| IF common-mode error | <= 20 | 5.2 | 7.6 | 7.7 | mV | leaves | S (cmfb) |
| gm loads' common-mode loop phase margin | >= 55 | 105.2 | 109.9 | 110.2 | deg | schematic | Q |
| Reference flat-branch loop phase margin | >= 55 | 64.2 | 70.0 | 75.3 | deg | schematic | Q |
| Reference current 20 us after a supply ramp | >= 5 | 6.4 | 10.2 | 11.3 | uA | leaves | S (startup) |
| Supply ripple to differential IF, 1 MHz and 100 MHz |  |  | -93.1, -38.6 |  | dB | macro | P |
| Supply ripple to common-mode IF, 1 MHz and 100 MHz |  |  | -3.8, +9.5 |  | dB | macro | P |
| Model gain against the extracted transistors | <= 1 | 0.03 | 0.03 | 0.37 | dB | model | S (model) |

The trimmed gain holds its window on every corner, on all six sign-off mismatch samples and on the
30 seeds of the production record. Two of those 30 seeds draw 4.65 and 4.68 mW after trim, over
the 4.6 mW that the power limit sets for a typical part without mismatch, so the power margin is
thin; the sign-off figure at tt is the part without mismatch. Supply power rises with temperature,
as the reference current does, and the 4.6 mW limit binds at tt only.

The noise figure is an estimate, since ngspice has no periodic noise analysis. The nf bench holds
the quad in each LO phase, with the gates 0.3 V either side of their bias, and runs .noise at
5.8 GHz and at 100 MHz. Each device's noise is then counted on the side where the mixer converts
it. The transconductor, switches, sinks, LO bias and reference count at 5.8 GHz, referred to the
50 ohm source EMF. The IF loads, the CMFB and the 2 kohm load count at 100 MHz, against the source
noise converted from both sidebands with the conversion gain of a transient with the LO running.
The switches' noise at the balanced point is added for the share of the LO period in which the
gates are within the quad's steering width. The worse phase gives 13.17 dB at tt (run S). The bench
also prints the former estimate (17.71 dB), which took the whole output noise at each frequency and
so counted IF-side noise at RF, RF-side noise at IF, and the source's own noise a second time. The
estimate leaves out noise folded from the LO harmonics, any difference between the image and signal
band gains, the change of the switches' noise through each crossing, noise on the LO port, the
correlation of a transistor's gate and drain noise, mismatch, and every corner but tt.

## Power-down

pd high turns the macro off. Every static path is opened or held off by a switch, and what remains
is leakage: 0.008 to 0.096 uA over the sign-off corners 20 us after pd rises, and 1.77 uA at
ff, 85 C and 1.32 V, where leakage is largest (leaves, `signoff sim signoff/ulu_fold.toml pd
--corner ff_cold --at temp=85`). In power-down the IF pins are pulled to
vdd, the reference's outputs are clamped off, and the RF and LO pins keep their internal bias
resistors, which carry no current. When pd falls the reference starts from its own start-up and
the supply current and IF common mode settle within 1% and 10 mV in 0.63 to 1.06 us (run S,
RF and LO off). A supply ramp with pd high leaves the macro off (0.092 uA at most), and a ramp
with pd low lands on the same operating point as a wake-up. The start-up injects while either of
the reference's vn and vcn is low, so it cannot be held off by leakage: with 0.3 nS from every node
to ground it still finds the running state from the off state at every corner (6.43 uA at ss_cold,
schematic, run Q). pd drives only gates, and each
switch's leakage is in the nA range while the macro runs. With RF and LO on through the release, the gain at code 1000 is 9.93 dB over the windows
0.99 to 1.00 us and 1.00 to 1.01 us after pd falls, against 9.94 dB for a part that never slept
(`make wake-gain CORNER=tt`, leaves, tt only).

## Trim procedure

Every part is trimmed once, at 27 C and 1.2 V, and the code is then held by the integrator on the
trim pins (the macro has no memory of its own). The procedure is the same one that sign-off runs,
`trim/trim.tcl`, and `make trim CORNER=ss SEED=7` runs it on a simulated part. On a tester:

1. Apply 1.2 V at 27 C, LO 0 dBm at 5.7 GHz and RF -30 dBm at 5.8 GHz, both from 50 ohm
   differential sources, and the 2 kohm IF load.
2. Start from code 0000. For each bit from trim3 down to trim0, set the bit, measure the 100 MHz IF
   amplitude and the 5.8 GHz amplitude at the RF pins, and keep the bit while the IF amplitude is
   no more than 10 dB over the RF pin amplitude.
3. Measure the code found and the next code up, and keep the one nearer to 10 dB. A tie keeps the
   lower code. A result of 1111 is kept as it is.
4. Write the code to the part's trim register or fuses.

This takes five measurements at most. On the simulated parts the code was 1000 at tt, 1010 at ss
(with and without mismatch) and 0101 at ff, and every one of them held the gain within 8.94 to
10.64 dB over the whole supply and temperature range (run H).

![gain after trim against supply and temperature](plots/gain_after_trim.png)

## Application notes

**LO drive.** The figures above use 0 dBm from a 50 ohm differential source (632 mV peak
differential EMF) with sine edges. The LO is AC-coupled onto the quad's gates, whose bias is set
inside, so the source needs no DC. From -3 to +3 dBm the gain moves by 0.51 dB at tt, 0.23 dB at
ss_cold and 0.50 dB at ff_cold, with its peak between +1 and +2 dBm at tt and ff_cold and at 0 dBm
at ss_cold (run L, fully extracted macro). Below -3 dBm the switches no longer commutate fully and
the gain falls faster.

**RF input.** The input is not matched to 50 ohm. The RF pin amplitude is 0.92 to 0.93 of the
source EMF over the corners (the model's k_in), so the voltage gain from the source EMF is about
0.7 dB below the figures above.

**Power-down.** Hold pd low for operation. In power-down the IF pins sit at vdd, so a DC-coupled
next stage sees vdd on both inputs, and the RF and LO inputs keep their AC coupling. A release
needs no sequence: the reference starts by itself after pd falls, with or without RF and LO.

**IF load.** The outputs are DC-coupled at 0.64 vdd (0.77 V at 1.2 V) and held there by the
common-mode loop, which was checked with 2 kohm differential and 0.5 pF on each pin. A heavier load
lowers the gain, and a resistive load to ground or vdd would have to be sunk or sourced by the loop.
The next stage should take the common mode as it is or couple through capacitors.

**Supply decoupling.** The macro holds 24 pF of vdd-vss cmim of its own, besides 0.6 pF on each
bias node. Behind a bond wire of 0.5 ohm and 1 nH that decoupling does not filter a ripple at 1 or
100 MHz, and the wire and the 24 pF resonate near 1 GHz (run P). A supply ripple reaches the
differential IF at -93 dB at 1 MHz and -39 dB at 100 MHz (without mismatch, which raises these), and
the IF common mode at -3.8 dB at 1 MHz, where the CMFB holds it at 0.64 vdd, and at +9.5 dB at
100 MHz, far above the common-mode loop's crossover near 12 MHz. A next stage that rejects its
common mode is not affected; one that does not needs a quiet supply near 100 MHz.

**Default code.** An untrimmed part at code 1000 gives 8.72 to 10.36 dB over the corners (9.94 dB
at tt), which meets the 8 dB floor but not the 9.5 to 10.5 dB window of a trimmed part.

![gain against trim code](plots/gain_vs_code.png)

![compression](plots/compression.png)

## Real-number model

`model/ulu_fold.sv` gives the IF amplitude for a trim code, an RF level and a supply. The gain
follows the transconductor current as (12 + code) to the power p, moves with the supply by a slope
in dB per volt, and compresses with a third-order term. Its parameters are fitted at each corner on
extracted runs at codes 0001 and 0111, and it is compared with the extracted leaves at codes 0000,
1000, 1111 and the trimmed code (row model_gain). The largest error is at code 1111 at ss_hot, where
the transistors gain 0.37 dB less than the law because the sinks run short of headroom at
1.08 V and 85 C.

## Layout

The macro is 249.41 um by 352.54 um (87,927 um2), drawn in Magic with the kit's device generators,
with zero DRC errors and an LVS match on every leaf and on the top (runs S, X, C, R and the core
sign-off). ref sits on the bottom edge with the core above it and cmfb to the core's right. RF
enters on the left, the IF leaves on the right, and the LO, trim and pd pins are on the bottom edge.
vdd and vss are Metal3 rails along the top and bottom edges. Twenty-two cmim units of 27 um a side
(24.15 pF) fill the area over ref and right of the core. The core is 53,862 um2, ref 19,870 um2 and
cmfb 2,893 um2. The LEF is build/layout/ulu_fold.lef, and `make views` gathers the GDS, LEF, LVS
netlist, extracted netlist, model, symbol and this datasheet in build/views/.

![macro layout](macro_layout.png)
