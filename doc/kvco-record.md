# KVCO linearity record (model, 1 mV steps)

Written by model/kvco_record.py from `make kvco-record` on 2026-12-26, commit a3620e9 with uncommitted changes; do not
edit by hand.

The real-number model (model/ilixor_vco.sv) is swept from 0.500 to 1.100 V in 1 mV steps
in Icarus at each corner's supply and temperature, with the parameters that the model bench
fitted at that corner in build/kvco-record (extracted core, block runs at 0.65-1.05 V). Below 0.65 V
and above 1.05 V the equation is extrapolated. KVCO is the slope between neighbouring
points; the ratio is its largest over its smallest where the ring runs at 200-400 MHz.

| corner | fit_err_pct | band (V) | KVCO in band (MHz/V) | ratio | f(0.5 V) (MHz) | f(1.1 V) (MHz) |
|---|---|---|---|---|---|---|
| tt | 0.236 | 0.752-0.948 | 931-1086 | 1.167 | 18.8 | 571.2 |
| ss_cold | 0.925 | 0.851-1.042 | 923-1158 | 1.255 | 1.3 | 469.2 |
| sf_cold | 1.26 | 0.849-1.028 | 961-1236 | 1.286 | 1.6 | 491.4 |
| ff_hot | 0.233 | 0.659-0.859 | 924-1046 | 1.132 | 68.9 | 659.7 |
| fs_hot | 0.103 | 0.716-0.913 | 974-1027 | 1.055 | 21.9 | 591.8 |

The parameters of each corner:

| corner | K (MHz) | vt (V) | alpha | vdd0 (V) | t0 (C) | kv (1/V) | kk (1/C) | kt (V/C) | start-up (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1345 | 0.416 | 2.004 | 1.8 | 27 | 0.0296 | -0.003597 | -0.00122 | 179.5 |
| ss_cold | 1426 | 0.469 | 2.208 | 1.62 | 0 | 0.01993 | -0.003776 | -0.001393 | 410.6 |
| sf_cold | 1523 | 0.463 | 2.297 | 1.62 | 0 | 0.02025 | -0.004413 | -0.001738 | 393 |
| ff_hot | 1237 | 0.336 | 1.98 | 1.98 | 70 | 0.02538 | -0.003067 | -0.0008515 | 125.9 |
| fs_hot | 1331 | 0.436 | 1.747 | 1.98 | 70 | 0.03707 | -0.002781 | -0.0007121 | 193.9 |

![model frequency and KVCO against control](ilixor_kvco_model.png)
