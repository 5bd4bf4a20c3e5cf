# The ring alone at the five locked corners

The frequency plan was first checked on the ring alone, before the regulator and the rest of the
macro were around it. `make ring-corners` runs `signoff sim signoff/ilixor.toml ring --corner C`
for each locked corner: benches/ring.sp puts spice/ilixor_ring.spice on a rail from a voltage
source at 0.5 V and at 1.1 V, loads its tap with a copy of the buffer's input network, and reads
the frequency over the second half of the run.

These are schematic figures: the ring's nodes carry no wiring here. The drawn ring adds 8.1-9.6 fF
on each stage output (extraction of layout/ilixor_core.tcl), and the extracted core runs about 18%
slower at the top of the band (465 MHz at 1.1 V, ss_cold, core.toml's core bench, against 569.5
below).

## Present sizing

Five ilixor_xor instances (P1 0.42/0.35, P2 5/0.35 nf 2, N1 10/0.35 nf 2; lvt), each output loaded
by the next stage and, on stages 1-4, by the buffer-input dummy. Run of 2026-12-25.

| corner | process, vdd, temp | f(0.5 V) MHz | I(0.5 V) uA | f(1.1 V) MHz | I(1.1 V) uA |
|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 27.94 | 3.22 | 683.9 | 206.3 |
| ss_cold | ss, 1.62 V, 0 C, R C high | 7.61 | 0.84 | 569.5 | 164.7 |
| sf_cold | sf, 1.62 V, 0 C, R C high | 9.43 | 1.06 | 594.8 | 170.4 |
| ff_hot | ff, 1.98 V, 70 C, R C low | 77.60 | 10.67 | 774.1 | 250.9 |
| fs_hot | fs, 1.98 V, 70 C, R C low | 35.42 | 5.82 | 697.5 | 229.6 |

The ring's own rail is the source here, so vdd matters only through the corner's models.

## Against the plan's aims

- f(1.1 V) >= 440 MHz at the slowest corner holds on the ring alone (569.5 MHz at ss_cold), and
  with the drawn wiring the core alone still gives 465 MHz there.
- f(0.5 V) <= 180 MHz at the fastest corner holds (77.6 MHz at ff_hot).
- The floor f(0.5 V) >= 30 MHz at the slowest corner is not met: 7.6 MHz at ss_cold and 9.4 MHz
  at sf_cold. The nfet_01v8_lvt threshold is about 0.54 V at L 0.35 and about 0.6 V at ss_cold,
  above the 0.5 V rail, so N1 works below threshold, and its current and the load it drives both
  scale with its width. The rest of the macro is designed for the slow ring instead: the buffer's
  high-pass corner sits far below 5 MHz, the start-up benches run long enough for five divided
  periods of it at 1.62 V, and the tune bench reads div_err_pct at the 0.5 V step at ss_cold and
  sf_cold.

## Earlier sizings

- N1 8, P2 4 with a 2.0 x 2.0 um load MIM on each stage and no dummies: f(0.5)/f(1.1) MHz tt
  25.0/587, ss_cold 6.66/465, sf_cold 8.43/486, ff_hot 70.8/692, fs_hot 32.8/623.
- The same with the buffer-input dummies: ss_cold f(1.1 V) 428.7 MHz, so the load MIM went to
  1.7 x 1.7 um (ss_cold 454.1 MHz, tt 573.3, ff_hot 677.0).
- Once the core was drawn, the extracted core alone gave 357 MHz at ss_cold with that sizing, and
  the load MIM went out and the devices up by a quarter to the sizing above (doc/failures.md).
