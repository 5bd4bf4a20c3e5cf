Second design review: cases held against the plan
=================================================

Cases found by reading the plan and the specification, each checked with the shortest
simulation that shows it. The project's full review table, with the first review's findings
D1-D12, is docs/review.md (rows R1 and R2 there are these two cases).

R1. Top of the band at slow process, 70 C, once the core is extracted
---------------------------------------------------------------------

The locked slow corners (ss_cold, sf_cold) run at 0 C, and the plan's 440 MHz guard on the ring
alone was meant to cover both the hot side of the slow corners and the capacitance that
extraction adds. Nothing held f(1.1 V) >= 400 MHz at slow process and 70 C, so a part could pass
every row and still miss the band hot.

Held by: signoff/hot.toml, the project's own configuration, with the row band_high_hot
(fhi.f_hi_mhz >= 400 MHz) on the whole macro at ss and sf, 1.62 V, 70 C, res and cap high
(bench benches/fhi.sp: ring frequency at vctrl 1.1 V). Schematic now: 446.3 MHz at ss_hot and
479.5 MHz at sf_hot (CI run of commit fe59257, SIGNOFF PASS on signoff/hot.toml). The
extracted core is not drawn yet; when it is, the same row runs on it (signoff/pending:
core_layout).

R2. The Miller capacitor passes a fast supply step to the rail; push_pct had no read time
------------------------------------------------------------------------------------------

Cc ties the pass gate to the rail, so a fast vdd rise appears across the pass device's source and
gate and lifts the rail for tens of nanoseconds before the loop answers. A figure read after the
loop settles hides this; one read from the edge shows it.

Held by: push_pct is the largest change of any single ring period from the supply edge onward,
against the mean before the edge (benches/post_push.py). With that definition the first cut
misses the row: 22.2% (down-step) and 25.5% (up-step) at tt, 17.7-35.2% over the five corners
(schematic, CI run of commit fe59257), against 3%. Three compensation attempts are recorded in
docs/attempts/pushing.md; none held both the margin and the rail. The row stays open in
signoff/pending (ilixor:spec:pushing) with its best figure.
