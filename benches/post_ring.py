"""Post script of the ring bench: ring frequency and rail current at 0.5 and 1.1 V."""
import os
import sys
sys.path.insert(0, os.getcwd())
from ilixor_meas import read_wrdata, frequency, run_post  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    for tag, vr in (("0p5", 0.5), ("1p1", 1.1)):
        d = read_wrdata(os.path.join(run, f"ring_{tag}.dat"), ["v(tap)", "i(vrail)"])
        t, v, i = d["time"], d["v(tap)"], d["i(vrail)"]
        t0 = t[-1] / 2           # second half of the run: past start-up
        f = frequency(t, v, vr / 2, t_from=t0)
        ia = -i[t >= t0].mean()
        print(f"ring_f_{tag}_mhz = {f / 1e6:.4g}")
        print(f"ring_i_{tag}_ua = {ia * 1e6:.4g}")


if __name__ == "__main__":
    run_post(main, "post_ring")
