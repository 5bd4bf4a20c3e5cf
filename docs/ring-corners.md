# The ring alone at the five locked corners (frequency plan, D7 and D9)

Run: `make ring-corners` (for each corner, `signoff sim signoff/ilixor.toml ring --corner C`),
bench benches/ring.sp: spice/ilixor_ring.spice on a rail from a voltage source at 0.5 V and at
1.1 V, its tap loaded by a copy of the buffer's input network (the dummy that loads stages 1-4),
frequency over the second half of the run. Schematic (no layout drawn). Ring as committed: five
ilixor_xor instances (P1 0.42/0.35, P2 4/0.35 nf 2, N1 8/0.35 nf 2; lvt), each output loaded by a
1.7 x 1.7 um cap_mim_m3_1 and the buffer's input network or its dummy.

| corner | process, vdd, temp | f(0.5 V) MHz | I(0.5 V) uA | f(1.1 V) MHz | I(1.1 V) uA |
|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 22.05 | 2.50 | 573.3 | 163.4 |
| ss_cold | ss, 1.62 V, 0 C, R C high | 5.69 | 0.65 | 454.1 | 129.3 |
| sf_cold | sf, 1.62 V, 0 C, R C high | 7.19 | 0.83 | 476.1 | 134.2 |
| ff_hot | ff, 1.98 V, 70 C, R C low | 64.34 | 8.31 | 677.0 | 200.3 |
| fs_hot | fs, 1.98 V, 70 C, R C low | 30.04 | 4.59 | 607.6 | 182.8 |

The ring's own rail is the source here, so vdd matters only through the corner's models.

## Against the plan's aims

- f(1.1 V) >= 440 MHz at the slowest corner: **met**, 454.1 MHz at ss_cold (sf_cold 476.1).
- f(0.5 V) <= 180 MHz at the fastest corner: **met**, 64.3 MHz at ff_hot.
- Floor f(0.5 V) >= 30 MHz at the slowest corner: **not met**, 5.69 MHz at ss_cold and 7.19 MHz
  at sf_cold. No sizing of the published cell tried reaches it: the nfet_01v8_lvt threshold is
  about 0.54 V at L 0.35 and about 0.6 V at ss_cold, above the 0.5 V rail, so N1 works below
  threshold; its current and the load it drives both scale with its width (docs/failures.md).
  The best sizing found is the one above. The rest of the macro is designed for the slow ring
  instead: the buffer's high-pass corner sits far below 5 MHz, the start-up benches run long
  enough for five divided periods of it, and div_err_pct at the 0.5 V step is read at ss_cold and
  sf_cold by the tune bench.

## Earlier sizings (same bench, same day)

- Load 2.0 x 2.0 um MIM with no dummies on the ring: f(0.5)/f(1.1) MHz tt 25.0/587, ss_cold
  6.66/465, sf_cold 8.43/486, ff_hot 70.8/692, fs_hot 32.8/623.
- Load 2.0 x 2.0 um MIM with the buffer-input dummies: ss_cold f(1.1 V) 428.7 MHz, under the
  440 MHz aim; the MIM went to 1.7 x 1.7 um (the table above).
