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

Every figure below is from the CI run of commit 7b0a49c on 2026-12-27 (`.ci/run` on a clean clone
with an empty HOME, 70.8 minutes on eight cores with nothing else running), copied from
signoff's spec/table.md of signoff/ilixor.toml, with the rows of signoff/core.toml (the core
alone), cross.toml, divider.toml, hot.toml and model.toml below it. Every configuration reached
SIGNOFF PASS and the four planted faults were caught. The figures are extracted: every macro row
simulates the core as extracted from its layout, with the other blocks (enable, reference, bias
tree, buffer, divider) as schematics, which is why signoff's table words them "on the
schematic". The model row compares the real-number model with that macro, and the phase noise is
an estimate from `.noise` of one schematic stage. "Worst" is over the five locked corners (and the
control points or samples that a row names). signoff/pending holds one row, macro_band_high, for
the whole drawn macro, which is not drawn yet. The datasheet (doc/datasheet.md) gives the rows
of the CI run of a3620e9, with their margins and the curves; the two runs differ only in the
benches' step control, and doc/design_review.rst ("Cap lifted before each window") gives what
that moved. The benches of the commits after 7b0a49c are the same, but for comments.

| configuration | row | limit | worst | unit | where | least | greatest | status (signoff) | figure |
|---|---|---|---|---|---|---|---|---|---|
| ilixor | Ring frequency at 0.5 V control (band reaches 200 MHz) | at most 200 | 66.484 | MHz | ff_hot | 5.7391 | 66.484 | met on the schematic | extracted |
| ilixor | Ring frequency at 1.1 V control (band reaches 400 MHz) | at least 400 | 463.43 | MHz | ss_cold | 463.43 | 661.7 | met on the schematic | extracted |
| ilixor | Largest over smallest KVCO where the ring runs at 200 to 400 MHz | at most 3 | 1.098 |  | ss_cold | 1.024 | 1.098 | met on the schematic | extracted |
| ilixor | Supply current with the ring at 400 MHz | at most 250 | 222.5 | uA | tt | 222.5 | 222.5 | met on the schematic | extracted |
| ilixor | Divided output against half the ring frequency, full swing, typical | at most 1 | 0.03264 | % | tt | 3.695e-05 | 0.03264 | met on the schematic | extracted |
| ilixor | Divided output against half the ring frequency, full swing | at most 1 | 0.04208 | % | fs_hot | 3.695e-05 | 0.04208 | met on the schematic | extracted |
| ilixor | Duty cycle of the divided output | at least 45, at most 55 | 52.69 | % | fs_hot | 50.02 | 52.69 | met on the schematic | extracted |
| ilixor | Ring duty cycle before the divider, within the band | at least 45, at most 55 | 52.67 | % | fs_hot | 47.38 | 52.67 | met on the schematic (stretch) | extracted |
| ilixor | Sigma over mean of the ring frequency at 0.8 V control, 30 seeded samples | at most 0.03 | 0.016202 |  | tt, sigma/mean of 30 samples | 0.016202 | 0.016202 | met on the schematic | extracted |
| ilixor | Rail regulator loop phase margin with the ring running as its load | at least 50 | 62.02 | deg | fs_hot vctrl=0.5 | 62.02 | 96.59 | met on the schematic | extracted |
| ilixor | Ring frequency change for a 100 mV supply step at 0.8 V control, each direction inside 1.62-1.98 V | at most 3 | 1.82 | % | sf_cold | 1.205 | 1.82 | met on the schematic | extracted |
| ilixor | Supply ramp end to full-swing divided output (0 if already there) | at most 1000 | 738 | ns | ss_cold tramp=1e-07 vctrl=0.5 | 0 | 738 | met on the schematic | extracted |
| ilixor | Supply ramp end to the reference current within 10% of its settled value | at most 1000 | 80.3 | ns | ss_cold tramp=1e-07 vctrl=1.1 | 0 | 80.3 | met on the schematic | extracted |
| ilixor | Enable rise to full-swing divided output, from power-down of any length | at most 1000 | 626.3 | ns | ss_cold vctrl=0.5 | 86.65 | 626.3 | met on the schematic | extracted |
| ilixor | Phase noise at 1 MHz offset from 300 MHz: estimate from .noise through the ring jitter relation | at most -95 | -101.1 | dBc/Hz | ff_hot | -104.3 | -101.1 | met on the schematic (stretch) | estimate (schematic stage) |
| ilixor | Real-number model against an independent transistor sweep, at control points it was not fitted on | at most 3 | 1.258 | % | sf_cold | 0.1181 | 1.258 | met on the schematic | model against extracted |
| core | Ring frequency of the core alone at 1.1 V control, extracted | at least 400 | 463.68 | MHz | ss_cold | 463.68 | 660.04 | met | extracted |
| cross | Rail regulator phase margin at the light load, slow MOS with low passives | at least 50 | 57.43 | deg | sf_cold_rlow vctrl=0.5 | 57.43 | 59.3 | met on the schematic | extracted |
| divider | Divided output against half the ring frequency at 1.1 V control, fast ring against slow logic | at most 1 | 0.0003193 | % | fs_lv_hot vctrl=1.1 | 1.079e-05 | 0.0003193 | met on the schematic | extracted |
| hot | Ring frequency at 1.1 V control on the whole macro, slow process, 1.62 V, 70 C | at least 400 | 469.99 | MHz | ss_hot | 469.99 | 501.94 | met on the schematic | extracted |
| model | Real-number model against the whole macro at points it was not fitted on, typical corner | at most 3 | 0.2213 | % | tt | 0.2213 | 0.2213 | met on the schematic | model against extracted |

Start-up takes at most 738 ns after a supply ramp (ss_cold, 0.5 V control) and 626.3 ns after an
enable rise. After a 100 ns supply ramp or an en rise the rail overshoots its final value by at
most 86 mV and is within 5 mV of it by 551 ns. A 10 us supply ramp leaves a larger overshoot
during the ramp (ss_cold and ff_hot, 0.5 V control).
The rail follows vctrl within -5.6 to +5.5 mV over the control range at the five corners (tune
bench). The crossings of process, supply, temperature and passives beyond the five corners are in
doc/crossings.md (every bench at twelve crossings, on this circuit), the review findings with
each one's run and figure in doc/design_review.rst, and the design failures in doc/failures.md.

## Status

| view | done | open |
|---|---|---|
| schematic | every block: seven xschem leaves and the SPICE levels above them, simulated at the five locked corners and at twelve crossings | - |
| layout | the core (OTA, pass device and cascode, current buffer, Cc, Cdec of MIM and MOS, slew clamp, power-down switches, ring with dummies), one Magic script | enable buffer, reference, bias tree, buffer, divider and the top level are not drawn, and there is no LEF (macro_band_high in signoff/pending) |
| DRC | the core: no errors in KLayout's or Magic's rules | the blocks not drawn |
| LVS | the core matches its schematic | the blocks not drawn |
| extracted simulation | every macro row runs on the extracted core (capacitance only) | the other blocks are schematics with estimated wire loads; no wire resistance |
| model | model/ilixor_vco.sv, fitted at each corner from block runs of the core; model_fit met at the five corners | no regulator settling, noise or mismatch in the model |
| datasheet | doc/datasheet.md with its curves | - |

Known issues, in plain words:

- The rail's noise is 65-83 nV/rtHz at 1 MHz, about 9 dB above the first regulator's and far
  above the 12 nV/rtHz aim: the current buffer's bias sources add to the OTA's noise
  (doc/supply-rejection.md, doc/failures.md). Through KVCO that is -84 to -87 dBc/Hz at 1 MHz
  from about 300 MHz, the macro's dominant phase-noise term.
- The design's own start-up aims are missed where the limits are met: 738 ns after a supply ramp
  at ss_cold, 0.5 V (aim 700 ns), and the rail's overshoot after the second en rise at ss_cold and
  sf_cold, 1.1 V (79.0 and 86.0 mV in the CI run of 7b0a49c, aim 50 mV); doc/failures.md.
- At the hot crossings with high passives (ff and fs, 1.98 V, 70 C), 0.5 V control, the clock is
  steady only 862-928 ns after en and 871 ns after a supply ramp, within the 1000 ns limit but
  with little to spare: the OTA's start-up boost ends slowly and the rail follows it for about a
  microsecond. The mend (a weak discharge of the boost diode once the one-shot ends) is described
  in doc/failures.md and not made yet.
- CI takes 71 minutes on eight cores on the host of its last run (606 run-minutes), over its 30
  minute aim. That host ran the unchanged mismatch deck 1.88 times slower than the host of the CI
  run of a3620e9, where the same benches would take about 322 run-minutes against 392 before, and
  a host slower again stopped tune's cold runs at signoff's 30 minute limit. tune's runs may now
  take 45 minutes; its longest, at sf_cold, took 20.1 minutes with up to sixteen runs on the
  eight cores. A two-core machine would still need well over two hours. The cost of each bench
  is in doc/design_review.rst. CI wants the machine to itself.
- The phase-noise row is an estimate from `.noise` of one schematic stage, not a periodic noise
  analysis, and leaves the rail's noise out.
- At 0.5 V control the ring runs at 5.7-66.4 MHz over the corners, far below the band; the buffer
  and divider are sized to count it.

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
`python3 doc/ci_cost.py build/signoff/ilixor ...` prints each bench's runs, minutes and
timepoints from run folders (the cost table of doc/design_review.rst).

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
  (kvco-record.md), the attempts on the pushing row (attempts/), the supply-rejection record (supply-rejection.md) and the layout picture
