"""The model's 1 mV control sweep and KVCO linearity record: doc/kvco-record.md and its plot.

    python3 model/kvco_record.py RUN_FOLDER DOC_FOLDER

RUN_FOLDER is a `signoff sim signoff/ilixor.toml model` folder holding the model bench's runs at
the five corners (make kvco-record makes it). Each corner's parameters are read from its
command.log; the model then runs in Icarus (model/ilixor_vco_sweep_tb.sv) from 0.500 to 1.100 V
in 1 mV steps at that corner's vdd and temperature. KVCO is the slope between neighbouring
points, and the record gives its largest over its smallest where the ring runs at 200-400 MHz.
Any missing corner, parameter or point ends the script with exit status 1.
"""
import datetime
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "sf_cold", "ff_hot", "fs_hot")
PARAMS = ("K_MHZ", "VT_V", "ALPHA", "VDD0_V", "T0_C", "KV_PER_V", "KK_PER_C", "KT_V_C",
          "T_START_NS")
BAND = (200.0, 400.0)
STEP_V = 0.001
VC = np.round(np.arange(0.5, 1.1 + STEP_V / 2, STEP_V), 6)


def fail(msg):
    print(f"kvco_record: {msg}", file=sys.stderr)
    sys.exit(1)


def read_params(run, corner):
    log = os.path.join(run, "spec", "model", corner, "command.log")
    if not os.path.isfile(log):
        fail(f"no model run at {corner} ({log})")
    text = open(log).read()
    p = {}
    for key in PARAMS:
        m = re.search(rf"^model_{key.lower()} = (\S+)$", text, re.M)
        if not m:
            fail(f"{corner}: model_{key.lower()} not in {log}")
        p[key] = float(m.group(1))
        if not np.isfinite(p[key]):
            fail(f"{corner}: model_{key.lower()} is {m.group(1)}")
    m = re.search(r"^fit_err_pct = (\S+)$", text, re.M)
    if not m:
        fail(f"{corner}: no fit_err_pct in {log}: the run did not finish")
    return p, float(m.group(1))


def sweep(work, corner, p):
    """Ring frequency (MHz) of the model at every point of VC."""
    points = os.path.join(work, f"points_{corner}.txt")
    with open(points, "w") as f:
        for v in VC:
            f.write(f"{v:.6f} {p['VDD0_V']:.6f} {p['T0_C']:.3f}\n")
    vvp = os.path.join(work, f"sweep_{corner}.vvp")
    args = ["iverilog", "-g2012", "-o", vvp,
            "-P", f'ilixor_vco_sweep_tb.POINTS="{points}"',
            "-P", "ilixor_vco_sweep_tb.CYCLES=40"]
    args += [x for k in PARAMS for x in ("-P", f"ilixor_vco_sweep_tb.{k}={p[k]:.9g}")]
    args += [os.path.join(ROOT, "model", "ilixor_vco.sv"),
             os.path.join(ROOT, "model", "ilixor_vco_sweep_tb.sv")]
    r = subprocess.run(args, capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"iverilog: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"vvp at {corner}: {r.stdout.strip()} {r.stderr.strip()}")
    f = {}
    for ln in r.stdout.splitlines():
        m = re.match(r"point (\d+) .* f_clk_mhz (\S+)$", ln)
        if m:
            f[int(m.group(1))] = 2 * float(m.group(2))
        elif re.match(r"point \d+ .* stopped$", ln):
            f[int(ln.split()[1])] = 0.0
    if sorted(f) != list(range(VC.size)):
        fail(f"{corner}: Icarus gave {len(f)} of {VC.size} points")
    return np.array([f[k] for k in range(VC.size)])


def main():
    if len(sys.argv) != 3:
        fail("usage: kvco_record.py RUN_FOLDER DOC_FOLDER")
    run, doc = sys.argv[1:]
    # the checkout's commit, read before this script writes its own outputs into it
    head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True).stdout.strip() or "an unknown commit"
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    commit = f"{head}{' with uncommitted changes' if dirty else ''}"
    work = os.path.join(run, "kvco_record")
    os.makedirs(work, exist_ok=True)
    rows, curves = [], {}
    for c in CORNERS:
        p, fit_err = read_params(run, c)
        f = sweep(work, c, p)
        kvco = np.diff(f) / STEP_V
        mid = 0.5 * (f[1:] + f[:-1])
        inband = (mid >= BAND[0]) & (mid <= BAND[1])
        if inband.sum() < 10:
            fail(f"{c}: the model reaches 200-400 MHz at {inband.sum()} steps")
        k_in = kvco[inband]
        if k_in.min() <= 0:
            fail(f"{c}: KVCO is not positive in the band")
        vmid = 0.5 * (VC[1:] + VC[:-1])
        rows.append((c, p, fit_err, vmid[inband][0], vmid[inband][-1], k_in.min(), k_in.max(),
                     k_in.max() / k_in.min(), f[0], f[-1]))
        curves[c] = (VC, f, vmid, kvco)
        print(f"kvco_record: {c}: band {vmid[inband][0]:.3f}-{vmid[inband][-1]:.3f} V, KVCO "
              f"{k_in.min():.0f}-{k_in.max():.0f} MHz/V, ratio {k_in.max() / k_in.min():.3f}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for c, (v, f, vm, k) in curves.items():
        a1.plot(v, f, lw=1.2, label=c)
        a2.plot(vm, k, lw=1.2, label=c)
    a1.axhspan(*BAND, color="0.9", zorder=0)
    a1.set_ylabel("ring (MHz)")
    a2.set_ylabel("KVCO (MHz/V)")
    a2.set_xlabel("vctrl (V)")
    a1.legend(fontsize=8, ncol=3, loc="upper left")
    a1.set_title("Model, 1 mV control steps, each corner's parameters", fontsize=10)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    png = os.path.join(doc, "ilixor_kvco_model.png")
    fig.savefig(png, metadata={"Software": "model/kvco_record.py"})
    print(f"kvco_record: wrote {png}")

    today = datetime.date.today().isoformat()
    lines = [
        "# KVCO linearity record (model, 1 mV steps)",
        "",
        f"Written by model/kvco_record.py from `make kvco-record` on {today}, commit {commit}; do not",
        "edit by hand.",
        "",
        "The real-number model (model/ilixor_vco.sv) is swept from 0.500 to 1.100 V in 1 mV steps",
        "in Icarus at each corner's supply and temperature, with the parameters that the model bench",
        f"fitted at that corner in {run} (extracted core, block runs at 0.65-1.05 V). Below 0.65 V",
        "and above 1.05 V the equation is extrapolated. KVCO is the slope between neighbouring",
        "points; the ratio is its largest over its smallest where the ring runs at 200-400 MHz.",
        "",
        "| corner | fit_err_pct | band (V) | KVCO in band (MHz/V) | ratio | f(0.5 V) (MHz) | f(1.1 V) (MHz) |",
        "|---|---|---|---|---|---|---|",
    ]
    for c, p, fe, v0, v1, kmin, kmax, ratio, f0, f1 in rows:
        lines.append(f"| {c} | {fe:.3g} | {v0:.3f}-{v1:.3f} | {kmin:.0f}-{kmax:.0f} | {ratio:.3f} "
                     f"| {f0:.1f} | {f1:.1f} |")
    lines += ["", "The parameters of each corner:", "",
              "| corner | K (MHz) | vt (V) | alpha | vdd0 (V) | t0 (C) | kv (1/V) | kk (1/C) "
              "| kt (V/C) | start-up (ns) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for c, p, *_ in rows:
        lines.append("| " + c + " | " + " | ".join(f"{p[k]:.4g}" for k in PARAMS) + " |")
    lines += ["", "![model frequency and KVCO against control](ilixor_kvco_model.png)", ""]
    md = os.path.join(doc, "kvco-record.md")
    with open(md, "w") as f:
        f.write("\n".join(lines))
    print(f"kvco_record: wrote {md}")


if __name__ == "__main__":
    main()
