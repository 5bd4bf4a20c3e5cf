"""Post script of the railnoise bench: the regulator's noise on the rail and its phase-noise term.

railnoise_tran.dat holds the transient with the ring running (0.8 V control to 0.7 us, 0.9 V
after); railnoise_op.txt the ring's mean current, the static load and the held DC point;
railnoise_noise.raw the .noise spectra (V^2/Hz, every device's share beside the total).

Printed: f_08_mhz and f_09_mhz, the ring over 0.5-0.7 us and 1.1-1.3 us; kvco_mhz_v, their
difference over the rail's; ring_ua and rload_kohm, the load that stands for the ring;
rail_nv_100k, rail_nv_1m and rail_nv_10m in nV/rtHz; poly_pct, the poly resistors' share at
1 MHz; flicker_pct, the flicker share there; l_1m_dbc = 10 log10(0.5 (KVCO v_n / 1 MHz)^2) from the 1 MHz density. The largest
contributors at 1 MHz go to stderr.

The run is void when the held ring still draws more than 2% of its running current, or when no
poly resistor makes noise (a model that drops it would read low).
"""
import os
import sys
import numpy as np
sys.path.insert(0, os.getcwd())
from ilixor_meas import read_wrdata, read_pairs, frequency, density_at, MeasureError, run_post  # noqa: E402

RUNNING = {0.8: (0.5e-6, 0.7e-6), 0.9: (1.1e-6, 1.3e-6)}
OFFSET = 1e6
# the parts that ngspice lists under each MOS device beside its sum
PARTS = {"id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


def read_raw_ascii(path):
    """{name: array} from an ngspice ASCII raw file of one real plot."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    with open(path) as fh:
        lines = fh.read().splitlines()
    try:
        nvars = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        npts = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
        head = lines.index("Variables:")
        names = [lines[head + 1 + k].split()[1].lower() for k in range(nvars)]
        start = lines.index("Values:") + 1
        values = " ".join(lines[start:]).split()
        table = np.array([float(x) for x in values]).reshape(npts, nvars + 1)
    except (StopIteration, ValueError, IndexError) as e:
        raise MeasureError(f"{path}: not an ASCII raw file of one real plot ({e})")
    return {n: table[:, k + 1] for k, n in enumerate(names)}


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_wrdata(os.path.join(run, "railnoise_tran.dat"), ["v(tap)", "v(rail)"])
    t = d["time"]
    f, rail = {}, {}
    for vc, window in RUNNING.items():
        m = (t >= window[0]) & (t <= window[1])
        rail[vc] = d["v(rail)"][m].mean()
        f[vc] = frequency(t, d["v(tap)"], rail[vc] / 2, *window, min_periods=10)
    kvco = (f[0.9] - f[0.8]) / (rail[0.9] - rail[0.8])
    print(f"f_08_mhz = {f[0.8] / 1e6:.5g}")
    print(f"f_09_mhz = {f[0.9] / 1e6:.5g}")
    print(f"kvco_mhz_v = {kvco / 1e6:.4g}")

    op = read_pairs(os.path.join(run, "railnoise_op.txt"))
    for key in ("ring_run", "rload", "ring_held", "rail_held"):
        if key not in op:
            raise MeasureError(f"railnoise_op.txt has no {key}")
    print(f"ring_ua = {op['ring_run'] * 1e6:.4g}")
    print(f"rload_kohm = {op['rload'] / 1e3:.4g}")
    print(f"ring_held_ua = {op['ring_held'] * 1e6:.3g}")
    print(f"rail_held_v = {op['rail_held']:.4g}")
    if not op["ring_run"] > 0 or abs(op["ring_held"]) > 0.02 * op["ring_run"]:
        raise MeasureError(f"the held ring draws {op['ring_held'] * 1e6:.3g} uA: its nodes are not held")

    n = read_raw_ascii(os.path.join(run, "railnoise_noise.raw"))
    if "frequency" not in n or "onoise_spectrum" not in n:
        raise MeasureError("railnoise_noise.raw holds no output noise spectrum")
    freq, total = n["frequency"], n["onoise_spectrum"]
    for label, at in (("100k", 1e5), ("1m", 1e6), ("10m", 1e7)):
        print(f"rail_nv_{label} = {np.sqrt(density_at(freq, total, at)) * 1e9:.4g}")
    v1 = np.sqrt(density_at(freq, total, OFFSET))

    # shares at 1 MHz: one vector per device (the sum of its sources) and the flicker parts
    k = int(np.argmin(np.abs(np.log(freq / OFFSET))))
    devices, flicker = {}, 0.0
    for name, v in n.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        last = name.rsplit(".", 1)[-1]
        if last == "1overf" or name.endswith("_1overf"):
            flicker += v[k]
        elif last not in PARTS and not name.endswith("_thermal"):
            devices[name] = v[k]
    poly = sum(v for name, v in devices.items() if name.endswith((".rbody", ".rhead")))
    if poly <= 0:
        raise MeasureError("no poly resistor makes noise in .noise")
    print(f"poly_pct = {poly / total[k] * 100:.3g}")
    print(f"flicker_pct = {flicker / total[k] * 100:.3g}")
    for name, v in sorted(devices.items(), key=lambda p: -p[1])[:6]:
        print(f"railnoise: {name} {v / total[k] * 100:.1f}% at {freq[k] / 1e6:.3g} MHz", file=sys.stderr)

    print(f"l_1m_dbc = {10 * np.log10(0.5 * (kvco * v1 / OFFSET) ** 2):.4g}")


if __name__ == "__main__":
    run_post(main, "post_railnoise")
