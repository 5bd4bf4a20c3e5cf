# Crossings

The five locked corners hold process, supply, temperature and passives together: slow with
1.62 V, 0 C and high passives, fast with 1.98 V, 70 C and low passives. We ran each block's
shortest bench once more at the crossings that the specification's ranges allow, to find a block
that works only because its neighbours move with it. These runs are a record and gate nothing in
CI.

## Run

`make crossings` (benches/crossings.toml, twelve corners), 2026-12-26, on the circuit and benches
of commit a3620e9 (the regulator's second structure, the rail MOS capacitor in 40 fingers of
18 um). regpm and push ran on a3620e9 itself, after its CI run; ring, powerup, divided and enable
ran on the working tree that became a3620e9, with the same circuit and the same decks. Every
macro bench ran with the core extracted from layout/ilixor_core.tcl and the other blocks as
schematics. The ring-alone bench has no core in it and is always a schematic; its rail is a
voltage source, so tt_lv stands for both typical supplies.

| corner | process | vdd | temp | passives | crosses |
|---|---|---|---|---|---|
| ss_hot, sf_hot | ss, sf | 1.62 V | 70 C | high | slow at the hot end |
| ff_lv_hot, fs_lv_hot | ff, fs | 1.62 V | 70 C | low | fast and hot at low supply |
| ff_cold, fs_cold | ff, fs | 1.98 V | 0 C | low | the ring's top frequency into the buffer and divider |
| ss_cold_rlow, sf_cold_rlow | ss, sf | 1.62 V | 0 C | low | slow MOS against low passives |
| ff_hot_rhigh, fs_hot_rhigh | ff, fs | 1.98 V | 70 C | high | fast MOS against high passives |
| tt_lv, tt_hv | tt | 1.62, 1.98 V | 27 C | typical | typical at both supply ends |

Benches: ring (the ring alone, at 0.5 and 1.1 V rail), regpm (regulator margin with the ring
running), push (a 100 mV supply step at 0.8 V control, up from 1.62 V or down from 1.98 V),
powerup (100 ns supply ramp, start-up and reference), enable (three en rises, one after 2 us of
power-down), divided (ring, buffer and divider at a fixed control, error of the divided output
against half the ring frequency).

## Results

| corner | ring alone f(0.5 V) / f(1.1 V), MHz | margin at 0.5 / 1.1 V, deg | pushing, % | t_start after a 100 ns ramp at 0.5 / 1.1 V, ns | t_ref, ns | t_start after en at 0.5 / 1.1 V, ns (latest of three) | divided at 0.5 V: f_ring MHz, error % | divided at 1.1 V: f_ring MHz, error %, duty % |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 24.9 / 566.1 | 72.1 / 93.7 | 1.368 | 292.5 / 235.1 | 32.3 | 302.6 / 255.7 | 20.6, 0.007 | 469.8, 6e-05, 52.71 |
| sf_hot | 36.2 / 605.6 | 73.7 / 94.9 | 1.35 | 212.3 / 204.0 | 33.9 | 249.6 / 245.0 | 29.9, 0.00061 | 501.6, 0.0011, 51.63 |
| ff_lv_hot | 77.6 / 774.1 | 65.7 / 90.8 | 1.296 | 300.1 / 163.0 | 0.0 | 317.2 / 167.4 | 64.7, 0.00023 | 658.3, 1.1e-05, 52.23 |
| fs_lv_hot | 35.4 / 697.5 | 61.3 / 89.0 | 1.426 | 326.5 / 151.9 | 28.5 | 336.6 / 175.1 | 29.7, 0.0011 | 592.4, 0.00032, 53.53 |
| ff_cold | 37.6 / 818.2 | 62.7 / 93.5 | 1.46 | 366.9 / 136.1 | 0.0 | 438.1 / 127.0 | 30.4, 0.0037 | 690.6, 5.3e-05, 51.65 |
| fs_cold | 12.6 / 743.5 | 60.1 / 92.2 | 1.595 | 574.5 / 148.6 | 56.3 | 585.9 / 128.5 | 9.9, 0.016 | 627.4, 0.00043, 52.44 |
| ss_cold_rlow | 8.2 / 577.3 | 59.3 / 90.2 | 1.595 | 735.7 / 466.2 | 93.3 | 713.9 / 487.4 | 6.1, 0.00056 | 471.1, 0.00039, 52.34 |
| sf_cold_rlow | 10.2 / 603.1 | 57.4 / 91.2 | 1.717 | 578.6 / 448.3 | 75.9 | 482.8 / 458.1 | 7.5, 0.0019 | 489.2, 0.00082, 51.18 |
| ff_hot_rhigh | 73.3 / 763.2 | 79.3 / 95.2 | 1.552 | 871.4 / 163.4 | 21.2 | 927.8 / 163.6 | 63.6, 0.007 | 651.9, 0.0011, 51.75 |
| fs_hot_rhigh | 33.5 / 688.1 | 75.5 / 93.6 | 1.601 | 871.2 / 175.2 | 26.5 | 862.4 / 170.6 | 29.3, 0.01 | 587.0, 0.00062, 52.64 |
| tt_lv | 27.9 / 683.9 | 67.1 / 93.5 | 1.506 | 257.6 / 246.0 | 24.1 | 452.4 / 251.7 | 22.4, 0.0031 | 571.4, 1.3e-05, 52.35 |
| tt_hv | (as tt_lv) | 67.7 / 92.9 | 1.361 | 493.1 / 132.1 | 17.6 | 478.4 / 154.2 | 23.1, 0.0079 | 571.4, 0.00014, 51.86 |

Every block works at every crossing, every run gave its figures, and each figure meets the row it
would fall under (band, margin, pushing, start-up, reference, divider, duty).

## Notes

- The least margin is at slow MOS with low passives, 57.4 deg at sf and 59.3 at ss, vctrl 0.5 V.
  signoff/cross.toml keeps that case as a row in CI (reg_pm_cross).
- The band top at the hot side of the slow corners, 470 MHz at ss_hot on the whole macro, is
  kept in CI by signoff/hot.toml (band_high_hot).
- Start-up is slowest at fast MOS with high passives, hot, 1.98 V, 0.5 V control: 862-928 ns
  after en and 871 ns after a supply ramp at ff_hot_rhigh and fs_hot_rhigh, within the 1000 ns
  limit but over the 700 ns aim. There the rail rises about 20 mV above vctrl within 400 ns and
  settles to 5 mV only 808-915 ns after en, as the OTA's start-up boost ends; the clock is not
  steady before the rail is. The first structure started there in 188-221 ns. The cause and the
  mend are in doc/failures.md ("Start-up tail"); it is recorded, not mended. The enable bench
  now keys its high intervals on control, supply and temperature, so that a start this late
  still leaves five steady divided periods, and prints a rail that is still moving at the end
  of an interval (rail_tail_mv) instead of voiding the run.
- At ss_cold_rlow, 0.5 V a supply ramp is followed by a steady clock only after 735.7 ns, over
  the 700 ns aim, as in the earlier run of these crossings below.
- Pushing stays within 1.30-1.72% at every crossing (most at sf_cold_rlow), under the 1.821% of
  the locked sf_cold.
- The divided output's largest error is 0.016% (fs_cold, 0.5 V), and its duty stays within
  51.2-53.5% at 1.1 V.
- The ring-alone column is a schematic without wiring and reads about 18% above the drawn ring
  (doc/ring-corners.md).

## First structure (commit 91d2143)

The same record on the first regulator structure (Miller Cc onto the pass gate), 2026-12-25,
without push and enable:

| corner | ring alone f(0.5 V) / f(1.1 V), MHz | margin at 0.5 / 1.1 V, deg | t_start at 0.5 / 1.1 V, ns | t_ref, ns | divided at 0.5 V: f_ring MHz, error % | divided at 1.1 V: f_ring MHz, error %, duty % |
|---|---|---|---|---|---|---|
| ss_hot | 24.9 / 566.1 | 76.2 / 106.4 | 238.8 / 201.5 | 33.4 | 20.1, 0.0009 | 469.3, 0.00002, 52.7 |
| sf_hot | 36.2 / 605.6 | 79.2 / 107.4 | 160.9 / 170.4 | 32.7 | 29.3, 0.0004 | 500.0, 0.00002, 51.7 |
| ff_lv_hot | 77.6 / 774.1 | 78.3 / 101.3 | 126.3 / 40.8 | 0 | 62.7, 0.00003 | 656.9, 0.0003, 52.2 |
| fs_lv_hot | 35.4 / 697.5 | 72.3 / 99.4 | 56.3 / 71.0 | 0 | 28.6, 0.0002 | 591.4, 0.0001, 53.5 |
| ff_cold | 37.6 / 818.2 | 71.8 / 102.3 | 249.0 / 14.9 | 0 | 30.0, 0.0002 | 690.8, 0.00003, 51.6 |
| fs_cold | 12.6 / 743.5 | 62.1 / 100.6 | 107.1 / 36.6 | 0 | 9.7, 0.0008 | 627.1, 0.0005, 52.4 |
| ss_cold_rlow | 8.2 / 577.3 | 60.3 / 99.4 | 622.0 / 19.6 | 91.3 | 6.1, 0.00007 | 472.5, 0.00006, 52.3 |
| sf_cold_rlow | 10.2 / 603.1 | 62.4 / 101.1 | 768.9 / 12.7 | 76.4 | 7.5, 0.00008 | 490.5, 0.0004, 51.2 |
| ff_hot_rhigh | 73.3 / 763.2 | 87.2 / 108.6 | 188.4 / 150.3 | 21.5 | 60.6, 0.0002 | 647.7, 0.001, 51.7 |
| fs_hot_rhigh | 33.5 / 688.1 | 80.8 / 106.8 | 221.3 / 165.6 | 17.9 | 27.5, 0.002 | 583.1, 0.00007, 52.6 |
| tt_lv | 27.9 / 683.9 | 72.5 / 104.8 | 89.0 / 144.4 | 0 | 22.2, 0.0001 | 571.4, 0.0001, 52.4 |
| tt_hv | (as tt_lv) | 72.8 / 105.1 | 103.2 / 90.3 | 16.9 | 22.3, 0.0003 | 571.4, 0.00002, 51.9 |

Every block works at every crossing, and each figure meets the row it would fall under (band,
margin, start-up, reference, divider, duty).

Notes on that run:

- The least margin is at slow MOS with low passives, 60.3 deg at ss and 62.4 at sf, vctrl 0.5 V.
  signoff/cross.toml keeps that case as a row in CI (reg_pm_cross).
- The band top at the hot side of the slow corners, 469 MHz at ss_hot on the whole macro, is
  kept in CI by signoff/hot.toml (band_high_hot).
- Start-up at sf_cold_rlow, vctrl 0.5 V, takes 768.9 ns, over the 700 ns aim of the drawn core
  (the limit is 1000). The rail needs 511 ns there against 222 ns at the locked ss_cold. It is
  recorded, not mended.
- A first run of the same record with the core as a schematic (ring nodes with no wiring) read
  the divided output 6.2% off at fs_lv_hot, 1.1 V, where that ring ran at 674 MHz, and powerup
  saw no steady clock at fs_lv_hot and ss_cold_rlow at 1.1 V. The drawn ring runs at 591 and
  472 MHz there and the divider counts right, so the divider's limit at fs, 1.62 V, 70 C lies
  between 591 and 674 MHz: about 12% above the ring's top there.
- The ring-alone column is a schematic without wiring and reads about 18% above the drawn ring
  (doc/ring-corners.md).

## Second structure before the redrawn capacitor: start-up at the cold crossings with low passives

Before the record at the top, on the second structure (cascode, current buffer and MOS Cdec),
only the powerup bench was run again, at the two crossings where start-up
was slowest, with a 100 ns ramp: `signoff sim benches/crossings.toml powerup --corner
sf_cold_rlow,ss_cold_rlow --at vctrl=0.5,1.1 --at tramp=1e-7`, extracted core, 2026-12-26. It was
run on three circuits: d0a48b5 (sf_cold_rlow, 0.5 V only), 493ca72 (with the common gate's
replica in the buffer's sink diode) and a361639 (with the cascode-gate pull-down as well, the
circuit until the rail capacitor was redrawn in a896eb4).

| corner, control | circuit | t_start, ns | t_ref, ns | t_rail, ns | rail peak over final, mV | rail settled to 5 mV, ns |
|---|---|---|---|---|---|---|
| sf_cold_rlow, 0.5 V | d0a48b5 | 1319 | 76.6 | 1017 | 376.3 | 1025 |
| sf_cold_rlow, 0.5 V | 493ca72 | 997.0 | 76.5 | 905.7 | 441.7 | 929.4 |
| sf_cold_rlow, 1.1 V | 493ca72 | 691.5 | 76.7 | 639.5 | 20.5 | 731.8 |
| ss_cold_rlow, 0.5 V | 493ca72 | 984.1 | 93.5 | 759.1 | 237.1 | 797.8 |
| ss_cold_rlow, 1.1 V | 493ca72 | 697.3 | 93.5 | 653.9 | 82.2 | 740.8 |
| sf_cold_rlow, 0.5 V | a361639 | 578.7 | 75.9 | 277.3 | 24.5 | 292.5 |
| sf_cold_rlow, 1.1 V | a361639 | 456.6 | 66.0 | 404.6 | 53.7 | 492.6 |
| ss_cold_rlow, 0.5 V | a361639 | 735.8 | 93.3 | 338.9 | 18.1 | 458.7 |
| ss_cold_rlow, 1.1 V | a361639 | 466.2 | 79.0 | 433.3 | 131.4 | 516.7 |

Before the pull-down, the supply ramp lifted the cascode gate through its bypass while the
power-on hold, which ends before a 100 ns ramp at low passives, no longer parked it; the cascode
stayed off for about 300 ns while the OTA wound the pass gate down, and the rail then overshot
(doc/failures.md). With the pull-down, start-up at both crossings is within the 1000 ns limit
with 264 ns to spare and within the 700 ns aim at 0.5 V except at ss_cold_rlow (735.8 ns); the
rail's peak is within the 50 mV aim at 0.5 V and over it at 1.1 V (53.7 and 131.4 mV). The other
benches were not run again on the second structure until the record at the top.
