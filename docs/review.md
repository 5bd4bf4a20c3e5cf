# Design review table

One row for each finding of the plan's design review (D1-D12) and for the cases of the second
review (R1, R2): the test or run that answers it, its figure, and its status. Figures are
schematic simulations (no layout is drawn yet) and name the run that made them.

| id | finding | answered by | figure | status |
|---|---|---|---|---|
| D1 | phase margin judged at the stalled ring | `regpm` bench: transient loop gain with the ring running, multi-tone injection, Fourier over whole tone periods, at vctrl 0.5/0.8/1.1 V; `.ac` at the DC point printed apart as pm_ac_deg | FILL_D1 | FILL |
| D2 | light-load margin with a plain Miller capacitor | 10 uA bleeder (bias tree), Miller Cc with nulling resistor Rz in ilixor_core; `regpm` at vctrl 0.5 V at every corner | FILL_D2 | FILL |
| D3 | start-up figures negative or void | `ilixor_meas.settle_time` and `clock_start`: max(0, last failure - reference), must hold to the end; pytest cases settle before, after, never (never fails); `powerup` at the 10 us ramp | FILL_D3 | FILL |
| D4 | power-down leaves the pass gate floating | pfet switches pull the pass gate and Cc node to vdd on en = 0, nfet pulls the rail to vss (ilixor_core); `enable` bench with 50 ns and 2 us power-downs, pd_ua printed | FILL_D4 | FILL |
| D5 | pushing has no step at tt and the wrong sign elsewhere | `push` bench: tt up then down, slow corners up, fast corners down, magnitude printed for each step | FILL_D5 | FILL |
| D6 | model compared with its own fit | not yet: the model and its bench are a later part (signoff/pending: model, ilixor:spec:model_fit) | - | not yet |
| D7 | ring nearly stops at 0.5 V at slow cold corners | ring alone at all five corners (docs/ring-corners.md); buffer sized for the slow ring, feedback resistor shorted while en = 0 and after; div_err_pct at the 0.5 V step at ss_cold and sf_cold | FILL_D7 | FILL |
| D8 | OTA and pass headroom at the top of the range | pfet_01v8_lvt long-L OTA mirror; pass device sized for Vsg <= 0.8 V at sf_cold; `tune` prints rail - vctrl per step | FILL_D8 | FILL |
| D9 | corners missed the kit's PMOS extremes | the five locked corners in every row; ring alone at all five first | FILL_D9 | FILL |
| D10 | start-up slew through the Miller capacitor | OTA tail boost after en rises; `powerup` prints t_rail_ns (rail within 5% of vctrl) beside t_start_ns at ss_cold and sf_cold | FILL_D10 | FILL |
| D11 | phase-noise stretch out of reach at a minimum ring | ring sized for ~55 fF a stage; idd_400_ua from `tune`; the pnoise estimate is a later part (pending) | FILL_D11 | FILL |
| D12 | CI time | 13 steps of 50 mV, bench filter settles a step in 300 ns; CI time of each bench below | FILL_D12 | FILL |
| R1 | no check holds f(1.1 V) >= 400 MHz at slow process and 70 C with the extracted core | signoff/hot.toml: row band_high_hot on the whole macro at ss and sf, 1.62 V, 70 C (schematic now); the extracted core joins it when drawn (pending: core_layout) | FILL_R1 | FILL |
| R2 | Miller capacitor passes a fast supply step to the rail; push_pct read time undefined | push_pct is the largest single-period change from the edge onward (benches/post_push.py); compensation chosen against it | FILL_R2 | FILL |

## CI time of each bench (D12)

FILL_TIMES
