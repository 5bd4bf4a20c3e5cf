# KVCO linearity record (model, 1 mV steps)

Written by model/kvco_record.py from `make kvco-record` on 2026-12-25; do not edit by hand.

The real-number model (model/ilixor_vco.sv) is swept from 0.500 to 1.100 V in 1 mV steps
in Icarus at each corner's supply and temperature, with the parameters that the model bench
fitted at that corner in build/kvco-record (extracted core, block runs at 0.65-1.05 V). Below 0.65 V
and above 1.05 V the equation is extrapolated. KVCO is the slope between neighbouring
points; the ratio is its largest over its smallest where the ring runs at 200-400 MHz.

| corner | fit_err_pct | band (V) | KVCO in band (MHz/V) | ratio | f(0.5 V) (MHz) | f(1.1 V) (MHz) |
|---|---|---|---|---|---|---|
| tt | 0.314 | 0.752-0.948 | 929-1089 | 1.172 | 19.0 | 570.6 |
| ss_cold | 1.13 | 0.851-1.040 | 923-1163 | 1.259 | 1.5 | 470.3 |
| sf_cold | 1.51 | 0.849-1.028 | 960-1238 | 1.289 | 1.7 | 491.7 |
| ff_hot | 0.307 | 0.663-0.863 | 923-1048 | 1.136 | 66.7 | 656.7 |
| fs_hot | 0.159 | 0.720-0.917 | 977-1029 | 1.053 | 18.9 | 588.2 |

The parameters of each corner:

| corner | K (MHz) | vt (V) | alpha | vdd0 (V) | t0 (C) | kv (1/V) | kk (1/C) | kt (V/C) | start-up (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1343 | 0.414 | 2.019 | 1.8 | 27 | 0.00455 | -0.003131 | -0.001046 | 191.1 |
| ss_cold | 1426 | 0.466 | 2.225 | 1.62 | 0 | 0.0092 | -0.003526 | -0.001286 | 405.3 |
| sf_cold | 1521 | 0.461 | 2.308 | 1.62 | 0 | 0.01285 | -0.004171 | -0.001629 | 378.4 |
| ff_hot | 1239 | 0.338 | 1.986 | 1.98 | 70 | 0.007446 | -0.003579 | -0.0009234 | 111.6 |
| fs_hot | 1340 | 0.442 | 1.739 | 1.98 | 70 | 0.008181 | -0.003214 | -0.000761 | 125.4 |

![model frequency and KVCO against control](ilixor_kvco_model.png)
