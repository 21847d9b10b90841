Design review
=============

The plan was reviewed twice (DR1 to DR9, then cases 1 and 2), the first whole circuit once on the
schematic (R1 to R6), the layout plan once (L1 to L3), the built specification once (F1 to F6) and
the plan of the whole macro, power-down and quadrature pair once (M1 to M5), the drawn macro once
(G1 to G5) and the plan of its repairs once (P1 to P5). Every finding below has the case that
failed, its severity, what was done, and the run or test that shows the result.

These runs are named in the table:

- *Sign-off* is ``signoff run signoff/ulu_fold.toml``, with the three leaves core, cmfb and ref
  extracted from their layouts and the wires between them estimated. Rows DR1 to L3 quote the
  sign-off of the release in which only the core was drawn (cmfb, bias and trim were
  schematics), and rows F1 to M5 the sign-off of the release with every leaf drawn, on signoff's
  own extraction (a device a finger). Rows G1 to P5 quote this release's sign-off, on the project's
  extraction (build/merged, each group of parallel fingers one instance with m), whose figures
  equal the one-finger netlist's (doc/views_compare.md).
- *Macro sign-off* is ``signoff run signoff/macro.toml``: the whole macro drawn, with the wires
  between the leaves extracted too.
- *Core, cmfb and ref sign-offs* are ``signoff run signoff/core.toml``, ``signoff/cmfb.toml`` and
  ``signoff/ref.toml``, each on its own drawn leaf.
- *Schematic sign-off* is ``signoff run signoff/schematic.toml`` (device probes, schematic).
- *Schematic runs* are ``signoff sim signoff/ulu_fold.toml BENCH --schematic``, with every block
  from its schematic and no wire loads.
- Block benches are ``make block B=NAME CORNER=C`` on the schematics, whose wire-load estimates on
  dp, csp, the gates and the LO nets are set to the drawn core's extracted capacitance.

A *high* finding fails a binding row, a *medium* one takes away the margin that a binding row needs,
and a *low* one affects a record or a budget only.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test, and result
   * - DR1
     - Gain chain 1 to 3 dB short at tt, code 1000
     - high
     - Gm raised and node budgets set. The RF split is still over budget (R1).
     - Sign-off ``mix_typical`` 9.96 dB extracted at tt (at least 8). Core sign-off
       ``gain_extracted`` 8.74 to 10.39 dB over the corners.
   * - DR2
     - Trim range leaned the wrong way, and 1111 had no upper neighbour
     - high
     - igm = I_u (12 + code). The search clamps at 0000 and 1111 and prints range_end.
     - The gain-versus-code tables of ``make sweep CORNER=tt|ss|ff`` give a largest step of
       0.44 dB at tt. Sign-off ``gain_trimmed`` 9.96 to 10.08 dB extracted, with codes 1000 (tt),
       1010 (ss) and 0101 (ff) and no clamp. tests/search.test covers the clamp.
   * - DR3
     - An LO phase could not be held through the AC-coupled LO pins
     - medium
     - gp, gn are core ports, driven by the benches through 25 ohm
     - The cmfb bench prints each of balanced, phase A and phase B, and nf prints both phases
   * - DR4
     - Quad DC fell at cold while its RF current did not
     - high
     - Quad sinks fed from the temperature-flat branch, 0.5 mA a side at every corner
     - Sign-off ``compression`` -0.17 to -0.24 dB extracted (at least -1) and ``iip3`` -3.18 dBm
       extracted (tones at -24 dBm)
   * - DR5
     - Headroom did not close at 1.08 V, ss, -40 C
     - high
     - Load gates on a tap below the drain CM, replica nodes set by rppd (R2)
     - Schematic sign-off ``margin_cold`` 54.6 mV at ss_cold and ``margin_typical`` 134.9 mV at tt
   * - DR6
     - CMFB margin of 5 to 20 degrees with full-size steered loads
     - high
     - Steered share about 15 to 20%, dominant pole placed on purpose (R3)
     - Sign-off ``cmfb_phase_margin`` 76.7 to 89.5 degrees, every corner and LO state
   * - DR7
     - A transient that stopped early was accepted
     - high
     - The measurement refuses a run unless it covers the window with its step bound and a
       clean log
     - tests/rawfile.test and tests/measure.test (``tclsh tests/all.tcl``)
   * - DR8
     - Search and hold conditions could coincide
     - high
     - The trim replaces the header's .temp and vdd lines and reads them back from each run
     - tests/trim.test. The sign-off trim at ss_hot searches at 27 C and 1.2 V and holds at 85 C
       and 1.08 V, with 10.08 dB searched and 9.72 dB held.
   * - DR9
     - No room for CI time
     - low
     - One OpenMP thread a run, extracted runs bounded by the step rule
     - One extracted whole-mixer transient takes 44 s alone (budget 60 s) and 47 to 65 s with
       eight runs in parallel in the sign-off run. The model bench takes 10 to 12 runs a corner,
       two side by side with the fits beside the search, and 472 to 554 s a corner in the sign-off
       run. ``.ci/run`` of a clean clone took 1678 s (28.0 minutes), of which the ulu_fold rows took
       1051 s and its two faults 493 s (``.ci/run`` prints each bench's time).
   * - Below the cut
     - A model compared at one code would pass with a wrong trim weight
     - medium
     - The model is fitted at 0001 and 0111, which use only the three small legs, and compared at
       0000, 1000, 1111 and the trimmed code. The bench prints the worst error.
     - Sign-off ``model_gain`` (model against the extracted core) gives 0.03 (tt), 0.37
       (ss_hot, at 1111), 0.07 (ss_cold) and 0.08 dB (ff_cold). With the MSB leg at half its
       units (the fault ``trim_msb_half_units``) the sign-off's fault run gives 1.14 (ss_hot) to
       1.24 dB (tt), each at code 1000, so the row fails.
   * - Case 1
     - IF loads and quad sinks on different temperature laws
     - high
     - il and icm come from the temperature-flat branch that feeds iq
     - ``make block B=bias_op CORNER=C``, and the sign-off cmfb rows at every corner
   * - Case 2
     - Rows that bind the extracted core could pass on the schematic
     - high
     - The core carries its layout key in signoff/ulu_fold.toml, so every row there, the trim
       search and hold included, runs on the extracted core. The trim prints ``# core extracted``.
     - Sign-off, where every locked row but model_gain is met on the extracted core
   * - R1
     - The RF split loses 5 dB at tt and power pays for it
     - high
     - Three attempts were made. The sink drains were cut, the pair, switch and capacitor sizes
       were traded for gain per milliampere, and two layout passes took the wiring part of dp
       from about 50 to 13 fF. The wider pair and the 3.4 pF Cc brought their own capacitance
       (dp 58 fF, csp 62 fF), and most of what is left is in the device cells and capacitor
       plates. The split stays open. Power after trim is met at 4.49 mW, but the project's
       4.0 mW budget is not.
     - ``make block B=gm_split CORNER=tt`` gives dp -4.73 dB, common source -3.12 dB and total
       -7.85 dB with the extracted node loads (the first cut gave -4.97 dB with 10 and 20 fF
       estimates). At ss_cold ngspice settles this bench with dp at 43 mV, and the figure is
       void. On signoff/pending as ``dr1_rf_split`` and ``power_budget_4mw``.
   * - R2
     - gm sinks 11 mV over vdsat at tt and in triode at ss_cold
     - high
     - Wider sinks at L = 0.6 um, the replica nodes x and xq set by rppd, gm load gate tap at
       0.25 V
     - Schematic sign-off ``margin_typical`` 134.9 mV (tt), ``margin_cold`` 54.6 mV (ss_cold)
       and ``if_load_margin`` 29.5 mV (ss_hot, -20 dBm)
   * - R3
     - CMFB output was a diode, with a loop gain of 4.9 dB at ss_hot and the CM 77 mV low
     - high
     - Degenerated pair with a mirror, Cc and Rz on its output as the dominant pole and zero,
       second stage and a current output into a diode in ifload
     - Sign-off ``cmfb_loop_gain`` 37.1 to 42.2 dB, ``cmfb_cm_error`` 5.2 to 7.7 mV and
       ``cmfb_phase_margin`` 76.7 to 89.5 degrees, every corner
   * - R4
     - One mismatch seed moved the untrimmed gain by 0.33 dB
     - medium
     - Three attempts were made. More diode fingers at L = 0.3 um changed nothing. L = 0.6 um
       mirrors, a 9 um quad diode and the bias devices with their real area gave 0.27 dB on the
       schematic. The power repairs then halved the gm diode current and the quad diode.
     - The sign-off mismatch samples give a gain before trim of 9.79 to 10.15 dB (0.36 dB)
       extracted, and every sample trims to 9.86 to 10.11 dB. On signoff/pending as
       ``r4_mismatch_spread``.
   * - R5
     - Noise is set after the split
     - low
     - Follows R1, stretch only
     - Sign-off ``nf_dsb`` 17.7 dB extracted (estimate), on signoff/pending as ``nf_dsb_stretch``
   * - R6
     - Two review tables
     - low
     - Merged into this table
     - This table
   * - L1
     - Benches reached inside the core by schematic names
     - high
     - Benches read only pins, gp, gn and the cut CMFB nets. Device figures come from
       signoff/schematic.toml.
     - Sign-off on the extracted core, where every bench ran at every corner
   * - L2
     - More CMFB gain alone runs into the second pole
     - high
     - Dominant pole on the amplifier's output (Cc 1.4 pF) with a zero that cancels the IF
       nodes' common-mode pole, sized from ss_hot and ff_cold
     - Sign-off ``cmfb_phase_margin`` 76.7 degrees at ff_cold with 42.2 dB of loop gain
   * - L3
     - No room in the IF column at 1.08 V once the CM is pinned
     - high
     - IF loads 216 um at L = 1 um (vdsat 0.26 V at ss_hot), reference 0.64 vdd, LO at the gates
       0.4 V peak with the quad sinks' vdsat lowered
     - Schematic sign-off ``if_load_margin`` 29.5 mV at ss_hot with the -20 dBm IF peaks, and
       sign-off ``compression`` -0.22 dB at ss_hot
   * - F1
     - Operating points that only ngspice's transient fallback reached (margins, mixer, cmfb)
     - medium
     - At -40 C and 1.08 V gmin stepping follows a branch with the reference's cascodes off and
       stalls at a fold, and source stepping stalls with every device off. The benches now start
       the op from a .nodeset of 13 nets at the ss_cold working point, which still converges with
       every value moved by 40 mV (12 of 12). The working point itself is unique: a vdd sweep up
       and down, the fallback and a full nodeset agree to 0.4 uV
     - The margins, mixer and cmfb logs hold no fallback at any corner (schematic sign-off
       ``margin_cold`` 54.6 mV as before; mixer at ss_cold 8.72 dB as before, its op in 3 s
       instead of 36 s). The fully extracted macro's mixer, whose flat netlist names no such nets,
       still falls back at ss_cold; its figure comes from the 25 ns transient that follows.
   * - F2
     - The gm_split bench settled at ss_cold with dp at 43 mV and 9.9 mA
     - medium
     - Not a second state: the same DC failure sent ngspice to its 10 us fallback, in which the
       bench's 1 uF capacitors on dp and dn had charged only to 43 mV. Newton from that state goes
       straight to dp 0.478 V at 2.67 mA. The bench has the nodeset and prints dp_v and supply_ma
     - ``make block B=gm_split CORNER=ss_cold``: dp 0.478 V, 2.67 mA, split -7.59 dB (tt -7.85).
       Sign-off ``ramp_start`` 0.00 % at every corner: a supply ramp with pd low lands where
       a wake-up does (supply current and IF common mode)
   * - F3
     - Power 2.4% under its limit before power-down, decoupling and the drawn wiring
     - medium
     - The pd switches are off while the macro runs (their leakage is in nA), the decoupling is
       cmim only, and the fully extracted macro's power is printed beside the leaf-extracted one
     - Sign-off ``power`` 4.48 mW at tt (leaves extracted). Macro sign-off ``power_macro``
       4.48 mW at tt (fully extracted, code 1000, the code the trim finds at tt)
   * - F4
     - Datasheet gaps: LO drive, supply rejection, decoupling, mismatch record
     - low
     - 24 pF of decoupling drawn in the top; records of the LO drive range, supply rejection and a
       30-seed production trim
     - ``make mc``: 30 of 30 seeds trim into 9.5 to 10.5 dB (9.88 to 10.10), gain before trim
       9.57 to 10.20 dB (doc/mc_tt.md). ``make lo-drive``: 0.23 to 0.51 dB of gain change from -3
       to +3 dBm (doc/lo_drive.md). ``make psrr``: -93.1 and -38.6 dB to the differential IF at 1
       and 100 MHz (doc/supply_rejection.md). All on extracted views, outside CI
   * - F5
     - Two feedback loops with no stability shown (gm loads' CM loop, reference's flat branch)
     - medium
     - Tian's method on a copy of the block that bench/loops.tcl cuts itself at the load gates
       (gm) and at MA's gate (bias), each loaded by the whole macro
     - Schematic sign-off ``gm_cm_loop_pm`` 105.2 to 110.2 degrees and ``ref_flat_loop_pm`` 64.2
       (ff_cold) to 75.2 degrees over the corners (at least 55)
   * - F6
     - The noise estimate counted IF-side noise at RF, RF-side noise at IF, and the source twice
     - low
     - Still .noise with the quad held in each phase, now with each device counted on its side
       (RF side at 5.8 GHz, IF side at 100 MHz against both sidebands of the source), the IF term
       referred to the source EMF, and the switches' balanced noise added for the share of the LO
       period spent crossing. The former figure is printed beside it as nf_crude_db
     - Sign-off ``nf_dsb`` 13.17 dB at tt (estimate, leaves extracted; crude 17.71 dB). tests/nf.test
       holds a resistor-only case with a hand answer of 10.000 dB
   * - M1
     - The CMFB's reference divider and a clamped start-up keep drawing in power-down
     - high
     - cmfb gets pd: MRT opens the divider, MXX holds the amplifier's second stage off, MIP and MIN
       take the IF pins to vdd. The start-up source is opened by MSUS. Every static path in
       power-down is listed below with its current at ff, 85 C, 1.32 V
     - Sign-off ``standby`` 0.008 to 0.096 uA over the corners (at most 1 uA); 1.77 uA at ff, 85 C,
       1.32 V (leaves, recorded); fault ``pd_re_switch_on`` fails ``ramp_off``
   * - M2
     - After a long power-down at ss_cold the cascoded reference can stay off
     - high
     - vcn goes to vdd in power-down (MXC), with the RE branch opened by MRES so that it draws
       nothing. The off state that leakage could still hold with the start-up sensing vn alone is
       G4 below
     - Sign-off ``wake_up`` 0.62 to 1.05 us over the corners after 100 us of power-down (at most 5 us),
       vcn at vdd during power-down and 0.81 V once awake at ss_cold
   * - M3
     - Drawing ref broke the startup bench and the circuit faults
     - high
     - The startup bench instantiates ref and the core apart with an ammeter in igm and prints
       igm x 4 / (12 + code). nsu and vcn are labelled in ref's top cell, and every circuit fault's
       build redraws ref from the patched netlist (``make netlist lay-ref``)
     - Ref sign-off ``startup_drawn`` 6.42 to 11.26 uA (ss_cold to ss_hot); sign-off faults ``bias_startup_never_lets_go``
       (startup), ``trim_msb_half_units`` (model_gain) and ``pd_re_switch_on`` (ramp_off) each fail
       their row on the redrawn ref
   * - M4
     - A wake-up run with RF and LO applied would take hours
     - medium
     - The pd benches keep RF and LO off and run at a 10 ns step bound, and the ramp with pd high
       is a bench of its own (21 us) so that the pd fault reruns only that. The gain after a
       wake-up with RF and LO on is a record (``make wake-gain``)
     - One pd run takes 2 min 54 s alone at tt on the extracted leaves, and one pd_off run 40 s
       (doc/failures.md, entry 21). ``make wake-gain CORNER=tt`` (leaves, outside CI, 1.01 us at
       the RF step bound): 9.93 dB 1.0 us after pd falls, against 9.94 dB on the mixer bench
   * - M5
     - The I/Q balance rows would fail on today's mismatch
     - medium
     - Belongs to the quadrature pair, not built yet
     - On signoff/pending as ``m5_iq_balance``
   * - G1
     - Every finger of the drawn leaves is simulated as its own instance (692 MOS instances for
       the leaves' transistors): one whole-mixer run takes 68 s, and CI took 55 min and 269
       CPU-minutes
     - high
     - The project's extraction (``make pex``, layout/merge.tcl) takes signoff's and writes each
       group of identical parallel fingers as one kit instance with m, the finger's w and l and
       the junction areas averaged per net (114 instances). signoff/ulu_fold.toml signs off on it
       through its ``extracted`` keys, and every circuit fault's build (``make merged-ref``) makes it
       again. core.toml and macro.toml keep signoff's own netlists. Never ng, whose gate
       capacitance is about 30 % lower
     - ``make views-compare`` (doc/views_compare.md): gain at code 1000 equal on both netlists to
       0.0001 dB at every corner, 15 to 20 s a run against 66 to 69 s. tests/merge.test: the
       known-answer merge of ten fingers facing both ways with a dummy beside them, and the kit's
       m = 10 against ten fingers (same drain current and Cgg) and ng = 10 (Cgg 29 % low). CI time in P5
   * - G2
     - The vdd and vss pins are 1 um rails of Metal3 (2 mA) and the core's vss return hangs on
       single-via tabs, while the macro can draw about 6.6 mA
     - high
     - Not done in this release
     - On signoff/pending as ``g2_supply_rails``
   * - G3
     - Supply ripple reaches the IF common mode amplified, +9.5 dB at 100 MHz
     - medium
     - Not done in this release (P2 says which loads carry it)
     - On signoff/pending as ``g3_if_cm_ripple``
   * - G4
     - The start-up senses vn alone: at ss_cold, with 0.3 nS of leakage on every node, the
       reference has a DC state with its cascodes off and the start-up released
     - medium
     - The sense is a NAND of vn and vcn (MSPC beside MSP, MSNC in series with MSN), so the
       start-up injects while either is low. vcn still goes to vdd in power-down, where vn is
       held low, so a wake-up is always injected. The start-up fault is planted again on MSNC
     - Schematic sign-off ``startup_dc_shunt`` (bench/startup_dc.sp: gshunt 0.3 nS, operating point
       from the off state): 6.43 uA at ss_cold, where the vn-only sense gave 0.0076 uA with vcn at
       0.06 V; 8.94 to 11.27 uA at the other corners. Sign-off ``startup`` 6.42 to 11.26 uA, fault
       ``bias_startup_never_lets_go`` (MSNC's gate on its own source) fails it at every corner
   * - G5
     - The production trim is hard to read as a procedure: trim/trim.tcl was 895 lines
     - low
     - trim/trim.tcl holds the procedure that a tester runs (the measurement, the search, the
       hold and the printed figures, 118 lines); deck writing, header handling, views and the hold
       and sweep pages are in trim/runs.tcl
     - tests/trim.test passes, its view tests moved to the merged default; the sign-off's codes
       are unchanged (1000, 1010, 1010, 0101)
   * - P1
     - Sensing vcn or n1 alone breaks a row: vcn starts at vdd after power-down, and n1 is too
       low at ss_cold to release the start-up
     - high
     - The two-input sense of G4: vn is held low in power-down, so the start-up injects at every
       wake-up, and it lets go once both vn and vcn are up
     - Sign-off ``wake_up`` 1.05 us at ss_cold and 0.62 us at ff_cold, with vcn at vdd in
       power-down and 0.81 and 0.64 V once awake (``pd`` prints vcn_pd_v and vcn_on_v)
   * - P2
     - The IF loads are not the supply ripple's path to the IF common mode; the gm loads are
     - medium
     - Not done in this release
     - On signoff/pending as ``g3_if_cm_ripple``
   * - P3
     - The current budget of G2 was taken at code 0101, not 1111, and left out the core's vss
       return through the decoupling plate's tabs
     - high
     - Not done in this release
     - On signoff/pending as ``g2_supply_rails``
   * - P4
     - The make targets would stay on signoff's one-finger netlists while the sign-off runs the
       merged ones, and a merged netlist with Magic's first line would be mislabelled
     - medium
     - Each netlist names itself in its first line (``* core, extracted by the project: ...``), the
       trim and the records check it, and trim, hold, mc, model-check, lo-drive, psrr and
       wake-gain take the merged leaves by default; lo-drive and psrr keep the whole extracted
       macro of macro.toml as their first view
     - ``make trim CORNER=tt`` prints code 1000 and 9.938 dB, as the sign-off's trim does; the
       hold pages, model records, the 30-seed record, lo-drive and psrr were run again and name
       their netlists; tests/trim.test 6.9 to 6.13 refuse a mislabelled leaf
   * - P5
     - The CPU budget left out the fault reruns and the builds
     - medium
     - .ci/run prints the user and system time of the whole ``make test``
     - Clean-clone CI (``.ci/run``, empty HOME, 8 cores): 678 s and 64.9 CPU-minutes alone, 698 s
       and 67.0 CPU-minutes with the lock compared, against 3375 s and 269 CPU-minutes in the
       previous release; the ulu_fold sign-off 622 s with its three faults. Every configuration
       ends SIGNOFF PASS

Static paths in power-down
--------------------------

Every block's static paths while the macro runs, what holds each off with pd high, and what each
block still draws from vdd at ff, 85 C and 1.32 V, where leakage is largest. The currents are the
drain currents of each block's devices on vdd, from an operating point of the pd bench's deck with
pd high on the schematic at that corner, before the start-up's vcn sense (MSPC and MSNC, both off in
power-down) was added. Their sum, 1.77 uA, equalled that deck's supply current. With the two-input
start-up, ``signoff sim signoff/ulu_fold.toml pd --corner ff_cold --at temp=85`` on the extracted
leaves gives 1.77 uA 20 us after pd rises.

.. list-table::
   :header-rows: 1
   :widths: 10 32 34 24

   * - Block
     - Static paths while running
     - Held off in power-down by
     - From vdd at ff, 85 C, 1.32 V
   * - gm
     - loads, pair and sinks (2.2 mA), replica stack
     - igm to vss (MOG in trim), RF gate bias vbg to vss (MXB)
     - 0.86 uA, of which the loads 0.77
   * - quad
     - switches and sinks (1 mA from the IF loads), replica
     - iq to vss (MOQ)
     - 0.01 uA
   * - ifload
     - fixed loads, steered loads and their diode
     - il to vdd (MOL)
     - 0.05 uA
   * - cmfb
     - reference divider (8 to 10 uA), amplifier and output stage
     - MRT opens the divider, icm to vss (MOC), x to vdd (MXX), IF pins to vdd (MIP, MIN)
     - 0.31 uA, of which 0.24 through MIP and MIN into the switches and quad sinks
   * - bias
     - beta multiplier, cascode bias, temperature-flat branch, outputs, start-up
     - vp to vdd (MXP), vn to vss (MXN), vcn to vdd (MXC) with RE opened (MRES), vq to vdd
       (MXQ), y to vss (MXY), start-up source opened (MSUS)
     - 0.41 uA: MXP 0.16, MXC 0.15, MOL 0.06
   * - trim
     - units and switches into the gm diode (0.1 to 0.2 mA)
     - units off with itrim at vdd, igm to vss (MOG)
     - 0.14 uA
