# Ilixor

Ilixor is a 200-400 MHz voltage-controlled oscillator hard macro for the clock-synthesis PLL of a
general-purpose microcontroller, on SKY130 (sky130A, transistor level), for one supply of 1.62-1.98 V
and 0-70 C. Its ring has five three-transistor XOR delay cells whose second input is a regulated
rail that follows the control voltage, so the rail sets both each stage's high level and its drive;
an OTA and a pfet pass device copy vctrl (0.5-1.1 V) onto that rail, so the loop filter sees only one
OTA gate. The output, clk_out, is the ring divided by two: 100-200 MHz at even duty, full swing.

## Block diagram

```
 vdd ─────┬──────────────┬─────────────────────┬───────────────────┬───────────────┐
          │              │                     │                   │               │
 en ──►[bias_ref]──►[bias_tree]──itail──►[ota]──gate──►[pass pfet_01v8]          [buf]──►[div2]──► clk_out
      beta multiplier  cascoded        5T NMOS-in  │ common source     rail     AC-coupled  TSPC /2
      res_high_po      mirrors ──bleed─┐ ▲    ▲    └─Cc+Rz──────────────┤      self-biased + enable
      + start-up                       │ vctrl rail ◄───────────────────┤      inverter       ▲
                                       └──────────────────── (20 uA) ───┤ Cdec cap_mim_m3_1  │
                                                                        ▼                    │
                                                        [ring: 5 x 3T XOR, b = rail] ──tap───┘
 vss ──────────────────────────────────────────────────────────────────────────────────────────────
```

| block | file | view |
|---|---|---|
| XOR delay cell | xschem/ilixor_xor.sch | xschem leaf |
| beta-multiplier reference with start-up | xschem/ilixor_bias_ref.sch | xschem leaf |
| cascoded bias tree (OTA tail, 20 uA rail bleeder) | xschem/ilixor_bias_tree.sch | xschem leaf |
| five-transistor OTA | xschem/ilixor_ota.sch | xschem leaf |
| AC-coupled self-biased buffer | xschem/ilixor_buf.sch | xschem leaf |
| TSPC divide-by-2 with enable | xschem/ilixor_div2.sch | xschem leaf |
| ring (five XOR instances, equal loads) | spice/ilixor_ring.spice | SPICE |
| core (OTA, pass device, Cc + Rz, Cdec, en switches, ring) | spice/ilixor_core.spice | SPICE |
| top (`ilixor`: vdd vss vctrl en clk_out) | spice/ilixor.spice | SPICE |

## Results

RESULTS_TABLE

## Use

Two commands do all set-up and work on a fresh machine with the tools below:

    make sim      # netlist the schematics, run the tune bench at the typical corner, print its figures
    make test     # pytest of the measurement, then `signoff run` on every configuration in signoff/

`make test` is what CI runs (`.ci/run` installs make and pytest first). `make ring-corners`
reruns the ring-alone record of docs/ring-corners.md.

## Tools the project needs

ngspice 45, xschem, Python 3 with numpy (pytest for the tests), GNU make, the sky130A kit under
`$PDK_ROOT`, and **signoff**, the project's sign-off command. `signoff run signoff/ilixor.toml` runs
every bench at the five locked corners (tt; ss and sf at 1.62 V, 0 C; ff and fs at 1.98 V, 70 C) and
the seeded mismatch run, and holds each figure to the specification's locked rows
(signoff/ilixor.limits.toml, an equal copy of the locked file). Two configurations of the project's
own add rows: `signoff/hot.toml` holds the top of the band at the hot side of the slow corners (ss
and sf, 1.62 V, 70 C), and `signoff/cross.toml` the regulator's margin at the slow MOS corners
with low passives. The last line of a run decides: **only SIGNOFF PASS is
signed off**. SIGNOFF OPEN means every failure is on the open list, signoff/pending, which CI prints.

## Layout of the repository

- `xschem/` leaf schematics; `spice/` the levels above; `build/` netlists and runs (not committed)
- `benches/` plain ngspice decks (one a bench) and their post scripts; `benches/harness.inc` is
  what every bench puts around the macro (en through a kit inverter, clk_out into a clkbuf_4 and
  20 fF), `benches/macro.inc` the macro with it
- `ilixor_meas/` the measurement (frequency, duty, KVCO ratio, settling, clock start, loop gain) used by the
  post scripts; `tests/` its pytest cases, inputs in `tests/cases/`
- `signoff/` the configurations, the locked limits copy and the open list
- `docs/` the review table (review.md), design failures (failures.md), the ring corner record
  (ring-corners.md), the attempts on an unmet row (attempts/); `doc/design_review.rst` the cases of
  the second review
