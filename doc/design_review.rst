Design review
=============

Every finding of the design reviews has a row here: the review of the plan (D1-D12), the cases
held against the second plan (R1, R2), the review of the first cut (F1-F8), the review of the
regulator's second structure and its feasibility runs (S1-S5, N3), the review of the drawn core
and the model (N1, N2), the review of the simulation-cost plan (C3, C4; C1 and C2 belong to the
whole drawn macro, which is not drawn yet) and the review of the second structure as landed
(G1-G6). Each row gives the failing case, its severity, the fix or the reason for none, the test
or run that covers it, its figure and its status. Unless a row names another run, figures of
rows D1-N3 come from the CI run of commit 493ca72, those of rows C3-G4 from the CI run of commit
a3620e9 and those of row G6 from the CI run of 7b0a49c (see `CI run`_ below). In each, every macro row runs with the core extracted from layout/ilixor_core.tcl and the other
blocks as schematics.

Severity: *high* breaks a locked row or voids its figure; *medium* leaves a row met for the wrong
reason or without margin; *low* costs time or clarity only.

.. list-table::
   :header-rows: 1
   :widths: 4 22 5 24 20 17 8

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - figure
     - status
   * - D1
     - regpm linearised the ring at its DC point, where it draws nanoamps, so the second pole sat
       30-50 times too low
     - high
     - loop gain measured in transient with the ring running: 16 tones of 1 mV, 1-60 MHz, in
       series between rail and the OTA's + input, Fourier over whole periods; `.ac` printed apart
     - regpm at vctrl 0.5, 0.8, 1.1 V at every corner; the bench fails a run whose ring stalls;
       `make regstep` for the step response (a record)
     - pm_deg 62.0-96.9 deg over five corners and three controls (least fs_hot, 0.5 V), gain margin >= 11.7 dB; at the stalled DC point pm_ac_deg >= 58.7 deg (printed, judged by nothing). Step run of the first structure (`make regstep`, extracted core, 2026-12-25; not rerun on the second): overshoot <= 0.15% and settling to 10% in 76-176 ns wherever the step holds 20 ring periods; at 0.5 V, ss_cold and sf_cold it holds 7-8 and those two runs fail by design
     - met
   * - D2
     - at vctrl 0.5 V a plain Miller Cc of about 1 pF left ~42 deg at tt and near 0 at ss_cold
     - high
     - first structure: Cc 2.9 pF with Rz, bleeder 20 uA; second structure: current-buffer
       compensation sized at the light load (S1)
     - regpm at 0.5 V at every corner; signoff/cross.toml row reg_pm_cross (ss and sf, 1.62 V,
       0 C, res and cap low)
     - pm_deg at 0.5 V: tt 67.4, ss_cold 71.2, sf_cold 70.6, ff_hot 66.3, fs_hot 62.0 deg; cross
       corners 59.2 (ss) and 57.4 (sf) deg
     - met
   * - D3
     - start-up figures negative or void when the clock runs before the ramp ends
     - high
     - every time figure is max(0, last failure - reference) and the condition must hold to the
       end of the run, else an error
     - pytest (settles before, after, never); powerup with the 10 us ramp
     - pytest passes; 10 us ramp: t_ref_ns 0 at every corner, t_start_ns 0 at tt and the hot corners and 4.7-176.7 ns at the cold corners
     - met
   * - D4
     - power-down left the pass gate floating, the pass device fighting the rail pull-down
     - high
     - en = 0 pulls the pass gate to vdd, the rail, vcas, the buffer's bias and its source to vss
     - enable: en low for 50 ns and for 2 us between three rises; pd_ua printed
     - t_start_ns after the three rises at most 628.4 ns (ss_cold, 0.5 V); pd_ua 0.037-0.50 uA
     - met
   * - D5
     - pushing had no step at tt and the wrong sign at the fast corners
     - medium
     - tt steps up then down, slow corners up, fast corners down, all inside 1.62-1.98 V
     - push, both steps printed at tt
     - tt +99.9 mV 25.95%, -99.8 mV 22.35%; ss_cold 34.78, sf_cold 35.78 (up); ff_hot 17.84, fs_hot 20.68% (down)
     - the bench answers the finding; the row is met (F1)
   * - D6
     - a model compared with its own fit reads ~0% by construction
     - high
     - parameters from block runs of the drawn core alone (bench mirrors, tap into ilixor_buf) at
       0.65-1.05 V in 0.1 V steps, 0.85 and 0.95 V at a second vdd and 0.75-0.95 V at the other
       end of 0-70 C; the model in Icarus against the whole macro at the midpoints 0.70-1.00 V
       and at 0.90 V on the second vdd; the log names both sets of points
     - model bench (benches/model.py) at the five corners, signoff/ilixor.toml; fault_circuit_1
       in signoff/model.toml
     - fit_err_pct 0.11-1.27% (sf_cold), three or two macro points in the band a corner; at the
       other end of 0-70 C the model is within 0.27-0.54% (printed); with fault_circuit_1 (five
       tail copies off a misspelt label) 18.97% at tt (`signoff sim` of the fault's
       configuration); the half-width tail copies of the earlier fault read 2.485% (CI run of
       493ca72)
     - met, extracted
   * - D7
     - the ring nearly stops at 0.5 V at the slow cold corners
     - medium
     - the 30 MHz floor is out of reach with lvt NMOS under a 0.5 V rail (doc/ring-corners.md);
       buffer, divider and start-up benches are sized for the slow ring instead
     - `make ring-corners` (schematic ring alone); tune reads div_err_pct at 0.5 V at ss_cold
       and sf_cold
     - ring alone 7.6 MHz at ss_cold (first structure); whole macro f_lo 5.74 MHz at ss_cold, 7.07 at sf_cold; div_err_pct at the 0.5 V step 0.0017 and 0.0057%
     - floor not met (recorded); the divider counts right at the slow ring
   * - D8
     - OTA and pass-device headroom at vctrl 1.1 V, 1.62 V, cold
     - high
     - pfet_01v8_lvt L 2 mirror; pass device 1400 um at L 0.17. Its 35 um fingers need more Vsg
       than the 1 um fingers of the first cut (doc/failures.md)
     - tune prints rail - vctrl, pass_vsg_v, the pair's Vds and the tail voltage at every step
     - at 1.1 V, pass_vsg_v 0.863 at sf_cold and 0.828 at ss_cold; rail - vctrl -5.6 to +5.5 mV over every step and corner; pair Vds >= 322 mV; tail node >= 74 mV (ss_cold)
     - met on the rows; the plan's Vsg aim of 0.8 V is missed by 39 mV at sf_cold
   * - D9
     - the corners missed the kit's PMOS extremes (sf, fs)
     - high
     - the five locked corners tt, ss_cold, sf_cold, ff_hot, fs_hot in every row
     - every row
     - all rows run at the five corners
     - met
   * - D10
     - start-up slew through Cc at vctrl 1.1 V broke the 1 us total
     - high
     - OTA tail boost for ~0.3 us after the core is enabled; power-on hold (F3)
     - powerup prints t_rail_ns beside t_start_ns
     - 100 ns ramp: t_rail_ns <= 380 ns; t_start_ns at most 739.6 ns (ss_cold, 0.5 V)
     - met
   * - D11
     - phase-noise stretch out of reach with a minimum ring
     - low
     - ring sized for ~60 fF a stage; the binding current row wins
     - tune idd_400_ua; pnoise bench (benches/pnoise.sp), an estimate from .noise of one stage
     - idd_400_ua 222.4 uA at tt; pn_1m_dbc -101.1 to -104.3 dBc/Hz (estimate, schematic stage
       with 9 fF of estimated wiring), figure of merit 162.4-164.8 dB
     - met; the phase-noise figure is an estimate
   * - D12
     - 25 control steps of ~1 us each would take 5-20 minutes a corner
     - low
     - 13 steps of 50 mV, a filter that settles a step in 300 ns
     - cost of each bench below
     - see `Cost of each bench`_
     - see F4
   * - R1
     - nothing held f(1.1 V) >= 400 MHz at slow process and 70 C with the extracted core
     - high
     - signoff/hot.toml, row band_high_hot, at ss and sf, 1.62 V, 70 C, now on the extracted core
     - fhi bench
     - 469.8 MHz at ss_hot, 501.7 at sf_hot
     - met, extracted
   * - R2
     - Cc passes a fast supply edge to the rail, and push_pct had no read time
     - high
     - push_pct is the largest single-period change from the edge onward; the regulator's second
       structure (F1) removes the capacitor from the pass gate
     - push
     - 1.24-1.79% at the five corners (worst sf_cold, up-step); tt +99.9 mV 1.46%, -99.8 mV 1.44%
     - met, extracted
   * - F1
     - pushing is structural: Cc holds the gate to the rail, the pass device's Cgd leaves a quarter
       of the edge on Vsg, and its gds moves the current 10% for 100 mV
     - high
     - second structure: a pfet_01v8 cascode (2 x 350 um) between the pass device and the rail,
       its gate a replica drop below vdd bypassed to vdd; Cc (4.3 pF) returned into a common-gate
       current buffer; an input pair of 120 um so that the gate follows vdd; Cdec 6 pF of MIM and
       23 pF of nfet; attempts in doc/attempts/pushing.md
     - push at every corner; `make errcharge` and `make psrr` (doc/supply-rejection.md)
     - push 1.24-1.79%; error charge 18-28 fC in the first 50 ns against a budget of 84-90 fC
       (first structure 779-910 fC), schematic, runs at b464cfa
     - met, extracted
   * - F2
     - extraction has only ~9% on the band top
     - high
     - it took 17%: the first extraction read 357 MHz at ss_cold (core alone). The load MIM went
       out, N1 and P2 went up by a quarter and the ring row was redrawn at a 4.1 um pitch (8.1-9.6
       fF of wiring a stage)
     - core.toml row core_band_high; band_high and band_high_hot on the extracted core
     - core alone 463.7-660.3 MHz (least ss_cold); band_high 463.4 MHz at ss_cold; band_high_hot 469.8 MHz at ss_hot
     - met, extracted
   * - F3
     - start-up at ss_cold, 0.5 V, 100 ns ramp took 840 ns, leaning on the bleeder
     - medium
     - the boost did fire near the ramp's end; the rail overshot because the pass gate trailed vdd.
       A power-on hold in ilixor_en keeps the core in power-down until the end of a fast ramp,
       the bias starts first, and the core then starts as after an en rise, boost included
     - powerup and enable at every corner, extracted; crossings (doc/crossings.md)
     - powerup at most 739.6 ns and enable at most 628.4 ns (both ss_cold, 0.5 V); crossings ss_cold_rlow and sf_cold_rlow at most 735.8 ns with the cascode-gate pull-down (a361639), 997 ns before it (doc/crossings.md)
     - met at the five corners and the two cold crossings; the other crossings were not rerun on the second structure
   * - F4
     - CI time with the extracted core and the faults; 1,400 pass fingers would simulate as 1,400
       devices
     - medium
     - pass device 40 fingers of 35 um, input pair 16 fingers of 30 um, boost mirror 2 of 25 um:
       144 MOS instances in the extracted core (246 in the first extraction); tune's low steps
       shortened at 1.8 V and above, powerup and enable likewise; faults aimed at one short run
       each
     - the first extracted tune at tt: 17 min, then 9.0 min; cost of each bench below
     - CI 40.6 min on eight cores, some 350 minutes of ngspice and model runs, with the model
       and phase-noise benches and fault_circuit_1 (50.0 and 40.8 min in the runs of e7630dc
       and 361fed6; 41.2 min before those benches, in the run of 0ae861e)
     - the 30 minute aim is missed (below)
   * - F5
     - model_fit could pass without measuring anything, and a circuit fault in a drawn block moves
       nothing
     - high
     - the model's parameters come from block runs of the core alone on bench mirrors and are
       compared with the whole macro at points not fitted on; circuit faults in blocks that stay
       schematic: fault_circuit_1 (five of the bias tree's six OTA-tail copies on a misspelt drain
       label), fault_circuit_2 (one of the four regulator-bias units of the bias tree on the bleeder's
       diode), the divider fault in ilixor_div2
     - [[fault]] entries in signoff/model.toml, signoff/cross.toml and signoff/divider.toml
     - fault_circuit_1 model_fit_tt 18.97% at tt against 0.22% without it (`signoff sim` of the
       fault's configuration, extracted core); fault_circuit_2 reg_pm_cross 43.9 (sf) and 47.5
       (ss) deg, and fault_divider and fault_layout caught (CI run of 493ca72). In that run the
       earlier fault_circuit_1, the tail copies at half width, read model_fit_tt 2.485%, under
       the limit: with the buffer's sink copying at equal Vds the rail no longer depends on the
       OTA's tail, and the fault was aimed again. Its patch stays in tests/faults/
       (tail_row_half.patch) as the record of that miss; no configuration runs it. The circuit
       faults before it voided their benches on the second structure instead of failing them
       (doc/failures.md)
     - met
   * - F6
     - a layout fault can crash a bench that probes an unlabelled inner net
     - high
     - the probed inner nets are labelled in the core's top cell under their extracted names
       (gate, xota_d1); fault_layout draws the buffer-input dummies' MIM 1.8 x 1.6 um and is
       caught by the core's LVS
     - [[fault]] fault_layout in signoff/core.toml
     - LVS: dummy MIM area 2.88 um2 in the layout against 3.24 in the schematic; caught in CI
     - met
   * - F7
     - a fifth buffer-input dummy beside the real buffer breaks LVS
     - medium
     - the fifth slot is drawn empty; the buffer loads tap outside the core
     - core.toml lvs
     - LVS match
     - met
   * - F8
     - route loads outside the core vanish with its wire estimates
     - medium
     - the routes from the core to other blocks (tap, vctrl, fb) are estimated at the top level
       (ilixor_lb); benches/core.sp loads tap with ilixor_buf and 5 fF and sinks the bleeder from
       the rail through a mirror
     - core_band_high against band_high at ss_cold
     - ss_cold: core alone 463.7 MHz, whole macro 463.4 MHz
     - met
   * - S1
     - the current buffer leaves about 30 deg at the light load (ss and sf, 1.62 V, 0 C, 0.5 V)
     - high
     - buffer at 12 uA (gm_c about 0.3 mS), Cc 4.3 pF, the input pair cut to 120 um so the gate's
       capacitance stays near the pass device's own; the pole pair's damping grows with gm_c and
       falls with Cc, so Cc stopped at six units
     - regpm at 0.5, 0.8 and 1.1 V at every corner; reg_pm_cross; `make regstep` not run on the
       second structure
     - pm_deg 62.0-96.9 deg (least fs_hot, 0.5 V); at 0.5 V ss_cold 71.2, sf_cold 70.6; cross
       corners 59.2 and 57.4 deg
     - met, extracted
   * - S2
     - the new nodes' power-down states break start-up
     - high
     - en = 0 parks vcas, the buffer's bias (nb) and its source (s) at vss and opens the
       cascode-gate chain; the OTA's start-up boost is copied into the buffer's bias (MBB). The
       rail's offset of 18-30 mV under vctrl, which had made the ring too slow to start at
       ss_cold, 0.5 V, went with a replica of the common gate in the sink's diode (XMCGR), so
       that the sink copies at equal Vds (doc/failures.md)
     - enable and powerup at every corner
     - at most 739.6 ns after a supply ramp and 628.4 ns after en (both ss_cold, 0.5 V); the
       rail within -5.6 to +5.5 mV of vctrl (tune)
     - met; the 700 ns aim is missed after a supply ramp at ss_cold, 0.5 V (doc/failures.md)
   * - S3
     - the cascode's drain junction, its Cgd and its gate's lag are uncounted supply paths
     - high
     - cascode of half the pass width with its drains on the fewest stripes; vcas bypassed to vdd
       by a pfet MOS capacitor (1.4-2.1 pF, gate on vcas); Cdec 29 pF
     - `make errcharge`, `make psrr` (doc/supply-rejection.md), runs at b464cfa
     - cascode junction 13-18 fC, Cgd 4-5 fC, gate lag up to 59 fC at ff_hot (down-step), sum
       18-28 fC against 84-90 fC; worst supply tone -23.0 dB (ff_hot, 15 MHz)
     - met
   * - S4
     - the MOS capacitor does not fit under the MIM
     - medium
     - 78 um of its 800 um width under the pass device's MIM, the rest in two rows of its own
       under the OTA; the core grows by 15%
     - the core's area; core_band_high at ss_cold
     - 27,260 um2 (aim about 31,000); core_band_high 463.7 MHz at ss_cold
     - met, extracted
   * - S5
     - the rail overshoots at start-up (1.3-1.6 V in the feasibility runs)
     - high
     - a slew clamp (MAI, MAK, MAB) pulls the gate up when the buffer's source rises past a
       threshold, and the buffer's bias gets the OTA's boost so that it stays class A while the
       rail rises; a second boost copy (XMBV) pulls the cascode gate down while the core starts,
       because at low passives the power-on hold ends before a fast supply ramp and the ramp left
       the cascode off (doc/failures.md)
     - enable and powerup print rail_peak_mv and rail_settle_ns (aims 50 mV, 700 ns); powerup at
       the two cold crossings with low passives (doc/crossings.md)
     - peak 0.3-93.9 mV over the final value, settled to 5 mV in 0-546 ns; the peak is over the
       aim at ss_cold and sf_cold, 1.1 V, after en (87.9 and 93.9 mV)
       (CI run of 493ca72). At sf_cold_rlow, 0.5 V the peak was 441.7 mV without the pull-down and
       is 24.5 mV with it; at ss_cold_rlow, 1.1 V it is 131.4 mV (a361639, `signoff sim`)
     - limits met; the peak aim is missed at the cold corners and crossings, 1.1 V (doc/failures.md)
   * - N1
     - the regulator's noise is missing from the phase-noise estimate, and dominates it
     - high
     - `make railnoise`; the datasheet gives the rail term beside the stage estimate, and their sum
     - railnoise at the five corners, extracted core, runs at 493ca72
     - 64.7-83.4 nV/rtHz at 1 MHz (aim 12), rail term -84.2 to -87.3 dBc/Hz, sum -84.1 to -87.2
     - the aim is missed: the buffer's bias sources (doc/failures.md)
   * - N2
     - tune's short low steps read a working divider as failed
     - medium
     - the short steps need 1.7 V or more and 27 C or more; a window with fewer than five divided
       periods voids the run, a missing clock still reads 100%
     - pytest cases for both; tune at fs, 1.98 V, 0 C, low passives (benches/crossings.toml)
     - pytest passes; fs_cold ran the long steps, div_err_pct 0.0055% at most (first structure,
       extracted); with the short steps forced the run is void with the window named
     - met
   * - N3
     - regpm can read a loop that has not settled
     - high
     - tones read over the run's last 2 us, after 3 us of settling at 0.5 V control, 2 us at 0.8 V
       and 1.5 us at 1.1 V (3-5 us at every control before a3620e9); the post script prints
       rail_drift_mv and voids a run that drifts by more than 1 mV between the window's halves
     - regpm at every corner; pytest cases of a settled, a drifting and a short run
     - rail_drift_mv at most 0.0031 mV (493ca72); regpm at ff_hot, 1.1 V settles to 0.10 mV of
       drift by 1.5 us, and its margin stays within 1 deg of the settled value from 0.7 us (20 ps
       reference run, `signoff sim` deck); pytest passes
     - met
   * - C3
     - a step setting judged by halving a cap that the error control already undercuts proves
       nothing; today's decks are not converged at the fastest ring
     - medium
     - every bench's step judged against a converged reference (its deck with a 20 ps cap, 10 ps
       for push, and reltol 1e-4) at its fastest-ring point and at ss_cold; caps kept at 50 ps
       wherever the ring is fast, lifted only where it is slow (regpm at 0.5 V: 200 ps; tune over
       0.55-0.65 V at the cold corners, paced to about 270 ps); push from 20 to 50 ps; KLU in every
       transient bench
     - the comparison table under `Step settings against the reference`_ (scratch copies of the
       `signoff sim` decks, extracted core)
     - every figure within a tenth of its margin of the reference; frequencies no further from it
       than today's deck, except as printed in that section
     - met
   * - C4
     - the 200 CPU-minute aim did not add up from the measured lever
     - low
     - the cost table per bench, before and after, from run folders (doc/ci_cost.py); run lengths
       set from each figure's settling; the rail MOS capacitor in 40 fingers of 18 um and 13 of
       6 um (93 devices to 53, its C(V) within 0.1%)
     - `Cost of each bench`_; CI run of a3620e9
     - 392 run-minutes (wall time of each run folder, crowded) against about 620 before; CI
       46.2 minutes against 86.7
     - the aim of 200 CPU-minutes and the bar of 30 minutes on eight cores are missed (open)
   * - G1
     - tune at sf_cold took 29.6 minutes against signoff's 30 minute limit for one run
     - high
     - tune keeps its 13 points; KLU, steps from 0.70 V cut to the settling of its figures plus a
       window of at least 20 ring periods, the cold corners' 0.55-0.65 V steps on a paced,
       uncapped step
     - tune at the five corners in the CI run of a3620e9
     - 13.7 minutes at sf_cold with up to sixteen runs on eight cores; 9.9 minutes alone on the
       machine (`signoff sim` at a3620e9 after its CI run, the same figures); 288,087 timepoints to
       201,867
     - met for signoff's limit; the 10 minute aim is met with no room (open)
   * - G2
     - the cascode-gate pull-down's steady current was never measured
     - medium
     - measured: after the start XMBV only leaks, 1-11 nA over 2.5-3 us at 0.8 V control at the
       five corners against the 1.9-3.4 uA that MCS sinks from vcas (schematic core, scratch
       copy of the mismatch deck); not cut off. Its decay, with the OTA's boost, sets the rail's
       slow tail of G4
     - that run; pushing in the CI run of a3620e9
     - under 0.4% of vcas's current; pushing 1.821% at sf_cold (1.811% in the run of 4dd02c9)
     - met
   * - G3
     - the OTA's pair comment described the W 480 pair that is gone
     - low
     - the comment gives the present pair's reason (W 120 keeps the pass gate's load to vss small)
       and no offset figure; the regulator's offset is read from the mismatch run, as the spread
       of the rail against vctrl (post_fixed.py prints rail_mv)
     - mismatch, 30 samples at tt, 0.8 V control
     - rail 1.93 mV under vctrl on average, sigma 3.42 mV (whole loop, not the pair alone)
     - met
   * - G4
     - enable voided two runs at crossings: a high interval keyed on vdd alone, and a rail still
       decaying after more than a microsecond
     - high
     - enable in `make crossings`; its high intervals, and powerup's run after the ramp, keyed on
       control, supply and temperature; a rail still moving at the end of an interval is printed
       as rail_tail_mv with a note and no longer voids a sound start-up figure. The slow tail is
       recorded, not mended: the one-shot's node recovers with tau 0.45 us (ff_hot) to 0.68 us
       (ss_cold), then bd decays only through MD's own subthreshold current, and the boost's end
       moves the rail for about a microsecond
     - enable at the twelve crossings, 0.5 and 1.1 V (doc/crossings.md); pytest cases
     - every crossing has a figure; at ff_hot_rhigh and fs_hot_rhigh, 0.5 V the clock is steady
       only 862-928 ns after en and 871 ns after a supply ramp, the rail settled to 5 mV at
       808-915 ns
     - met within the limits; the 700 ns aim is missed there (open, doc/failures.md)
   * - G5
     - the overshoot was stated for every supply ramp; a 10 us ramp overshoots more during it
     - low
     - README and datasheet tie it to a 100 ns ramp and en rises
     - post_powerup.py read: peak counted from ramp end
     - none
     - mended
   * - G6
     - the CI run of 9152427 stopped tune at ss_cold and sf_cold at signoff's 30 minute limit for
       one run, on a host that ran the benches at about half their usual speed; five rows had no
       figure there, and the run took 107 minutes against CI's 120
     - high
     - the cap is lifted before each window in tune, model, regpm and push, and over the quiet
       stretches of powerup and enable (`Cap lifted before each window`_); tune's runs may take
       45 minutes; the fixed-control deck keeps its cap
     - the CI run of 7b0a49c (`CI run`_)
     - CI 70.8 minutes on a host 1.88 times slower than a3620e9's, 606 run-minutes (about 322 at
       a3620e9's speed, against 392); the longest run, tune at sf_cold, 20.1 minutes
     - met for signoff's limit; the aims of 10 minutes a run and 200 CPU-minutes are missed
       (open)


Cost of each bench
------------------

The table gives, for each bench and configuration, its runs, the minutes summed over them (wall
time of each run folder, from its deck to its post script's log), its longest run and the
timepoints of its longest run. Every run is one ngspice thread, except the model bench's, which
runs its core and macro decks side by side since a3620e9. Before: the clean-clone CI run of
4dd02c9 (86.7 minutes, every configuration SIGNOFF PASS); its run minutes are taken from that
run's folders, and its timepoints from today's decks run at the corner named (rusage, extracted
core). After: the clean-clone CI run of a3620e9, read by `python3 doc/ci_cost.py` from its folders
(data rows of every analysis). In both runs `make test` runs signoff/ilixor.toml beside the other
configurations, so up to sixteen runs share the eight cores and a run's wall time exceeds its CPU
time.

.. list-table::
   :header-rows: 1

   * - bench (configuration)
     - runs
     - minutes, 4dd02c9
     - longest, 4dd02c9
     - timepoints of a run, today's deck
     - minutes, a3620e9
     - longest, a3620e9
     - timepoints, longest run, a3620e9
   * - regpm (ilixor)
     - 15
     - 155.5
     - 14.0
     - about 100,000 (5 us at 50 ps)
     - 70.2
     - 7.4
     - 70,187
   * - tune (ilixor)
     - 5
     - 110.7
     - 29.6
     - 288,087 (ss_cold), 180,114 (ff_hot)
     - 56.1
     - 13.7
     - 201,867
   * - powerup (ilixor)
     - 20
     - 107.1
     - 10.3
     - 31,126 (ss_cold, 0.5 V, 100 ns ramp)
     - 66.7
     - 7.0
     - 118,187
   * - mismatch (ilixor)
     - 30
     - 85.1
     - 3.9
     - 24,015
     - 47.3
     - 2.3
     - 20,015
   * - push (ilixor)
     - 5
     - 80.3
     - 17.9
     - about 200,000 (4 us at 20 ps)
     - 17.9
     - 4.9
     - 58,028
   * - enable (ilixor)
     - 10
     - 51.9
     - 8.8
     - 103,501 (ss_cold, 1.1 V)
     - 46.4
     - 7.3
     - 69,208
   * - regpm (cross), core, divided (divider), fhi (hot), pnoise (ilixor)
     - 16
     - 48.6
     - 9.3
     - 
     - 25.3
     - 2.6
     - 32,015 (divided)
   * - model (ilixor), two threads a run since a3620e9
     - 5
     - not in the count
     - 
     - 186,349
     - 39.0
     - 8.3
     - 186,349
   * - model (model) and the reruns of fault_circuit_1, fault_circuit_2 and fault_divider
     - 1 + 5
     - not in the count
     - 
     - 
     - 22.9
     - 6.9
     - 186,349
   * - all
     - 
     - about 620 with the model and faults
     - 29.6
     - 
     - 391.8
     - 13.7
     - 

The whole `.ci/run` took 46.2 minutes against 86.7. The model bench's second thread adds about
0.7 of its wall time in CPU (9.3 CPU-minutes against 5.5 wall at tt, `signoff sim`), so the run
used about 430 core-minutes of wall time, and at most 370 of CPU (46.2 minutes of eight cores).
Neither the 30 minute bar on eight cores nor the aim of 200 CPU-minutes is met, and a two-core
machine would take about three hours.

The levers, in the order they were pulled, and what each bought (`signoff sim` runs of one bench
on a machine shared with 6-13 other runs, so times are relative):

- KLU in place of Sparse: the same solution and about a fifth less time a point (fixed deck at
  ff_hot, 1.1 V: 138 s to 115 s for 24,017 points, f 661.25 MHz both ways). Every transient bench
  uses it; pnoise does not, for its .noise.
- The rail MOS capacitor in fewer fingers: 93 devices to 53, about a quarter less time a point at
  the extracted core (a stand-in of 20 equal devices in a copy of the extracted netlist: 137 s to
  102 s at the same 24,017 points and the same frequency). The drawn row holds 40 fingers of
  18 um in the height of the former two rows of 9 um; the gate's poly charges in about 45 ps (a hand estimate, 4.5 squares and 0.6 pF a finger; the models
  have no gate resistance). Its
  capacitance against the rail voltage (0.3-1.2 V, tt, ss and ff, .ac at 1 MHz on the extracted
  devices alone) is within 0.1% of the former one at every point. The pass device's fingers stay
  (doc/failures.md).
- The step: caps kept where the ring is fast and lifted where it is slow (C3).
- Run lengths from each figure's own settling: the fixed-control benches read the last 0.25 us of
  a 1.0 us run at 0.8 V (tt reads 246.906 against 246.907 MHz over 0.9-1.2 us) and of a 1.2 us
  run at 1.1 V, where the boost's end still moves the rail near 1 us (in the CI run of a3620e9
  fhi ran 1.0 us at 1.1 V too, which read ff_hot 0.09% high; mended after it, see
  doc/failures.md); regpm settles 3, 2
  and 1.5 us at 0.5, 0.8 and 1.1 V; push puts its first edge at 1.5 us, where the ring is within
  0.1% of its steady frequency, and ends 0.6 us after its last edge (a step's disturbance dies out
  within 0.3 us); tune's steps from 0.70 V hold 0.42-0.55 us (a window of at least 20 ring
  periods of the slowest locked corner after the 300 ns settling); powerup and enable at 1.1 V run
  1.2-1.4 us after the ramp or en, because the rail, not the ring, sets their length there.
- The model bench runs its core and macro decks two at a time: 9.3 to 5.5 minutes at tt, the same
  fit_err_pct (0.2358%).

Where the time now goes: the ten 10 us-ramp powerup runs (up to 130,120 timepoints each at a
100 ps cap, ss_cold at 0.5 V), regpm at 0.8 and 1.1 V (70-80k points at 50 ps),
tune's cold 0.5 V step (100k points, which keeps its cap because the paced step moved f_lo by 7e-5
of itself at sf_cold against 1.3e-5), and the thirty mismatch samples. The settling of every bench
at 1.1 V and of mismatch is set by the OTA's start-up boost and its slow tail (G4); mending that
tail would shorten them. The next levers are an uncapped, paced step over the early part of the
10 us ramp and that circuit mend.

The CI run of 7b0a49c, with the cap lifted before each window (`Cap lifted before each window`_),
ran on a slower host: the mismatch bench, whose deck did not change, took 1.88 times as long as in
the run of a3620e9. Divided by that factor, the benches took about 18% fewer run-minutes. The
whole run took 70.8 minutes.

.. list-table::
   :header-rows: 1

   * - bench (configuration)
     - runs
     - minutes, a3620e9
     - minutes, 7b0a49c
     - the same over 1.88
     - longest, 7b0a49c
     - timepoints, longest run, 7b0a49c
   * - regpm (ilixor)
     - 15
     - 70.2
     - 99.8
     - 53.0
     - 10.2
     - 54,859
   * - tune (ilixor)
     - 5
     - 56.1
     - 79.0
     - 41.9
     - 20.1
     - 136,471
   * - powerup (ilixor)
     - 20
     - 66.7
     - 115.4
     - 61.3
     - 10.8
     - 101,452
   * - mismatch (ilixor)
     - 30
     - 47.3
     - 89.1
     - 47.3
     - 4.2
     - 20,015
   * - push (ilixor)
     - 5
     - 17.9
     - 25.5
     - 13.5
     - 6.4
     - 46,757
   * - enable (ilixor)
     - 10
     - 46.4
     - 67.4
     - 35.8
     - 9.7
     - 58,074
   * - regpm (cross), core, divided (divider), fhi (hot), pnoise (ilixor)
     - 16
     - 25.3
     - 42.5
     - 22.6
     - 5.3
     - 32,015
   * - model (ilixor), two threads a run
     - 5
     - 39.0
     - 54.6
     - 29.0
     - 12.0
     - 111,158
   * - model (model) and the reruns of fault_circuit_1, fault_circuit_2 and fault_divider
     - 6
     - 22.9
     - 32.6
     - 17.3
     - 9.3
     - 104,955
   * - all
     - 
     - 391.8
     - 605.9
     - 321.7
     - 
     - 

Step settings against the reference
-----------------------------------

Each setting was run on a copy of its `signoff sim` deck (extracted core) at the bench's
fastest-ring point and at ss_cold, beside the reference: the same deck with its cap at 20 ps
(10 ps for push) and reltol 1e-4. "Today" is the deck of 4dd02c9 with KLU. Where a run was made
on the core before its MOS capacitor was redrawn, the setting was run on that same core.

.. list-table::
   :header-rows: 1

   * - bench, point
     - figure
     - today
     - reference
     - new setting
     - tenth of margin
   * - fixed (mismatch, fhi, core), ff_hot, 1.1 V
     - f, MHz
     - 661.25
     - 663.88
     - 661.25 (KLU; the run stays 1.2 us at 1.1 V)
     - 26
   * - fixed, tt, 0.8 V
     - f, MHz
     - 246.91
     - 247.00
     - 246.91 (KLU; trtol 1 at a 100 ps cap read 246.79 and was not taken)
     - 
   * - tune, ff_hot
     - f_lo / f_hi, MHz
     - 66.484 / 661.68
     - 66.484 / 664.29
     - 66.484 / 661.68
     - 13.4 / 26.2
   * - tune, ff_hot
     - kvco_ratio; idd_400, uA; div_err, %
     - 1.053; 252.77; 0.030
     - 1.055; 254.34; 0.030
     - 1.053; 252.97; 0.031
     - 0.19; 2.8 (judged at tt); 0.097
   * - tune, ss_cold
     - f_lo / f_hi, MHz
     - 5.7391 / 463.42
     - 5.7391 / 463.99
     - 5.7391 / 463.43
     - 19.4 / 6.3
   * - tune, ss_cold
     - kvco_ratio; idd_400, uA; div_err, %
     - 1.097; 211.59; 0.038
     - 1.098; 211.69; 0.038
     - 1.098; 211.73; 0.036
     - 0.19; 3.8; 0.096
   * - tune, sf_cold (its longest run)
     - f_lo, MHz (reference of the 0.5 V step alone)
     - 7.0724 (9.6e-5 from it)
     - 7.07247
     - 7.0724 (7.4e-5 from it)
     - 19.3
   * - regpm, ff_hot, 1.1 V
     - pm_deg; gm_db
     - not run
     - 90.66; 13.41
     - 91.52; 13.38 (a 100 ps cap read 92.62 and 17.69 dB, not taken)
     - 4.07
   * - regpm, ss_cold, 0.5 V
     - pm_deg; gm_db
     - not run
     - 71.17; 12.44
     - 71.17; 12.44
     - 2.12
   * - regpm, ff_hot and fs_hot, 0.5 V (the fastest rings under the 200 ps cap)
     - pm_deg; gm_db
     - not run
     - 66.37; 13.47 and 62.01; 12.55
     - 66.37; 13.47 and 62.02; 12.55 (CI run of a3620e9)
     - 1.6 and 1.2
   * - push, sf_cold
     - push_pct
     - 1.811 (CI run of 4dd02c9)
     - 1.799
     - 1.821
     - 0.12
   * - push, ff_hot / ss_cold
     - push_pct
     - not run
     - 1.260 / 1.735
     - 1.228 / 1.760
     - 0.17 / 0.13
   * - powerup, ff_hot, 1.1 V, 100 ns
     - t_start_ns
     - 96.38
     - 96.09
     - 96.38 (cap unchanged; a 500 ps cap read 93.45)
     - 90
   * - powerup, ss_cold, 0.5 V, 100 ns
     - t_start_ns; t_ref_ns
     - 738.0; 80.0
     - 738.3; 80.22
     - 738; 80
     - 26; 92
   * - powerup, ss_cold, 1.1 V, 100 ns
     - t_start_ns
     - 427.8
     - 432.0
     - 434.7 (a 500 ps cap read 993.7 and was not taken)
     - 57

Frequencies are printed to five digits, and at that precision tune's new figures equal today's at
ff_hot and ss_cold; at full precision f_hi at ff_hot is 0.0034 MHz further from the reference
(661.6755 against 661.6789) and f_lo moves by 2e-5 MHz, from roundoff of the same step control.
A paced step on the 1.1 V step as well read 662.35 MHz, closer, for about 16% more time at
ff_hot; it was not taken. push_pct at sf_cold is 0.022 points from the reference against 0.012
for the deck before, on two cores (the reference and the new deck on the redrawn capacitor, the
1.811% on the former one). The enable bench kept its cap and was not run against a reference;
its first interval got shorter at ss_cold, 1.1 V, which moves the second and third starts
(446.1, 274.7 and 458.0 ns against 446.2, 242.9 and 435.7), through the state at en's fall.

Cap lifted before each window
-----------------------------

Every bench reads its figures over a window, and most of each run before it only settles. There
the control block now lifts the cap (nostepsizelimit) and a pacing capacitor that nothing else sees
bounds the step, and the cap comes back before the window (tune, model, regpm, push), or only the
quiet stretches are paced (powerup's 10 us ramp up to 0.5 V of vdd, before the reference starts;
enable before the first rise and in the power-down's middle). nostepsizelimit acts only where the
cap comes from the transient's step, so these decks give no tmax on their tran line.

Timepoints overstate the gain: the paced steps are often rejected and take more Newton iterations
each. On the extracted core at ss_cold, 1 us at 0.9 V control took 68,764 iterations capped and
29,678 paced; the first 2 us at 0.5 V took 90,145 and 29,996. A whole run falls by 5-31% in
iterations. Each setting was run beside today's deck on copies of its `signoff sim` deck
(extracted core, 7b0a49c's benches); "reference" is the converged deck of the table above.

.. list-table::
   :header-rows: 1

   * - bench, point
     - figure
     - today
     - reference
     - lifted cap
     - tenth of margin
     - timepoints; iterations
   * - tune, ss_cold, 0.5 V start-up paced too (7b0a49c)
     - f_lo / f_hi, MHz; kvco_ratio
     - 5.7391 / 463.43; 1.098
     - 5.7391 / 463.99; 1.098
     - 5.7391 / 463.43; 1.098
     - 19.4 / 6.3; 0.19
     - 201,895 to 135,953; 630,402 to 484,948
   * - tune, sf_cold, the same (CI run of 7b0a49c)
     - f_lo, MHz
     - 7.0724
     - 7.07247
     - 7.0723
     - 19.3
     -
   * - tune, 0.5 V step capped throughout (CI run of b7084c9), ss_cold / ff_hot
     - f_hi, MHz; kvco_ratio
     - 463.43 / 661.68; 1.098 / 1.053
     - 463.99 / 664.29
     - 463.42 / 661.68; 1.099 / 1.052, not taken
     - 6.3 / 26.2; 0.19
     - 
   * - tune, ss_cold (7b0a49c)
     - idd_400, uA; div_err, %
     - 211.73; 0.036
     - 211.69; 0.038
     - 211.65; 0.042
     - 3.8; 0.096
     -
   * - tune, ff_hot (7b0a49c)
     - f_lo / f_hi, MHz; kvco_ratio
     - 66.484 / 661.68; 1.053
     - 66.484 / 664.29; 1.055
     - 66.484 / 661.70; 1.053
     - 13.4 / 26.2; 0.19
     - 180,114 to 97,370
   * - tune, ff_hot (7b0a49c)
     - idd_400, uA; div_err, %
     - 252.97; 0.031
     - 254.34; 0.030
     - 252.58; 0.031
     - 2.8 (judged at tt); 0.097
     -
   * - model, tt
     - fit_err_pct
     - 0.2358 (CI run of a3620e9)
     - not run
     - 0.2213
     - 0.28
     - macro deck 41,187, core deck 31,164 after
   * - regpm, ff_hot, 1.1 V
     - pm_deg; gm_db
     - 91.539; 13.380
     - 90.66; 13.41
     - 91.565; 13.357
     - 4.07
     - 70,026 to 57,070; 332,512 to 314,792
   * - regpm, ss_cold, 0.5 V
     - pm_deg; gm_db
     - 71.225; 12.43
     - 71.17; 12.44
     - 71.222; 12.43
     - 2.12
     - 25,039 to 14,852; 70,456 to 51,143
   * - regpm, fs_hot, 0.5 V
     - pm_deg; gm_db
     - 62.02 (CI run of a3620e9)
     - 62.01; 12.55
     - 62.020; 12.551
     - 1.2
     - about 25,000 to 15,440
   * - push, sf_cold
     - push_pct
     - 1.8209
     - 1.799
     - 1.8204
     - 0.12
     - 42,028 to 30,694
   * - push, ff_hot / ss_cold
     - push_pct
     - 1.225 / 1.760 (CI run of a3620e9)
     - 1.260 / 1.735
     - 1.227 / 1.756
     - 0.17 / 0.13
     - 42,434 to 31,427 (ff_hot)
   * - powerup, 10 us ramp, ss_cold, 0.5 / 1.1 V
     - t_start_ns
     - 133 / 143.2
     - not run (too long)
     - 133.3 / 129.7
     - 86.7 / 85.7
     - 130,120 to 101,444; 112,612 to 84,012
   * - powerup, 10 us ramp, ff_hot, 0.5 / 1.1 V
     - t_start_ns, t_ref_ns
     - 0, 0 / 0, 0
     - not run
     - 0, 0 / 0, 0
     - 100
     - 115,297 to 91,819; 118,187 to 94,221
   * - enable, ss_cold, 1.1 V
     - t_start_ns after the three rises
     - 446.1, 274.7, 458
     - not run
     - 464.1, 239.5, 437.6
     - 55, 73, 54
     - 59,674 to 50,660
   * - enable, ss_cold and ff_hot, 0.5 V
     - t_start_ns
     - unchanged (568.4, 564.5, 626.3 at ss_cold)
     - not run
     - unchanged
     - 37
     - 97,546 to 88,485 (ss_cold)
   * - fixed (mismatch, fhi), ff_hot, 1.1 V / tt, 0.8 V, not taken
     - f, MHz
     - 661.217 / 246.9056
     - 663.88 / 247.00
     - 661.178 / 246.9044
     - 26 / -
     - 110,141 to 97,752; 70,844 to 57,193 iterations

At ff_hot and ss_cold, where the settings are judged, the frequencies that a row reads stay where
they were or move toward the reference, except in the fixed-control deck, which kept its cap for
that reason. With the cap lifted in tune's 1.05 V step as well, f_hi read 463.42 MHz at ss_cold,
so that step keeps it. The fifth digit follows any change of a run's step history: a stop alone,
with no change of step, moved the fixed deck at ff_hot from 661.22 to 661.18 MHz. So f_lo at
sf_cold (7.0723 against 7.0724 MHz) is within the deck's own noise, and so is f_hi at ss_cold
with the whole 0.5 V step capped (b7084c9, 463.42 MHz), which was not taken. The powerup and enable
starts at ss_cold and 1.1 V move by 13.5 and up to 35 ns: there the divided periods sit near the
post script's 5% bound for tens of ns, and the capped deck moved them as much when only its first
interval was shortened (above). push_pct is read with the crossing level at the rail's time mean
over the 0.5 us before the first edge; before, it was the mean of every point before the edge,
start-up included, which followed the step control (0.722 against 0.753 V at sf_cold). With that
level the new deck reads 1.752% at ss_cold, 1.205% at ff_hot and 1.82% at sf_cold. post_enable.py
likewise takes pd_ua, which no row reads, as a time mean; the sample mean differed from it by up
to 0.7%.

Every row before and after
--------------------------

Worst over the row's corners, control points or samples. Before: the CI run of 493ca72, the last
run whose figures were all recorded, with the CI run of 4dd02c9 or a `signoff sim` of a361639
where they are known; after: the CI run of a3620e9. Extracted core in both.

.. list-table::
   :header-rows: 1

   * - row
     - before
     - a3620e9
     - tenth of margin
     - within it
   * - band_low, MHz
     - 66.446
     - 66.484
     - 13.4
     - yes
   * - band_high, MHz
     - 463.42
     - 463.43
     - 6.3
     - yes
   * - kvco_ratio
     - 1.097
     - 1.098
     - 0.19
     - yes
   * - supply_current, uA
     - 222.37
     - 222.47
     - 2.8
     - yes
   * - divided_tt, %
     - 0.02826
     - 0.03324
     - 0.097
     - yes
   * - divided, %
     - 0.03801
     - 0.05031 (sf_cold)
     - 0.096
     - yes
   * - divided_duty, %
     - 52.69
     - 52.69
     - 0.23
     - yes
   * - ring_duty, % (stretch)
     - 52.67
     - 52.67
     - 0.23
     - yes
   * - mismatch, sigma/mean
     - 0.016213 (493ca72), 0.0180 (4dd02c9)
     - 0.016202
     - 0.0012
     - no against 4dd02c9: the redrawn capacitor removed 40 devices, so every later seeded draw
       changed; 30 samples give sigma about 13% of itself as its own spread
   * - reg_pm, deg
     - 61.95
     - 62.02
     - 1.2
     - yes
   * - pushing, %
     - 1.787 (493ca72), 1.811 (4dd02c9)
     - 1.821
     - 0.12
     - yes
   * - startup_supply, ns
     - 739.6 (493ca72), 738 (a361639)
     - 738
     - 26
     - yes
   * - reference_start, ns
     - 80.3
     - 80.3
     - 92
     - yes
   * - startup_enable, ns
     - 628.4 (493ca72), 626.3 (a361639)
     - 626.3
     - 37
     - yes
   * - phase_noise, dBc/Hz (stretch)
     - -101.1
     - -101.1
     - 0.6
     - yes
   * - model_fit, %
     - 1.266
     - 1.265
     - 0.17
     - yes
   * - core_band_high, MHz
     - 463.71
     - 463.68
     - 6.4
     - yes
   * - reg_pm_cross, deg
     - 57.35
     - 57.43
     - 0.74
     - yes
   * - divided_top, %
     - 0.0003962
     - 0.0003193
     - 0.1
     - yes
   * - band_high_hot, MHz
     - 469.84
     - 470.57; 469.99 with the 1.1 V run at 1.2 us again (`signoff run signoff/hot.toml`, clean
       clone, after the CI run)
     - 7.0
     - yes
   * - model_fit_tt, %
     - 0.2205
     - 0.2358
     - 0.28
     - yes

CI run
------

`.ci/run` on a clean clone of commit 7b0a49c with an empty HOME, 2026-12-27, with nothing else
running on the machine: exit 0 after 70.8 minutes. Every configuration reached SIGNOFF PASS
(core, cross, divider, hot, model and ilixor), every locked row was met, and the four planted
faults were caught. The lock check read N/A, because a clone has no ../shared/lock beside it;
`signoff lock` in the working tree passes. signoff/pending holds one row, macro_band_high. Row G6
and the 7b0a49c columns of the cost table come from this run. Its benches are those of every
later commit but for comments: b7084c9 capped tune's whole 0.5 V step, and 371ddaa took that
back (`Cap lifted before each window`_).

The runs before it, oldest first, follow. `.ci/run` on a clean clone of commit a3620e9 with an
empty HOME, 2026-12-26, with nothing else running on the machine: exit 0 after 46.2 minutes
(2773 s). Every configuration reached SIGNOFF
PASS (core, cross, divider, hot, model and ilixor), every locked row was met, and the four planted
faults were caught (fault_layout in core, fault_circuit_2 in cross, fault_divider, fault_circuit_1
in model). The lock check read N/A there, because a clone has no ../shared/lock beside it;
`signoff lock` in the working tree passes. signoff/pending holds one row, macro_band_high, for the
macro that is not drawn yet. Rows C3-G4 and the a3620e9 columns of the cost table come from this
run.

The runs before that one:

`.ci/run` on a clean clone of commit 493ca72 with an empty HOME, 2026-12-26: exit 2 after 74.8
minutes, with scratch runs on two or three of the eight cores for part of it. Verdicts: core,
cross, divider, hot and ilixor SIGNOFF PASS, with every locked row met and signoff/pending empty;
model SIGNOFF FAIL, because its planted fault_circuit_1 (tail copies at half width) read
model_fit_tt 2.485%, under the limit, and was not caught. The figures of rows D1-N3 come from
that run unless a row names another. The benches took, in wall time
over all runs (first to last file of each run folder): regpm 126 minutes (15 runs), powerup 92
(20), tune 87 (5), mismatch 66 (30), push 66 (5), model 58 (5) and enable 54 (10).

fault_circuit_1 was then aimed at five tail copies on a misspelt drain label
(tests/faults/tail_labels_misspelt.patch, model_fit_tt 18.97% in a `signoff sim` of the fault's
configuration), with the circuit and every bench unchanged. The CI run of that commit, 06146b4,
is given below.

The CI run of 06146b4 (clean clone, empty HOME, 2026-12-26, 149 minutes, with the run below and
scratch runs on the same eight cores): exit 2. core, cross, divider, hot and model reached SIGNOFF
PASS with all four planted faults caught (fault_circuit_1 in model, fault_circuit_2 in cross,
fault_divider, fault_layout). signoff/ilixor.toml failed with an error, not a missed row: five runs
(powerup at ff_hot with the 10 us ramp and 1.1 V control, enable at ss_cold with 1.1 V control,
and the model bench at ff_hot) had not finished after signoff's 30 minute limit, with up to
sixteen ngspice runs sharing the eight cores; each of them finished within 12.3 minutes of wall
time in the run of 493ca72 (same circuit and benches), and the other ten rows were met with the
same figures. CI on an uncrowded machine is needed to show it green; the longest run, tune at one
corner, took 22 minutes in the run of 493ca72, so the limit leaves little room under load.

The CI run of a361639 (the cascode-gate pull-down; clean clone, empty HOME, started 04:43) reached
SIGNOFF PASS in core, cross, divider and hot, with their faults caught, and was stopped at 06:10,
with model and signoff/ilixor.toml unfinished, so that it would not crowd the next CI run. A
complete green run of the final circuit is therefore not shown here. 14cb099 and the commits after
it change the layout script's form (same geometry by a KLayout XOR, same extraction) and the docs
only.

The CI run of 4dd02c9 (the pull-down's comment; clean clone, empty HOME, little else running)
took 86.7 minutes, and every configuration reached SIGNOFF PASS with every fault caught; its tune
run at sf_cold took 29.6 minutes against signoff's 30 minute limit for one run (G1). Its cost by
bench is the "before" of `Cost of each bench`_.

The CI run of 9152427 (the start-up overshoot's wording; clean clone, empty HOME, 2026-12-27):
exit 2 after 107 minutes (6416 s) on a host that ran the benches at about half the speed of
a3620e9's. core, cross, divider, hot and model reached SIGNOFF PASS with their faults caught.
signoff/ilixor.toml failed with an error, not a missed row: tune at ss_cold and sf_cold had not
finished after signoff's 30 minute limit for one run, so band_low, band_high, kvco_ratio, divided
and divided_duty had no figure there (G6). Its run folders were not kept.

The CI run of b7084c9 (tune's whole 0.5 V step capped; clean clone, empty HOME) was stopped
after 32 minutes, once tune's five runs had ended, with core, cross, divider and hot at SIGNOFF
PASS: tune read f_hi 463.42 MHz and kvco_ratio 1.099 at ss_cold, and its sf_cold run took 28.6
minutes, so 371ddaa went back to 7b0a49c's deck.
