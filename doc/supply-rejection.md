# Supply rejection of the rail regulator

The ring is fed from the rail alone, so everything that a supply disturbance does to the ring
passes through the regulator. Three records measure that path at 0.8 V control, where the pushing
row is judged. None of them has a row; they are run by hand and the figures below are typed in
from the runs named with each table.

| record | bench | core | what it gives |
|---|---|---|---|
| `make psrr` | benches/psrr.sp, post_psrr.py | extracted | \|rail / vdd\| at twelve supply tones, 1-99 MHz, with the ring running |
| `make errcharge` | benches/errcharge.sp, post_errcharge.py | schematic | the charge that each passive path puts on the rail in the 50 ns after a 100 mV, 10 ns supply edge |
| `make railnoise` | benches/railnoise.sp, post_railnoise.py | extracted | the regulator's noise on the rail and its phase-noise term at 1 MHz |

Each target runs the five locked corners, three runs at a time; `SUPPLY_CORNERS=tt` runs one.
The first structure's figures are from runs of 2026-12-25 with the benches of commit f5cfcf1 (Miller
Cc from the rail to the pass gate); the second structure's from runs of the same day at commit
b464cfa, with the post scripts of a6151a3 (cascode, current-buffer compensation, MOS Cdec),
except the second structure's rail noise, which was run again on 2026-12-26 at commit 493ca72,
after the common gate's replica went into the buffer's sink diode. The psrr and errcharge records
were not run again there: the replica moves the rail's level by the 18-30 mV it used to sit under
vctrl and adds no device on the rail or the pass gate.

## Methods

**psrr.** The whole macro with its harness, the ring started by en at 20 ns. Twelve tones at odd
MHz (1, 3, 5, 7, 11, 15, 21, 31, 41, 51, 71 and 99) sit on the supply source before the bench's
1 ohm, each 2 mV with Schroeder phases. Sums and differences of two odd tones fall on even MHz, so
second-order products do not land on a tone. The post script reads the macro's vdd pin and the rail
by Fourier over the last 1 us of a 2 us run, as regpm reads its tones. It voids the run when the
ring does not run, when the rail's mean with the tones removed moves by more than 1 mV between the
halves of the window, or when a reading stands less than 6 dB above its floor (the even-MHz bins
beside the tone, which hold the ring's ripple leakage and the products). A structure that settles
later than 1 us after en needs a longer run (`tstop` in the deck).

**errcharge.** The whole macro on the schematic core (`--schematic`), because the pass device's
operating parameters are read by their schematic names. vdd moves by 100 mV in 10 ns at 1.2 us
(up, or down from the fast corners' 1.98 V, as in push). Every charge is counted into the rail
over the 50 ns from the start of the edge, as a change from the 200 ns before it:

| path | charge |
|---|---|
| pass_gds | gds (dvdd - drail), integrated |
| pass_gate | the integral of the pass drain current's change, less pass_gds |
| pass_junction | capbd (dvdd - drail) at 50 ns, the pass drain in the vdd well |
| pass_cgd | cgdo (dgate - drail) at 50 ns |
| miller_cc | Cc (dncc - drail) at 50 ns |
| bleeder | minus the integral of the bleeder's change |

The parameters are the means before the edge, and voltages read at an instant are averaged over
the ring period that holds it. pass_gate is taken from the device's own current rather than from
gm (dvdd - dgate) because today's edge is far from small signal: the linear figure is printed
beside it (pass_gate_linear) and reads 25% low. As a check, the sum of the paths must equal what
the rail takes up: Cdec times the rail's change at 50 ns plus the ring's extra current, g_ring
times the integral of the rail's change. g_ring is read in the same run from the ring's mean
current at two settled control levels (a 20 mV control step 0.6 us after the edge). What is left
(unexplained) is the ring's own capacitance and the rail's other junctions.

**railnoise.** The drawn core alone, its OTA tail and bleeder from ideal 6 uA and 20 uA sources
through the kit mirrors of benches/core_bias.inc (the bias tree's own noise is left out), its tap
loaded by the buffer. A transient with the ring running gives the ring's mean current and
frequency at 0.8 V control and, after a step, at 0.9 V. Controlled sources then hold every ring
node at the rail, so that the ring's devices carry no current and make no noise, and a noiseless
resistor takes the ring's mean current from the rail. The held ring's residual current is printed
and voids the run above 2% of the running current. The 4 kOhm control resistor stands for the loop
filter and is noiseless. .noise runs with the sparse solver (KLU breaks it), and the run is void
unless the poly resistors (Rz and the OTA's) show noise. KVCO is the ring's frequency change from
0.8 to 0.9 V control over the rail's change, from the same transient, so it is read at the
corner's own 0.8-0.9 V span (295 MHz in the middle at tt, about 200 MHz at the cold corners,
386 MHz at ff_hot) rather than at 300 MHz; the model record (doc/kvco-record.md) shows KVCO within
a factor of 1.3 across the band. The phase-noise term is L(1 MHz) = 0.5 (KVCO v_n / 1 MHz)^2 with
v_n the rail's density at 1 MHz.

## First structure: Miller Cc onto the pass gate

### Supply rejection

|rail / vdd| in dB (ratio), `make psrr`, extracted core, 2 mV tones, 0.8 V control:

| tone (MHz) | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| 1 | -12.8 (0.23) | -11.5 (0.27) | -11.4 (0.27) | -14.6 (0.19) | -14.7 (0.19) |
| 3 | -6.6 (0.47) | -6.1 (0.50) | -6.2 (0.49) | -7.3 (0.43) | -7.3 (0.43) |
| 5 | -5.0 (0.56) | -4.6 (0.59) | -4.8 (0.57) | -5.3 (0.54) | -5.2 (0.55) |
| 7 | -4.0 (0.63) | -3.6 (0.66) | -3.8 (0.65) | -4.2 (0.62) | -4.1 (0.63) |
| 11 | -2.3 (0.77) | -2.2 (0.77) | -2.5 (0.75) | -2.7 (0.74) | -2.5 (0.75) |
| 15 | -1.6 (0.83) | -3.6 (0.66) | -3.9 (0.64) | -1.5 (0.84) | -1.5 (0.84) |
| 21 | -3.9 (0.64) | -7.8 (0.41) | -8.1 (0.39) | -1.7 (0.82) | -2.2 (0.77) |
| 31 | -8.6 (0.37) | -12.1 (0.25) | -12.4 (0.24) | -5.4 (0.54) | -6.2 (0.49) |
| 41 | -11.4 (0.27) | -14.5 (0.19) | -14.7 (0.18) | -8.5 (0.37) | -9.2 (0.35) |
| 51 | -13.3 (0.22) | -16.0 (0.16) | -16.1 (0.16) | -10.7 (0.29) | -11.3 (0.27) |
| 71 | -15.7 (0.16) | -17.8 (0.13) | -17.8 (0.13) | -13.4 (0.21) | -14.0 (0.20) |
| 99 | -17.4 (0.13) | -19.1 (0.11) | -18.9 (0.11) | -15.6 (0.17) | -16.2 (0.16) |
| ring (MHz) | 246.6 | 156.6 | 157.9 | 335.2 | 281.4 |

The rail follows vdd to within 2.5 dB at 11-15 MHz at every corner. Above the loop's crossover
Cc holds the pass gate to the rail, so the pass device's Vsg moves with vdd, and only Cdec and the
ring's conductance roll the ratio off above 20 MHz. Every reading stands at least 26 dB above its
floor (ff_hot at 1 MHz; 35 dB and more at tt and the cold corners), and the rail drifts by under
2 uV over the window. At tt, 1 mV and 4 mV tones give the same readings within 0.12 dB at 1 MHz
and 0.05 dB elsewhere (`--at vtone=0.001,0.004`), so 2 mV is linear. A run took 1.5 minutes at tt.

### Error charge

`make errcharge`, schematic core, 0.8 V control, charge into the rail over the first 50 ns, in fC
and as a share of the sum. The fast corners step down, so their charges are negative.

| path | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| pass_gate | 493 (61%) | 580 (74%) | 555 (68%) | -458 (50%) | -571 (65%) |
| pass_gds | 217 (27%) | 117 (15%) | 159 (20%) | -356 (39%) | -229 (26%) |
| pass_junction | 24.1 (3.0%) | 24.8 (3.2%) | 25.8 (3.2%) | -20.4 (2.2%) | -19.4 (2.2%) |
| pass_cgd | 7.7 (1.0%) | 7.3 (0.9%) | 7.7 (0.9%) | -7.7 (0.8%) | -7.2 (0.8%) |
| miller_cc | 119 (15%) | 105 (13%) | 112 (14%) | -117 (13%) | -110 (13%) |
| bleeder | -50.9 (-6.3%) | -55.4 (-7.1%) | -46.2 (-5.7%) | 48.9 (-5.4%) | 58.7 (-6.7%) |
| sum | 809 | 779 | 814 | -910 | -878 |
| pass_gate_linear | 372 | 437 | 414 | -578 | -696 |
| budget, 3 mV x Cdec | 18.1 | 20.3 | 20.3 | 16.0 | 16.0 |

| check | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Cdec (pF) | 6.03 | 6.77 | 6.77 | 5.33 | 5.33 |
| g_ring (uS) | 343 | 283 | 292 | 402 | 381 |
| rail peak in 50 ns (mV) | 61.6 | 59.1 | 58.4 | -58.2 | -57.3 |
| rail at 50 ns (mV) | 23.6 | 30.0 | 28.9 | -27.0 | -28.5 |
| Cdec x rail at 50 ns (fC) | 142 | 203 | 196 | -144 | -152 |
| ring's extra current (fC) | 645 | 556 | 573 | -797 | -754 |
| unexplained | 2.8% | 2.6% | 5.6% | -3.4% | -3.3% |

The paths account for what the rail takes up within 6% at every corner. The sum is 38-57 times
the budget. The gate's lag is the largest path, as expected, but the pass device's output
conductance alone (117-356 fC, gds about 83 uS at tt, about I / 1 V) is 6-22 times the whole
budget, and the pass drain junction alone (about 0.31 pF) exceeds the whole budget of a 6 pF rail.
The bleeder gives back 46-59 fC: its drain sits on the rail, so it sinks more as the rail rises.
The ring's conductance is 283-402 uS, above the 0.25 mS assumed in the plan, and it takes up most
of the charge within 50 ns on today's 6 pF. A run took 1.2 minutes at tt.

### Rail noise

`make railnoise`, extracted core, ideal bias currents, the ring as a static load of its mean
running current at 0.8 V control:

| corner | ring current (uA) | load (kOhm) | 100 kHz (nV/rtHz) | 1 MHz | 10 MHz | KVCO (MHz/V) | L(1 MHz) (dBc/Hz) |
|---|---|---|---|---|---|---|---|
| tt | 67.6 | 11.8 | 26.1 | 24.9 | 25.2 | 1028 | -94.9 |
| ss_cold | 40.4 | 19.8 | 23.8 | 22.7 | 29.3 | 942 | -96.4 |
| sf_cold | 40.5 | 19.7 | 23.5 | 22.3 | 28.7 | 994 | -96.1 |
| ff_hot | 104.6 | 7.6 | 29.7 | 28.5 | 22.9 | 1046 | -93.5 |
| fs_hot | 88.1 | 9.0 | 29.9 | 28.9 | 24.3 | 1018 | -93.6 |

The rail's noise is flat from 100 kHz to 10 MHz: flicker noise is under 0.7% of it at 1 MHz and
the poly resistors 1.2-2.0%. The largest single contributors are the 32 fingers of the OTA's input
pair, about 2.3% each at tt. At tt the figure agrees with the 24.5 nV/rtHz of the earlier .noise run of the landed core
(which had a fixed 13.3 kOhm load). The rail term alone is -93.5 to -96.4 dBc/Hz, worse than the
ring stage estimate of the phase-noise row (-101.1 to -104.3), and misses the 12 nV/rtHz aim of the
second structure by a factor of 1.9-2.4. A run took 0.6 minutes at tt.

## Second structure: cascode and current buffer

### Supply rejection

|rail / vdd| in dB (ratio), `make psrr`, extracted core, 2 mV tones, 0.8 V control. A dash marks a
tone that stood less than 6 dB above its floor, so its rejection is at or below the floor given
beside it; the post script prints every tone and then voids the run.

| tone (MHz) | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| 1 | - (floor -29.7) | - (floor -33.7) | - (floor -34.1) | -26.2 (0.049) | - (floor -31.1) |
| 3 | - (floor -29.7) | - (floor -33.7) | - (floor -34.1) | - (floor -33.6) | - (floor -31.1) |
| 5 | - (floor -36.0) | -33.4 (0.021) | -32.6 (0.023) | -32.1 (0.025) | - (floor -37.7) |
| 7 | -29.8 (0.033) | -31.4 (0.027) | -30.3 (0.031) | -29.7 (0.033) | -30.0 (0.032) |
| 11 | -24.3 (0.061) | -25.9 (0.051) | -26.9 (0.045) | -25.3 (0.055) | -25.3 (0.054) |
| 15 | -24.8 (0.057) | -29.0 (0.036) | -29.6 (0.033) | -23.0 (0.071) | -23.8 (0.064) |
| 21 | -30.6 (0.029) | -33.7 (0.021) | -34.0 (0.020) | -27.3 (0.043) | -28.7 (0.037) |
| 31 | -32.8 (0.023) | -34.9 (0.018) | -35.1 (0.018) | -31.4 (0.027) | -32.0 (0.025) |
| 41 | -35.7 (0.016) | -37.3 (0.014) | -37.2 (0.014) | -33.9 (0.020) | -34.7 (0.018) |
| 51 | -36.7 (0.015) | -38.0 (0.013) | -37.8 (0.013) | -35.1 (0.018) | -35.9 (0.016) |
| 71 | -37.7 (0.013) | -38.7 (0.012) | -38.3 (0.012) | -36.6 (0.015) | -37.4 (0.014) |
| 99 | -38.8 (0.011) | -39.0 (0.011) | -38.6 (0.012) | -38.2 (0.012) | -39.0 (0.011) |
| ring (MHz) | 227.3 | 139.4 | 143.1 | 314.0 | 255.2 |

The worst tone is now 23.0-26.9 dB down (11-15 MHz), against 1.5-2.5 dB for the first structure.
The low tones sink into a floor of about -30 to -38 dB that does not fall with the tone's size:
with 8 mV tones the 1 MHz reading at tt is -40.3 dB against a floor of -41.5 dB. Above 20 MHz the
rail's 29 pF and the ring's conductance hold the ratio near -35 to -39 dB.

`make psrr` at commit a3620e9 (the rail MOS capacitor redrawn in fewer fingers, KLU) reads the
worst tone 22.5-26.1 dB down at 11-15 MHz (tt -23.3, ss_cold -24.8, sf_cold -26.1, ff_hot -22.5,
fs_hot -22.6 dB), with the tones at 1 and 3 MHz (and 5 MHz at tt) within 6 dB of their floor at
every corner, so every run is void as before. The datasheet's supply-rejection plot is drawn from
those runs.

### Error charge

`make errcharge`, schematic core, 0.8 V control, edge at 2 us, charge into the rail over the first
50 ns in fC. The fast corners step down, so their charges are negative.

| path | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| pass_gate | 22.4 | 30.4 | 22.7 | 42.5 | -3.7 |
| cascode_gate | -3.3 | 1.1 | 0.3 | -58.6 | -35.3 |
| stack | 28.3 | 14.8 | 23.0 | -40.2 | -19.6 |
| cascode_junction | 15.6 | 17.5 | 18.0 | -13.8 | -13.4 |
| cascode_cgd | 5.1 | 4.9 | 5.1 | -4.5 | -4.4 |
| cc | 1.8 | 2.2 | 1.4 | -1.3 | -1.8 |
| bleeder | -49.6 | -53.0 | -44.5 | 47.7 | 57.0 |
| sum | 20.2 | 17.9 | 25.9 | -28.3 | -21.3 |
| pass_gate_linear | 21.4 | 29.4 | 21.9 | 41.6 | -4.8 |
| budget, 3 mV x C_L | 86.9 | 89.1 | 90.2 | 84.8 | 83.6 |

| check | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| C_L, MIM and MOS (pF) | 29.0 | 29.7 | 30.1 | 28.3 | 27.9 |
| g_ring (uS) | 327 | 260 | 269 | 386 | 361 |
| rail peak in 50 ns (mV) | 1.73 | 1.51 | 1.49 | -1.94 | -1.79 |
| unexplained | -21.7% | -18.5% | -12.6% | -13.3% | -16.1% |

Each path is now within the budget, and the sum is 18-28 fC against 84-90 fC (the first
structure's sum was 779-910 fC). pass_gate_linear agrees with pass_gate within 1 fC, so the edge
is small signal. The paths cancel in part: the bleeder's change (about 1 uA, the bias tree's
copies following vdd) opposes the others at every corner. At the fast corners, which step down,
the cascode gate lags vdd by more than at the slow ones and is the largest path. The unexplained share is larger than before because the sum
is small; in absolute terms it is 3-5 fC. A run took about 3 minutes.

### Rail noise

`make railnoise`, extracted core, ideal bias currents, 0.8 V control, at commit 493ca72 (the
common gate's replica in the sink diode):

| corner | ring current (uA) | load (kOhm) | 100 kHz (nV/rtHz) | 1 MHz | 10 MHz | KVCO (MHz/V) | L(1 MHz) (dBc/Hz) |
|---|---|---|---|---|---|---|---|
| tt | 72.5 | 11.0 | 97.5 | 72.3 | 55.3 | 1029 | -85.6 |
| ss_cold | 41.2 | 19.4 | 89.1 | 64.7 | 56.6 | 942 | -87.3 |
| sf_cold | 41.6 | 19.2 | 91.6 | 65.6 | 55.0 | 994 | -86.7 |
| ff_hot | 119.5 | 6.7 | 108.9 | 83.4 | 57.3 | 1048 | -84.2 |
| fs_hot | 99.8 | 8.0 | 105.6 | 82.5 | 62.7 | 1019 | -84.5 |

At commit b464cfa, before the replica, the same record read 68.5-89.5 nV/rtHz at 1 MHz
(tt 76.8) and -83.9 to -86.9 dBc/Hz.

The second structure's rail is about 9 dB noisier than the first's. The current buffer's bias
sources inject their noise at the pass gate beside the OTA's output, and the OTA's gm refers it to
the rail: in a .noise run of the schematic core at tt, the buffer's sink diode and copy (MND, MBS)
and its pfet copies (MPN, MPS) give 54, 28, 23 and 15 nV/rtHz against about 25 from the OTA.
Flicker noise is 9-13% of the total at 1 MHz. doc/failures.md has the changes tried and why they
were not kept. A run took 0.6 minutes at tt.
