# Ilixor

Ilixor is a 200-400 MHz voltage-controlled oscillator hard macro for the clock-synthesis PLL of a
general-purpose microcontroller, on SKY130 (sky130A, transistor level), for one supply of 1.62-1.98 V
and 0-70 C. Its ring has five three-transistor XOR delay cells whose second input is a regulated
rail that follows the control voltage, so the rail sets both each stage's high level and its drive;
an OTA and a pfet pass device copy vctrl (0.5-1.1 V) onto that rail, so the loop filter sees only one
OTA gate. The output, clk_out, is the ring divided by two: 100-200 MHz at even duty, full swing.

## Block diagram

```
 vdd ──┬──────────────┬──────────────────────────┬────────────────────────────┬──────────────┐
       │              │                          │                            │              │
 en ─►[bias_ref]──►[bias_tree]─itail─►[ota]─────gate─────►[pass pfet_01v8]─x─►[cascode]─┐ [buf]──►[div2]──► clk_out
    beta multiplier  cascoded     5T NMOS-in ▲  ▲   ▲                       gate vcas:  │ AC-coupled TSPC /2
    res_high_po      mirrors   vctrl ────────┘  │   │                       replica,    │ self-biased + enable
    + start-up          │      rail (fb) ───────┘   │                       bypassed    │ inverter    ▲
                        │                        [current buffer]◄─s── Cc ◄──────────── rail          │
                        ├─ibias─────────────────────►┘                                  │             │
                        └─bleed (20 uA)─────────────────────────────────────────────────┤ Cdec MIM+MOS│
                                                                                        ▼             │
                                                            [ring: 5 x 3T XOR, b = rail] ──tap────────┘
 vss ─────────────────────────────────────────────────────────────────────────────────────────────────
```

en enters through ilixor_en, which buffers it for the reference and the bias tree and holds the
core, buffer and divider in power-down until the end of a fast supply ramp (26 ns before to 4 ns
after a 100 ns ramp ends, ff_hot to ss_cold), so that the core starts the same way after a ramp as
after an en rise.

| block | file | view |
|---|---|---|
| enable buffer and power-on hold | xschem/ilixor_en.sch | xschem leaf |
| beta-multiplier reference with start-up | xschem/ilixor_bias_ref.sch | xschem leaf |
| cascoded bias tree (OTA tail, 20 uA rail bleeder, 4 uA regulator bias) | xschem/ilixor_bias_tree.sch | xschem leaf |
| five-transistor OTA with start-up boost | xschem/ilixor_ota.sch | xschem leaf, drawn in the core |
| XOR delay cell | xschem/ilixor_xor.sch | xschem leaf, drawn in the core |
| ring (five XOR instances, buffer-input dummies) | spice/ilixor_ring.spice | SPICE, drawn in the core |
| core (OTA, pass device and cascode, current buffer and Cc, Cdec of MIM and MOS, slew clamp, power-down switches, ring) | spice/ilixor_core.spice, layout/ilixor_core.tcl | SPICE and Magic layout, simulated extracted |
| AC-coupled self-biased buffer | xschem/ilixor_buf.sch | xschem leaf |
| TSPC divide-by-2 with enable | xschem/ilixor_div2.sch | xschem leaf |
| top (`ilixor`: vdd vss vctrl en clk_out) | spice/ilixor.spice | SPICE |

The core is drawn by one Magic script with the kit's device generators: the pass device and its
cascode under the decoupling MIM, the ring row below them, and the OTA, Cc, the current buffer and
the rail's MOS capacitor to the right. DRC is clean in KLayout's and Magic's rules, LVS matches, and every macro row simulates the
extracted core. Picture: doc/ilixor_core.png (`make png`).

![ilixor_core](doc/ilixor_core.png)

## Results

Every figure below is from the CI run of commit 33d064c on 2026-12-25 (`.ci/run` on a clean clone
with an empty HOME), copied from signoff's spec/table.md of signoff/ilixor.toml, with the rows of
signoff/core.toml (the core alone), cross.toml, divider.toml, hot.toml and model.toml below it.
The figures are extracted: every macro row simulates the core as extracted from its layout, with
the other blocks (enable, reference, bias tree, buffer, divider) as schematics, which is why
signoff's table words them "on the schematic". The model row compares the real-number model with
that macro, and the phase noise is an estimate from `.noise` of one schematic stage. "Worst" is
over the five locked corners (and the control points or samples that a row names). Verdicts of
that run: core, cross, divider, hot and model SIGNOFF PASS; ilixor SIGNOFF OPEN (pushing unmet,
the one row on signoff/pending). Nothing here is signed off as a whole. The datasheet
(doc/datasheet.md) gives the same rows with their margins, and the curves.

| configuration | row | limit | worst | unit | where | least | greatest | status (signoff) | figure |
|---|---|---|---|---|---|---|---|---|---|
| ilixor | Ring frequency at 0.5 V control (band reaches 200 MHz) | at most 200 | 63.01 | MHz | ff_hot | 5.7842 | 63.01 | met on the schematic | extracted |
| ilixor | Ring frequency at 1.1 V control (band reaches 400 MHz) | at least 400 | 464.52 | MHz | ss_cold | 464.52 | 658.21 | met on the schematic | extracted |
| ilixor | Largest over smallest KVCO where the ring runs at 200 to 400 MHz | at most 3 | 1.097 |  | sf_cold | 1.024 | 1.097 | met on the schematic | extracted |
| ilixor | Supply current with the ring at 400 MHz | at most 250 | 199.33 | uA | tt | 199.33 | 199.33 | met on the schematic | extracted |
| ilixor | Divided output against half the ring frequency, full swing, typical | at most 1 | 0.06044 | % | tt | 0.0001956 | 0.06044 | met on the schematic | extracted |
| ilixor | Divided output against half the ring frequency, full swing | at most 1 | 0.06044 | % | tt | 0.0001136 | 0.06044 | met on the schematic | extracted |
| ilixor | Duty cycle of the divided output | at least 45, at most 55 | 52.67 | % | fs_hot | 50.02 | 52.67 | met on the schematic | extracted |
| ilixor | Ring duty cycle before the divider, within the band | at least 45, at most 55 | 52.74 | % | fs_hot | 47.38 | 52.74 | met on the schematic (stretch) | extracted |
| ilixor | Sigma over mean of the ring frequency at 0.8 V control, 30 seeded samples | at most 0.03 | 0.0078079 |  | tt, sigma/mean of 30 samples | 0.0078079 | 0.0078079 | met on the schematic | extracted |
| ilixor | Rail regulator loop phase margin with the ring running as its load | at least 50 | 67.56 | deg | ss_cold vctrl=0.5 | 67.56 | 108.8 | met on the schematic | extracted |
| ilixor | Ring frequency change for a 100 mV supply step at 0.8 V control, each direction inside 1.62-1.98 V | at most 3 | 35.78 | % | sf_cold | 17.84 | 35.78 | missed on the schematic | extracted |
| ilixor | Supply ramp end to full-swing divided output (0 if already there) | at most 1000 | 661.8 | ns | ss_cold tramp=1e-07 vctrl=0.5 | 0 | 661.8 | met on the schematic | extracted |
| ilixor | Supply ramp end to the reference current within 10% of its settled value | at most 1000 | 88.3 | ns | ss_cold tramp=1e-07 vctrl=0.5 | 0 | 88.3 | met on the schematic | extracted |
| ilixor | Enable rise to full-swing divided output, from power-down of any length | at most 1000 | 699 | ns | ss_cold vctrl=0.5 | 82.65 | 699 | met on the schematic | extracted |
| ilixor | Phase noise at 1 MHz offset from 300 MHz: estimate from .noise through the ring jitter relation | at most -95 | -101.1 | dBc/Hz | ff_hot | -104.3 | -101.1 | met on the schematic (stretch) | estimate (schematic stage) |
| ilixor | Real-number model against an independent transistor sweep, at control points it was not fitted on | at most 3 | 1.508 | % | sf_cold | 0.198 | 1.508 | met on the schematic | model against extracted |
| core | Ring frequency of the core alone at 1.1 V control, extracted | at least 400 | 465.12 | MHz | ss_cold | 465.12 | 657.55 | met | extracted |
| cross | Rail regulator phase margin at the light load, slow MOS with low passives | at least 50 | 60.3 | deg | ss_cold_rlow vctrl=0.5 | 60.3 | 62.36 | met on the schematic | extracted |
| divider | Divided output against half the ring frequency at 1.1 V control, fast ring against slow logic | at most 1 | 0.0003239 | % | ff_lv_hot vctrl=1.1 | 0.0001361 | 0.0003239 | met on the schematic | extracted |
| hot | Ring frequency at 1.1 V control on the whole macro, slow process, 1.62 V, 70 C | at least 400 | 469.23 | MHz | ss_hot | 469.23 | 500 | met on the schematic | extracted |
| model | Real-number model against the whole macro at points it was not fitted on, typical corner | at most 3 | 0.3042 | % | tt | 0.3042 | 0.3042 | met on the schematic | model against extracted |

Unmet: supply pushing, 17.8-35.8% against 3% (doc/attempts/pushing.md). Start-up is at most
661.8 ns after a supply ramp and 699 ns after an enable rise. The crossings of process, supply,
temperature and passives beyond the five corners are in doc/crossings.md, the review findings
with each one's run and figure in doc/design_review.rst, and the design failures in
doc/failures.md. CI took 41 minutes on eight cores, over its 30 minute aim
(doc/design_review.rst, F4).

## Status

| view | done | open |
|---|---|---|
| schematic | every block: seven xschem leaves and the SPICE levels above them, simulated at the five locked corners and the crossings | - |
| layout | the core (OTA, pass device, Cc, Rz, Cdec, power-down switches, ring with dummies), one Magic script | enable buffer, reference, bias tree, buffer, divider and the top level are not drawn |
| DRC | the core: no errors in KLayout's or Magic's rules | the blocks not drawn |
| LVS | the core matches its schematic | the blocks not drawn |
| extracted simulation | every macro row runs on the extracted core (capacitance only) | the other blocks are schematics with estimated wire loads; no wire resistance |
| model | model/ilixor_vco.sv, fitted at each corner from block runs of the core; model_fit met at the five corners | no regulator settling, noise or mismatch in the model |
| datasheet | doc/datasheet.md with its curves | - |

Known issues, in plain words:

- Supply pushing misses its limit at every corner (17.8-35.8% against 3%). The Miller capacitor
  holds the pass gate to the rail, so a fast supply edge moves the rail; the fix is a change of
  regulator structure (doc/attempts/pushing.md).
- CI takes 41-50 minutes on eight cores, over its 30 minute aim, and would take over three
  hours on two cores.
- The phase-noise figure is an estimate from `.noise` of one schematic stage, not a periodic
  noise analysis.
- The pass device needs 0.839 V of Vsg at sf_cold with a 1.1 V rail, over the 0.8 V design aim,
  and at the crossing of sf with high resistors start-up takes 769 ns, over the 700 ns aim
  (both within their limits; doc/failures.md, doc/crossings.md).
- At 0.5 V control the ring runs at about 6 MHz at the slow cold corners, far below the band; the
  buffer and divider are sized to count it.

## Use

Two commands do all set-up and work on a fresh machine with the tools below:

    make sim      # netlist the schematics, draw the core, run the tune bench at the typical corner
    make test     # pytest of the measurement, the model's Icarus testbench, then `signoff run`
                  # on every configuration in signoff/

`make test` is what CI runs (`.ci/run` installs make and pytest first). Records that CI does not
run: `make ring-corners` (doc/ring-corners.md), `make crossings` (doc/crossings.md),
`make regstep`, the regulator's step response (doc/design_review.rst, D1), `make porting`, the
published ring's sizes on the kit (doc/porting.md), and `make kvco-record`, the model in 1 mV
control steps at every corner (doc/kvco-record.md), and the supply-rejection records `make psrr`,
`make errcharge` and `make railnoise` (doc/supply-rejection.md). `make plots` draws the datasheet's curves
from a run folder, `make layout` draws the core alone and `make png` renders its picture.

## Tools the project needs

ngspice 45, xschem, Magic, Icarus Verilog (iverilog and vvp, for the model), Python 3 with numpy
(pytest for the tests, matplotlib for `make plots` and `make kvco-record`, both installed on first
use; KLayout's Python module for `make png`), GNU make, the sky130A kit under `$PDK_ROOT`, and
**signoff**, the project's sign-off command. `signoff run signoff/ilixor.toml` runs every bench
at the five locked corners (tt; ss and sf at 1.62 V, 0 C; ff and fs at 1.98 V, 70 C) and the
seeded mismatch run, and holds each figure to the specification's locked rows
(signoff/ilixor.limits.toml, an equal copy of the locked file). `signoff/core.toml` signs off the
drawn core on its own: DRC, LVS, extraction and the band top of the core alone
(signoff/core.limits.toml, locked too). The project's own configurations add rows:
`signoff/hot.toml` holds the top of the band at the hot side of the slow corners (ss and sf,
1.62 V, 70 C), `signoff/cross.toml` the regulator's margin at the slow MOS corners with low
passives, `signoff/divider.toml` the divider at the fast-ring, slow-logic crossing, and
`signoff/model.toml` the model's agreement at tt, which the planted bias-tree fault must break.
The last line of a run decides: **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means every
failure is on the open list, signoff/pending, which CI prints.

## Layout of the repository

- `xschem/` leaf schematics; `spice/` the levels above; `layout/` the core's Magic script and its
  picture script; `model/` the real-number model, its testbench, the sweep harness and the KVCO
  record script; `build/` netlists, layout and runs (not committed)
- `benches/` plain ngspice decks (one a bench) and their post scripts, and the model bench
  (benches/model.py with its two deck templates); `benches/harness.inc` is what every bench puts
  around the macro (en through a kit inverter, clk_out into a clkbuf_4 and 20 fF),
  `benches/macro.inc` the macro with it; `benches/crossings.toml` the crossings record
- `ilixor_meas/` the measurement (frequency, duty, divider check, KVCO ratio, settling, clock
  start, loop gain, phase noise from .noise) used by the post scripts; `tests/` its pytest cases,
  inputs in `tests/cases/`, and the planted faults in `tests/faults/`
- `signoff/` the configurations, the locked limits copies and the open list
- `doc/` the datasheet (datasheet.md) with its plots and their script (plots.py), the review
  table (design_review.rst), design failures (failures.md), the crossings (crossings.md), the
  ring corner record (ring-corners.md), the porting record (porting.md), the KVCO record
  (kvco-record.md), the attempts on an unmet row (attempts/) and the layout picture
