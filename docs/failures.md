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
  docs/ring-corners.md; the buffer is sized to pass the slow ring instead.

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
