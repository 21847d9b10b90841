# Design failures

These are the design failures met while building ulu-fold, each with its cause and its fix. Unless
an entry says otherwise, figures are from the schematic (xschem netlists, no layout) at tt, run with
`signoff sim signoff/ulu_fold.toml BENCH --corner tt` or with a block bench of bench/block/.

## 1. First cut gave 6.5 dB instead of at least 8 dB (mixer, tt)
The RF current was lost before it reached the IF loads. The pair ran at 0.6 mA a side with about
25 ohm of degeneration, so Gm_half was low, and at 5.8 GHz part of the current went into the dp
node (load PMOS and wiring) and the quad's common-source node instead of through Cc and the
on-switch. The fix was 1.1 mA a side in the pair (80u/0.13, 16 fingers), degeneration down to about
5 ohm, load-gate tap resistors up to about 10 kohm, Cin 3 pF, Cc 36u x 36u and switches 32u/0.13.
The gain at code 1000 rose to 10.3 dB (mixer bench, tt).

## 2. IF common mode dropped in the transient and with an LO phase held (mixer, cmfb)
The quad sinks (L = 0.3 um) sat at the knee with Vds about 0.17 V, and the sink mirrors had diode
fingers narrower than the output fingers, so narrow-width effects moved the ratio. The sink current
then rose as the common-source node rode up, and it pulled the IF common mode below what the
steered 15% of the load could restore. The fix was quad sinks at L = 0.5 um with equal finger
widths in diode and outputs, and a cascode on the sink diode made of a replica switch (MQC, gate at
the LO bias), so that the diode sees the sink's Vds. The IF common mode was then 0.72 V balanced
and 0.57 V with a phase held (cmfb bench, tt).

## 3. gm sink current 0.91 mA instead of 1.08 mA a side (core_op, tt)
The gm sink diode sat at its own Vgs while the sinks saw only the source voltage of the pair, and
the Vds difference moved the current by 16%. A replica of the pair device (MRC, gate at the RF gate
bias) was put in series with the diode, so that the diode's drain sits where the sinks' drains sit.
The sinks then carried 1.10 mA a side at code 1000.

## 4. Bias: il did not track iq, and the reference moved with the supply (bias_op, all corners)
il first came from the constant-gm outputs (case 1 of the design review), and the il mirror used a
narrower finger than its diode. The beta multiplier's current also moved several percent between
1.08 and 1.32 V. The fix was il from the same temperature-flat branch as iq with matched fingers
(il/iq 0.97 to 0.98 at every corner), cascodes on the beta multiplier, and a compensation capacitor
on the flat branch's loop.

## 5. Trim block: two diodes where the gm block has one
The trim block's output was first sized for a gm input of two diodes in parallel. The gm block has
a single diode, so the ratio came out wrong. The trim units were sized again against the single gm
diode, first for igm = I_u (8 + code) with I_u 5.625 uA, then for I_u (12 + code) with I_u 5 uA
(entry 8).

## 6. Bench faults in ngspice control blocks
Three behaviours of ngspice broke benches. `$var.suffix` is parsed as a vector suffix, a failed
`meas` keeps its previous value, and the vectors of a plot are lost after `destroy`. The benches now
put braces around variable names, test every meas result for failure before printing it (a failed
measure voids the figure), and copy values into variables before a plot is destroyed.

## 7. IF common mode collapsed at ss_cold with the LO on, 2.7 dB instead of 8 (mixer, trim, cmfb)
The first all-corner sign-off run gave mixer.gain_db 2.75 dB and trim.gain_db 3.05 dB at ss_cold.
The cmfb bench found no crossover with an LO phase held at ss_hot, ss_cold and ff_cold (loop gain
under 0 dB, IF common mode 0.21 V at ss_cold and 0.44 V at ss_hot).

bench/block/held_op.sp at ss_cold showed two causes. First, the sink diode's cascode replica had
its gate at the LO bias. With the LO on (or a phase held) the quad's source nodes rode up about
0.2 V while the diode's drain did not, and channel-length modulation then gave the sinks 11% more
current (669 against 604 uA at tt). Second, the CMFB tail came from the constant-gm icm, which fell
to about 5.5 uA at ss_cold. The steered loads (9 x the amplifier's branch) could then add at most
about 100 uA a side, less than the sinks took beyond the fixed loads.

The replica switch was split in two halves with their gates on gp and gn, so that the diode's drain
follows the source nodes in every LO state (sink 602 uA balanced and 602 uA held at ss_cold). icm
was taken from the temperature-flat branch (11.5 uA), so that the steering range follows the sinks
it balances. After the fix mixer.gain_db was 8.99 dB at ss_cold with the IF common mode at 0.636 V
in the transient, and cmfb.pm_deg was 87.1 (tt), 123.3 (ss_hot), 86.1 (ss_cold) and 69.2 degrees
(ff_cold), with every state measured.

## 8. Largest trim step 0.64 dB against the 0.45 dB budget (trim, tt)
The first gain-versus-code sweep (`make sweep CORNER=tt`, igm = I_u (8 + code)) gave 6.59 dB at
0000 and 7.23 dB at 0001, a 0.64 dB step. The plan took the gain to go as igm^0.4 (8 log10 of the
current ratio), which gives 0.41 dB for 8 to 9 units. The ends of the sweep (6.59 dB at 8 units,
11.96 dB at 23 units) give an exponent of 0.63, because the pair runs near moderate inversion and a
larger current also lowers the common-source node's share of the RF current.

The fix was a base leg of 12 units and I_u = 5 uA (20 uA / 4, each unit equal to an input-diode
finger), so igm = I_u (12 + code) and the largest step is 12.6 log10(13/12) = 0.44 dB. The sweep
after the fix ran from 8.17 dB at 0000 to 12.16 dB at 1111, with the largest step 0.43 dB (0000 to
0001) and the tt 10 dB point at 0101 (9.99 dB). The trimmed codes were 0101 (tt), 0110 (ss) and
0011 (ff), all inside the range (sign-off run of 2026-12-24).

## 9. gm sinks in triode at ss_cold, and the review's 0.755 mA (margins bench, schematic)
At ss_cold and code 1000 the gm sink sat at Vds 0.142 V against a vdsat of 0.162 V. The replica
node x, which sets the sinks' Vds, was the drain of a small NMOS (MR2) in triode with its gate at
vbg, and at -40 C and the slow corner it pulled x down to about 0.12 V. The 0.755 mA in the branch
is what the constant-gm bias asks there, not a current lost to triode. x is now set by an rppd
resistor under the replica (Rx, x = I_rep Rx), so it follows the sinks' overdrive, and the sinks
are wider for a lower vdsat. The least margin became 56 mV at ss_cold.

## 10. Gain at ss_hot fell to 6.5 dB when the quad's source nodes were raised (mixer, schematic)
Raising csp for the quad sinks' margin took the room that the on-switch needs when the LO peak
rides the source node up. At 1.08 V the switches went into triode for part of each LO cycle. The
fix was wider, shorter quad sinks with a lower vdsat, so that csp can sit near 0.3 V with the
margin kept. The CMFB repair then pinned the IF common mode at its reference, which returned 60 to
80 mV to the switches at ss_hot.

## 11. The untrimmed gain spread 0.66 dB over six mismatch samples (mixer, schematic)
The gm sink mirror ran at gm/Id near 20 from a small diode, so a few millivolts of threshold offset
moved the sink current by 8%. The bias block's devices with m= drew one mismatch sample for the
whole set of units (the kit's model), which also overstated the reference's spread. The fix was a
sink mirror at L = 0.6 um, a larger quad sink diode, and the bias block's devices drawn as single
multi-finger devices with their real area. The spread fell to 0.27 dB, and the later power repairs
(entry 15) took it back to about 0.5 dB (signoff/pending, r4_mismatch_spread).

## 12. The first drawn core lost 2 dB against the schematic (mixer, extracted)
dp, dn and the quad's source nodes ran about 150 um of TopMetal1 to Cc, which put 67 fF on dp and
62 fF on csp against estimates of 10 and 20 fF. Measured on the schematic, each fF costs about
0.018 dB on dp and 0.016 dB on csp. The new floorplan has the pair on the axis, the loads and Cc
right at dp and dn, and the quad rows beside their Cc. Most of what is left is inside the kit's
device cells (drain to source Metal1) and the capacitor plates.

## 13. The core's sign-off row was judged on the schematic (signoff/core.toml)
A row of kind analog is held on the schematic while any block that its bench simulates has no
layout, and cmfb, bias and trim were listed as cells with no layout. The core configuration now
lists only the core, and the mixer deck takes the other blocks' schematics from spice/blocks.spice,
as the row itself asks.

## 14. CMFB repair: second stage, first lag-lead loop, steered loads (cmfb, if_margin, schematic)
The CMFB repair met these failures on the way:

- An NMOS second stage left the first stage's output 0.2 to 0.3 V from the mirror diode, so the
  pair and the mirror went into triode at ss_hot (error -28 mV). A PMOS second stage matched to the
  mirror, with an NMOS output mirror, fixed it.
- The first lag-lead version, with long-L mirror and output devices, had poles at 100 to 200 MHz
  and crossed at 97 MHz with a negative margin. Its oscillation also left the ss_cold transient
  operating point unsettled. A degenerated input pair and L = 0.5 um devices fixed it.
- A smaller compensation capacitor (0.4 to 0.6 pF) cut the ff_cold margin to 48 to 60 degrees.
- Steered loads of 24 um had -12 mV of margin at ss_hot, and 32 um fixed it.
- `if $a eq b` does not compare strings in ngspice control blocks, but `strcmp` does.

## 15. Power after trim 4.80 mW at tt on the extracted core (trim, extracted)
The folded cell carries the pair current and the quad current in separate branches, and the RF
split lost 5.6 dB, so the trim needed code 1010 to reach 10 dB. The fix was more gain per
milliampere (a 140 um pair near weak inversion, 40 um switches, lighter degeneration, Cc 3.4 pF,
longer IF loads and a lighter CM sense), the quad at 0.5 mA a side, a gm sink ratio of 24 and
halved replica feeds.

## 16. Parallel simulations ran several times slower than one (signoff, trim)
The OSDI device models evaluate with OpenMP threads, so each ngspice run took every core, and eight
runs in parallel fought over them (29 minutes of CPU for 4.5 minutes of wall clock). The Makefile
and CI now set OMP_NUM_THREADS=1, and one extracted whole-mixer run takes 44 s.

## 17. PMOS devices drawn with source and drain swapped (gm, quad, ifload schematics)
The kit symbol's drain is its lower pin, and the loads had their drain on vdd. With an even number
of fingers the larger diffusion then sat on dp, with about 13% more junction there. The pins were
swapped on every such PMOS.

## 18. DRC M3.b notch between two via pads on one track (layout)
Tracks were 0.3 um wide between 0.38 um via pads, and two pads 0.04 um apart left a notch. Metal3
tracks are now drawn as wide as a via pad.

## 19. Trim-code bench at twice the block's current (trim_codes block bench)
The bench still fed 20 uA into each copy of the trim block and divided by 5 uA for the unit count
after I_u had been halved to 2.5 uA (itrim 10 uA), so its code table ran at twice
the real current density. It now feeds the 10 uA of the bias block, and `make block B=trim_codes
CORNER=tt` (schematic) reads 12.12 units at code 0000 and 20.18 at 1000.

## 20. Standby current depended on what the macro did before power-down (pd bench)
The first power-down left the gm stage's RF gate bias vbg to discharge through its diode MR1 alone.
After a power-down from the running state vbg held 0.27 V for tens of microseconds, so the pair
conducted in weak inversion into the gm sinks. The standby current 20 us after pd rose was then
0.90 uA at ss_hot, where a ramp with pd high gave 0.10 uA, and 10.4 uA at ff, 85 C, 1.32 V. A PMOS
clamp of the gm load gates to vdd was tried first and only moved the current into the Ra and Rt
network, which joins those gates to dp (9.2 uA through the clamp at ff, 85 C). The fix was the NMOS
MXB, which takes vbg to vss in power-down: 0.096 uA at ss_hot and 1.77 uA at ff, 85 C, 1.32 V
(`signoff sim signoff/ulu_fold.toml pd --schematic`, with `--at temp=85` for the last).

## 21. The power-down bench took six minutes a run on the extracted leaves (pd bench)
The bench simulates 140 us and then 21 us, and at a 5 ns step bound the extracted core took 6 min
12 s a run alone at tt, which the four corners and the pd fault could not afford in CI. RF and LO are
off in these runs, so nothing in them needs a step under 10 ns. At 10 ns the run takes 2 min 54 s,
and the wake-up time moves from 0.724 to 0.728 us.

## 22. CI doubled once every leaf was drawn (CI)
With core, cmfb and ref all extracted, each finger of a multi-finger device is a device of its own
in the simulated netlist (775 devices against 187 instances in the schematics), and one
whole-mixer run takes 88 s alone at tt against 44 s with only the core drawn. The clean-clone CI
took 3375 s alone on an idle machine, with the ulu_fold sign-off at 3321 s. The configurations were set to run three at a
time, and the ramp with pd high became a short bench of its own so that the pd fault reruns only
that. The fix is the project's extraction (`make pex`, layout/merge.tcl), which writes each group of
identical parallel fingers as one kit instance with m: 114 instances in place of 692, 15 to 20 s a
mixer run against 66 to 69 s, and the same gain to 0.0001 dB at every corner
(doc/views_compare.md). Merging into one multi-finger instance with ng would have been wrong, since
the kit gives such an instance about 30 % less gate capacitance (tests/merge.test, merge-4.1).

## 23. The leakage check found no off state because ngspice dropped the shunt (startup_dc bench)
The first start-up DC check, with `.option gshunt=0.3n` and a .nodeset at the off state, gave the
reference running at ss_cold on the old vn-only sense, where the off state was known to exist. A
small test circuit showed the cause: ngspice adds gshunt only at the end of gmin stepping, so an
operating point that converges directly carries no leakage at all. The bench now skips the first
plain iteration (`optran 0 1 1 1n 1n 0`, which also cuts the transient fallback to 1 ns so that a
failed solve cannot start the reference), and the old circuit then reads 0.0076 uA at ss_cold with
vcn at 0.06 V (schematic). With 0.3 nS resistors on the bias and trim nets alone the old circuit had
no off state, because gshunt also loads every device's inner nodes.

## 24. The start-up's series pair did not fit its row (ref layout)
The two-input sense puts MSNC in series with MSN, with sd on top and vss below. The row scheme
of layout/ref.tcl draws each device between a top and a bottom channel, and the bns row could take
no more tracks without making ref taller than the 0.3 um the top leaves. The pair went to the end
of the bnc row, with sd on a new bottom track joined to bp3's sd track by a Metal4 jog. Moving the
rows then put a vss trunk 0.47 um from the capacitor's own vss tab (M4.b), and that trunk now takes
the tab's column. ref is 8.7 um wider (19,870 um2) and the macro's outline is unchanged.

