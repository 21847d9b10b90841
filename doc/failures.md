# Design failures

Each failure met while building ulu-fold, with its cause and its fix. Figures are from the schematic
(xschem netlists, no layout) at tt unless said, from `signoff sim signoff/ulu_fold.toml BENCH --corner tt`
or the block benches under bench/block/.

## 1. First cut gave 6.5 dB instead of at least 8 dB (mixer, tt)
Cause: the RF current was lost before it reached the IF loads: the pair ran at 0.6 mA a side with
about 25 ohm of degeneration, so Gm_half was low, and at 5.8 GHz part of the current went into the
dp node (load PMOS and wiring) and the quad's common-source node instead of through Cc and the
on-switch.
Fix: 1.1 mA a side in the pair (80u/0.13, 16 fingers), degeneration down to about 5 ohm, load-gate
tap resistors up to about 10 kohm, Cin 3 pF, Cc 36u x 36u, switches 32u/0.13. Gain at code 1000
rose to 10.3 dB (mixer bench, tt).

## 2. IF common mode dropped in the transient and with an LO phase held (mixer, cmfb)
Cause: the quad sinks (L = 0.3 um) sat at the knee with Vds about 0.17 V, and the sink mirrors had
diode fingers narrower than the output fingers, so narrow-width effects moved the ratio; the
sink current then rose with the common-source node's ride-up and pulled the IF common mode
below what the steered 15% of the load could restore.
Fix: quad sinks L = 0.5 um with equal finger widths in diode and outputs, and a cascode on the
sink diode made of a replica switch (MQC, gate at the LO bias), so that the diode sees the sink's
Vds. IF common mode 0.72 V balanced, 0.57 V with a phase held (cmfb bench, tt).

## 3. gm sink current 0.91 mA instead of 1.08 mA a side (core_op, tt)
Cause: the gm sink diode sat at its Vgs while the sinks saw only the source voltage of the pair;
the Vds difference moved the current by 16%.
Fix: a replica of the pair device (MRC, gate at the RF gate bias) in series with the diode, so the
diode's drain sits where the sinks' drains sit. 1.10 mA a side at code 1000.

## 4. Bias: il did not track iq, and the reference moved with the supply (bias_op, all corners)
Cause: il first came from the constant-gm outputs (finding 1 of the second plan review), and the
il mirror used a narrower finger than its diode; the beta multiplier's current moved several
percent between 1.08 and 1.32 V.
Fix: il from the same temperature-flat branch as iq with matched fingers (il/iq 0.97 to 0.98 at
every corner), cascodes on the beta multiplier, and a compensation capacitor on the flat
branch's loop.

## 5. Trim block: two diodes where the gm block has one
Cause: the trim block's output was first sized for a gm input of two diodes in parallel; the gm
block has a single diode, so the ratio came out wrong.
Fix: trim units sized against the single gm diode (first igm = I_u (8 + code), I_u 5.625 uA;
now I_u (12 + code), I_u 5 uA, see entry 8).

## 6. Bench faults in ngspice control blocks
Cause: `$var.suffix` is parsed as a vector suffix; a failed `meas` keeps its previous value; vectors
of a plot are lost after `destroy`.
Fix: braces around variable names, every meas result tested for failure before printing (a
failed measure voids the figure), values copied into variables before a plot is destroyed.

## 7. IF common mode collapsed at ss_cold with the LO on: 2.7 dB instead of 8 (mixer, trim, cmfb)
Seen: the first all-corner sign-off run gave mixer.gain_db 2.75 dB and trim.gain_db 3.05 dB at ss_cold,
and the cmfb bench found no crossover with an LO phase held at ss_hot, ss_cold and ff_cold (loop
gain under 0 dB; IF common mode 0.21 V at ss_cold, 0.44 V at ss_hot).
Cause, two parts (bench/block/held_op.sp at ss_cold): (a) the sink diode's cascode replica had its
gate at the LO bias, so with the LO on (or a phase held) the quad's source nodes rode up about
0.2 V while the diode's drain did not; the sinks' channel-length modulation then took 11% more
current (669 against 604 uA at tt); (b) the CMFB tail came from the constant-gm icm, which at
ss_cold fell to about 5.5 uA, so the steered loads (9 x the amplifier's branch) could add at most
about 100 uA a side, less than the sinks then took beyond the fixed loads.
Fix: the replica switch split in two halves with gates on gp and gn, so the diode's drain follows
the source nodes in every LO state (sink 602 uA balanced and 602 uA held at ss_cold); icm taken
from the temperature-flat branch (11.5 uA), so the steering range follows the sinks it balances.
After the fix: mixer.gain_db 8.99 dB at ss_cold, IF common mode 0.636 V in the transient;
cmfb.pm_deg 87.1 (tt), 123.3 (ss_hot), 86.1 (ss_cold), 69.2 deg (ff_cold), every state measured.

## 8. Largest trim step 0.64 dB against the 0.45 dB budget (trim, tt)
Seen: the first gain-versus-code sweep (`make sweep CORNER=tt`, igm = I_u (8 + code)) gave 6.59 dB at
0000 and 7.23 dB at 0001, a 0.64 dB step.
Cause: the plan took the gain to go as igm^0.4 (8 log10 of the current ratio), which gives
0.41 dB for 8 to 9 units; the sweep's ends (6.59 dB at 8 units, 11.96 dB at 23 units) give an
exponent of 0.63: the pair runs near moderate inversion, and a larger current also lowers the
common-source node's share of the RF current.
Fix: base leg of 12 units and I_u = 5 uA (20 uA / 4, each unit equal to an input-diode finger),
so igm = I_u (12 + code) and the largest step is 12.6 log10(13/12) = 0.44 dB. The sweep after the
fix: 8.17 dB at 0000 to 12.16 dB at 1111, largest step 0.43 dB (0000 to 0001), the tt 10 dB point
at 0101 (9.99 dB); trimmed codes 0101 (tt), 0110 (ss), 0011 (ff), all inside the range
(sign-off run of 2026-12-24).

## 9. gm sinks in triode at ss_cold, and the review's 0.755 mA (margins bench, schematic)
Seen: at ss_cold and code 1000 the gm sink sat at Vds 0.142 V against a vdsat of 0.162 V.
Cause: the replica node x, which sets the sinks' Vds, was the drain of a small NMOS (MR2) in triode
with its gate at vbg; at -40 C and the slow corner it pulled x down to about 0.12 V. The 0.755 mA
in the branch is what the constant-gm bias asks there, not a current lost to triode.
Fix: x is now set by an rppd resistor under the replica (Rx, x = I_rep Rx), so it follows the
sinks' overdrive, and the sinks are wider (lower vdsat). Least margin 56 mV at ss_cold.

## 10. Gain at ss_hot fell to 6.5 dB when the quad's source nodes were raised (mixer, schematic)
Cause: raising csp for the quad sinks' margin took the room the on-switch needs when the LO peak
rides the source node up; at 1.08 V the switches went into triode for part of each LO cycle.
Fix: wider, shorter quad sinks with a lower vdsat, so csp can sit near 0.3 V with the margin
kept; the CMFB repair then pinned the IF common mode at its reference, which returned 60 to 80 mV
to the switches at ss_hot.

## 11. The untrimmed gain spread 0.66 dB over six mismatch samples (mixer, schematic)
Cause: the gm sink mirror ran at gm/Id near 20 from a small diode, so a few millivolts of
threshold offset moved the sink current by 8%; the bias block's devices with m= drew one
mismatch sample for the whole set of units (the kit's model), which also overstated the
reference's spread.
Fix: sink mirror at L = 0.6 um, a larger quad sink diode, and the bias block's devices drawn as
single multi-finger devices with their real area. The spread fell to 0.27 dB; the later power
repairs (entry 15) took it back to about 0.5 dB (signoff/pending, r4_mismatch_spread).

## 12. The first drawn core lost 2 dB against the schematic (mixer, extracted)
Cause: dp, dn and the quad's source nodes ran about 150 um of TopMetal1 to Cc: 67 fF on dp and
62 fF on csp against estimates of 10 and 20 fF. Measured on the schematic, each fF costs about
0.018 dB on dp and 0.016 dB on csp.
Fix: a floorplan with the pair on the axis, the loads and Cc right at dp and dn, and the quad
rows beside their Cc. Most of what is left is inside the kit's device cells (drain to source
Metal1) and the capacitor plates.

## 13. The core's sign-off row was judged on the schematic (signoff/core.toml)
Cause: kind analog holds a row on the schematic while any block the bench simulates has no
layout; cmfb, bias and trim were listed as cells with no layout.
Fix: the core configuration lists only the core, and the mixer deck takes the other blocks'
schematics from spice/blocks.spice, as the row itself asks.

## 14. CMFB repair: second stage, first lag-lead loop, steered loads (cmfb, if_margin, schematic)
- An NMOS second stage left the first stage's output 0.2 to 0.3 V from the mirror diode, so the
  pair and mirror went into triode at ss_hot (error -28 mV). Fixed with a PMOS second stage matched
  to the mirror and an NMOS output mirror.
- The first lag-lead version, with long-L mirror and output devices, had poles at 100 to 200 MHz
  and crossed at 97 MHz with a negative margin; its oscillation also left the ss_cold transient
  operating point unsettled. Fixed by degenerating the input pair and L = 0.5 um devices.
- A smaller compensation capacitor (0.4 to 0.6 pF) cut the ff_cold margin to 48 to 60 degrees.
- Steered loads of 24 um had -12 mV of margin at ss_hot; 32 um fixed it.
- `if $a eq b` does not compare strings in ngspice control blocks; `strcmp` does.

## 15. Power after trim 4.80 mW at tt on the extracted core (trim, extracted)
Cause: the folded cell carries the pair current and the quad current in separate branches, and
the RF split lost 5.6 dB, so the trim needed code 1010 to reach 10 dB.
Fix: more gain per milliampere (a 140 um pair near weak inversion, 40 um switches, lighter
degeneration, Cc 3.4 pF, longer IF loads and a lighter CM sense), the quad at 0.5 mA a side, a
gm sink ratio of 24 and halved replica feeds.

## 16. Parallel simulations ran several times slower than one (signoff, trim)
Cause: the OSDI device models evaluate with OpenMP threads, so each ngspice run took every core,
and eight runs in parallel fought over them (29 minutes of CPU for 4.5 minutes of wall clock).
Fix: OMP_NUM_THREADS=1 in the Makefile and in CI; one extracted whole-mixer run takes 44 s.

## 17. PMOS devices drawn with source and drain swapped (gm, quad, ifload schematics)
Cause: the kit symbol's drain is its lower pin; the loads had their drain on vdd. With an even
number of fingers the larger diffusion then sat on dp, about 13% more junction there.
Fix: the pins swapped on every such PMOS.

## 18. DRC M3.b notch between two via pads on one track (layout)
Cause: tracks were 0.3 um wide between 0.38 um via pads; two pads 0.04 um apart left a notch.
Fix: Metal3 tracks are drawn as wide as a via pad.
