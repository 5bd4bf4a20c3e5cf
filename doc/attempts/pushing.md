# Row pushing (push.push_pct <= 3% per 100 mV step): attempts

The first structure (below, first part) missed the row at every corner; the second structure
(second part) meets it. push_pct is the largest change of any single ring period from the supply edge
onward, against the mean frequency before the edge (benches/post_push.py), so the disturbance
during the edge counts, not only the settled shift.

## Cause

The pass device is a pfet_01v8 common-source stage (the specification fixes it) working near weak
inversion: its current rises about e^(dVsg / (n Vt)), some 7x for 70 mV. Cc ties the pass gate
to the rail, so when vdd rises 100 mV in 10 ns the gate stays with the rail and the source moves
with vdd: Vsg steps up, the pass current jumps, and the rail rises until the ring (its only load
at that speed, with Cdec) takes the current. The loop (crossover ~3.4 MHz at tt, 0.8 V) answers in
some 50-100 ns, so for tens of ring periods the rail is 40-60 mV high. At ~700 MHz/V near 0.8 V
that is 15-20% on ~300 MHz against the row's 3%. The settled shift (after the loop) is under 1%.
To meet 3% on a single period the rail may move no more than about 12 mV at any moment.

## Attempts (regulator block bench: core with the ring, OTA at its bias, tt, schematic; the
## scratch decks of these block runs are not kept)

1. **Plain Miller Cc (2.9 pF) with nulling resistor, as in the first cut.** Rail disturbance
   55-61 mV, push 17-29% over the corners (24% at tt, up-step). Phase margin >= 61 deg.
2. **A MIM capacitor from the pass gate to vdd (2.6 pF, then 10 pF)**, so that the gate follows
   vdd by capacitive division against Cc: push 20% and 15%; the added gate capacitance lowers the
   non-dominant pole and the phase margin falls to 41 and 31 deg (row reg_pm needs 50): rejected.
3. **A feed-forward capacitor from vdd into the OTA's output branch**, to move the gate with vdd
   only at the edge: up-step disturbance 61 -> 38 mV, down-step unchanged; still some 10-15%:
   rejected.

## Where the first structure stood

Best figure: the first cut's plain Miller compensation (attempt 1), kept because it holds the
phase margin; each CI run prints its push_pct at every corner (signoff/pending,
ilixor:spec:pushing). Analysis says that with this pass device and a loop of a few MHz no
capacitive division that keeps 50 deg of margin holds the rail within 12 mV of a 10 ns edge.
What is left to try: indirect (cascode-node) compensation, which frees the pass gate from the rail
so that a gate-to-vdd capacitor no longer costs margin; a faster loop (more OTA current, against
the current budget); a larger Cdec with the ring's own charge (area). These are later work.

With the core drawn and extracted (CI runs of commits 91d2143 and 0ae861e, extracted core,
other blocks schematic) the figures are: tt 25.95% on the +99.9 mV step and 22.35% on the
-99.8 mV step, ss_cold 34.78%, sf_cold 35.78% (up), ff_hot 17.84%, fs_hot 20.68% (down). The
wider pass-device fingers and the larger ring moved them by under 1 percentage point; the cause
is unchanged.

## Second structure: cascode, current-buffer compensation, MOS Cdec

The regulator was rebuilt so that no capacitor ties the pass gate to the rail: a pfet_01v8
cascode (2 x 350 um, L 0.17) between the pass drain (x) and the rail, its gate (vcas) a replica
drop below vdd and bypassed to vdd, and Cc (six 19 um MIM units, 4.3 pF) returned from the rail
into the source (s) of a common-gate nfet whose drain is the pass gate. Cdec is the old 6 pF of
MIM plus an nfet MOS capacitor (800 um x 4 um, 23 pF at 0.8 V). The attempts below were judged on
a block deck (the schematic core with its ring and the buffer load, bias currents from ideal
sources into kit mirrors, the push edge of benches/push.sp at 2 us, 0.8 V control; the scratch
decks are not kept) and, where named, on the push bench itself.

1. **Pair of 480 um, cascode as wide as the pass device, buffer 12 uA, Cdec 6 + 12 pF.** Push
   3.7% at tt and 4.8% at ss_cold (block deck). The pass gate lagged vdd by 11 mV at the end of
   the edge: the OTA's 480 um output device put about 0.26 pF from the gate to vss and vctrl
   against about 2 pF to vdd, and that lag alone drove 15 uA into the rail during the edge. A
   2 pF lvt pfet from the gate to vdd added only 0.5 pF, because at the pass device's own Vsg it
   is barely inverted, and moved nothing.
2. **Input pair cut to 120 um (same L), the gate's capacitance to vss and vctrl about 60 fF.**
   Push 1.94% at tt, 2.58% at ss_cold and sf_cold, 1.59% at ff_hot, 1.84% at fs_hot (block deck).
   The gate now followed vdd to within 4 mV; the cascode's drain junction (about 40 fC) and the
   lag of x (about 17 fC) were next.
3. **Cascode halved to 2 x 350 um and the MOS capacitor doubled to 800 um x 4 um.** Push 1.81% at
   ss_cold (block deck); on the whole macro (schematic, push bench) 0.75-1.05% at the five
   corners. The cascode-gate bypass was then found wired with its gate on vdd (so it was only
   junction capacitance) while the core was drawn; with its gate on vcas, x follows vdd to 97-98%
   at 20 ns instead of 85% and the block deck reads 1.19% (tt), 1.52% (ss_cold), 1.49% (sf_cold).

On the extracted core, in the CI run of a6151a3, push_pct is 1.44% (+99.9 mV) and 1.42% (-99.8 mV)
at tt, and 1.23-1.75% over the five corners (worst sf_cold, up-step): the row is met with a third
of its limit to spare at every corner.

The common gate's replica in the sink's diode (doc/failures.md), added for start-up, lifts the
rail by the 18-30 mV it used to sit under vctrl and leaves the gate's capacitance unchanged. In
the CI run of 493ca72, extracted, push_pct is 1.46% (+99.9 mV) and 1.44% (-99.8 mV) at tt, and
1.24-1.79% over the five corners (worst sf_cold, up-step), under the 2% aim. The wider common
gate first considered for the same offset (16 units) would have cost pushing: 1.66% at tt and
2.15% at ss_cold in the block deck, against 1.19 and 1.53% without it, from its drain junction on
the pass gate.
