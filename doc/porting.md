# Porting the published XOR ring to SKY130

Ilixor's ring is the five-stage XOR ring of the 0.18 um study of voltage-controlled ring
oscillators built from three-transistor XNOR and XOR delay cells (section 2, its XOR delay cell
and five-stage XOR ring). Each cell has two PMOS devices and one NMOS device. One XOR input takes
the previous stage and the other takes the control voltage, so the cell inverts and the control
voltage is both its high level and its drive. The study sizes every device at L 0.18 um, the NMOS
at W 0.25 um and both PMOS at W 2.0 um, with 10 fF on each stage output. It tunes the control
voltage over 1.2-1.8 V.

We simulated those sizes on the kit to see how far the published design carries over, and we set
them beside the sizing that Ilixor uses.

## The published sizes on the kit

benches/porting.sp builds the published ring from sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8 at L 0.18 um. The NMOS is drawn at 0.42 um, the kit's minimum width,
because 0.25 um cannot be drawn. Each output carries a sky130_fd_pr__cap_mim_m3_1 of 2.09 x 2.09 um,
which the kit's model makes 10.0 fF at tt. The connections are those of ilixor_xor: P1 source on
the previous stage and gate on the rail b, P2 source on b and gate on the previous stage, N1 from
the output to vss, and both n-wells on b. Junction areas are written out as the kit's symbols give
them for one finger. The rail b is the ring's only supply, so the power below is b times the mean
current from b over whole periods.

The same deck runs the Ilixor ring alone (build/ilixor_xor.spice and spice/ilixor_ring.spice, the
tap loaded by a copy of the buffer's input) over the same rail points, as the ring bench does.
Each ring starts from one stage held low (`.ic`), and the frequency is read over the second half
of each run. A ring whose output moves less than 10% of b over the last quarter of its run would
be reported as stopped (0 MHz). No point stopped.

## Frequency and power against the rail

Run: `make porting` (`signoff sim signoff/ilixor.toml porting --corner tt`), 2026-12-25,
schematic, tt (1.8 V, 27 C). The run takes about 30 s of CPU on one thread. The study's figures
are from its Table 2 (five-stage XOR ring, in its section 3), converted to MHz. Its 1.7 V power
cell is not legible in the text we read.

Over the study's control range:

| b (V) | study f (MHz) | study P (uW) | published sizes on the kit, f (MHz) | P (uW) | Ilixor ring, f (MHz) | P (uW) |
|---|---|---|---|---|---|---|
| 1.8 | 1049 | 493.989 | 675.1 | 190.2 | 1548 | 1498 |
| 1.7 | 981 | - | 608.5 | 152.7 | 1443 | 1233 |
| 1.6 | 908 | 274.266 | 539.3 | 119.6 | 1329 | 995.3 |
| 1.5 | 827 | 188.568 | 467.3 | 90.89 | 1208 | 786.3 |
| 1.4 | 747 | 119.167 | 393.4 | 66.45 | 1081 | 605.8 |
| 1.3 | 656 | 66.757 | 318.1 | 46.16 | 950.4 | 453.3 |
| 1.2 | 565 | 31.753 | 242.8 | 29.88 | 817.1 | 327.6 |

Over Ilixor's control range:

| b (V) | published sizes on the kit, f (MHz) | P (uW) | Ilixor ring, f (MHz) | P (uW) |
|---|---|---|---|---|
| 1.1 | 169.5 | 17.42 | 683.7 | 226.9 |
| 1.0 | 102.0 | 8.605 | 552.3 | 149.0 |
| 0.9 | 47.38 | 3.209 | 424.9 | 91.23 |
| 0.8 | 14.92 | 0.7905 | 303.0 | 50.45 |
| 0.7 | 3.478 | 0.1399 | 189.5 | 23.67 |
| 0.6 | 0.7278 | 0.02139 | 92.40 | 8.176 |
| 0.5 | 0.1118 | 0.002279 | 27.86 | 1.604 |

On the kit the published sizes run at 64% of the study's frequency at 1.8 V and 43% at 1.2 V.
P / (f b²) stays at 16-17 fF a stage on the kit over the whole sweep. The study's figures
give 29 fF a stage at 1.8 V and 7.8 fF at 1.2 V, so its power falls faster than its frequency, and
the kit's power is 0.39 of the study's at 1.8 V and 0.94 at 1.2 V.

Both rings are schematics with no wiring. The drawn Ilixor ring runs about 18% slower at the top
of the band (doc/ring-corners.md).

## Tuning range in the control range

With the published sizes on nfet_01v8 and pfet_01v8, the ring runs from 0.112 MHz at b = 0.5 V to
169.5 MHz at 1.1 V at tt. It does not stop at any point, but it does not reach the 200-400 MHz
band inside 0.5-1.1 V. It passes 200 MHz only between 1.1 and 1.2 V and 400 MHz between 1.4 and
1.5 V.
In a scratch operating-point run at tt with |Vgs| = |Vds| = 0.5 V (not kept), nfet_01v8 at
0.42/0.18 um has a threshold of 0.73 V and carries 9 nA, and pfet_01v8 at 2.0/0.18 um has 0.80 V
and 15 nA. The same run gives 0.54 V for Ilixor's nfet_01v8_lvt N1 and 0.29 V for its
pfet_01v8_lvt P2. Below about 0.8 V both devices of the published sizing therefore work below
threshold, and the frequency falls by a factor of 3-6.5 for every 100 mV.

The Ilixor ring covers 27.9-683.7 MHz over the same range at tt, with the 200-400 MHz band between
0.7 and 0.9 V.

## Device by device

| item | study | Ilixor | reason for the change |
|---|---|---|---|
| NMOS type | 0.18 um NMOS | nfet_01v8_lvt | The rail runs at 0.5-1.1 V. nfet_01v8 at the published size has a threshold of 0.73 V and leaves the ring at 0.112-169.5 MHz there (tables above). nfet_01v8_lvt is 0.54 V at L 0.35 um. |
| PMOS type | 0.18 um PMOS | pfet_01v8_lvt | pfet_01v8 has a threshold of 0.80 V at the published size, above most of the control range. |
| L, all devices | 0.18 um | 0.35 um | The specification sets L 0.35 um or more for the ring's lvt devices, and the kit models pfet_01v8_lvt only from L 0.35 um (its shortest model bin). |
| N1 | W 0.25 um | W 10 um, 2 fingers | The ring is sized for about 60 fF a stage, because a minimum ring leaves the phase-noise stretch out of reach and the supply-current row limits how far it can go (doc/design_review.rst, D11). P / (f b²) of the Ilixor ring is 55 fF a stage at 1.1 V. N1 is twice P2 so that y is held low at fs_hot, where P2 leaks with a = b (doc/failures.md). It went up by a quarter, from 8 um, when extraction added 8.1-9.6 fF of wiring a stage (doc/design_review.rst, F2). |
| P2 | W 2.0 um | W 5 um, 2 fingers | Half of N1, where the study has the PMOS 8 times the NMOS. At 0.5 V the lvt PMOS carries about seven times the lvt NMOS current per um (same scratch run, 3.2 against 0.43 uA/um at L 0.35 um), and a first sizing with P2 at 4 um and N1 at 2 um stalled the ring at 0.5 V, fs_hot (doc/failures.md). |
| P1 | W 2.0 um | W 0.42 um, the kit minimum | With b at the rail, a never rises above b, so P1 never conducts in this use. It is kept for the published topology, at minimum size because it loads the previous stage and leaks a into y at fs_hot (xschem/ilixor_xor.sch). |
| load | 10 fF a stage | no load capacitor | Each output is loaded by the next stage's gates, 8.1-9.6 fF of drawn wiring and, on stages 1-4, a copy of the buffer's input network, so the five loads match. A 1.7 um load MIM was removed when extraction added the wiring (doc/design_review.rst, F2). |
| n-wells | not given in the text | on b | Both PMOS wells sit on the rail, so P2, whose source is the rail, has no body effect. |
| control | Vc on the cells, 1.2-1.8 V | vctrl 0.5-1.1 V copied onto the rail by an OTA and a pfet_01v8 pass device, with 6 pF of MIM decoupling | The macro's supply is 1.62-1.98 V and the rail is regulated below it, so it cannot run to 1.8 V. The pass device already needs 0.84 V of Vsg at a 1.1 V rail at sf_cold (doc/design_review.rst, D8). The loop filter sees one OTA gate, not the ring's current. |
| stages | 5 | 5 | Unchanged. |
