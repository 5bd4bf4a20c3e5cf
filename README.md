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

Schematic simulations (no layout is drawn yet): every figure below is from the CI run of commit
1d65515 on 2026-12-25 (`.ci/run` on a clean clone), copied from signoff's spec/table.md of
signoff/ilixor.toml, with the rows of the project's own signoff/hot.toml and signoff/cross.toml
below it. "Worst" is over the five locked corners (and the control points or samples that a row
names). Verdicts of that run: ilixor SIGNOFF OPEN (pushing unmet, the model not built: both on
signoff/pending), hot SIGNOFF PASS, cross SIGNOFF PASS. Nothing here is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ring frequency at 0.5 V control (band reaches 200 MHz) | at most 200 | 64.073 | MHz | ff_hot | 5.6329 | 64.073 | met on the schematic |
| Ring frequency at 1.1 V control (band reaches 400 MHz) | at least 400 | 439.54 | MHz | ss_cold | 439.54 | 657.09 | met on the schematic |
| Largest over smallest KVCO where the ring runs at 200 to 400 MHz | at most 3 | 1.06 |  | tt | 1.018 | 1.06 | met on the schematic |
| Supply current with the ring at 400 MHz | at most 250 | 175.4 | uA | tt | 175.4 | 175.4 | met on the schematic |
| Divided output against half the ring frequency, full swing, typical | at most 1 | 0.006156 | % | tt | 1.74e-05 | 0.006156 | met on the schematic |
| Divided output against half the ring frequency, full swing | at most 1 | 0.04553 | % | sf_cold | 6.613e-06 | 0.04553 | met on the schematic |
| Duty cycle of the divided output | at least 45, at most 55 | 52.66 | % | fs_hot | 50.02 | 52.66 | met on the schematic |
| Ring duty cycle before the divider, within the band | at least 45, at most 55 | 52.91 | % | fs_hot | 47.5 | 52.91 | met on the schematic (stretch) |
| Sigma over mean of the ring frequency at 0.8 V control, 30 seeded samples | at most 0.03 | 0.0074219 |  | tt, sigma/mean of 30 samples | 0.0074219 | 0.0074219 | met on the schematic |
| Rail regulator loop phase margin with the ring running as its load | at least 50 | 68.11 | deg | ss_cold vctrl=0.5 | 68.11 | 109.4 | met on the schematic |
| Ring frequency change for a 100 mV supply step at 0.8 V control, each direction inside 1.62-1.98 V | at most 3 | 35.22 | % | sf_cold | 17.72 | 35.22 | missed on the schematic |
| Supply ramp end to full-swing divided output (0 if already there) | at most 1000 | 840.3 | ns | ss_cold tramp=1e-07 vctrl=0.5 | 0 | 840.3 | met on the schematic |
| Supply ramp end to the reference current within 10% of its settled value | at most 1000 | 82.58 | ns | ss_cold tramp=1e-07 vctrl=0.5 | 0 | 82.58 | met on the schematic |
| Enable rise to full-swing divided output, from power-down of any length | at most 1000 | 635.2 | ns | sf_cold vctrl=0.5 | 67.55 | 635.2 | met on the schematic |
| Phase noise at 1 MHz offset from 300 MHz: estimate from .noise through the ring jitter relation | at most -95 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Real-number model against an independent transistor sweep, at control points it was not fitted on | at most 3 |  | % |  |  |  | not measured |
| Ring frequency at 1.1 V control on the whole macro, slow process, 1.62 V, 70 C | at least 400 | 446.31 | MHz | ss_hot | 446.31 | 479.57 | met on the schematic |
| Rail regulator phase margin at the light load, slow MOS with low passives | at least 50 | 59.86 | deg | ss_cold_rlow vctrl=0.5 | 59.86 | 63.42 | met on the schematic |

Unmet: supply pushing, 17.7-35.2% against 3% (docs/attempts/pushing.md). Not built yet: the
real-number model (model_fit), the phase-noise estimate, the drawn and extracted core, the planted
faults, the porting table, the datasheet (signoff/pending). The ring alone at every corner is in
docs/ring-corners.md; the review of the plan, with each finding's run and figure, in
docs/review.md.

## Use

Two commands do all set-up and work on a fresh machine with the tools below:

    make sim      # netlist the schematics, run the tune bench at the typical corner, print its figures
    make test     # pytest of the measurement, then `signoff run` on every configuration in signoff/

`make test` is what CI runs (`.ci/run` installs make and pytest first). `make ring-corners`
reruns the ring-alone record of docs/ring-corners.md; `make regstep` the regulator's step
response recorded in docs/review.md (D1).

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
