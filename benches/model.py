"""Command bench of the real-number model: fit_err_pct at one corner.

Block runs give the model's parameters, and the whole macro is the reference it is judged on:

1. The drawn core alone (benches/model_core.sp, bench mirrors for its bias, tap into ilixor_buf)
   is stepped through SUPPLY_VC at the off-nominal vdd, then through FIT_VC at the corner's vdd
   and temperature; a second run steps TEMP_VC at the other end of 0-70 C.
2. The parameters of model/ilixor_vco.sv are fitted to those steps:
   f = K (vctrl - vt)^alpha / vctrl at the corner, kv from the supply steps, and the change of K
   and vt with temperature from the second run.
3. The whole macro (benches/model_macro.sp) is stepped through CHECK_VC, the midpoints of the fit
   points, with CHECK_SUPPLY_VC also run at the off-nominal vdd; none of these points is fitted on.
   Its start-up from the en rise gives the model's start-up delay. A second, short macro run
   holds TEMP_CHECK_VC at the other end of 0-70 C.
4. The model runs in Icarus (model/ilixor_vco_sweep_tb.sv) at the same points, and fit_err_pct is
   the largest error of its clk_out frequency against the macro's where the macro's ring runs at
   200-400 MHz. Fewer than two such points voids the run. temp_check_err_pct, the error at the
   other temperature, is printed beside it and judged by no row; where the macro does not run at
   that temperature the bench says so in its log and on stderr, and the row's figure stands.

The block runs and the macro runs do not depend on each other, so each block run goes beside a
macro run (two ngspice threads at a time), which halves the bench's wall time.

Prints the parameters, each point's figures, fit_err_pct and temp_check_err_pct; exits 1 when a
simulation fails or a figure cannot be measured. Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the
corner's SIGNOFF_VDD and SIGNOFF_TEMP set.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from ilixor_meas import (read_wrdata, frequency, clock_start, crossings, MeasureError,  # noqa: E402
                         run_post)

# CONTROL POINTS
FIT_VC = (0.65, 0.75, 0.85, 0.95, 1.05)
SUPPLY_VC = (0.85, 0.95)
TEMP_VC = (0.75, 0.85, 0.95)
CHECK_VC = (0.70, 0.80, 0.90, 1.00)
CHECK_SUPPLY_VC = 0.90
TEMP_CHECK_VC = 0.80     # between the fit points at both temperatures
BAND = (200.0, 400.0)

# STEP TIMING
# Each step settles 300 ns and is measured over its last 100 ns: 20 ring periods in the band, and
# three at the lowest points of the slow corners (50 MHz at 0.65 V, 80 MHz at 0.70 V).
# The regulator settles a 100 mV step up with a ~70 ns time constant. A step down, or a supply
# step, throws the pass gate toward vdd, and the OTA's 6 uA slews it back through Cc: such steps
# settle 600 ns. Every point is reached by a step up, in the core and in the macro alike.
# The first step of a run holds the start-up: 0.5 us for the core on bench mirrors, 1.1 us for
# the macro, whose reference and power-on hold start first.
STEP = 400e-9
SLOW_STEP = 700e-9
WINDOW = 100e-9
FIRST_CORE = 0.5e-6
FIRST_MACRO = 1.1e-6
GUARD = 20e-9        # the cap is back this long before a window opens
EDGE = 1e-9
SUPPLY_EDGE = 10e-9
ICARUS_CYCLES = 40


def off_nominal_vdd(vdd):
    """The second supply: 0.1 V toward the middle of 1.62-1.98 V."""
    return vdd + 0.1 if vdd < 1.8 else vdd - 0.1


def second_temp(temp):
    """The second temperature: the other end of 0-70 C."""
    return 70.0 if temp < 35.0 else 0.0


def schedule(first, points):
    """Step intervals [(t_start, t_end, vctrl, vdd)] for points [(vctrl, vdd)]."""
    out, t = [], 0.0
    for k, (vc, vd) in enumerate(points):
        if k == 0:
            length = first
        elif vd != points[k - 1][1] or vc < points[k - 1][0]:
            length = SLOW_STEP
        else:
            length = STEP
        out.append((t, t + length, vc, vd))
        t += length
    return out


def cap_marks(steps, first):
    """Deck fields for the times at which the deck lifts its step cap and puts it back, in turn:
    from the start of each step from index first on, to GUARD before its window."""
    out = []
    for t0, t1, *_ in steps[first:]:
        out += [t0, t1 - WINDOW - GUARD]
    return {"NMARKS": str(len(out)), "MARKS": " ".join(f"{x:.6g}" for x in out)}


def pwl(steps, column, edge):
    """PWL text holding each step's value from its start (after an edge) to its end."""
    pts = []
    for t0, t1, *vals in steps:
        v = vals[column]
        pts.append(f"{t0 + (edge if t0 > 0 else 0):.6g} {v:.6g}")
        pts.append(f"{t1:.6g} {v:.6g}")
    return " ".join(pts)


def write_deck(template, path, fields):
    text = open(os.path.join(ROOT, "benches", template)).read()
    for key, val in fields.items():
        text = text.replace(f"@{key}@", val)
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise MeasureError(f"{template}: fields not filled: {' '.join(left)}")
    with open(path, "w") as f:
        f.write(text)


def ngspice(run, names):
    """Run decks NAMES.sp in the run folder side by side, one thread each; every .dat must come
    out whole."""
    env = dict(os.environ, ROOT=ROOT)
    jobs = [(name, subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=run,
                                    env=env)) for name in names]
    failed = []
    for name, job in jobs:
        code = job.wait()
        log = open(os.path.join(run, f"{name}.log"), errors="replace").read()
        bad = [ln for ln in log.splitlines() if re.search(r"^\s*error|fatal|aborted|singular", ln, re.I)]
        if code != 0 or bad:
            failed.append(f"{name}.sp (exit {code}): {bad[0] if bad else 'see ' + name + '.log'}")
    if failed:
        raise MeasureError("ngspice failed on " + "; ".join(failed))


def step_frequencies(d, steps, node, level_of, min_periods=3):
    """Frequency (MHz) of node over the last WINDOW of each step; level_of(mask) gives the level."""
    t = d["time"]
    out = []
    for t0, t1, vc, vd in steps:
        a = t1 - WINDOW
        m = (t >= a) & (t <= t1)
        f = frequency(t, d[node], level_of(m), a, t1, min_periods=min_periods) / 1e6
        out.append(f)
    return np.array(out)


def fit_alpha_power(vc, f):
    """K, vt, alpha of f = K (vc - vt)^alpha / vc, least squares in log f over a grid of vt."""
    vc, f = np.asarray(vc), np.asarray(f)
    y = np.log(f * vc)
    best = None
    for vt in np.arange(0.0, vc.min() - 0.02, 0.001):
        x = np.log(vc - vt)
        alpha, logk = np.polyfit(x, y, 1)
        err = np.max(np.abs(np.exp(logk + alpha * x - y) - 1))
        if best is None or err < best[0]:
            best = (err, np.exp(logk), vt, alpha)
    if best is None:
        raise MeasureError("no threshold below the lowest fit point")
    return best[1], best[2], best[3]


def model_mhz(p, vc, vd, tc):
    """The model's equation, as model/ilixor_vco.sv writes it (used for the record only)."""
    dt = tc - p["T0_C"]
    od = vc - p["VT_V"] - p["KT_V_C"] * dt
    return (p["K_MHZ"] * (1 + p["KK_PER_C"] * dt) * od ** p["ALPHA"] / vc
            * (1 + p["KV_PER_V"] * (vd - p["VDD0_V"])))


def icarus(run, params, points):
    """clk_out frequency (MHz) of the model at each (vctrl, vdd, temp) point."""
    with open(os.path.join(run, "points.txt"), "w") as f:
        for vc, vd, tc in points:
            f.write(f"{vc:.6f} {vd:.6f} {tc:.3f}\n")
    args = ["iverilog", "-g2012", "-o", os.path.join(run, "sweep.vvp"),
            "-P", f'ilixor_vco_sweep_tb.POINTS="{os.path.join(run, "points.txt")}"',
            "-P", f"ilixor_vco_sweep_tb.CYCLES={ICARUS_CYCLES}"]
    for key, val in params.items():
        args += ["-P", f"ilixor_vco_sweep_tb.{key}={val:.9g}"]
    args += [os.path.join(ROOT, "model", "ilixor_vco.sv"),
             os.path.join(ROOT, "model", "ilixor_vco_sweep_tb.sv")]
    r = subprocess.run(args, capture_output=True, text=True)
    if r.returncode != 0:
        raise MeasureError(f"iverilog failed: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", os.path.join(run, "sweep.vvp")], capture_output=True,
                       text=True, cwd=run)
    if r.returncode != 0:
        raise MeasureError(f"vvp failed: {r.stdout.strip()} {r.stderr.strip()}")
    with open(os.path.join(run, "icarus.log"), "w") as f:
        f.write(r.stdout)
    out = {}
    for ln in r.stdout.splitlines():
        m = re.match(r"point (\d+) .* f_clk_mhz (\S+)$", ln)
        if m:
            out[int(m.group(1))] = float(m.group(2))
        elif re.match(r"point (\d+) .* stopped$", ln):
            out[int(ln.split()[1])] = 0.0
    if sorted(out) != list(range(len(points))):
        raise MeasureError(f"Icarus gave {len(out)} of {len(points)} points")
    return np.array([out[k] for k in range(len(points))])


def macro_start(d, steps, vdd):
    """en rise to a steady clk_out in a macro run's first step; it must come before the window."""
    t = d["time"]
    en_rise = crossings(t, d["v(en_m)"], vdd / 2, "rise")
    if en_rise.size != 1:
        raise MeasureError(f"en rises {en_rise.size} times in the macro run, the deck has 1")
    m = t <= steps[0][1]
    t_start = clock_start(t[m], d["v(clk_out)"][m], vdd, en_rise[0])
    if en_rise[0] + t_start > steps[0][1] - WINDOW:
        raise MeasureError(f"the macro starts {t_start * 1e9:.0f} ns after en, inside the window")
    return t_start


def macro_schedules(vdd0, vdd1):
    """The macro's steps: the check points, with the off-nominal supply point between the nominal
    ones, reached from below; and one point at the other temperature, for the temperature terms."""
    check = [(v, vdd0) for v in CHECK_VC]
    split = CHECK_VC.index(CHECK_SUPPLY_VC)
    macro = schedule(FIRST_MACRO, check[:split] + [(CHECK_SUPPLY_VC, vdd1)] + check[split:])
    other = schedule(FIRST_MACRO, [(TEMP_CHECK_VC, vdd0)])
    return macro, other


def write_macro_decks(run, header, header_t1, netlist, vdd0, vdd1):
    macro, other = macro_schedules(vdd0, vdd1)
    for name, hdr, steps in (("model_macro", header, macro), ("model_macro_t1", header_t1, other)):
        write_deck("model_macro.sp", os.path.join(run, f"{name}.sp"), {
            "HEADER": hdr, "NETLIST": netlist, "VDD_PWL": pwl(steps, 1, SUPPLY_EDGE),
            "VC_PWL": pwl(steps, 0, EDGE), "VDD0": f"{vdd0:g}", "TSTOP": f"{steps[-1][1] + 2e-9:.6g}",
            "OUT": f"{name}.dat", **cap_marks(steps, 1)})


def main():
    run = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd0 = float(os.environ["SIGNOFF_VDD"])
    t0 = float(os.environ["SIGNOFF_TEMP"])
    vdd1, t1 = off_nominal_vdd(vdd0), second_temp(t0)
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")

    # the header again at the second temperature
    text = open(header).read()
    if not re.search(r"^\.temp\s", text, re.M):
        raise MeasureError("the corner's header sets no .temp")
    header_t1 = os.path.join(run, "header_t1.spice")
    with open(header_t1, "w") as f:
        f.write(re.sub(r"^\.temp\s.*$", f".temp {t1:g}", text, flags=re.M))

    # BLOCK RUNS
    # the off-nominal supply first, so that every fit point is reached from below
    core = schedule(FIRST_CORE, [(SUPPLY_VC[0] - 0.1, vdd1)] + [(v, vdd1) for v in SUPPLY_VC]
                    + [(v, vdd0) for v in FIT_VC])
    hot = schedule(FIRST_CORE, [(v, vdd0) for v in TEMP_VC])
    for name, hdr, steps in (("model_core", header, core), ("model_core_t1", header_t1, hot)):
        write_deck("model_core.sp", os.path.join(run, f"{name}.sp"), {
            "HEADER": hdr, "NETLIST": netlist, "VDD_PWL": pwl(steps, 1, SUPPLY_EDGE),
            "VC_PWL": pwl(steps, 0, EDGE), "VDD0": f"{vdd0:g}", "TSTOP": f"{steps[-1][1] + 2e-9:.6g}",
            "OUT": f"{name}.dat", **cap_marks(steps, 0)})
    write_macro_decks(run, header, header_t1, netlist, vdd0, vdd1)

    # the core and macro runs do not depend on each other, so they go in pairs
    ngspice(run, ["model_core", "model_macro"])
    ngspice(run, ["model_core_t1", "model_macro_t1"])
    cols = ["v(vc_src)", "v(vdd_src)", "v(vctrl)", "v(tap)", "v(rail)"]
    d = read_wrdata(os.path.join(run, "model_core.dat"), cols)
    f_core = step_frequencies(d, core, "v(tap)", lambda m: d["v(rail)"][m].mean() / 2)
    f_supply, f_core = f_core[1:1 + len(SUPPLY_VC)], f_core[1 + len(SUPPLY_VC):]
    d1 = read_wrdata(os.path.join(run, "model_core_t1.dat"), cols)
    f_t1 = step_frequencies(d1, hot, "v(tap)", lambda m: d1["v(rail)"][m].mean() / 2)

    # FIT
    n = len(FIT_VC)
    k, vt, alpha = fit_alpha_power(FIT_VC, f_core[:n])
    f_nom = dict(zip(FIT_VC, f_core[:n]))
    kv = float(np.mean([(f / f_nom[v] - 1) / (vdd1 - vdd0)
                        for v, f in zip(SUPPLY_VC, f_supply)]))
    # at t1 the same law with alpha kept: (f vc)^(1/alpha) = c (vc - vt1), c = (K (1 + kk dT))^(1/alpha)
    g = (f_t1 * np.array(TEMP_VC)) ** (1 / alpha)
    c, g0 = np.polyfit(TEMP_VC, g, 1)
    vt1 = -g0 / c
    kk = (c ** alpha / k - 1) / (t1 - t0)
    kt = (vt1 - vt) / (t1 - t0)
    params = {"K_MHZ": k, "VT_V": vt, "ALPHA": alpha, "VDD0_V": vdd0, "T0_C": t0,
              "KV_PER_V": kv, "KK_PER_C": kk, "KT_V_C": kt}

    # MACRO
    macro, other = macro_schedules(vdd0, vdd1)
    cols = ["v(vc_src)", "v(vdd_src)", "v(vctrl_m)", "v(vdd_m)", "v(clk_out)", "v(xdut.xm.tap)",
            "v(xdut.rail)", "v(en_m)"]
    dm = read_wrdata(os.path.join(run, "model_macro.dat"), cols)
    dt1 = read_wrdata(os.path.join(run, "model_macro_t1.dat"), cols)
    # one whole period is enough here: a clock with fewer than ten in the window is outside the band
    f_clk = step_frequencies(dm, macro, "v(clk_out)", lambda m: dm["v(vdd_m)"][m].mean() / 2, 1)
    f_ring = step_frequencies(dm, macro, "v(xdut.xm.tap)",
                              lambda m: dm["v(xdut.rail)"][m].mean() / 2, 1)
    params["T_START_NS"] = macro_start(dm, macro, vdd0) * 1e9
    # the other temperature is a printed comparison that no row reads: a macro that does not run
    # there is reported, and leaves the row's figure standing
    try:
        f_clk_t1 = step_frequencies(dt1, other, "v(clk_out)",
                                    lambda m: dt1["v(vdd_m)"][m].mean() / 2, 1)[0]
        f_ring_t1 = step_frequencies(dt1, other, "v(xdut.xm.tap)",
                                     lambda m: dt1["v(xdut.rail)"][m].mean() / 2, 1)[0]
        macro_start(dt1, other, vdd0)
        temp_check = None
    except MeasureError as e:
        temp_check = str(e)

    # MODEL IN ICARUS
    points = [(vc, vd, t0) for _, _, vc, vd in macro]
    if temp_check is None:
        points.append((TEMP_CHECK_VC, vdd0, t1))
    f_model = icarus(run, params, points)
    if temp_check is None:
        f_model, f_model_t1 = f_model[:-1], f_model[-1]

    # FIGURES
    for key, val in params.items():
        print(f"model_{key.lower()} = {val:.6g}")
    for v, f in zip(FIT_VC, f_core[:n]):
        err = (model_mhz(params, v, vdd0, t0) / f - 1) * 100
        print(f"# fitted on: core vctrl {v:.3f} V, vdd {vdd0:.3f} V, {t0:g} C: {f:.2f} MHz "
              f"(equation {err:+.2f}%)")
    for v, f in zip(SUPPLY_VC, f_supply):
        print(f"# fitted on: core vctrl {v:.3f} V, vdd {vdd1:.3f} V, {t0:g} C: {f:.2f} MHz")
    for v, f in zip(TEMP_VC, f_t1):
        print(f"# fitted on: core vctrl {v:.3f} V, vdd {vdd0:.3f} V, {t1:g} C: {f:.2f} MHz")
    t = dm["time"]
    rail_err = []
    for t0_, t1_, vc, vd in macro:
        m = (t >= t1_ - WINDOW) & (t <= t1_)
        rail_err.append((dm["v(xdut.rail)"][m].mean() - dm["v(vctrl_m)"][m].mean()) * 1e3)
    errs = []
    for (_, _, vc, vd), fc, fr, fm, re_mv in zip(macro, f_clk, f_ring, f_model, rail_err):
        err = (fm / fc - 1) * 100
        inband = BAND[0] <= fr <= BAND[1]
        print(f"# compared: macro vctrl {vc:.3f} V, vdd {vd:.3f} V: ring {fr:.2f} MHz, clk_out "
              f"{fc:.3f} MHz, model {fm:.3f} MHz, {err:+.3f}%{'' if inband else ' (outside band)'}")
        print(f"check_vctrl_v = {vc:.3f}")
        print(f"check_ring_mhz = {fr:.5g}")
        print(f"check_err_pct = {err:.4g}")
        print(f"check_rail_err_mv = {re_mv:.4g}")
        if inband:
            errs.append(abs(err))
    if len(errs) < 2:
        raise MeasureError(f"{len(errs)} comparison points inside 200-400 MHz, need 2")
    print(f"fit_points_in_band = {len(errs)}")
    print(f"fit_err_pct = {max(errs):.4g}")
    if temp_check is not None:
        note = (f"model: no comparison at the other temperature ({t1:g} C, vctrl "
                f"{TEMP_CHECK_VC:.3f} V): {temp_check}")
        print(f"# {note}")
        print(note, file=sys.stderr)
        return
    err = (f_model_t1 / f_clk_t1 - 1) * 100
    inband = BAND[0] <= f_ring_t1 <= BAND[1]
    print(f"# compared at the other temperature: macro vctrl {TEMP_CHECK_VC:.3f} V, vdd "
          f"{vdd0:.3f} V, {t1:g} C (the corner is at {t0:g} C): ring {f_ring_t1:.2f} MHz, clk_out "
          f"{f_clk_t1:.3f} MHz, model {f_model_t1:.3f} MHz, {err:+.3f}%"
          f"{'' if inband else ' (outside band)'}")
    print(f"temp_check_temp_c = {t1:g}")
    print(f"temp_check_vctrl_v = {TEMP_CHECK_VC:.3f}")
    print(f"temp_check_ring_mhz = {f_ring_t1:.5g}")
    print(f"temp_check_err_pct = {err:.4g}")


if __name__ == "__main__":
    run_post(main, "model")
