# Design review table

One row for each finding of the plan's design review (D1-D12) and for the cases of the second
review (R1, R2; also in doc/design_review.rst): the test or run that answers it, its figure, and
its status. Every figure is a schematic simulation (no layout is drawn yet). Unless a row names
another run, figures come from the CI run of commit 1d65515 on 2026-12-25 (`.ci/run` on a clean clone: `make test`, which runs `signoff run` on signoff/ilixor.toml, hot.toml and cross.toml).

| id | finding | answered by | figure | status |
|---|---|---|---|---|
| D1 | phase margin judged at the stalled ring | `regpm`: transient loop gain with the ring running (16 tones of 1 mV, 1-60 MHz, Schroeder phases, series injection between rail and the OTA + input, Fourier over a 1 us window of whole periods); the bench reads the ring's frequency in the window and fails if it stalls; `.ac` at the DC point printed apart as pm_ac_deg | pm_deg 68.1-109.4 deg over 5 corners x vctrl 0.5/0.8/1.1 (least: ss_cold, 0.5 V), the ring running at 5.6-657 MHz in the window; gain margin 12.1-18.8 dB; pm_ac_deg at the stalled DC point 63.4-101 deg (printed, judged by nothing) | met. Step run (`make regstep`: `signoff sim signoff/ilixor.toml regstep --corner C --at vctrl=0.5,0.8,1.1` at each corner, 2026-12-25; a record, no row): a 20 mV control step up and down, rail averaged over each ring period: overshoot <= 0.22% and settling to 10% in 77-167 ns at every corner and control point that it resolves. The response is overdamped, as margins of 68-110 deg lead one to expect (a plain two-pole loop at 70 deg would overshoot ~4%). At vctrl 0.5 V, ss_cold and sf_cold, the ring gives only 7-9 periods in the 1 us step, too few to resolve the response: those two runs fail by design |
| D2 | light-load margin with a plain Miller capacitor | Cc 2.9 pF with Rz 10.9 kOhm (ilixor_core); rail bleeder 20 uA (ilixor_bias_tree; the plan's 10 uA gave 42 deg at low passives, docs/failures.md); `regpm` at vctrl 0.5 V at every corner; cross corners (ss and sf, 1.62 V, 0 C, res and cap low) in signoff/cross.toml, row reg_pm_cross | pm_deg at vctrl 0.5 V: tt 71.9, ss_cold 68.1, sf_cold 69.9, ff_hot 78.1, fs_hot 72.9 deg; cross corners 59.9 (ss, res/cap low) and 63.4 deg (sf) | met |
| D3 | start-up figures negative or void | ilixor_meas `settle_time` and `clock_start`: max(0, last failure - reference), condition held to the end of the run, else an error; pytest cases settle before, after and never (never fails); `powerup` prints 0 for the 10 us ramp where the clock already runs | pytest: 30 cases pass (settle before, after, never); powerup with the 10 us ramp prints t_ref_ns 0 and t_start_ns 0 at vctrl 1.1 V at every corner | met |
| D4 | power-down leaves the pass gate floating | en = 0: pfet switches pull the pass gate and the Cc node to vdd, an nfet pulls the rail to vss (ilixor_core); `enable`: en low at start, for 50 ns and for 2 us, t_start after each of the three rises; pd_ua printed | t_start_ns after the three rises (start, 50 ns and 2 us power-down): tt 128/220/223 ns at 0.5 V, worst 635 ns (sf_cold, 0.5 V); pd_ua (the macro's own current, through the bench's 0 V ammeter) 0.045 uA at tt, 0.021-0.024 cold, 1.85-2.78 uA at fs_hot/ff_hot; clk_out stays below 0.1 mV while en is low | met |
| D5 | pushing has no step at tt and the wrong sign elsewhere | `push`: tt steps up then down, slow corners up, fast corners down, all inside 1.62-1.98 V; the step and push_pct printed for each | tt: +99.9 mV step 25.5%, -99.8 mV step 22.2%; ss_cold +100 mV 34.1%, sf_cold +100 mV 35.2%; ff_hot -100 mV 17.7%, fs_hot -100 mV 20.3% | the bench answers the finding; the row pushing is unmet (signoff/pending, docs/attempts/pushing.md) |
| D6 | model compared with its own fit | the model and its bench are a later part | - | not yet (signoff/pending: model, ilixor:spec:model_fit) |
| D7 | ring nearly stops at 0.5 V at the slow cold corners | ring alone at all five corners first (docs/ring-corners.md); buffer feedback resistor shorted while en = 0 and ~20 ns after; `tune` reads div_err_pct at the 0.5 V step at ss_cold and sf_cold | ring alone f(0.5 V) 5.69 MHz at ss_cold, 7.19 at sf_cold (docs/ring-corners.md, `make ring-corners`); whole macro f_lo 5.63 / 7.23 MHz; div_err_pct at the 0.5 V step 1.0e-4% (ss_cold), 2.6e-5% (sf_cold) | floor of 30 MHz not met by any sizing (best 5.7 MHz at ss_cold; cause in docs/ring-corners.md); the divider counts right there, which is what the floor was for |
| D8 | OTA and pass headroom at the top of the range | pfet_01v8_lvt L 2 OTA mirror; pass device pfet_01v8 2 x 700 um, L 0.17; `tune` prints rail - vctrl, pass_vsg_v and its margin to 0.8 V, the input pair's Vds and the tail voltage at every step and corner | at vctrl 1.1 V, sf_cold: pass Vsg margin to 0.8 V 40.7 mV (ss_cold 68.6), rail - vctrl -2.8..+2.3 mV over all steps and corners, input pair Vds >= 282 mV, tail node >= 112 mV (ss_cold, 0.5 V). The .ac DC loop gain at 1.1 V is 27.9-28.3 dB at the slow corners, under the plan's 30 dB (at the stalled DC point; the rail error above is what the band sees) | met |
| D9 | corners missed the kit's PMOS extremes | the five locked corners in every row; the ring alone at all five first | every row run at tt, ss_cold, sf_cold, ff_hot, fs_hot (README results) | met |
| D10 | start-up slew through the Miller capacitor | OTA tail boost for ~0.3 us after en rises (ilixor_ota); `powerup` prints t_rail_ns (rail within 5% of vctrl) beside t_start_ns | t_rail_ns (100 ns ramp): vctrl 1.1 V 0-27 ns at every corner; vctrl 0.5 V 606 ns at ss_cold, 589 at sf_cold; t_start_ns worst 840 ns (ss_cold, 0.5 V, 100 ns ramp) | met (the rail at vctrl 0.5 V, ss_cold, 100 ns ramp settles late: it overshoots while the reference starts; see docs/failures.md) |
| D11 | phase-noise stretch out of reach at a minimum ring | ring loaded to ~54 fF a stage; idd_400_ua from `tune`; the pnoise estimate is a later part | idd_400_ua 175.4 uA at tt, the macro alone (row max 250); ring current 163 uA at 1.1 V rail, tt (ring alone) | current met; the estimate not yet (signoff/pending: phase_noise_estimate) |
| D12 | CI time | 13 steps of 50 mV; the bench's 4 kOhm / 10 pF filter settles a 50 mV step in under 300 ns; CI time of each bench below | tune 5 runs, 6.2 min each on average, 6.8 at most; the whole of CI 23.4 min on 8 cores (CI run of fe59257; see below for the later run) | tune misses the 4 CPU-minute aim (see below); a coarser step was tried and rejected |
| R1 | no check holds f(1.1 V) >= 400 MHz at slow process and 70 C with the extracted core | signoff/hot.toml, row band_high_hot, on the whole macro at ss and sf, 1.62 V, 70 C (bench fhi) | fhi.f_hi_mhz 446.3 MHz at ss_hot, 479.6 at sf_hot (signoff/hot.toml) | met on the schematic; on the extracted core when drawn (signoff/pending: core_layout) |
| R2 | the Miller capacitor passes a fast supply step to the rail; push_pct had no read time | push_pct = the largest single-period change from the edge onward (benches/post_push.py) | as D5: 17.7-35.2% over the corners | definition in place; the row is unmet (signoff/pending: ilixor:spec:pushing; three attempts in docs/attempts/pushing.md) |

## CI time of each bench (D12)

Wall time of each run, read from the run folders of the CI run of commit fe59257 (2026-12-24) (each ngspice run on one
thread, at most eight at once on eight cores, so close to CPU time). The architecture's aims: tune
<= 4 CPU-minutes a corner, powerup <= 3 a run, the rest shorter.

| bench | runs | total, min | longest run, min | aim met |
|---|---|---|---|---|
| tune | 5 | 31.2 | 6.8 | no: ~6 min a corner (13 steps; the 0.5 V step holds 5 us for the slowest ring) |
| powerup | 20 | 42.1 | 4.7 | no: the 10 us ramps run the ring through the whole ramp |
| enable | 10 | 28.0 | 4.5 | - |
| push | 5 | 20.5 | 4.3 | - |
| regpm | 15 | 17.6 | 1.5 | - |
| mismatch | 30 | 17.2 | 0.7 | - |
| fhi (hot.toml) | 2 | - | - | spec check 35 s, both runs at once |
| regpm (cross.toml) | 2 | - | - | spec check 46 s, both runs at once |

signoff's spec check on signoff/ilixor.toml took 1317 s; the whole `.ci/run` 23.4 minutes
(pytest, three configurations, 159 CPU-minutes in all). The CI aim of 30 minutes holds on eight
cores; on two it would not.

Tried against the time aims, with `signoff sim` at one corner: the tune bench with its largest
time step at 100 ps instead of 50 ps ran in 3.9 min at tt and 3.3 min at ss_cold, but moved
f_hi_mhz by 0.4% (555.57 -> 553.40 MHz at tt) and kvco_ratio from 1.060 to 1.084; the powerup
bench at 200 ps instead of 100 ps read t_start_ns = 1909 ns at tt, vctrl 1.1 V, 100 ns ramp,
where the finer step reads 70.5 ns (period noise from the coarse step breaks the 5% steadiness
test). Both benches keep the finer step: a figure the step moves is worth more than the minutes.
A still finer step than the committed one was not run, so its own step error is not known.

The CI run of commit 1d65515 (2026-12-25), with the supply current read through the bench's 0 V
ammeter and the fixed-control frequency through the measurement package, took 28 minutes: tune
5 runs, 42.3 min in all, 9.0 at most; powerup 20 runs, 47.3, 5.4 at most; enable 30.0; mismatch
23.2; push 22.4; regpm 20.0 (the machine was less idle than for the run above).
