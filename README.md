# ulu-fold

ulu-fold is a hard-macro down-conversion mixer for a 5.8 GHz ISM receiver on IHP SG13G2: RF 5.8 GHz,
LO 5.7 GHz at 0 dBm, IF 100 MHz, 1.2 V (1.08 to 1.32 V), -40 to 85 C. It is a folded double-balanced
Gilbert cell: the transconductor and the switching quad have separate DC paths joined only by cmim
coupling capacitors, so the transconductor current can be trimmed in production (4 bits, a Tcl
binary search on the measured IF amplitude at 27 C and 1.2 V) while the quad, its loads and the IF
common mode keep their bias.

    rfp,rfn ─Cin─▶ [gm] dp,dn ══Cc══▶ [quad] gp,gn ◀─Cin─ lop,lon
                    ▲ igm              ▲ iq   │ ifp,ifn ──▶ pins (2 kohm diff, 0.5 pF each)
    trim3..0 ─▶ [trim] ◀ itrim [bias] ─┴ icm, il
                                          ├─▶ [cmfb] ─ vcmfb ─▶ [ifload] ◀─ il
                                          └ (ifload: fixed PMOS loads, about 80 %, plus steered ones)
    pd ─▶ [bias], [trim], [cmfb], [gm]: power-down; [ref] = [bias] + [trim]

    .subckt ulu_fold rfp rfn lop lon ifp ifn trim3 trim2 trim1 trim0 pd vdd vss

The six leaf blocks are xschem schematics in `xschem/` (gm, quad, ifload, cmfb, bias, trim), with the
reason for each size beside the device. `spice/core.spice` (gm + quad + ifload), `spice/ref.spice`
(bias + trim, the trimmed reference) and `spice/ulu_fold.spice` (core + cmfb + ref and the
decoupling, with estimated wire loads between the blocks) are hand-written SPICE above them. The
macro is drawn as three leaves and a top, each by a short Magic Tcl script with the kit's device
generators (`layout/core.tcl`, `layout/cmfb.tcl`, `layout/ref.tcl`, `layout/ulu_fold.tcl`, with
their shared procedures in `layout/lib.tcl`). The leaf scripts read every size from the
schematics' netlists (cmfb and ref their connections too), so a resized device needs no edit of a
script. Benches are plain ngspice
decks in `bench/`; the production trim procedure is Tcl in `trim/`. `xschem/ulu_fold.sym` is the
macro's symbol for integrators, in the subcircuit's pin order.

## Pins

| pin | use |
|---|---|
| rfp, rfn | RF in, AC-coupled inside; the source needs no DC |
| lop, lon | LO in, 0 dBm, AC-coupled inside |
| ifp, ifn | IF out, common mode 0.64 vdd held by the CMFB; load 2 kohm differential, 0.5 pF each pin |
| trim3..trim0 | static CMOS inputs, trim3 the MSB; default 1000 |
| pd | static CMOS input, high for power-down; low in every bench |
| vdd, vss | 1.08 to 1.32 V; one ground |

## Power-down

With pd high every static path is cut. The reference's gates go to the rails that keep its devices
off, except the cascode gate vcn, which goes to vdd so that the cascodes conduct as soon as pd falls
and the start-up finds a path. The start-up device's source is opened, the reference's outputs are
clamped off (igm, iq and icm to vss, il to vdd), the CMFB's reference divider is opened, the gm
stage's RF gate bias goes to vss, and the IF pins are pulled to vdd. What remains is leakage. When
pd falls the reference starts from its own start-up and the macro settles in under a microsecond.
Nothing draws current from pd, and the switches carry no current while pd is low.

## Layout

The macro is 249.41 um by 352.54 um (87,927 um2, bounding box, against a budget of 90,000 um2), with
its lower-left corner at 0,0. ref sits on the bottom edge with the core above it, so that igm and iq
rise straight into the core's diodes; cmfb sits right of the core, level with the core's vcmfb pin.
RF enters on the left, the IF leaves on the right, and the LO, trim and pd pins are on the bottom
edge. vdd and vss are Metal3 rails along the top and bottom edges. Twenty-two cmim units of 27 um a
side (24.15 pF) between vdd and vss fill the area over ref and right of the core; the Metal5 bottom
plate of the array over ref also joins ref's vss rail to the core's. Magic's `lef write -hide` gives
build/layout/ulu_fold.lef with the 13 pins, their direction and use (ANALOG on RF, LO and IF).

| cell | script | area (um2) | checked by |
|---|---|---|---|
| core | layout/core.tcl | 53,862 | `signoff run signoff/core.toml` |
| cmfb | layout/cmfb.tcl | 2,893 | `signoff run signoff/cmfb.toml` |
| ref | layout/ref.tcl | 19,870 | `signoff run signoff/ref.toml` |
| ulu_fold (top) | layout/ulu_fold.tcl | 87,927 | `signoff run signoff/macro.toml` (with the LEF) |

Each configuration ends with zero DRC errors and an LVS match. In every leaf the matched devices sit
in common-centroid rows with dummies: the pair and the quad in the core, the CMFB's input pair and
its sense resistors mirrored, the trim units mirror-symmetric about their diode units and the beta
multiplier's pairs interdigitated in ref. Each NMOS group has a ptap ring and each PMOS group an
ntap ring. Our own KLayout script (`make rules`) measures the worst LU.b tie distance on the whole
macro at 7.25 um (limit 20 um), inside the core, and the least margin of a space beside a wide line
at 0.07 um (a Metal3 space in ref), so no such space is under its rule.

![macro layout](doc/macro_layout.png)

The core alone, with the pair on the symmetry axis, Cc beside it and each quad half beside its Cc:

![core layout](doc/core_layout.png)

## Results

Figures from 2026-12-25, each with its view. *Leaves* is `signoff run signoff/ulu_fold.toml`: core,
cmfb and ref extracted from their layouts by Magic (capacitance) and merged by the project (each
group of parallel fingers one kit instance with m, build/merged), with the wires between them
estimated in spice/ulu_fold.spice; the trim prints `# core merged, cmfb merged, ref merged`.
`make views-compare` gives the same gain at code 1000 on signoff's one-finger netlists to 0.0001 dB
at every corner (doc/views_compare.md). *Macro* is `signoff run signoff/macro.toml`: the whole drawn macro extracted, wires and
decoupling included. *Core*, *cmfb* and *ref* are `signoff run signoff/core.toml`, `cmfb.toml` and
`ref.toml`, each with its own leaf extracted and the other blocks as schematics. *Schematic* is
`signoff run signoff/schematic.toml` (device probes, and loops cut by the bench in a copy of a
block). Corners: tt (27 C, 1.2 V), ss_hot (85 C, 1.08 V, rppd and cmim wcs), ss_cold (-40 C,
1.08 V, wcs), ff_cold (-40 C, 1.32 V, bcs).

| row | limit | view | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| mix_typical, mix (gain at code 1000) | >= 8 (tt), >= 0 | leaves | 9.94 | 9.29 | 8.72 | 10.36 |
| gain_macro (macro sign-off, code 1000) | >= 8 | macro | 9.92 | 9.28 | 8.71 | 10.34 |
| gain_extracted (core sign-off, code 1000) | >= 8 | core | 9.95 | 9.30 | 8.74 | 10.38 |
| gain_trimmed (27 C, 1.2 V; code) | 9.5 to 10.5 | leaves | 9.94 (1000) | 10.06 (1010) | 10.06 (1010) | 10.05 (0101) |
| gain_after_trim (corner's vdd, temp) | 8 to 12 | leaves | 9.94 | 9.71 | 9.23 | 9.47 |
| gain_trimmed_mismatch, 6 samples | 9.5 to 10.5 | leaves | 9.90 to 10.12 | | | |
| compression (-20 vs -30 dBm) | >= -1 | leaves | -0.18 | -0.22 | -0.23 | -0.17 |
| iip3 | >= -8 dBm | leaves | -3.15 | | | |
| cmfb_phase_margin (worst LO state) | >= 55 deg | leaves | 79.3 | 84.0 | 83.3 | 68.9 |
| cmfb_pm_drawn (cmfb sign-off) | >= 55 deg | cmfb | 79.2 | 85.6 | 84.0 | 66.8 |
| cmfb_loop_gain (own row) | >= 20 dB | leaves | 39.9 | 37.2 | 40.3 | 42.2 |
| cmfb_cm_error (own row) | <= 20 mV | leaves | 7.6 | 7.5 | 5.2 | 7.7 |
| gm_cm_loop_pm (own row) | >= 55 deg | schematic | 109.9 | 110.2 | 105.2 | 109.1 |
| ref_flat_loop_pm (own row) | >= 55 deg | schematic | 70.0 | 75.2 | 74.2 | 64.2 |
| power (after trim) | <= 4.6 mW | leaves | 4.48 | | | |
| power_macro (own row, code 1000) | <= 4.6 mW | macro | 4.48 | | | |
| startup (I_REF 20 us after the ramp) | >= 5 uA | leaves | 10.24 | 11.26 | 6.42 | 8.93 |
| startup_drawn (ref sign-off) | >= 5 uA | ref | 10.24 | 11.26 | 6.42 | 8.93 |
| standby (own row, 20 us after pd rises) | <= 1 uA | leaves | 0.060 | 0.096 | 0.008 | 0.071 |
| ramp_off (own row, ramp with pd high) | <= 1 uA | leaves | 0.056 | 0.092 | 0.003 | 0.065 |
| wake_up (own row, after 100 us of pd) | <= 5 us | leaves | 0.72 | 0.83 | 1.05 | 0.62 |
| vcn in power-down and awake (pd bench, V) | | leaves | 1.20, 0.69 | 1.08, 0.74 | 1.08, 0.81 | 1.32, 0.64 |
| ramp_start (own row, ramp against wake-up) | <= 1 % | leaves | 0.00 | 0.00 | 0.00 | 0.00 |
| model_gain (model against transistors) | <= 1 dB | leaves | 0.03 | 0.37 | 0.07 | 0.08 |
| nf_dsb (stretch, estimate from .noise) | <= 14 dB | leaves | 13.17 (estimate) | | | |
| band_flatness (stretch) | <= 2 dB | leaves | 0.55 | | | |
| gain_before_trim (reported, code 1000) | | leaves | 9.94 | 9.55 | 9.55 | 10.95 |
| startup_dc_shunt (own row, 0.3 nS a node, from the off state) | >= 5 uA | schematic | 10.25 | 11.27 | 6.43 | 8.94 |
| margin_saturation (own row, sinks and pair) | >= 0 mV | schematic | 134.7 | 68.3 | 54.6 | 154.7 |
| lub_worst_um, wide_space_worst_um (own rows) | <= 20 um, >= 0 | macro layout | 7.25, 0.07 | | | |
| area (reported) | | layout | 87,927 um2 (macro), 53,862 um2 (core) | | | |

Every configuration ends SIGNOFF PASS and every locked row is met. The gain of the fully extracted
macro is within 0.03 dB of the leaves' at every corner, so the estimated wires between the leaves
were close; its power at tt is the same 4.48 mW. With cmfb and ref drawn the CMFB's phase margin
at ff_cold, the lowest, is 68.9 degrees. The device rows of signoff/schematic.toml give a least
sink and pair margin of 134.7 mV at tt and 54.6 mV at ss_cold, and an IF-load margin of 32.1 mV at
ss_hot with the -20 dBm IF peaks. Every operating point converges in DC: the margins, mixer and
cmfb benches start from a .nodeset at the ss_cold working point (design review F1). The
reference's start-up injects while vn or vcn is low, so the off state that 0.3 nS of leakage on
every node held at ss_cold with a vn-only sense is gone (startup_dc_shunt, 0.0076 uA on the old
sense). `make crossings` runs each block's shortest bench at the crossings of the ranges
(doc/crossings.md). The records outside CI are doc/mc_tt.md (30 mismatch seeds through the
production trim), doc/lo_drive.md (LO drive from -3 to +3 dBm), doc/supply_rejection.md,
doc/views_compare.md, the hold pages doc/trim_hold_*.md and doc/model_records.md.

`signoff/pending` lists the project's own budgets that are not met, each with its best figure, and
what is not built yet (the quadrature pair). The design review, with the run that shows each
finding, is doc/design_review.rst, and design failures met on the way are in doc/failures.md. The
integrator's figures, with minimum, typical and maximum over the corners, are in doc/datasheet.md.

## Use

On a fresh machine (Debian, with the IHP SG13G2 kit under `$PDK_ROOT`, default `/opt/pdk`):

    make sim        # netlists the schematics, draws the macro, runs the whole mixer at CORNER=tt
    make test       # Tcl tests, the rule script's tests, sign-off on every configuration in signoff/

Other targets: `make trim CORNER=tt SEED=0` and `make hold CORNER=tt SEED=0` (the trim procedure,
below), `make sweep CORNER=tt` (gain at every code, schematic), `make crossings`, `make op`,
`make block B=gm_split CORNER=tt` (a block bench of `bench/block/`), `make lay` (draws core, cmfb,
ref and the top ulu_fold into build/layout/, with the top's LEF), `make lvs` (signoff's DRC and LVS
of each leaf), `make pex` (each leaf's extraction by signoff in build/extracted/, a device a finger,
and the project's in build/merged/, which the sign-off simulates), `make views-compare`, `make views` (what
an integrator takes, gathered in build/views/), `make rules` and `make layout-png`. The records
`make mc`, `make lo-drive` and `make psrr` run outside CI and write their pages in doc/.
CI is `.ci/run`: it installs what is missing, runs `make test` and prints the CPU time of all it
ran and each bench's run time.
A clean-clone run took 678 s on 8 cores with 64.9 minutes of CPU time, with the configurations
three at a time (the ulu_fold sign-off, the longest, 622 s).

## Trim procedure

The transconductor current is set in production by the 4-bit code on trim3..trim0. The procedure
is `trim/trim.tcl`, and the same script is signoff's command bench `trim`, so the sign-off rows and a
production run find the code the same way. Its simulation runs, decks, views and pages are in
`trim/runs.tcl`. Outside signoff it writes the deck header for the corner itself, as signoff does,
and it simulates the netlists that signoff/ulu_fold.toml signs off on, with the estimated wires of
spice/ulu_fold.spice between them. These are core, cmfb and ref as Magic extracts them, with each
group of parallel fingers merged into one instance with m (build/merged/, `make pex`).

To trim one part, give the process corner and the mismatch seed:

    make trim CORNER=ss SEED=7

CORNER is a process at 27 C and 1.2 V (tt, ss, ff) or a sign-off corner (tt, ss_hot, ss_cold,
ff_cold). SEED 0 is the nominal device. A larger seed selects the kit's mismatch MOS sections and
`.option seed`, and the same mismatch sample holds for every run of the call. Each ngspice run has
its own folder under build/trim/ss_seed7/ with its deck, log and raw file.

The search runs at 27 C and 1.2 V with RF at -30 dBm. From 0000 it tries each bit from trim3 down
and keeps it while the IF amplitude stays at or below the target, 10 dB over the RF pin amplitude of
the same run. The code is then the nearer to the target of that result and the next code up, and a
tie keeps the lower current. This takes five runs at most. The code is then held at the corner's
supply and temperature with one run at -30 dBm and one at -20 dBm. At 27 C and 1.2 V the search's own
run of the code is the -30 dBm hold, so a call takes at most seven runs of about 20 s each. Every
amplitude is one DFT bin of the differential pin voltage over the window 15 to 25 ns, which holds
whole periods of RF, LO and IF.

The call for the example above printed (merged leaves, 2026-12-25):

    code = 10
    range_end = 0
    gain_before_db = 9.558
    gain_trimmed_db = 10.072
    gain_db = 10.072
    gain_20_db = 9.887
    gain_change_db = -0.185
    power_mw = 4.217
    search_temp_c = 27.00
    search_vdd_v = 1.2000
    hold_temp_c = 27.00
    hold_vdd_v = 1.2000
    runs = 5
    # core merged, cmfb merged, ref merged
    # code 1010 (searched 1000 1100 1010 1001)

| figure | meaning |
|---|---|
| code | the code found, 0 to 15 (10 is 1010) |
| range_end | 0 inside the range, 1 clamped at 1111 with the gain still short of the target, -1 clamped at 0000 with the gain still over it |
| gain_before_db | gain at the default code 1000, 27 C and 1.2 V |
| gain_trimmed_db | gain at the code, 27 C and 1.2 V (row gain_trimmed) |
| gain_db | gain at the code at the corner's supply and temperature, -30 dBm (row gain_after_trim) |
| gain_20_db | the same at -20 dBm |
| gain_change_db | gain_20_db less gain_db (row compression) |
| power_mw | supply power at the corner's supply and temperature, -30 dBm |
| search_temp_c, search_vdd_v | temperature and supply read back from the search's run of the code |
| hold_temp_c, hold_vdd_v | the same for the -30 dBm hold |
| runs | ngspice runs of the call |

The line `# core merged, cmfb merged, ref merged` gives the view of each leaf in the netlist, as the
line that heads the leaf says. It is `merged` for the project's extraction, `extracted` for Magic's
own (`-view extracted`, build/extracted/, a device a finger, kept for comparison) and `schematic`
otherwise. The last line gives the code in bits with the codes measured, in order.

To see how well one code holds over the whole supply and temperature range, run

    make hold CORNER=ss SEED=7

It runs the same search, then holds the code at every combination of 1.08, 1.2 and 1.32 V with
-40, 27 and 85 C at -30 dBm (eight runs beyond the search, 13 at most, in build/trim/ss_seed7_hold/).
It writes doc/trim_hold_ss.md, which gives the gain and supply power of every cell, marks in the cell
any gain outside the limit of gain_after_trim, and names the worst cell. `make sweep CORNER=tt` gives
the gain at each of the 16 codes at 27 C and 1.2 V on the schematic (`-view schematic`) for the design
review; it is not a production step.

When anything is wrong the procedure prints no figure. It writes one line starting with `trim:` on
stderr and exits with status 1, and make stops there. The usual refusals are:

| message | cause |
|---|---|
| no merged core .../build/merged/core.spice: run make pex | a leaf (core, cmfb or ref) has not been extracted |
| ... does not begin with '* core, extracted by the project: Magic's parallel fingers merged with m': run make pex | the file is not the project's extraction (a copy of Magic's, for example) |
| no schematic netlist ...: run make netlist | a block has no netlist (`-view schematic`) |
| the header holds 2 .temp lines, not exactly one | ngspice would keep only the last of them |
| run03_search_code10: simulated at 50 C, the deck asked for 27 C | the deck overrides the temperature |
| run05_hold30_code10: the supply reads 1.2000 V, the deck asked for 1.08 V | the supply ignores vdd |
| run01_search_code08: refused: the log ... says 'Timestep too small ...' | ngspice failed (see run.log) |
| run01_search_code08: refused: the run ends at 20 ns, before the window end 25 ns | the transient stopped early |
| run01_search_code08: refused: step of 20 ps ... over the bound 5.747 ps | a step over 1/30 of the RF period |
| run budget of 7 ngspice runs spent | more runs than the mode allows |

Note that make builds the extracted netlists only when they are missing, because `make lay` redraws
the layouts on every call and make cannot tell a stale extraction. Run `make pex` after any change of
a layout or of a leaf's schematics. Under signoff the header, netlist, folder and hold conditions
come from its SIGNOFF_* environment, and `-seed`, `-view` and `-hold` are refused there.
`tclsh trim/trim.tcl -help` prints every option and the procedures of the Tcl library.

## Real-number model

`model/ulu_fold.sv` maps the trim code, the RF level and the supply to the IF amplitude. The trim
code sets the transconductor current igm = I_u (12 + code), and the small-signal gain follows igm to
the power p. The supply moves the gain by a slope in dB per volt, and a third-order term compresses
it, so an RF pin amplitude A gives an IF amplitude g0 (A - c3 A^3), held at the cubic's peak beyond
it. Its six parameters (g_ref_db, p, s_vdd, v_ref, c3, k_in) are read from a file of
`name = number` lines. `model/ulu_fold_tb.sv` checks it against a hand-computed parameter set
(tests/cases/model_known.txt) and fails on any mismatch or unknown output, and `model/points.sv`
prints the gain at listed points. Icarus runs both (`iverilog -g2012`); tests/model.test runs the
testbench in `make test`.

The parameters come from transistor runs at the corner. `bench/model.tcl`, signoff's command bench
`model`, fits the gain at codes 0001 and 0111 at -30 dBm, the gain of 0111 at -20 dBm, and the gain
of 0111 at a supply 60 mV towards 1.2 V. It then runs the production search at 27 C and 1.2 V for
the trimmed code, and compares the model with the transistors at codes 0000, 1000, 1111 and the
trimmed code at the corner's supply, -30 dBm. The fit codes use only the three small trim legs, so
every compared code but 0000 depends on the MSB leg that the fit never saw. The bench prints
gain_err_db, the worst |model - transistors|, and a line naming the compared core, which is the
merged one of the sign-off's netlists. Two runs go side by side, each in its own folder under
build/model/CORNER (or signoff's run folder), and a call takes at most 13 ngspice runs.

    make model-check CORNER=ff      # the same comparison at one corner (tt, ss, ff or a sign-off corner)
    make -j4 model-records          # doc/model_records.md at the four sign-off corners, model figures
    make plots                      # doc/plots/*.png for the datasheet (needs gnuplot)

## Tools the project needs

- `signoff`, the machine's sign-off command: `make test` calls `signoff run` on every configuration
  in signoff/ (ulu_fold, macro, core, cmfb, ref and schematic), three at a time. Its last line is
  the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed
  stands on the pending list.
- ngspice (with the kit's OSDI PSP models), xschem, Magic, netgen, KLayout (and a Python with the
  klayout module, `$PYTHON_EXE`), Icarus Verilog (iverilog, vvp), tclsh (Tcl 8.6), make, python3
  (for CI's timing print only).
- gnuplot (Debian's gnuplot-nox) for `make plots` only, outside CI.
