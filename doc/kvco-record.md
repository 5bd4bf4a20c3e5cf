# KVCO linearity record (model, 1 mV steps)

Written by model/kvco_record.py from `make kvco-record` on 2026-12-25, commit 374ffc2; do not
edit by hand.

The real-number model (model/ilixor_vco.sv) is swept from 0.500 to 1.100 V in 1 mV steps
in Icarus at each corner's supply and temperature, with the parameters that the model bench
fitted at that corner in build/kvco-record (extracted core, block runs at 0.65-1.05 V). Below 0.65 V
and above 1.05 V the equation is extrapolated. KVCO is the slope between neighbouring
points; the ratio is its largest over its smallest where the ring runs at 200-400 MHz.

| corner | fit_err_pct | band (V) | KVCO in band (MHz/V) | ratio | f(0.5 V) (MHz) | f(1.1 V) (MHz) |
|---|---|---|---|---|---|---|
| tt | 0.304 | 0.752-0.948 | 929-1089 | 1.172 | 19.0 | 570.7 |
| ss_cold | 1.13 | 0.851-1.040 | 923-1163 | 1.259 | 1.5 | 470.4 |
| sf_cold | 1.51 | 0.849-1.028 | 960-1238 | 1.289 | 1.7 | 491.8 |
| ff_hot | 0.309 | 0.663-0.863 | 923-1048 | 1.136 | 66.7 | 656.7 |
| fs_hot | 0.198 | 0.720-0.917 | 976-1030 | 1.056 | 19.2 | 588.5 |

The parameters of each corner:

| corner | K (MHz) | vt (V) | alpha | vdd0 (V) | t0 (C) | kv (1/V) | kk (1/C) | kt (V/C) | start-up (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1344 | 0.414 | 2.019 | 1.8 | 27 | 0.004544 | -0.003135 | -0.001047 | 191.1 |
| ss_cold | 1426 | 0.466 | 2.225 | 1.62 | 0 | 0.009354 | -0.003524 | -0.001285 | 405.3 |
| sf_cold | 1521 | 0.461 | 2.308 | 1.62 | 0 | 0.01326 | -0.004171 | -0.001629 | 378.4 |
| ff_hot | 1239 | 0.338 | 1.986 | 1.98 | 70 | 0.007382 | -0.003579 | -0.0009233 | 111.6 |
| fs_hot | 1340 | 0.441 | 1.745 | 1.98 | 70 | 0.008333 | -0.003217 | -0.0007609 | 125.4 |

![model frequency and KVCO against control](ilixor_kvco_model.png)
