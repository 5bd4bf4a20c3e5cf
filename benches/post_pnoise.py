"""Post script of the pnoise bench: the ring's phase noise at 1 MHz from 300 MHz, an estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure
comes from .noise of one stage, frozen in the states that matter, through the ring jitter relation:

- The deck holds the stage's output at its switching point vm and reads the short-circuit noise
  current density S (A^2/Hz, one-sided) with the input where the running ring has it as the
  output crosses vm falling, and again rising. The held output's DC current in each state is the
  current I that charges the node through vm (I = C dV/dt in the ring).
- An edge integrates S on its node for one stage delay t_d, so it moves by sigma_e^2 =
  S t_d / (2 I^2). A period of N = 5 stages holds N rises and N falls and lasts 2N t_d, so
  kappa^2 = sigma_T^2 / T = (S_r / I_r^2 + S_f / I_f^2) / 4.
- The phase diffuses, and L(df) = kappa^2 f0^2 / df^2 = sigma_T^2 f0^3 / df^2.
- S is the white density at f0 plus the flicker density at the offset weighted by 1 / 2N:
  flicker moves every edge that its device drives alike, and a device drives one edge in 2N.

The form follows "Jitter in Ring Oscillators" (J. A. McNeill) for kappa and "Jitter and Phase
Noise in Ring Oscillators" (A. Hajimiri, S. Limotyrakis, T. H. Lee) for the edge integration. The
stage's density at input = output (the DC switching point) is printed beside it, with the phase
noise that it would give: near-threshold there, the stage carries far less current, and so less
noise, than it does at either crossing.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from ilixor_meas import (MeasureError, read_wrdata, crossings, frequency, density_at,  # noqa: E402
                         flicker_corner, edge_density, ring_kappa, phase_noise_dbc, run_post)

STAGES = 5
F_TARGET = 300e6
OFFSET = 1e6
STATES = {0: "switching point", 1: "fall", 2: "rise"}

STAGE_N = "onoise.m.xs.xmn1.msky130_fd_pr__nfet_01v8_lvt"
STAGE_P = "onoise.m.xs.xmp2.msky130_fd_pr__pfet_01v8_lvt"
DEVICES = [STAGE_N, STAGE_P,
           "onoise.m.xs.xmp1.msky130_fd_pr__pfet_01v8_lvt",
           "onoise.m.xn.xmn1.msky130_fd_pr__nfet_01v8_lvt",
           "onoise.m.xn.xmp2.msky130_fd_pr__pfet_01v8_lvt",
           "onoise.m.xn.xmp1.msky130_fd_pr__pfet_01v8_lvt",
           "onoise.m.xd.xmn.msky130_fd_pr__nfet_01v8_lvt",
           "onoise.m.xd.xmp.msky130_fd_pr__pfet_01v8_lvt"]
RESISTORS = ["onoise_r.xd.xr.rbody", "onoise_r.xd.xr.rhead"]


def read_point(path, names):
    """{name: value} from the deck's 'name value' lines; every name must be there, once."""
    if not os.path.isfile(path):
        raise MeasureError(f"file missing: {path}")
    found = {}
    with open(path) as fh:
        for lineno, line in enumerate(fh, start=1):
            parts = line.split()
            if len(parts) != 2:
                raise MeasureError(f"{path}:{lineno}: not 'name value': {line.strip()[:60]}")
            try:
                value = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}:{lineno}: not a number: {line.strip()[:60]}")
            if parts[0] in found or not math.isfinite(value):
                raise MeasureError(f"{path}:{lineno}: repeated or not finite: {line.strip()[:60]}")
            found[parts[0]] = value
    for name in names:
        if name not in found:
            raise MeasureError(f"{path}: no value for {name}")
    return found


def read_state(run, state):
    """Total, white and flicker density of one state, each device's total, and the checks that
    every noise source is on."""
    columns = ["onoise_spectrum"]
    for device in DEVICES:
        columns += [device, f"{device}.1overf"]
    columns += [f"{STAGE_N}.id", f"{STAGE_P}.id"]
    for resistor in RESISTORS:
        columns += [resistor, f"{resistor}_thermal", f"{resistor}_1overf"]
    d = read_wrdata(os.path.join(run, f"pnoise_noise_{state}.dat"), columns)
    f, total = d["frequency"], d["onoise_spectrum"]
    parts = {name: d[name] for name in DEVICES + RESISTORS}
    flicker = sum(d[f"{device}.1overf"] for device in DEVICES) + sum(d[f"{r}_1overf"] for r in RESISTORS)
    white = total - flicker
    name = STATES[state]

    # every contribution accounted for
    accounted = sum(parts.values())
    if np.max(np.abs(accounted / total - 1)) > 0.01:
        raise MeasureError(f"{name}: the listed devices do not add up to the output noise")

    # sources that must be on: the conducting device's thermal and flicker noise, the dummy's resistor
    active = {0: [STAGE_N, STAGE_P], 1: [STAGE_N], 2: [STAGE_P]}[state]
    for device in active:
        for kind in ("id", "1overf"):
            if not np.all(d[f"{device}.{kind}"] > 0):
                raise MeasureError(f"{name}: {device.split('.')[3]} of the stage has no {kind} noise")
    if not np.all(sum(d[f"{r}_thermal"] for r in RESISTORS)[f > 1e6] > 0):
        raise MeasureError(f"{name}: the dummy's res_high_po makes no thermal noise")
    return f, total, white, flicker, parts


def edge_slopes(t, v, level):
    """Mean |dV/dt| (V/s) of v through level, rising and falling."""
    slope = np.gradient(v, t)
    out = []
    for edge in ("rise", "fall"):
        times = crossings(t, v, level, edge)
        if times.size < 4:
            raise MeasureError(f"{times.size} {edge} crossings of the ring node, need 4")
        out.append(float(np.mean(np.abs(np.interp(times, t, slope)))))
    return out


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    point = read_point(os.path.join(run, "pnoise_point.txt"),
                       ["rail_300", "vm", "vin_fall", "vin_rise", "i_held_0", "i_held_1", "i_held_2"])
    rail, vm = point["rail_300"], point["vm"]

    # RING AT THE RAIL
    e = read_wrdata(os.path.join(run, "pnoise_edge.dat"), ["v(xr.n2)", "v(tap)", "i(vring)"])
    t = e["time"]
    f0 = frequency(t, e["v(tap)"], rail / 2)
    if abs(f0 / F_TARGET - 1) > 0.01:
        raise MeasureError(f"the ring runs at {f0 / 1e6:.4g} MHz at the rail found, not 300 MHz")
    rises = crossings(t, e["v(tap)"], rail / 2, "rise")
    whole = (t >= rises[0]) & (t <= rises[-1])
    i_ring = -float(np.mean(e["i(vring)"][whole]))
    slope_rise, slope_fall = edge_slopes(t, e["v(xr.n2)"], vm)

    # CHARGING CURRENT AT EACH CROSSING
    i_fall, i_rise = point["i_held_1"], -point["i_held_2"]
    if i_fall <= 0 or i_rise <= 0:
        raise MeasureError("a held output's current has the wrong sign for its edge")
    if abs(point["i_held_0"]) > 1e-3 * min(i_fall, i_rise):
        raise MeasureError("the switching point carries current: input and output are not at one level")

    # NOISE OF EACH STATE
    density = {}
    for state, name in STATES.items():
        f, total, white, flicker, parts = read_state(run, state)
        density[state] = (density_at(f, white, f0), density_at(f, flicker, OFFSET),
                          density_at(f, total, OFFSET), flicker_corner(f, white, flicker))
        print(f"{name}: share of each source in the output noise, in % at 1 MHz and at f0")
        for device, series in parts.items():
            share = [100 * density_at(f, series, x) / density_at(f, total, x) if np.all(series > 0) else 0.0
                     for x in (OFFSET, f0)]
            print(f"    {device.split('.', 2)[2].split('.msky')[0]:<16} {share[0]:8.3g} {share[1]:8.3g}")

    # RING JITTER RELATION
    (w_f, fl_f, _, _), (w_r, fl_r, _, _) = density[1], density[2]
    kappa = ring_kappa(edge_density(w_r, fl_r, STAGES), i_rise, edge_density(w_f, fl_f, STAGES), i_fall)
    kappa_white = ring_kappa(w_r, i_rise, w_f, i_fall)
    pn = phase_noise_dbc(f0, OFFSET, kappa)
    w_sp, fl_sp, total_sp, corner_sp = density[0]
    # at input = output both devices' flicker is in the one density: half of it stands for each edge
    sp_edge = edge_density(w_sp, fl_sp / 2, STAGES)
    pn_sp = phase_noise_dbc(f0, OFFSET, ring_kappa(sp_edge, i_rise, sp_edge, i_fall))
    power = rail * i_ring

    print(f"rail_300_v = {rail:.5g}")
    print(f"f_ring_mhz = {f0 / 1e6:.5g}")
    print(f"vm_v = {vm:.4g}")
    print(f"vin_fall_v = {point['vin_fall']:.4g}")
    print(f"vin_rise_v = {point['vin_rise']:.4g}")
    print(f"i_fall_ua = {i_fall * 1e6:.4g}")
    print(f"i_rise_ua = {i_rise * 1e6:.4g}")
    print(f"slope_fall_v_ns = {slope_fall * 1e-9:.4g}")
    print(f"slope_rise_v_ns = {slope_rise * 1e-9:.4g}")
    print(f"c_node_ff = {(i_fall / slope_fall + i_rise / slope_rise) / 2 * 1e15:.4g}")
    print(f"in_white_fall_pa = {math.sqrt(w_f) * 1e12:.4g}")
    print(f"in_white_rise_pa = {math.sqrt(w_r) * 1e12:.4g}")
    print(f"in_1m_fall_pa = {math.sqrt(density[1][2]) * 1e12:.4g}")
    print(f"in_1m_rise_pa = {math.sqrt(density[2][2]) * 1e12:.4g}")
    print(f"flicker_corner_fall_khz = {density[1][3] / 1e3:.4g}")
    print(f"flicker_corner_rise_khz = {density[2][3] / 1e3:.4g}")
    print(f"in_white_sp_pa = {math.sqrt(w_sp) * 1e12:.4g}")
    print(f"in_1m_sp_pa = {math.sqrt(total_sp) * 1e12:.4g}")
    print(f"flicker_corner_sp_khz = {corner_sp / 1e3:.4g}")
    print(f"jitter_cycle_fs = {kappa_white / math.sqrt(f0) * 1e15:.4g}")
    print(f"pn_1m_white_dbc = {phase_noise_dbc(f0, OFFSET, kappa_white):.4g}")
    print(f"pn_1m_sp_dbc = {pn_sp:.4g}")
    print(f"i_ring_ua = {i_ring * 1e6:.4g}")
    print(f"fom_db = {-pn + 20 * math.log10(f0 / OFFSET) - 10 * math.log10(power / 1e-3):.4g}")
    print(f"pn_1m_dbc = {pn:.4g}")


if __name__ == "__main__":
    run_post(main, "post_pnoise")
