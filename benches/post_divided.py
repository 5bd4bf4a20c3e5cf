"""Post script of the divided bench: the ring frequency and the divider's error and duty."""
import os
import sys
sys.path.insert(0, os.getcwd())
from ilixor_meas import read_wrdata, frequency, divided, run_post  # noqa: E402

T_FROM = 1e-6


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_wrdata(os.path.join(run, "divided.dat"),
                    ["v(xdut.xm.tap)", "v(xdut.rail)", "v(clk_out)", "v(vdd_m)"])
    t = d["time"]
    m = t >= T_FROM
    rail = d["v(xdut.rail)"][m].mean()
    vdd = d["v(vdd_m)"][m].mean()
    f_ring = frequency(t, d["v(xdut.xm.tap)"], rail / 2, T_FROM, t[-1])
    err, duty = divided(t, d["v(clk_out)"], vdd, f_ring, T_FROM, t[-1])
    print(f"f_ring_mhz = {f_ring / 1e6:.5g}")
    print(f"div_err_pct = {err:.4g}")
    print(f"div_duty_pct = {duty:.4g}")


if __name__ == "__main__":
    run_post(main, "post_divided")
