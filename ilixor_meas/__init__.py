"""Ilixor measurement: frequency, duty, KVCO ratio, settling time, drift, a rail's start-up, loop
gain and the ring phase-noise estimate from ngspice traces.

Product code used by the benches' post scripts. Every function raises MeasureError when it cannot
give a figure (a missing, garbled or truncated trace, too few periods, a condition that never
settles); no function returns a zero or a default in place of a measurement.
"""
from .trace import MeasureError, ShortWindow, read_wrdata, read_pairs
from .wave import (crossings, frequency, duty, swing_ok, divided, mean_over, halves_drift,
                   settle_time, rail_start, kvco_ratio, steps, clock_start)
from .loop import tone_phasors, margins
from .noise import density_at, flicker_corner, edge_density, ring_kappa, phase_noise_dbc
from .post import run_post

__all__ = ["MeasureError", "ShortWindow", "read_wrdata", "read_pairs", "crossings", "frequency", "duty",
           "swing_ok", "divided", "mean_over", "halves_drift", "settle_time", "rail_start",
           "kvco_ratio", "steps", "clock_start",
           "tone_phasors", "margins", "density_at", "flicker_corner", "edge_density", "ring_kappa",
           "phase_noise_dbc", "run_post"]
