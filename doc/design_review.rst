Design review
=============

The plan and the first whole circuit were reviewed three times: the plan before any circuit (DR1
to DR9), the plan a second time (cases 1 and 2), the first whole circuit on the schematic (R1 to
R6), and the layout plan (L1 to L3). Every finding below has the case that failed, its severity,
what was done, and the run or test that shows the result.

Runs named here:

- *sign-off*: ``signoff run signoff/ulu_fold.toml`` of 2026-12-25, with the core extracted from
  its layout and cmfb, bias and trim as schematics (signoff labels such rows "on the schematic"
  because three blocks have no layout; the core in every run is the extracted one);
- *core sign-off*: ``signoff run signoff/core.toml``, SIGNOFF PASS;
- *schematic sign-off*: ``signoff run signoff/schematic.toml`` (device probes, schematic);
- *schematic runs*: ``signoff sim signoff/ulu_fold.toml BENCH --schematic``, every block from its
  schematic and no wire loads;
- block benches: ``make block B=NAME CORNER=C`` on the schematics, whose wire-load estimates on dp,
  csp, the gates and the LO nets are set to the drawn core's extracted capacitance.

Severity: *high* fails a binding row, *medium* takes away the margin that a binding row needs,
*low* affects a record or a budget only.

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
     - Gm raised and node budgets set; the RF split is still over budget (R1)
     - sign-off ``mix_typical`` 9.96 dB extracted at tt (at least 8); core sign-off
       ``gain_extracted`` 8.36 to 10.01 dB over the corners
   * - DR2
     - Trim range leaned the wrong way; no upper neighbour of 1111
     - high
     - igm = I_u (12 + code); the search clamps at 0000 and 1111 and prints range_end
     - ``make sweep CORNER=tt|ss|ff`` (doc/gain_vs_code_*.md): largest step 0.44 dB at tt;
       sign-off ``gain_trimmed`` 9.96 to 10.08 dB extracted, codes 1000 (tt), 1010 (ss), 0101
       (ff), no clamp; tests/search.test covers the clamp
   * - DR3
     - An LO phase could not be held through the AC-coupled LO pins
     - medium
     - gp, gn are core ports driven by the benches through 25 ohm
     - cmfb bench prints each of balanced, phase A and phase B; nf prints both phases
   * - DR4
     - Quad DC fell at cold while its RF current did not
     - high
     - Quad sinks fed from the temperature-flat branch, 0.5 mA a side at every corner
     - sign-off ``compression`` -0.17 to -0.24 dB extracted (at least -1); ``iip3`` -3.18 dBm
       extracted (tones at -24 dBm)
   * - DR5
     - Headroom did not close at 1.08 V, ss, -40 C
     - high
     - Load gates on a tap below the drain CM; replica nodes set by rppd (R2)
     - schematic sign-off ``margin_cold`` 54.6 mV at ss_cold, ``margin_typical`` 134.9 mV at tt
   * - DR6
     - CMFB margin of 5 to 20 degrees with full-size steered loads
     - high
     - Steered share about 15 to 20%; dominant pole placed on purpose (R3)
     - sign-off ``cmfb_phase_margin`` 76.7 to 89.5 degrees, every corner and LO state
   * - DR7
     - A transient that stopped early was accepted
     - high
     - The measurement refuses a run unless it covers the window with its step bound and a
       clean log
     - tests/rawfile.test, tests/measure.test (``tclsh tests/all.tcl``)
   * - DR8
     - Search and hold conditions could coincide
     - high
     - The trim replaces the header's .temp and vdd lines and reads them back from each run
     - tests/trim.test; sign-off trim at ss_hot: search 27 C and 1.2 V, hold 85 C and 1.08 V,
       gain 10.08 dB searched and 9.72 dB held
   * - DR9
     - No room for CI time
     - low
     - One OpenMP thread a run; extracted runs bounded by the step rule
     - one extracted whole-mixer transient 44 s alone (budget 60 s); 47 to 65 s with eight runs in
       parallel in the sign-off run; the whole sign-off run 12.8 minutes (``.ci/run`` prints each
       bench's time)
   * - Case 1
     - IF loads and quad sinks on different temperature laws
     - high
     - il and icm come from the temperature-flat branch that feeds iq
     - ``make block B=bias_op CORNER=C``; sign-off cmfb rows at every corner
   * - Case 2
     - Rows that bind the extracted core could pass on the schematic
     - high
     - The core carries its layout key in signoff/ulu_fold.toml, so every row there, the trim
       search and hold included, runs on the extracted core; the trim prints ``# core extracted``
     - sign-off: every locked row but model_gain met on the extracted core
   * - R1
     - The RF split loses 5 dB at tt and power pays for it
     - high
     - Three attempts: sink drains cut; pair, switch and capacitor sizes traded for gain per
       milliampere; two layout passes that took the wiring part of dp from about 50 to 13 fF,
       while the wider pair and the 3.4 pF Cc brought their own capacitance (dp 58 fF, csp
       62 fF). Most of what is left is in the device cells and capacitor plates. The split stays
       open; power after trim is met at 4.49 mW, the project's 4.0 mW budget is not
     - ``make block B=gm_split CORNER=tt``: dp -4.73 dB, common source -3.12 dB, total -7.85 dB
       with the extracted node loads (first cut: -4.97 dB with 10 and 20 fF estimates); at
       ss_cold ngspice settles this bench with dp at 43 mV and the figure is void;
       signoff/pending ``dr1_rf_split``, ``power_budget_4mw``
   * - R2
     - gm sinks 11 mV over vdsat at tt and in triode at ss_cold
     - high
     - Wider sinks at L = 0.6 um, the replica nodes x and xq set by rppd, gm load gate tap at
       0.25 V
     - schematic sign-off ``margin_typical`` 134.9 mV (tt), ``margin_cold`` 54.6 mV (ss_cold),
       ``if_load_margin`` 29.5 mV (ss_hot, -20 dBm)
   * - R3
     - CMFB output was a diode: loop gain 4.9 dB at ss_hot, CM 77 mV low
     - high
     - Degenerated pair with a mirror, Cc and Rz on its output as the dominant pole and zero,
       second stage and a current output into a diode in ifload
     - sign-off ``cmfb_loop_gain`` 37.1 to 42.2 dB, ``cmfb_cm_error`` 5.2 to 7.7 mV,
       ``cmfb_phase_margin`` 76.7 to 89.5 degrees, every corner
   * - R4
     - One mismatch seed moved the untrimmed gain by 0.33 dB
     - medium
     - Three attempts: more diode fingers at L = 0.3 um (no change); L = 0.6 um mirrors, a 9 um
       quad diode and the bias devices with their real area (0.27 dB on the schematic); the power
       repairs then halved the gm diode current and the quad diode
     - sign-off mismatch samples: gain before trim 9.79 to 10.15 dB (0.36 dB) extracted, every
       sample trimmed to 9.86 to 10.11 dB; signoff/pending ``r4_mismatch_spread``
   * - R5
     - Noise is set after the split
     - low
     - Follows R1; stretch only
     - sign-off ``nf_dsb`` 17.7 dB extracted (estimate); signoff/pending ``nf_dsb_stretch``
   * - R6
     - Two review tables
     - low
     - Merged into this table
     - this file
   * - L1
     - Benches reached inside the core by schematic names
     - high
     - Benches read only pins, gp, gn and the cut CMFB nets; device figures come from
       signoff/schematic.toml
     - sign-off on the extracted core: every bench ran at every corner
   * - L2
     - More CMFB gain alone runs into the second pole
     - high
     - Dominant pole on the amplifier's output (Cc 1.4 pF) with a zero that cancels the IF
       nodes' common-mode pole; sized from ss_hot and ff_cold
     - sign-off ``cmfb_phase_margin`` 76.7 degrees at ff_cold with 42.2 dB of loop gain
   * - L3
     - No room in the IF column at 1.08 V once the CM is pinned
     - high
     - IF loads 216 um at L = 1 um (vdsat 0.26 V at ss_hot), reference 0.64 vdd, LO at the gates
       0.4 V peak with the quad sinks' vdsat lowered
     - schematic sign-off ``if_load_margin`` 29.5 mV at ss_hot with the -20 dBm IF peaks;
       sign-off ``compression`` -0.22 dB at ss_hot
