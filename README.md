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
                                          └ (ifload: fixed PMOS loads, 85 %, plus steered ones, 15 %)

    .subckt ulu_fold rfp rfn lop lon ifp ifn trim3 trim2 trim1 trim0 vdd vss

The six leaf blocks are xschem schematics in `xschem/` (gm, quad, ifload, cmfb, bias, trim), with the
reason for each size beside the device; `spice/core.spice` (gm + quad + ifload, the part to be drawn)
and `spice/ulu_fold.spice` (core + cmfb + bias + trim, with estimated wire loads) are hand-written
SPICE above them. Benches are plain ngspice decks in `bench/`; the production trim procedure is Tcl
in `trim/`.

## Results

From `signoff run signoff/ulu_fold.toml`, 2026-12-24, on the **schematic** (no block is drawn yet;
every figure below is from the transistor schematic with estimated wire loads, none from an extracted
layout or the model). Corners: tt (27 C, 1.2 V), ss_hot (85 C, 1.08 V, rppd/cmim wcs), ss_cold
(-40 C, 1.08 V, wcs), ff_cold (-40 C, 1.32 V, bcs).

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| mix_typical (gain, code 1000) | >= 8 dB | 10.80 | | | | mixer |
| mix (gain, code 1000) | >= 0 dB | 10.80 | 9.43 | 9.55 | 11.38 | mixer |
| gain_trimmed (27 C, 1.2 V; code) | 9.5 to 10.5 dB | 9.99 (0101) | 9.91 (0110) | 9.91 (0110) | 10.17 (0011) | trim |
| gain_after_trim (corner's vdd, temp) | 8 to 12 dB | 9.99 | 8.98 | 9.01 | 9.88 | trim |
| gain_trimmed_mismatch, 6 seeds | 9.5 to 10.5 dB | 9.87 to 10.12 | | | | trim |
| compression (-20 vs -30 dBm) | >= -1 dB | -0.21 | -0.29 | -0.25 | -0.20 | trim |
| iip3 | >= -8 dBm | -4.22 | | | | iip3 |
| cmfb_phase_margin (worst LO state) | >= 55 deg | 87.0 | 123.3 | 86.0 | 69.1 | cmfb |
| power (after trim) | <= 4.6 mW | 4.42 | | | | trim |
| startup (I_REF 20 us after the ramp, worse ramp) | >= 5 uA | 20.3 | 22.5 | 12.9 | 17.5 | startup |
| model_gain | <= 1 dB | not built (pending) | | | | model |
| nf_dsb (stretch, estimate from .noise) | <= 14 dB | 15.21 (missed) | | | | nf |
| band_flatness (stretch) | <= 2 dB | 0.31 | | | | band |
| gain_before_trim (reported, code 1000, 27 C, 1.2 V) | | 10.80 | 10.43 | 10.43 | 11.53 | trim |

The sign-off verdict of that run is SIGNOFF OPEN: every item that fails (today model_gain, whose
model is not built) is on the pending list `signoff/pending`, which also names every part not built
yet and every project budget not yet met. The design-review findings and the runs that show them
fixed are in `doc/review.md`; design failures met on the way, with cause and fix, in
`doc/failures.md`; the gain against every trim code in `doc/gain_vs_code_tt.md`, `doc/gain_vs_code_ss.md` and
`doc/gain_vs_code_ff.md` (schematic, 27 C and 1.2 V, from `make sweep`).

## Use

On a fresh machine (Debian, with the IHP SG13G2 kit under `$PDK_ROOT`, default `/opt/pdk`):

    make sim        # netlists the schematics, runs the whole mixer at CORNER=tt, prints the gain
    make test       # the Tcl tests, sign-off on every configuration in signoff/, the pending list

Other targets: `make trim CORNER=tt SEED=0` (the production trim procedure: search at 27 C and
1.2 V, hold at the corner), `make sweep CORNER=tt` (gain at every code, written to
`doc/gain_vs_code_tt.md`), `make op CORNER=tt` (operating-point margins of every sink, pair device,
switch and load), `make block B=gm_split CORNER=tt` (a block bench of `bench/block/`).
CI is `.ci/run`: it installs what is missing, runs `make test` and prints each bench's run time.

## Tools the project needs

- `signoff`, the machine's sign-off command: `make test` calls `signoff run signoff/ulu_fold.toml`.
  Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that failed stands on the pending list.
- ngspice (with the kit's OSDI PSP models), xschem, tclsh (Tcl 8.6), make, python3 (for CI's timing
  print only).
