# Design failures met, with cause and fix

Each entry: what failed, why, and what changed. Runs are schematic simulations unless said.

## Ring (ilixor_xor, ilixor_ring)

- **Ring stalls at 0.5 V, fs_hot.** First sizing (N1 2 um, P2 4 um, P1 as P2): every node sat at
  0.46 V and nothing oscillated. Cause: at fs_hot the pfet_01v8_lvt |Vth| falls to about 0.05 V
  (L 0.35), so P2 with Vsg = 0 still leaks as much as N1 sinks at Vgs = 0.5 V; the stage's trip point
  moves to the rail, where P2 is in its linear region and the stage gain drops below one. Fix: N1
  twice P2 (8 um against 4 um) and P1 at the kit minimum; the ring now runs at 33 MHz there.
- **Frequency floor at 0.5 V missed at the slow cold corners.** The plan's floor of 30 MHz at
  0.5 V (D7) is not reached by any sizing tried (6.7 MHz at ss_cold, 8.4 MHz at sf_cold). Cause:
  nfet_01v8_lvt Vth is 0.54 V at L 0.35 (reverse short-channel effect: longer L lowers it only to
  0.49 V) and about 0.6 V at ss_cold, above the 0.5 V rail, so N1 works below threshold; its current
  and its load both scale with W, so width does not help. Not fixed: recorded in
  doc/ring-corners.md; the buffer is sized to pass the slow ring instead.

## Reference and bias tree (ilixor_bias_ref, ilixor_bias_tree)

- **Supply sensitivity of an uncascoded reference.** 3.2% over 1.62-1.98 V, and worse with longer
  PMOS (4.75%). Fix: full cascodes on both branches: 0.03%.
- **Two-diode start-up from pbias to nbias** could never pull pbias far enough below vdd to turn on
  pfet_01v8 (|Vth| about 0.9-1 V): no window over 1.62-1.98 V. Dropped.
- **Start-up sense node coupled up by a fast ramp.** A 100 ns ramp lifted sx to 0.7 V, the NOR sat
  half-way and the reference never started. Fix: a MIM capacitor from sx to vss and a small sense
  device.
- **Start-up latch read "running" at power-up** (NMOS sense, PMOS keeper): the sense node started
  low. Fix: a PMOS sense whose power-up state (sx at vss) is where every node begins.
- **Second stable state** (pbias 0.17 V, PMOS cascodes off, no core current) when the pcas leg was
  driven from nbias; the sense read it as running. Fix: that leg driven from ncas, so both legs
  follow pbias, and a cascoded sense copy.
- **Deadlock at the cold corners:** the injector held pbias and nbias at 0.72 V while ncas at 0.33 V
  kept the NMOS cascodes off. Fix: two more start-up devices force pcas to vss and lift ncas while
  the injector is on.
- **Slow bias tree:** 17 large units on one ~2 pF gate fed by 1 uA took 1.3 us to settle. Fix: small
  units, separate gates for tail and bleeder, each fed by 2 uA; cascode-bias legs at ~2.5 uA.
- **Bleeder mismatch:** units W 2 L 0.5 gave sigma 13.6%. Fix: W 4 L 1 units and a 2-unit diode.
- **Bench artefact:** trapezoidal integration made ammeter currents alternate every step; gear
  integration in those scratch benches.

## OTA, pass device and compensation (ilixor_ota, ilixor_core)

Block runs of the regulator on its own bench (core with the ring, schematic); their scratch decks
are not kept.

- **Plain Miller Cc of about 1 pF lost the light-load margin.** At vctrl 0.5 V, ss_cold, the ring
  draws ~0.6 uA and the pass device carries little more than the 10 uA bleeder, so gm_pass is only
  ~2.6 gm1 there (the plan's 5 gm1 assumed more current): the rail pole and the Miller zero fall
  near the crossover. Fix: Cc 2.9 pF with a nulling resistor Rz of 10.9 kOhm (above
  1/gm_pass,min, so the zero sits in the left half plane at every load); phase margin >= 61 deg at
  every corner with the OTA tail at 7.5 uA (res low).
- **Rz too large peaked the loop at heavy load.** Above ~12 kOhm the Rz-Cgate pole meets the rail
  pole near 30 MHz at 1.1 V and the gain margin fell under 10 dB. Fix: Rz kept at 10.9 kOhm.
- **Pass device at L 0.15-0.16 lost the DC loop gain at the fast hot corners.** With a 0.5 V rail
  (Vsd 1.5 V) drain-induced leakage let the light load sit at Vsg < 0.2 V, the OTA's output device
  left saturation and the loop gain fell under 30 dB. Fix: L 0.17 (L 0.18 would need 2 mm of width
  and more gate capacitance).
- **Start-up slew through Cc (D10).** At en rise the OTA must move Cc through the gate and rail
  swing; at the bias tail alone the rail took too long at the slow corners. Fix: a tail boost for
  ~0.3 us after en rises (a MIM-coupled one-shot in ilixor_ota); rail within 5% of vctrl in
  <= 250 ns after en at every corner in the block runs.
- **Supply pushing unmet.** A 100 mV, 10 ns supply edge lifts the rail 40-60 mV for tens of ring
  periods: 17-29% against the row's 3%. Three attempts are recorded in doc/attempts/pushing.md;
  the row stays open (signoff/pending).

## Buffer and divider (ilixor_buf, ilixor_div2)

- **Coupling capacitor of 1.6 x 1.6 um lost the 1.1 V input at ss_cold** (too little swing at the
  gate node against its own capacitance). Fix: 1.8 x 1.8 um (~7.9 fF; the tap then sees ~5 fF).
- **One-finger first inverter missed 400 MHz at ss_cold**: its output did not cross the Schmitt
  window within a half period. Fix: two fingers.

## Macro and benches

- **Ring stalled at its equilibrium in the tune bench at 0.5 V.** With en high from t = 0 the run
  starts at the DC operating point, where all five stages sit at 0.349 V (tt); the simulator is
  noise-free, so nothing moved it for 5 us and every figure of the run was void. The equilibrium is
  unstable: the ring alone, kicked 2 mV off it, is in full oscillation within 100 ns (scratch run
  of the ring bench at tt). Fix: the tune, regpm and push benches raise en at 20 ns, as the macro
  starts in use; regpm also reads the ring's frequency in its window, so a stalled ring voids the
  loop-gain run rather than giving a margin of the wrong load (D1).
- **Dummy loads lowered the top of the band.** Copying the buffer's input network onto stages 1-4
  (equal loads) added ~5 fF a stage and the ring alone fell to 429 MHz at 1.1 V, ss_cold, under
  the plan's 440 MHz. Fix: the load MIM from 2.0 x 2.0 to 1.7 x 1.7 um: 454 MHz
  (doc/ring-corners.md).
- **Probe names.** The rail is a port of ilixor_lb (the loop-break view), so inside ilixor it is
  named xdut.rail, not xdut.xm.rail: the first tt runs of tune, powerup and push stopped on "no
  such vector". Fixed in the decks.

## Regulator at the corners, in the whole macro

- **Margin at the cross corners with the plan's 10 uA bleeder.** regpm at vctrl 0.5 V with the
  slow MOS corners and the passives low (res low gives the OTA its most tail current, so the most
  gm1): 42.0 deg at ss and 44.8 deg at sf (1.62 V, 0 C), against 50 (`signoff sim
  signoff/cross.toml regpm`); ss_cold itself read 50.2 deg. Cause: the light load is the
  bleeder, and gm_pass there stayed near 3 gm1. Fix: bleeder 20 uA (twenty units in
  ilixor_bias_tree): 59.9 and 63.4 deg at the cross corners, 68.1 deg at ss_cold, for 10 uA more
  supply current (idd_400_ua 169 -> 179 uA at tt, read then with the bench's kit cells on the
  same supply; 175.4 uA for the macro alone, as the benches now read it).
- **Start-up at vctrl 0.5 V, ss_cold, 100 ns supply ramp: 1072 ns** against 1000 (powerup bench,
  10 uA bleeder). During the ramp the reference is not yet running (~90 ns), the pass gate is held
  to the rail by Cc while vdd rises, so the pass device turns on and the rail overshoots to
  0.85 V; only the bleeder and a nearly stopped ring discharge it, and the loop then undershoots
  to 0.25 V before it settles (rail within 5% of vctrl after 780 ns). Fix: the 20 uA bleeder
  discharges the overshoot twice as fast: 840 ns (rail 606 ns). The overshoot itself has the same
  cause as the pushing miss and stays until the compensation changes (doc/attempts/pushing.md).
- **Start-up after a fast supply ramp: 840 ns at vctrl 0.5 V, ss_cold, against a 700 ns aim.**
  The waveforms showed that the OTA's tail boost does fire on a ramp with en held high: the en
  buffer comes alive near 1.2 V, enb falls and kicks the one-shot. The cause was earlier in the
  ramp. Below ~1.2 V the en inverters trail vdd, the gate switch is too weak to hold the pass
  gate, and the gate follows vdd only by the divider Cgs / (Cgs + Cgd + Cc), about a quarter; the
  pass device conducts and the rail follows vdd up to 0.85 V. Fix: a power-on hold in ilixor_en
  (93 kOhm and 0.53 pF, two inverters, a NAND with en) keeps the core, buffer and divider in
  power-down until the end of a 100 ns ramp (released 26 ns before it ends at ff_hot, 4 ns after
  at ss_cold; por trails vdd by 0.75-0.82 V there), while the reference and bias tree start on the
  port's own en. The core then starts exactly as after an en rise, boost included: 590.8 ns on the
  schematic, 661.8 ns extracted (`signoff sim signoff/ilixor.toml powerup --corner ss_cold`).
  A first try gated the reference too and was slower (1173 ns): the bias had to start with the
  core, and the slow RC edge let the one-shot's reset device absorb half of the kick.
- **The rail rises before the reference on a slow ramp.** With the 10 us ramp at ss_cold the core
  is released near 0.8 V, but the reference only starts near 1.35 V; until then the OTA has no tail
  current and the rail follows vdd to 0.62 V. The loop pulls it back once the bias arrives and the
  clock is steady 367 ns after the ramp ends (schematic run above; the row counts from ramp end).
  Not mended: within the limit, and a hold on the bias would add the reference's start-up to every
  en rise.

## Regulator, second structure (cascode and current buffer)

Figures here come from a block deck (the schematic core with its ring and buffer load, bias
currents from ideal sources into kit mirrors; the scratch decks are not kept) unless a bench is
named.

- **The pass gate lagged vdd behind the OTA's output device.** With the 480 um input pair, the
  gate had about 0.26 pF to vss and vctrl (the pair's drain junction and overlap) against about
  2 pF to vdd, so it lagged 11 mV at the end of a 10 ns, 100 mV edge and the pass device drove
  15 uA into the rail: push 3.7% (tt) and 4.8% (ss_cold). Fix: the pair at 120 um and L 0.5
  (tail headroom at 0.5 V control, ss_cold, 66 mV instead of 104 mV); push 1.9-2.6%.
- **A MOS capacitor from the pass gate to vdd adds little.** A pfet_01v8_lvt of 240 um2 with its
  gate on the pass gate gave 0.5 pF, because its Vsg is the pass device's own, near threshold at
  light load. It was dropped; the pass device's Cgs is the gate's capacitance to vdd.
- **The rail overshot by 0.85 V at en's rise.** With the buffer's source parked at vss, the
  common-gate device pulled the gate down while it charged Cc, the OTA's boosted tail did the
  same, the rail rose 1.1 V in 10 ns and lifted s above the common gate's gate, and the class-A
  buffer (12 uA) was cut off: nothing but the OTA brought the gate back. Fixes: a slew clamp (MAI,
  MAK, MAB), which pulls the gate up when s rises past an nfet threshold (peak 90-121 mV, but it
  then relaxes for some 300 ns); and the OTA's start-up boost copied into the buffer's bias (MBB),
  so that the buffer carries about 40 uA while the rail rises and stays class A. Peak 14-32 mV,
  settled to 5 mV in 460-490 ns at the five corners.
- **The buffer's sink and source did not match.** At a 1:3 mirror with the nfet copies at 12 uA
  and W 12, the sink sat at 80 mV of Vds, out of saturation, and the 10% difference held the rail
  18 mV above vctrl (tt). Fix: the nfet copies four times wider (MND 16, MBS 48, MCS 8); the rail
  is within 3-7 mV of vctrl at every corner and control.
- **The cascode-gate bypass had its gate on vdd.** XCCB was written with its drain on vcas and its
  gate on vdd, so vcas had only junction capacitance to vdd and lagged 11 mV at the edge; found
  when the core was drawn. With its gate on vcas, x follows vdd to 97-98% at 20 ns instead of 85%,
  and push fell from 1.8% to 1.5% at ss_cold (block deck).
- **The rail sat 18-30 mV under vctrl in the extracted core.** The schematic wrote the buffer's
  mirrors as single wide devices, whose narrow-width shift against the W 2 diode happened to
  cancel the sink's loss; the drawn units do not, so the rail offset, 5 mV on the schematic, was
  18-30 mV extracted. The sink copy MBS worked with 70-90 mV across it, at the edge of saturation,
  while its diode MND had 0.6 V, so MBS carried 10.4 of MPS's 12 uA and the OTA's output sank the
  rest, which takes an input offset of about 1.6 uA / gm1. At 0.5 V control this slowed the ring at
  ss_cold to 3.6 MHz, too slow to start within the start-up rows (scratch runs lengthened to 5 us
  read 1100 ns after a supply ramp and up to 1164 ns after en, against 1000), and at fs_hot kept
  the rail outside the powerup bench's 5% band, so those runs were void. The schematic now states
  the mirrors as their drawn units (m), which reproduces the extracted offset.
  First fix considered: MBS, MND and MCS at L 4 and the common gate at 16 units (block deck: -5 to
  -10 mV at 0.5 V), rejected because the wider common gate's drain junction on the pass gate put
  pushing up from 1.19 to 1.66% at tt and from 1.53 to 2.15% at ss_cold (block deck).
  Fix: a replica of the common gate (XMCGR, one lvt unit of W 6.67 at the common gate's current
  density) in MND's diode, so that MND's drain sits at s and MBS copies it at equal Vds. Block deck
  at 0.5 V: the rail within -1.0 to +5.4 mV of vctrl at the five corners, phase margin 64.6-72.5
  deg, pushing 1.08% at tt and 1.38% at ss_cold. Extracted, `signoff sim` single-corner runs:
  powerup at ss_cold 739.6 ns and at fs_hot 465.7 ns at 0.5 V, enable at ss_cold 628.4 ns.
- **The rail overshot 440 mV at start-up at slow MOS with low passives.** At sf and ss, 1.62 V,
  0 C, resistors and capacitors low, a 100 ns supply ramp and 0.5 V control, start-up took 997 and
  984 ns (1319 ns before the common gate's replica) and the rail peaked 442 and 237 mV over its
  final value (`signoff sim benches/crossings.toml powerup`, extracted core, commit 493ca72's
  circuit). Cause: the supply ramp lifts vcas through its 2 pF bypass to vdd while the power-down
  switch XSV is not yet driven, and at low passives the power-on hold of ilixor_en ends about
  20 ns before the ramp does, so XSV never parks vcas. Once enabled, vcas falls only with MCS's
  2 uA, and stays above 1.1 V until 300 ns: the cascode is off, the OTA winds the pass gate down
  to 55 mV, and when the cascode turns on the rail rises to 0.88 V within 100 ns and then falls
  only as fast as the ring and the bleeder discharge Cdec. At the locked corners (high passives)
  the hold outlasts the ramp and the rail peaks 14 mV. Fix: a copy of the OTA's start-up boost
  (XMBV, lvt, W 16, the same as the buffer's boost copy MBB) pulls vcas down while the core
  starts, whenever the hold ends. Runs of the drawn fix (commit a361639, extracted): at those two
  crossings 578.7 and 735.8 ns with peaks of 24 and 18 mV at 0.5 V, and 456.6 and 466.2 ns at
  1.1 V (691.5 and 697.3 before); at the locked ss_cold powerup 738 ns and enable 626.3 ns as
  before; pushing at sf_cold 1.811% against 1.787%, from the pull-down's junction on vcas. The
  peak at ss_cold_rlow, 1.1 V rose from 82 to 131 mV (aim 50).
- **The start-up aims are missed in three places, with the limits met.** After en's rise at
  ss_cold and sf_cold with 1.1 V control the rail peaks 87.9 and 93.9 mV over its final value
  (aim 50 mV; 106.5 and 108.2 mV before the common gate's replica, CI run of a6151a3); it settles
  to 5 mV within 546 ns everywhere (aim 700 ns). The block deck that sized the slew clamp and the
  buffer's boost was run at 0.8 V only, where the peak is 14-32 mV. After a 100 ns supply ramp at
  ss_cold, 0.5 V, the clock is full-swing 739.6 ns after the ramp's end (aim 700 ns, limit 1000):
  the ring runs at 5.7 MHz there, and the run's time was not broken down further (CI run of
  493ca72).
- **The rail's noise aim is missed.** At tt, 0.8 V, the block deck's .noise puts 72 nV/rtHz on the
  rail at 1 MHz, against the aim of 12 and the first structure's 24.9. The OTA's pair and mirror
  give about 25 of it; the buffer's bias sources give the rest (MND 54, MBS 28, MPN 23 and MPS 15
  nV each), because their noise currents enter the pass gate beside the OTA's and are referred to
  the input by gm1. Tried: source degeneration of the buffer's mirrors (37-47 nV), which lifts s
  to 0.46 V and made the gate lag again (push 4.1-5.3% at the cold corners); an RC filter on the
  sink's gate (50 nV), which delays the sink at start-up; a 12 or 18 uA OTA tail (41 and 30 nV),
  which moves the crossover up and leaves 27-44 deg of margin. The damping of the buffer's pole
  pair needs gm_c in proportion to Cc and Cc in proportion to gm1, so the buffer's noise scales
  with the OTA's: reaching 12 nV needs a tail and a buffer several times today's, beyond the
  supply budget. The datasheet gives the rail term beside the stage estimate.
- **The old bias-tree fault became unmeasurable.** fault_circuit_2 drew the second row of bleeder
  units onto the bleeder's diode (bleeder under 2 uA). On the second structure that loop no longer
  holds a margin to read: in the CI run of a6151a3, regpm at ss_cold and sf_cold with low passives
  read a loop gain leading by 143 deg at 1 MHz and voided the run, and signoff does not count a
  void as a caught fault. The fault now draws one of the four new regulator-bias units onto the
  same diode (buffer bias 2 uA instead of 4, bleeder 13 uA), a slip of the kind the new row
  invites; reg_pm_cross then reads 41.9 deg (sf) and 47.6 deg (ss), extracted core (43.9 and 47.5
  deg with the common gate's replica, CI run of 493ca72).
- **The half-width tail fault stopped moving the model past its limit.** fault_circuit_1 drew the
  bias tree's six OTA-tail copies 2 um wide instead of 4; with the buffer's sink copying its diode
  at unequal Vds, the halved gm1 doubled the rail's offset and model_fit_tt read 12.66%. Once the
  common gate's replica made the sink copy at equal Vds, the offset no longer depends much on gm1,
  and in the CI run of 493ca72 the fault read 2.485% (limit 3%), so signoff counted it as not
  caught. The design is not changed back for it. The fault now puts five of the six tail copies'
  drains on a misspelt label, so that the OTA runs on a sixth of its tail while the core runs that
  fit the model have all of it: model_fit_tt 18.97% at tt, with the rail up to 42 mV under vctrl
  at a read. The half-width patch stays in tests/faults/ as the record of the miss.
- **errcharge read a cascode gate that was still moving.** With its edge at 1.2 us, vcas still
  drifted up by 60 mV a microsecond after the edge: the OTA's start-up boost, copied into the
  buffer's bias, decays with a 0.44 us time constant and sets the cascode-gate current with it.
  The edge is now at 2 us.

## Drawn core (layout/ilixor_core.tcl) and its extraction

- **The extracted ring was 17% slow.** The first extraction put 10.5-12.2 fF of wiring on each
  stage output, which the schematic never had, and the core alone read 357 MHz at 1.1 V, ss_cold
  (366 at ss, 70 C) against 400 (core.toml, core bench). Fix, in the order the plan gives:
  the 1.7 um load MIM went out (on the ring alone with 11 fF of wiring this alone left 431 MHz at
  ss_cold, too thin), N1 and P2 went up by a quarter (10 and 5 um), and the ring row was redrawn at
  a 4.1 um pitch, which the MIM had held at 9.7 um: 8.1-9.6 fF a stage, and the core alone gives
  465 MHz at ss_cold. The cost is supply current, 199.3 uA at 400 MHz, tt (was 175.4).
- **Wide pass-device fingers carry less current.** The plan cut the pass device from 1400 fingers
  of 1 um to tens of wide ones, so that the extraction stays small. In this kit a pfet_01v8 of
  1 um fingers carries 2.25 times the current of 20 um fingers at the same total width and Vsg
  (68 against 30 uA per 700 um at sf, 0 C, Vsg 0.77 V, scratch DC run): narrow fingers have a lower
  threshold. With 40 fingers of 35 um the pass device needs Vsg 0.839 V at sf_cold with the
  1.1 V rail, 39 mV over the plan's 0.8 V aim, and the rail sits 5.2 mV under vctrl there (tune,
  extracted). Not mended: doubling the width would double the gate capacitance in the loop, and
  the band top keeps 20% of margin at that corner.
- **The first extracted tune took 17 minutes at tt.** The core had 246 MOS instances, 96 of them
  the input pair's 10 um fingers. Fix: the input pair at
  16 fingers of 30 um, the boost mirror at 2 of 25 um and the pass device at 40 of 35 um (all in
  the kit's widest model bin, as before), 144 MOS instances, and the tune bench's low steps
  shortened where the ring is fast: 9.0 minutes at tt.
- **The buffer-input dummy's nfet was wired as a junction, not a gate.** `XMN g vss vss vss` put
  its drain on the dummy's gate node, so the dummy never copied the buffer's nfet gate area. Found
  while drawing the ring; now `XMN vss g vss vss`.
- **MIM clearance sets pitches.** Magic keeps met3 of another net 1.34 um from any MIM edge
  (capm.11): it set the old ring pitch with two MIMs side by side and the position of the boost
  in the OTA piece.
- **The divider fails on the schematic ring at the fast crossings.** At fs, 1.62 V, 70 C and at ss
  with low passives, 1.1 V, the schematic ring runs at 674 and 556 MHz and the divided output
  missed periods at the first (div_err_pct 6.2%; powerup read no steady clock at both). The
  schematic ring has no wiring; the extracted core runs at 591 and 472 MHz there and the divider
  counts right (doc/crossings.md). The divider's limit at fs, 1.62 V, 70 C lies between those
  two figures, about 12% above the extracted ring's top. Kept as a row: signoff/divider.toml
  (divided_top, at fs and ff, 1.62 V, 70 C, vctrl 1.1 V), which the divider fault also fails.

## Benches

- **The divider check read Hz against MHz.** When the divider check moved into ilixor_meas as
  `divided`, the tune post script still passed the ring frequency in MHz and every step read
  div_err_pct = 1e8. Seen in the first extracted tune at tt and fixed before any row used it;
  pytest now holds `divided` to a clock at exactly twice and once its frequency.
- **The model's supply term came out with the wrong sign.** The first model bench stepped the
  core through the fit points upward and then stepped back down to two points at the
  off-nominal vdd. A step down, or a supply step, throws the pass gate toward vdd, and the OTA's
  6 uA tail slews it back through Cc, so 250 ns later the rail still sat 6.5 mV above vctrl (tt)
  and the fit read -20% a volt of vdd. Fix: every point is reached by a step up, the off-nominal
  supply comes first in the core run, and a step down or a supply step settles 600 ns; the term
  now reads +0.5 to +1.3% a volt.
- **The model bench's window was too short at the slow corners.** 80 ns held three periods of
  the 50 MHz ring at 0.65 V, ss_cold, and the run was void. The window is now 100 ns; a point
  of the macro outside the band is read from one whole period and judged by nothing.
- **A tenfold bleeder moves no in-band frequency.** The first candidate for the model's planted
  fault drew the bias tree's twenty bleeder copies 40 um wide (200 uA instead of 20). The
  regulator still held the rail at vctrl within 6 mV wherever the ring runs in the band, and the
  macro's clk_out moved by 0.3% at sf_cold; only at 0.70 V, outside the band, did the rail sag
  15 mV. A bias-tree slip reaches the model's row through the regulator's speed instead: the OTA
  tail at a tenth leaves the rail 10-148 mV behind vctrl 300 ns after a step (fault_circuit_1).

## Simulation cost

Figures here come from copies of the `signoff sim` decks with one setting changed (extracted
core), against the same deck at a 20 ps cap and reltol 1e-4; the scratch copies are not kept.

- **The error control alone reads the fastest ring low.** With ngspice's default tolerances and a
  200 ps cap the core bench at ff_hot, 1.1 V read 638.95 MHz against 660.07 at 50 ps (-3.2%), and
  tune with no cap read f_hi 14 MHz low at ff_hot, with clk_out 100% off half the ring. A 50 ps
  cap itself reads 0.40% low there (661.25 against 663.88 MHz). Fix: the cap stays at 50 ps
  over every window where the ring is fast. Before a window it may be lifted only with a pacing
  capacitor bounding the step (below).
- **A 500 ps cap broke start-up.** In powerup at ss_cold, 1.1 V the clock read steady 993.7 ns
  after the ramp against 432.0 in the reference, and at 0.5 V it put runt pulses on the divided
  output at ff and fs, 1.98 V, 0 C. Fix: powerup and enable keep 100 ps.
- **A 100 ps cap moved regpm's gain margin.** At ff_hot, 1.1 V it read 17.69 dB against 13.41 in
  the reference, with the ring 1.4% slow. Fix: 50 ps above 0.5 V control, 200 ps at 0.5 V.
- **Tune's settling cannot be cut below 300 ns.** At 250 ns, ss_cold at 0.85 V (200.8 MHz in the
  reference) read under 200 MHz and dropped out of the in-band duty figure. The settling stays
  at 300 ns; only the windows after it were cut.
- **A 1.0 us fixed-control run read the band top high.** Cut from 1.2 to 1.0 us for every
  control, the fixed deck read ff_hot at 1.1 V 661.87 MHz against 661.25 (+0.09%), because the
  end of the OTA's start-up boost still moves the rail near 1 us there, and band_high_hot read
  470.57 MHz at ss_hot against 469.84 (CI run of a3620e9): a min row read in the optimistic
  direction. Fix: the run stays 1.2 us at 1.1 V control (benches/fixed.inc); 1.0 us stays at
  0.8 V, where the ring has settled by 0.75 us.
- **A paced 0.5 V step moved f_lo.** Pacing tune's whole 0.5 V step at the cold corners moved
  f_lo by 7.2e-5 of itself at sf_cold against 1.3e-5 at the 50 ps cap, and pacing only its
  start-up or only its window fell short too. The 0.5 V window keeps the cap. Its start-up is
  paced since 7b0a49c: f_lo reads the same five digits at ss_cold and ff_hot, and 7.0723 against
  7.0724 MHz at sf_cold. Capping the start-up again (b7084c9) moved f_hi at ss_cold instead
  (463.42 against 463.43 MHz) and kvco_ratio to 1.099. The fifth digit follows any change of
  the run's step history, because a stop alone moved the fixed deck at ff_hot from 661.22 to
  661.18 MHz, so 7b0a49c's deck stands.
- **Tune's cold sweep timed out on a slow host.** In the CI run of 9152427 the host ran the
  benches at under half the speed of a3620e9's (107 against 46 minutes), and signoff stopped
  tune at ss_cold and sf_cold at its 30 minute limit, voiding five rows there. Fix: the cap is
  lifted before each window, which cuts tune at ss_cold from 630,402 to 484,948 Newton
  iterations, and tune's runs may take 45 minutes (signoff/ilixor.toml). In the CI run of
  7b0a49c the longest, sf_cold, took 20.1 minutes.
- **nostepsizelimit does nothing under an explicit tmax.** With `tran 20p tstop 0 50p` the deck
  kept its 50 ps cap after `set nostepsizelimit`. Fix: the decks that lift the cap take it from
  the transient's step (`tran 50p tstop`).
- **The error control alone stalls the ring while it settles.** Unpaced, the steps grew to 24 ns
  and the ring had no rising edge from 0.1 to 0.9 us at ff_hot, 1.1 V. Fix: a pacing capacitor,
  one turn per 1-2 ns.
- **Paced settling moved the fixed deck's frequencies.** With the cap lifted before its window,
  the fixed deck read 661.178 against 661.217 MHz at ff_hot, 1.1 V and 246.9044 against
  246.9056 at tt, 0.8 V, both further from the reference. The fixed deck (mismatch, fhi) keeps
  its cap throughout.
- **A lifted cap in tune's 1.05 V step moved f_hi.** f_hi read 463.42 MHz at ss_cold against
  463.43, further from the reference (463.99). The 1.05 and 1.10 V steps keep the cap
  throughout.

## Start-up tail (second structure)

- **The rail keeps moving for a microsecond after a start at hot, high-resistance crossings.**
  At ff and fs, 1.98 V, 70 C with high passives, 0.5 V control, the rail rises about 20 mV above
  vctrl within 400 ns of en and decays with a time constant of about 0.46 us, so the divided
  clock is steady only 862-928 ns after en (871 ns after a 100 ns supply ramp), inside the
  1000 ns limit but over the 700 ns aim. The one-shot's node kb recovers with a 0.45 us time
  constant (0.68 us at ss_cold); once MPS is off, bd discharges only through MD's own
  subthreshold current (0.46 to 0.23 V over 0.8 us), so the boosted tail, the buffer's boost and
  the cascode-gate pull-down (vcas held near 0.04 V, recovering over 1.1 us) all fade slowly.
  Not mended: a weak nfet from bd to vss with its gate on kb (about 5 uA, L of several um) would
  clear bd within about 100 ns once the one-shot ends, at the cost of a few uA taken from the
  boost while kb passes between the two thresholds; it needs a drawn device and start-up runs at
  every corner and crossing. Recorded in doc/crossings.md.
