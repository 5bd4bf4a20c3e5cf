# Ilixor: 200-400 MHz supply-regulated XOR-ring VCO

Ilixor is a voltage-controlled oscillator hard macro for the clock-synthesis PLL of a
general-purpose microcontroller, on SKY130 (sky130A). Its ring has five three-transistor XOR
delay cells. The second input of every cell is a regulated rail, so the rail sets both the
stage's high level and its drive. An OTA and a pfet_01v8 pass device under a pfet cascode copy
the control voltage vctrl onto that rail, so the loop filter sees one OTA gate and nothing of the
ring's current. The loop is compensated through a current buffer, so no capacitor ties the pass
gate to the rail and a supply edge reaches the ring only through small passive paths. The
buffer's sink diode carries a replica of its common gate, so that its sink and source copies
match and the rail follows vctrl within a few millivolts, and a copy of the OTA's start-up boost
pulls the cascode gate down while the core starts. The ring drives an AC-coupled, resistively self-biased buffer and a true-single-phase-clock
divide-by-2, and clk_out runs at half the ring frequency, 100-200 MHz over the band, full swing.

Every figure below names the run that made it and says what was simulated:

- *extracted*: the whole macro in ngspice with the drawn core (OTA, pass device and cascode,
  current buffer and Cc, Cdec, slew clamp and ring) as Magic extracts it from layout/ilixor_core.tcl (capacitance only), and the other
  blocks (enable buffer, reference, bias tree, buffer, divider) as schematics with estimated wire
  loads;
- *schematic*: the xschem and SPICE netlists alone;
- *model*: the real-number SystemVerilog model in Icarus;
- *estimate*: a figure turned out of a small-signal analysis by a stated relation.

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

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.62-1.98 V |
| vss | supply | ground |
| vctrl | analog input | 0.5-1.1 V from the PLL's loop filter; one OTA gate |
| en | digital input (vdd levels) | 1 runs the macro; 0 powers it down: reference and OTA off, pass gate to vdd, rail to vss, clk_out low |
| clk_out | digital output (vdd levels) | ring frequency / 2, full swing; rated into one sky130_fd_sc_hd__clkbuf_4 and 20 fF |

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| supply vdd | 1.62 | 1.98 | V |
| junction temperature | 0 | 70 | C |
| control vctrl | 0.5 | 1.1 | V |
| clk_out load | | clkbuf_4 + 20 fF | |

The five locked corners are tt (1.8 V, 27 C), ss and sf at 1.62 V and 0 C with resistors and
capacitors high, and ff and fs at 1.98 V and 70 C with resistors and capacitors low.

## Characteristics

All figures in this table are from the CI run of commit a3620e9 (`.ci/run` on a clean clone,
2026-12-26), read from signoff's spec/table.md of each configuration. "Worst" is over the five
locked corners and the control points, ramps or samples that the row names. The margin is the
distance from the worst figure to the limit. The macro rows are extracted (the drawn core
extracted, the other blocks schematic).

| row | limit | worst | where | margin | source |
|---|---|---|---|---|---|
| ring frequency at 0.5 V control (band_low) | at most 200 MHz | 66.5 MHz | ff_hot | 133.5 MHz | extracted |
| ring frequency at 1.1 V control (band_high) | at least 400 MHz | 463.4 MHz | ss_cold | 63.4 MHz | extracted |
| largest over smallest KVCO in the 200-400 MHz band (kvco_ratio) | at most 3 | 1.10 | ss_cold | 1.90 | extracted |
| supply current with the ring at 400 MHz (supply_current) | at most 250 uA | 222.5 uA | tt | 27.5 uA | extracted |
| clk_out against half the ring frequency, full swing (divided_tt, divided) | at most 1% | 0.050% | sf_cold | 0.95% | extracted |
| duty cycle of clk_out (divided_duty) | 45-55% | 50.02-52.69% | fs_hot | 2.31% | extracted |
| ring duty cycle in the band (ring_duty, stretch) | 45-55% | 47.37-52.67% | fs_hot | 2.33% | extracted |
| mismatch sigma over mean at 0.8 V, 30 seeded samples (mismatch) | at most 0.03 | 0.0162 | tt | 0.0138 | extracted |
| regulator phase margin at 0.5, 0.8, 1.1 V (reg_pm) | at least 50 deg | 62.0 deg | fs_hot, 0.5 V | 12.0 deg | extracted |
| supply pushing at 0.8 V for a 100 mV step (pushing) | at most 3% | 1.82% | sf_cold | 1.18% | extracted |
| supply ramp end to full-swing clk_out (startup_supply) | at most 1000 ns | 738 ns | ss_cold, 100 ns ramp, 0.5 V | 262 ns | extracted |
| supply ramp end to the reference current (reference_start) | at most 1000 ns | 80.3 ns | ss_cold, 100 ns ramp, 1.1 V | 919.7 ns | extracted |
| en rise to full-swing clk_out (startup_enable) | at most 1000 ns | 626.3 ns | ss_cold, 0.5 V | 373.7 ns | extracted |
| phase noise at 1 MHz from 300 MHz (phase_noise, stretch) | at most -95 dBc/Hz | -101.1 dBc/Hz | ff_hot, fs_hot | 6.1 dB | estimate (schematic stage, without the rail's noise) |
| model against the macro at points not fitted on (model_fit) | at most 3% | 1.27% | sf_cold | 1.73% | model against extracted |
| core alone at 1.1 V control (core_band_high, signoff/core.toml) | at least 400 MHz | 463.7 MHz | ss_cold | 63.7 MHz | extracted |
| regulator margin, slow MOS with low passives (reg_pm_cross, signoff/cross.toml) | at least 50 deg | 57.4 deg | sf, 1.62 V, 0 C, res and cap low, 0.5 V | 7.4 deg | extracted |
| clk_out at 1.1 V, fast ring against slow logic (divided_top, signoff/divider.toml) | at most 1% | 0.0003% | fs, 1.62 V, 70 C | 1.0% | extracted |
| ring frequency at 1.1 V, slow process at 70 C (band_high_hot, signoff/hot.toml) | at least 400 MHz | 470.0 MHz | ss, 1.62 V, 70 C | 70.0 MHz | extracted |
| model at the typical corner (model_fit_tt, signoff/model.toml) | at most 3% | 0.24% | tt | 2.76% | model against extracted |

band_high_hot is from a later `signoff run signoff/hot.toml` on a clean clone, after the fixed
deck's run at 1.1 V control went back to 1.2 us (the CI run read 470.57 MHz with 1.0 us, about
0.1% high, doc/failures.md).

The core itself has no DRC errors and matches its schematic in LVS (signoff/core.toml). The four
planted faults were caught in the same run: fault_layout (core LVS), fault_circuit_2
(reg_pm_cross), fault_divider (divided_top) and fault_circuit_1 (model_fit_tt).

The same run gives, beside the rows: 22.6-571.4 MHz over 0.5-1.1 V at tt, and a rail within
-3.5 to +0.8 mV of vctrl over the whole control range at tt, and within -5.6 to +5.5 mV at the
five corners (tune bench, 50 mV steps). Over the 30 mismatch samples at 0.8 V the rail sits
1.9 mV under vctrl on average with a sigma of 3.4 mV, the whole regulator's offset. After a
100 ns supply ramp or an en rise the rail overshoots its final value by at most 86 mV and is
within 5 mV of it by 551 ns (powerup and enable benches, rail_peak_mv and rail_settle_ns, counted
from the ramp's end or the en rise). A 10 us supply ramp leaves a larger overshoot during the
ramp (ss_cold and ff_hot, 0.5 V control). At the hot crossings with high passives the
rail takes longer, and the clock is steady up to 928 ns after en at 0.5 V control
(doc/crossings.md).

## Curves

Ring frequency against control at the five corners, extracted (tune bench), and its slope:

![ring frequency against control](ilixor_tune.png)

![KVCO against control](ilixor_kvco.png)

Start-up after a 100 ns supply ramp with en held high, tt, vctrl 1.1 V, extracted (powerup bench):

![start-up waveform](ilixor_startup.png)

Regulator loop gain with the ring running as its load, tt, extracted (regpm bench, sixteen
injected tones):

![regulator loop gain](ilixor_loopgain.png)

Supply pushing at tt, extracted (push bench): the supply edge, the rail's change and each single
ring period's frequency against the mean before the edge. Each period stays within 1.51% of the
frequency before the edge:

![supply pushing](ilixor_push.png)

Supply rejection at the rail, |rail / vdd| for 2 mV supply tones of 1-99 MHz at 0.8 V control
with the ring running, at the five corners, extracted (psrr bench, `make psrr`;
doc/supply-rejection.md explains the bench). The worst tone is 22.5-26.1 dB down, at 11-15 MHz.
Open circles are tones that stand less than 6 dB above the ring's ripple in the bins beside them
(1-5 MHz), where the bench cannot resolve the rejection, so the bench voids those runs:

![supply rejection](ilixor_psrr.png)

The first five curves are drawn by doc/plots.py from the run folder of signoff/ilixor.toml in the
CI run of commit a3620e9, extracted core (`make plots PLOTS_FROM=<that clone>/build/signoff/ilixor
PLOTS_ARGS="--run 'CI run of a3620e9'"`), and the supply-rejection curve from the folder of
`make psrr` at the same commit (`make plots PLOTS_FROM=build/psrr PLOTS_ARGS="--only psrr --run
'make psrr at a3620e9'"`).

## Real-number model

model/ilixor_vco.sv gives the ring frequency as an alpha-power law of the rail, which the
regulator holds at vctrl:

    f = K (1 + kk dT) (vctrl - vt - kt dT)^alpha / vctrl (1 + kv (vdd - vdd0)),   dT = temp - t0

clk_out toggles once a ring period, so it runs at f / 2. It is held low while en is low or vdd
is under 1.2 V, and starts t_start after en rises or the supply comes up. The parameters of each
corner come from block runs of the drawn core alone (bench mirrors for its bias, tap into
ilixor_buf): five control steps at 0.65-1.05 V fit K, vt and alpha, two steps at a supply 0.1 V
inside the range fit kv, and three steps at the other end of 0-70 C fit kk and kt. t_start is
the whole macro's start-up from an en rise at 0.70 V. The model bench then runs the model in
Icarus at 0.70, 0.80, 0.90 and 1.00 V and at 0.90 V on the second supply, none of them fitted on,
and compares clk_out with the whole macro, extracted; fit_err_pct is the largest error where the
macro's ring runs at 200-400 MHz. One more macro run at the other end of 0-70 C compares the
temperature terms with the macro; that figure is printed and judged by no row.

The parameters fitted in the CI run of commit a3620e9 (model bench, signoff/ilixor.toml), with
the model against the macro at the other end of 0-70 C at 0.80 V control (printed, no row):

| corner | K (MHz) | vt (V) | alpha | kv (1/V) | kk (1/C) | kt (mV/C) | t_start (ns) | fit_err_pct | in-band points | other temperature, error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1345 | 0.416 | 2.00 | 0.0296 | -0.0036 | -1.22 | 179 | 0.24 | 3 | 70 C: 0.64 |
| ss_cold | 1426 | 0.469 | 2.21 | 0.0199 | -0.0038 | -1.39 | 411 | 0.93 | 3 | 70 C: 0.34 |
| sf_cold | 1523 | 0.463 | 2.30 | 0.0202 | -0.0044 | -1.74 | 393 | 1.27 | 3 | 70 C: 0.40 |
| ff_hot | 1237 | 0.336 | 1.98 | 0.0254 | -0.0031 | -0.85 | 126 | 0.23 | 2 | 0 C: 0.68 |
| fs_hot | 1331 | 0.436 | 1.75 | 0.0371 | -0.0028 | -0.71 | 194 | 0.10 | 3 | 0 C: 0.56 |

Most of the error is the equation's own and the regulator's settling residue at each read
(check_rail_err_mv in the bench's log, -6.1 to +2.6 mV against vctrl). The temperature terms,
fitted on the core, hold the macro within 0.34-0.68% at the other temperature. With five of the
bias tree's six tail copies cut off by a misspelt drain label (the planted fault_circuit_1) the
macro's OTA runs on a sixth of its tail while the core runs that fit the model keep the whole
tail, and model_fit_tt reads 18.97% at tt, with the rail up to 42 mV under vctrl at a read (a
`signoff sim` run of the fault's configuration on the extracted core; the final CI run's fault
run is named in doc/design_review.rst).

The model has no regulator dynamics: it follows vctrl at once, where the macro's rail settles a
100 mV step with a time constant of about 70 ns. It has no noise and no mismatch. The 1 mV
control sweep and its KVCO record are in doc/kvco-record.md (`make kvco-record`).

## Phase-noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase
noise is an estimate. One ring stage, loaded by the next stage, the buffer-input dummy and 9 fF of
estimated wiring, is held with its output at the switching point and its input where the
running 300 MHz ring has it at each output crossing. `.noise` gives the output noise current
density S, and the held output's DC current gives the charging current I, for the rise and the
fall. Each edge integrates S on its node for one stage delay, so
kappa^2 = sigma_T^2 / T = (S_r / I_r^2 + S_f / I_f^2) / 4 and L(df) = kappa^2 f0^2 / df^2 (the
forms of "Jitter in Ring Oscillators", J. A. McNeill, and "Jitter and Phase Noise in Ring
Oscillators", A. Hajimiri, S. Limotyrakis and T. H. Lee). Flicker noise enters at the offset,
weighted by 1/2N for N = 5 stages, because it moves every edge that its device drives alike.
The stage is the schematic cell, not the extracted one. The rail for 300 MHz is found on the
five-stage ring with the buffer itself on its tap, powered from the corner's vdd.

From the pnoise bench at the five corners (CI run of commit a3620e9, signoff/ilixor.toml; the
stage and the bench are those of earlier runs, and the figures are the same):

| corner | rail for 300 MHz (V) | L(1 MHz) (dBc/Hz) | white noise only (dBc/Hz) | cycle jitter (fs rms) | figure of merit (dB) |
|---|---|---|---|---|---|
| tt | 0.845 | -103.0 | -103.3 | 1318 | 164.3 |
| ss_cold | 0.938 | -104.3 | -104.8 | 1105 | 164.8 |
| sf_cold | 0.929 | -104.1 | -104.8 | 1112 | 164.7 |
| ff_hot | 0.761 | -101.1 | -101.3 | 1665 | 163.1 |
| fs_hot | 0.812 | -101.1 | -101.2 | 1674 | 162.4 |

At tt the fall is driven by N1 with 174.9 uA and the rise by P2 with 76.3 uA, and flicker noise
crosses the white floor at 0.55 and 1.2 MHz for the two edges. The figure of merit, taken with
the ring's own power (the rail times the ring's current, not the whole macro's), is
162.4-164.8 dB, just under the roughly 165 dB that an ideal ring reaches. Biased at input =
output instead, where both devices are near threshold and carry a few microamperes, the stage
gives -109.9 dBc/Hz at tt (printed as pn_1m_sp_dbc), which understates the noise of a running
edge.

### The rail's noise, and the sum

The stage estimate leaves out the regulator. The rail carries the OTA's and the current buffer's
noise up to the loop's crossover, and KVCO turns it into phase noise: L(1 MHz) =
0.5 (KVCO v_n / 1 MHz)^2. `make railnoise` gives v_n from `.noise` of the extracted core alone at
0.8 V control, the ring replaced by a static load of its running current and the bias currents
ideal (doc/supply-rejection.md, runs at commit 493ca72, 2026-12-26, not run again on the rail
capacitor redrawn in a896eb4, whose C(V) is within 0.1% of the former one):

| corner | rail noise at 1 MHz (nV/rtHz) | KVCO (MHz/V) | rail term (dBc/Hz) | stage estimate (dBc/Hz) | sum (dBc/Hz) |
|---|---|---|---|---|---|
| tt | 72.3 | 1029 | -85.6 | -103.0 | -85.5 |
| ss_cold | 64.7 | 942 | -87.3 | -104.3 | -87.2 |
| sf_cold | 65.6 | 994 | -86.7 | -104.1 | -86.7 |
| ff_hot | 83.4 | 1048 | -84.2 | -101.1 | -84.1 |
| fs_hot | 82.5 | 1019 | -84.5 | -101.1 | -84.4 |

The rail term dominates by about 17 dB, so the macro's phase noise at 1 MHz is about -84 to -87
dBc/Hz, worse than the -95 dBc/Hz of the stretch row, which judges the stage estimate alone. The
first regulator put 22-29 nV/rtHz on the rail (-93.5 to -96.4 dBc/Hz); the current buffer's bias
sources add the rest (doc/failures.md).

## Porting from the published ring

The ring is the five-stage XOR ring of the 0.18 um study of voltage-controlled ring oscillators
built from three-transistor XNOR and XOR delay cells (its section 2). At the published sizes
(L 0.18 um, NMOS W 0.25 um raised to the kit's 0.42 um, PMOS W 2.0 um, 10 fF a stage) on
nfet_01v8 and pfet_01v8, the ring runs at 242.8-675.1 MHz over the study's 1.2-1.8 V control
range, against the study's 565-1049 MHz, and at 0.11-169.5 MHz over Ilixor's 0.5-1.1 V, so it
never reaches the band there (schematic, tt, `make porting`, 2026-12-25). Ilixor keeps the cell
and its connections and changes the devices to lvt at L 0.35 um, N1 to 10 um and P2 to 5 um for
about 60 fF a stage, and replaces the 10 fF load with the next stage, the drawn wiring and a
buffer-input dummy. The device-by-device table and its reasons are in doc/porting.md.

## Layout

The drawn core, ilixor_core, is 244.1 x 111.7 um (27,260 um2), drawn by layout/ilixor_core.tcl
with the kit's device generators. The pass device (40 fingers of 35 um) and its cascode (20
fingers, the rail on 10 shared drain columns) share one n-well under the decoupling MIM, with a
row of the rail's MOS capacitor below them. The ring row of five identical stages, with a dummy
stage at each end, lies below that. To the right are the OTA with its common-centroid input pair
and the six-unit Cc, one row above it with the current buffer, the cascode-gate bias, the slew
clamp and the power-down switches, a row of the buffer's 36 nfet mirror units in common centroid
above that, and the MOS capacitor's row of 40 fingers of 18 um below it. The buffer's start-up copy of the OTA's
boost diode sits beside that diode. DRC is clean in
KLayout and Magic, and LVS matches (signoff/core.toml). The other blocks are not drawn yet.

![ilixor_core layout](ilixor_core.png)

## Open items

- The design's start-up aims are missed where the limits are met: 738 ns after a supply ramp
  at ss_cold, 0.5 V (aim 700 ns), the rail's overshoot after the second en rise at ss_cold and
  sf_cold, 1.1 V (78.8 and 86.2 mV, aim 50 mV), and at the hot crossings with high passives,
  0.5 V control, a start of up to 928 ns after en, set by the slow end of the OTA's start-up
  boost (doc/failures.md).
- The rail's noise (65-83 nV/rtHz at 1 MHz) sets the macro's phase noise near -85 dBc/Hz.
- Only the core is drawn. The enable buffer, reference, bias tree, buffer, divider and the top
  level are schematics with estimated wire loads, and the extraction is capacitance only.
- The phase-noise row is an estimate from one schematic stage (above).
- The model follows vctrl with no regulator dynamics, and has no noise or mismatch.
- CI takes 71 minutes on eight cores (CI run of 7b0a49c), over its 30 minute aim.
