Second review of the plan
=========================

Cases from the second review of the plan that held for the design, each with the run that
shows what was done and what is still open. The first review (DR1 to DR9) is tracked in the
project's review table, doc/review.md.

Case 1: IF loads and quad sinks on different temperature laws
--------------------------------------------------------------

The case held. The quad sinks (iq) were flat in temperature, while the fixed 85% of each IF
load took its current from a constant-gm output (il), which rises with absolute temperature.
At 85 C the fixed load alone could supply more than the sink takes, so the steered 15% would
turn off and the CMFB loop would open; at -40 C the steered load would have to carry two to
three times its share.

Fixed. il (and icm, the CMFB tail) now come from the same temperature-flat branch as iq,
with matched fingers in the mirrors; only the gm bias and the start-up remain constant-gm.
Shown by ``make block B=bias_op CORNER=<corner>`` (schematic) at every sign-off corner: il/iq 0.97 to
0.98. The remaining il/iq error, 2 to 3%, is well inside the steered 15%: the cmfb bench
(``signoff sim signoff/ulu_fold.toml cmfb --corner <corner>``) finds a crossover and a phase
margin in every LO state at tt, ss_hot, ss_cold and ff_cold, and the mixer bench holds the
gain at every corner. The failure met on the way is doc/failures.md, entry 7.

Case 2: rows that bind the extracted core can pass on the schematic
-------------------------------------------------------------------

The case holds for the plan: the requirements bind gain after trim, compression and the model
agreement on the extracted core, while the trim command searches and holds on one netlist,
today the schematic, and the limits are of kind "models".

Not built yet: the core has no layout, so no extracted netlist exists. The rule for the trim
command once it does:

- each figure the command prints names the netlist it comes from (schematic or extracted);
- gain_trimmed_db comes from a search on the schematic;
- gain_db, gain_change_db and the inputs of the model comparison come from a search and a
  hold on the extracted core (gm, quad and ifload extracted, the rest schematic);
- when the extracted netlist is absent, the extracted figures are void (not printed, so the
  rows that need them fail), never taken from the schematic.

Until then the pending row ``extracted_trim`` keeps the case open: every gain_after_trim and
compression figure printed today is from the schematic.
