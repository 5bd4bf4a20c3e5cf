import argparse
import datetime
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ilixor_meas import MeasureError, read_wrdata, crossings  # noqa: E402

CORNERS = ["tt", "ss_cold", "sf_cold", "ff_hot", "fs_hot"]
BAND = (200.0, 400.0)
LOOP_CONTROLS = [0.5, 0.8, 1.1]
STARTUP = {"vctrl": 1.1, "tramp": 1e-7}
FIGURES = {"tune": "tune", "kvco": "tune", "startup": "powerup", "loopgain": "regpm", "push": "push",
           "psrr": "psrr"}
MAIN_FIGURES = ["tune", "kvco", "startup", "loopgain", "push"]   # those of a signoff run folder
PUSH_SPAN = (-0.2e-6, 0.6e-6)   # around the first supply edge
TICKS = [1, 2, 5, 10, 20, 50]   # MHz
PSRR_TICKS = [1, 3, 10, 30, 100]   # MHz
PSRR_FLOOR_DB = 6.0   # as benches/post_psrr.py
SIZE = (6.4, 4.2)   # inches at 100 dpi
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
RUN_LINE = re.compile(r"^\*\s*run at (\S+), (\S+) V, (\S+) C")


class PlotError(Exception):
    pass


# RUN FOLDERS

class Run:
    """One run of a bench: spec/BENCH/POINT/ of a signoff run or sim folder."""

    def __init__(self, folder, bench, path):
        self.folder, self.bench, self.path = folder, bench, path
        deck = os.path.join(path, "run.sp")
        if not os.path.isfile(deck):
            raise PlotError(f"{path}: no run.sp, so the run's corner is unknown")
        with open(deck) as fh:
            lines = fh.read().splitlines()
        head = RUN_LINE.match(lines[0]) if lines else None
        if not head:
            raise PlotError(f"{deck}: first line is not '* run at CORNER, V, C'")
        # a whole run names the process in run.sp and the corner in the point's folder
        # (ss_cold_tramp_1e-07_vctrl_1.1), a sim run the corner in both
        point = os.path.basename(os.path.normpath(path))
        named = [c for c in CORNERS if point == c or point.startswith(c + "_")]
        if len(named) != 1:
            raise PlotError(f"{path}: the folder names no one corner of {', '.join(CORNERS)}")
        self.corner = named[0]

        # the last .param wins, as in ngspice
        self.params = {}
        for line in lines:
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", line[6:]):
                    self.params[name.lower()] = value
        self._figures = None

    @property
    def figures(self):
        if self._figures is None:
            self._figures = _read_post(os.path.join(self.path, "post.log"))
        return self._figures

    @property
    def extracted(self):
        return _extracted_core(os.path.join(self.path, "cells.spice"))

    @property
    def date(self):
        stamp = os.path.getmtime(os.path.join(self.path, "post.log"))
        return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date()

    def param(self, name):
        if name not in self.params:
            raise PlotError(f"{self.path}/run.sp: no .param {name}")
        try:
            return float(self.params[name])
        except ValueError:
            raise PlotError(f"{self.path}/run.sp: .param {name}={self.params[name]} is not a number")

    def values(self, name, count=None):
        found = self.figures.get(name, [])
        if not found:
            raise PlotError(f"{self.path}/post.log: no figure {name}")
        if count is not None and len(found) != count:
            raise PlotError(f"{self.path}/post.log: {len(found)} values of {name}, expected {count}")
        return np.array(found)

    def one(self, name):
        return float(self.values(name, 1)[0])

    def where(self):
        shown = " ".join(f"{name}={self.params[name]}" for name in ("vctrl", "tramp")
                         if name in self.params and self.bench != "tune")
        return f"{self.corner} {shown}".strip()


def _extracted_core(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing, so the netlist of the run is unknown")
    with open(path) as fh:
        return any(re.match(r"\*\s*ilixor_core, extracted", line) for line in fh)


def _read_post(path):
    """Every 'name = number' line of a post script's log; any other line is a note, printed."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing (the run failed before its post script, or is not finished)")
    figures = {}
    with open(path) as fh:
        for number, line in enumerate(fh, start=1):
            match = FIGURE_LINE.match(line)
            if not match:
                if line.strip():
                    print(f"  note {path}:{number}: {line.strip()}")
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise PlotError(f"{path}:{number}: {match[1]} is not a number: {match[2]}")
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {match[1]} = {match[2]}")
            figures.setdefault(match[1], []).append(value)
    return figures


def find_runs(folders, bench):
    """Runs of a bench in whichever given folder holds spec/BENCH; more than one such folder is an error."""
    holders = [folder for folder in folders if os.path.isdir(os.path.join(folder, "spec", bench))]
    if not holders:
        return None
    if len(holders) > 1:
        raise PlotError(f"bench {bench} is in more than one folder: {', '.join(holders)}")
    base = os.path.join(holders[0], "spec", bench)
    runs = [Run(holders[0], bench, os.path.join(base, name)) for name in sorted(os.listdir(base))
            if os.path.isdir(os.path.join(base, name))]
    if not runs:
        raise PlotError(f"{base}: no runs")
    return runs


def pick(runs, corner, **params):
    chosen = [run for run in runs if run.corner == corner
              and all(math.isclose(run.param(name), value, rel_tol=1e-6) for name, value in params.items())]
    wanted = " ".join([corner] + [f"{name}={value:g}" for name, value in params.items()])
    if not chosen:
        have = ", ".join(run.where() for run in runs)
        raise PlotError(f"no {runs[0].bench} run at {wanted} (the folder has: {have})")
    if len(chosen) > 1:
        raise PlotError(f"{len(chosen)} {runs[0].bench} runs at {wanted}: "
                        + ", ".join(run.path for run in chosen))
    return chosen[0]


RUN_NAME = None  # --run: the name of the run in the caption, in place of its folder


def source(runs, corners):
    """The caption: netlist, corners, command, folder (or run name) and date of the runs shown."""
    cores = {run.extracted for run in runs}
    netlist = "mixed netlists"
    if cores == {True}:
        netlist = "extracted core"
    elif cores == {False}:
        netlist = "schematic core"
    folder = runs[0].folder
    command = "signoff run" if os.path.isfile(os.path.join(folder, "report.json")) else "signoff sim"
    date = max(run.date for run in runs)
    where = RUN_NAME or os.path.relpath(folder, ROOT)
    return f"{netlist}, {', '.join(corners)}; {command}, {where}, {date}"


# FIGURES

def new_figure(plt, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=100, sharex=True, layout="constrained")
    for ax in np.atleast_1d(axes):
        ax.spines[["top", "right"]].set_visible(False)
        ax.grid(True, color="0.9", linewidth=0.6)
    return figure, axes


def finish(plt, figure, title, caption, path):
    figure.suptitle(title, fontsize=10)
    figure.axes[0].set_title(caption, fontsize=7, color="0.35")
    figure.savefig(path, dpi=100, metadata={"Software": "doc/plots.py"})
    plt.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def swept(run, x_name, *y_names):
    """A swept figure and the figures printed beside each of its points; the sweep must rise."""
    x = run.values(x_name)
    ys = [run.values(name, len(x)) for name in y_names]
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise PlotError(f"{run.path}/post.log: {x_name} does not rise over two or more points")
    return (x, *ys)


def tune_curves(runs, corners):
    curves = {}
    for corner in corners:
        run = pick(runs, corner)
        vctrl, freq = swept(run, "step_vctrl_v", "f_ring_mhz")

        # f_lo_mhz and f_hi_mhz come after the last step, so they mark a whole post log
        if run.one("f_lo_mhz") != freq[0] or run.one("f_hi_mhz") != freq[-1]:
            raise PlotError(f"{run.path}/post.log: f_lo_mhz, f_hi_mhz disagree with the first and last steps")
        print(f"read {os.path.relpath(run.path, ROOT)}/post.log: {corner}, {len(vctrl)} steps "
              f"{vctrl[0]:g}-{vctrl[-1]:g} V, {freq[0]:.4g}-{freq[-1]:.4g} MHz")
        curves[corner] = (run, vctrl, freq)
    return curves


def plot_tune(plt, curves, path):
    figure, ax = new_figure(plt)
    ax.axhspan(*BAND, color="0.92", zorder=0)
    ax.text(0.02, np.mean(BAND), "band 200-400 MHz", transform=ax.get_yaxis_transform(),
            va="center", fontsize=8, color="0.4")
    for corner, (_, vctrl, freq) in curves.items():
        ax.plot(vctrl, freq, marker="o", markersize=3, linewidth=1.2, label=corner)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("ring frequency (MHz)")
    ax.legend(fontsize=8, frameon=False)
    runs = [run for run, _, _ in curves.values()]
    finish(plt, figure, "Ring frequency against control", source(runs, list(curves)), path)


def plot_kvco(plt, curves, path):
    figure, ax = new_figure(plt)
    for corner, (_, vctrl, freq) in curves.items():
        middle = (vctrl[1:] + vctrl[:-1]) / 2
        kvco = np.diff(freq) / np.diff(vctrl)
        ax.plot(middle, kvco, marker="o", markersize=3, linewidth=1.2, label=corner)
        print(f"  kvco {corner}: {kvco.min():.4g}-{kvco.max():.4g} MHz/V over {len(kvco)} intervals")
    ax.set_xlabel("vctrl, middle of each step (V)")
    ax.set_ylabel("KVCO (MHz/V)")
    ax.legend(fontsize=8, frameon=False)
    runs = [run for run, _, _ in curves.values()]
    finish(plt, figure, "KVCO against control, from adjacent steps", source(runs, list(curves)), path)


def startup_trace(runs):
    run = pick(runs, "tt", **STARTUP)
    trace = os.path.join(run.path, "powerup.dat")
    try:
        data = read_wrdata(trace, ["v(vdd_src)", "v(vdd_m)", "v(clk_out)", "v(xdut.rail)"])
    except MeasureError as error:
        raise PlotError(str(error))
    supply = data["v(vdd_src)"]
    ramp_end = data["time"][np.nonzero(supply < 0.999 * supply[-1])[0][-1] + 1]   # as post_powerup reads it
    t_start = run.one("t_start_ns") * 1e-9

    # a window that ends soon after the clock starts, so its periods stay apart
    stop = ramp_end + max(1.5 * t_start, 200e-9)
    if data["time"][-1] < stop:
        raise PlotError(f"{trace}: ends at {data['time'][-1] * 1e9:.4g} ns, before the plot's "
                        f"{stop * 1e9:.4g} ns (a cut trace)")
    print(f"read {os.path.relpath(trace, ROOT)}: {len(supply)} points to {data['time'][-1] * 1e9:.4g} ns, "
          f"ramp end {ramp_end * 1e9:.4g} ns; t_start_ns {t_start * 1e9:.4g} from post.log")
    return run, data, ramp_end, t_start, stop


def plot_startup(plt, trace, path):
    run, data, ramp_end, t_start, stop = trace
    time = data["time"]
    shown = time <= stop
    ns = time[shown] * 1e9
    figure, (top, bottom) = new_figure(plt, rows=2)
    top.plot(ns, data["v(vdd_m)"][shown], linewidth=1.0, label="vdd")
    top.plot(ns, data["v(xdut.rail)"][shown], linewidth=1.0, label="rail")
    for ax in (top, bottom):
        ax.axvline(ramp_end * 1e9, color="0.5", linestyle=":", linewidth=1, label="ramp end")
        ax.axvline((ramp_end + t_start) * 1e9, color="0.5", linestyle="--", linewidth=1,
                   label=f"clock steady (t_start {t_start * 1e9:.0f} ns)")
    top.set_ylabel("V")
    top.legend(fontsize=8, frameon=False, loc="lower right", ncols=2)
    bottom.plot(ns, data["v(clk_out)"][shown], linewidth=0.5, color="C2")
    bottom.set_ylabel("clk_out (V)")
    bottom.set_xlabel("time (ns)")
    title = f"Start-up after a {run.param('tramp') * 1e9:g} ns supply ramp, vctrl {run.param('vctrl'):g} V"
    finish(plt, figure, title, source([run], [run.where()]), path)


def loop_curves(runs):
    curves = []
    for vctrl in LOOP_CONTROLS:
        run = pick(runs, "tt", vctrl=vctrl)
        freq, gain, phase = swept(run, "lg_f_mhz", "lg_db", "lg_deg")
        margin = run.one("pm_deg")
        print(f"read {os.path.relpath(run.path, ROOT)}/post.log: {run.where()}, {len(freq)} tones "
              f"{freq[0]:g}-{freq[-1]:g} MHz, pm_deg {margin:g}")
        curves.append((run, freq, gain, phase, margin))
    return curves


def plot_loopgain(plt, curves, path):
    figure, (top, bottom) = new_figure(plt, rows=2)
    for run, freq, gain, phase, margin in curves:
        label = f"vctrl {run.param('vctrl'):g} V, PM {margin:.0f} deg"
        top.semilogx(freq, gain, marker="o", markersize=3, linewidth=1.2, label=label)
        bottom.semilogx(freq, phase, marker="o", markersize=3, linewidth=1.2)
    top.axhline(0, color="0.5", linewidth=0.8)
    bottom.axhline(-180, color="0.5", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (MHz)")
    bottom.set_xticks(TICKS, [f"{tick:g}" for tick in TICKS])
    bottom.minorticks_off()
    top.legend(fontsize=8, frameon=False, loc="upper right")
    title = "Regulator loop gain with the ring running (injected tones)"
    finish(plt, figure, title, source([run for run, *_ in curves], ["tt"]), path)


def push_trace(runs):
    run = pick(runs, "tt")
    trace = os.path.join(run.path, "push.dat")
    try:
        data = read_wrdata(trace, ["v(vdd_src)", "v(xdut.xm.tap)", "v(xdut.rail)"])
    except MeasureError as error:
        raise PlotError(str(error))
    time, supply = data["time"], data["v(vdd_src)"]
    moved = np.nonzero(np.abs(supply - supply[0]) > 1e-4)[0]
    if moved.size == 0:
        raise PlotError(f"{trace}: no supply edge")
    edge = time[moved[0] - 1]
    lo, hi = edge + PUSH_SPAN[0], edge + PUSH_SPAN[1]
    if time[-1] < hi:
        raise PlotError(f"{trace}: ends before {hi * 1e6:.3g} us")
    rail = data["v(xdut.rail)"]
    before = (time >= lo) & (time < edge)
    rises = crossings(time, data["v(xdut.xm.tap)"], rail[before].mean() / 2, "rise")
    rises = rises[(rises >= lo) & (rises <= hi)]
    if rises.size < 10:
        raise PlotError(f"{trace}: {rises.size} ring edges around the supply edge")
    periods = np.diff(rises)
    f0 = 1.0 / periods[rises[1:] < edge].mean()
    print(f"read {os.path.relpath(trace, ROOT)}: edge at {edge * 1e6:.4g} us, {rises.size} ring edges "
          f"shown; push_pct {run.values('push_pct')[0]:g} from post.log")
    return run, data, edge, rises, periods, f0


def plot_push(plt, trace, path):
    run, data, edge, rises, periods, f0 = trace
    time = data["time"]
    shown = (time >= edge + PUSH_SPAN[0]) & (time <= edge + PUSH_SPAN[1])
    ns = (time[shown] - edge) * 1e9
    figure, (top, middle, bottom) = new_figure(plt, rows=3)
    top.plot(ns, data["v(vdd_src)"][shown], linewidth=1.0, color="C0")
    top.set_ylabel("vdd (V)")
    rail = data["v(xdut.rail)"][shown]
    middle.plot(ns, (rail - rail[ns < 0].mean()) * 1e3, linewidth=0.6, color="C1")
    middle.set_ylabel("rail change (mV)")
    mid = (rises[1:] + rises[:-1]) / 2
    bottom.plot((mid - edge) * 1e9, (1.0 / periods / f0 - 1) * 100, marker="o", markersize=2,
                linewidth=0.8, color="C2")
    bottom.axhline(3, color="0.5", linestyle="--", linewidth=0.8, label="row limit")
    bottom.axhline(-3, color="0.5", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("period's freq. (%)")
    bottom.set_xlabel("time from the supply edge (ns)")
    bottom.legend(fontsize=8, frameon=False, loc="upper right")
    title = "Supply pushing: a 100 mV, 10 ns edge at 0.8 V control"
    finish(plt, figure, title, source([run], ["tt"]), path)


def psrr_curves(runs, corners):
    curves = {}
    for corner in corners:
        run = pick(runs, corner)
        freq, gain, floor = swept(run, "psrr_f_mhz", "psrr_db", "floor_db")
        # a tone less than 6 dB above the ring's ripple beside it is not resolved
        read = gain - floor >= PSRR_FLOOR_DB
        print(f"read {os.path.relpath(run.path, ROOT)}/post.log: {corner}, {len(freq)} tones "
              f"{freq[0]:g}-{freq[-1]:g} MHz, {read.sum()} above their floor, "
              f"worst {gain[read].max():.4g} dB")
        curves[corner] = (run, freq, gain, read)
    return curves


def plot_psrr(plt, curves, path):
    figure, ax = new_figure(plt)
    for k, (corner, (_, freq, gain, read)) in enumerate(curves.items()):
        color = f"C{k}"
        ax.semilogx(freq[read], gain[read], marker="o", markersize=3, linewidth=1.0, color=color,
                    label=corner)
        ax.semilogx(freq[~read], gain[~read], "o", markersize=4, color=color, fillstyle="none")
    ax.plot([], [], "o", color="0.4", fillstyle="none", label="not resolved")
    ax.set_xlabel("supply tone (MHz)")
    ax.set_ylabel("|rail / vdd| (dB)")
    ax.set_xticks(PSRR_TICKS, [f"{tick:g}" for tick in PSRR_TICKS])
    ax.minorticks_off()
    ax.legend(fontsize=8, frameon=False, loc="lower left")
    runs = [run for run, *_ in curves.values()]
    title = "Supply rejection at the rail, 0.8 V control, ring running"
    finish(plt, figure, title, source(runs, list(curves)), path)


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description="The datasheet's plots from signoff run folders.")
    parser.add_argument("folders", nargs="*", default=["build/signoff/ilixor"],
                        help="signoff run or sim folders; each bench is read from the one that holds it")
    parser.add_argument("--only", help=f"figures, with commas between them, from {', '.join(FIGURES)} "
                        "(default: all for a signoff run folder, those whose bench is there for sim folders)")
    parser.add_argument("--corners", help="tune corners, with commas between them (default: the five for a "
                        "signoff run folder, those present for sim folders)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs")
    parser.add_argument("--run", help="the run's name for the captions, such as 'CI run of <commit>' "
                        "(default: the folder)")
    args = parser.parse_args()
    global RUN_NAME
    RUN_NAME = args.run

    folders = [os.path.abspath(folder) for folder in args.folders]
    for folder in folders:
        if not os.path.isdir(os.path.join(folder, "spec")):
            raise PlotError(f"{folder}: no spec/ folder, so not a signoff run folder")
    whole = any(os.path.isfile(os.path.join(folder, "report.json")) for folder in folders)
    runs = {bench: find_runs(folders, bench) for bench in set(FIGURES.values())}

    if args.only:
        wanted = args.only.split(",")
        if unknown := [name for name in wanted if name not in FIGURES]:
            raise PlotError(f"no figure {', '.join(unknown)}; there are {', '.join(FIGURES)}")
    elif whole:
        wanted = MAIN_FIGURES + [name for name in FIGURES if name not in MAIN_FIGURES and runs[FIGURES[name]]]
    else:
        wanted = [name for name, bench in FIGURES.items() if runs[bench]]
        if not wanted:
            raise PlotError("no tune, regpm, powerup, push or psrr runs in " + ", ".join(folders))
    if missing := sorted({FIGURES[name] for name in wanted if not runs[FIGURES[name]]}):
        raise PlotError(f"no runs of {', '.join(missing)} in " + ", ".join(folders))
    if skipped := [name for name in FIGURES if name not in wanted]:
        reason = "not asked for" if args.only else "their bench is not in the folders"
        print(f"not made: {', '.join(skipped)} ({reason})")

    # every input is read before the first PNG is written
    curves = trace = loop = pushed = rejection = None
    if "tune" in wanted or "kvco" in wanted:
        if args.corners:
            corners = args.corners.split(",")
        elif whole:
            corners = CORNERS
        else:
            present = {run.corner for run in runs["tune"]}
            corners = [c for c in CORNERS if c in present] + sorted(present - set(CORNERS))
        curves = tune_curves(runs["tune"], corners)
    if "startup" in wanted:
        trace = startup_trace(runs["powerup"])
    if "loopgain" in wanted:
        loop = loop_curves(runs["regpm"])
    if "push" in wanted:
        pushed = push_trace(runs["push"])
    if "psrr" in wanted:
        present = {run.corner for run in runs["psrr"]}
        rejection = psrr_curves(runs["psrr"], [c for c in CORNERS if c in present])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(args.out, exist_ok=True)
    png = {name: os.path.join(args.out, f"ilixor_{name}.png") for name in FIGURES}
    if "tune" in wanted:
        plot_tune(plt, curves, png["tune"])
    if "kvco" in wanted:
        plot_kvco(plt, curves, png["kvco"])
    if "startup" in wanted:
        plot_startup(plt, trace, png["startup"])
    if "loopgain" in wanted:
        plot_loopgain(plt, loop, png["loopgain"])
    if "push" in wanted:
        plot_push(plt, pushed, png["push"])
    if "psrr" in wanted:
        plot_psrr(plt, rejection, png["psrr"])


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
