Design review
=============

The plan was reviewed twice (DR1 to DR9, then cases 1 and 2), the first whole circuit once on the
schematic (R1 to R6), and the layout plan once (L1 to L3). Every finding below has the case that
failed, its severity, what was done, and the run or test that shows the result.

These runs are named in the table:

- *Sign-off* is ``signoff run signoff/ulu_fold.toml`` of 2026-12-25, with the core extracted from
  its layout and cmfb, bias and trim as schematics. signoff labels such rows "on the schematic"
  because three blocks have no layout, but the core in every run is the extracted one.
- *Core sign-off* is ``signoff run signoff/core.toml``, which ends SIGNOFF PASS.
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
