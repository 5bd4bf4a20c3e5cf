"""Post script of the errcharge bench: the error charge of each passive path on the rail.

errcharge.dat holds the supply (source and macro pin), the rail, the ring's tap, the pass gate,
the cascode's source (x) and gate (vcas), the buffer's source (s), and the parameters of the pass
device, the cascode, the MOS part of Cdec and the bleeder against time; errcharge_caps.txt holds
Cc and the MIM part of Cdec. Every charge is counted into the rail over the 50 ns from the start
of the supply edge, against the mean over the 200 ns before it. Waveforms read at an instant (the
capacitive paths, the rail) are first averaged over each ring period.

Paths (the pass device under a cascode, Cc returned into the current buffer's source):
  pass_gate         the pass device's channel charge less its conductance's share: the gate's lag
                    behind vdd, with the square law's excess
  cascode_gate      gds_p (dvdd - dvcas): the pass device's Vsd moved by the cascode gate's lag
  stack             gds_p (dvcas - dx) plus the charge that x takes up (the cascode's drain
                    current less the pass device's): the cascode's own finite gain
  cascode_junction  capbd (dvdd - drail): the cascode's drain junction in the vdd well
  cascode_cgd       cgdo (dvcas - drail): the cascode's gate overlap onto the rail
  cc                Cc (ds - drail)
  bleeder           minus the integral of the bleeder's change
Each prints as PATH_fc with PATH_pct, its share of the sum. pass_gate_linear_fc is
gm (dvdd - dgate) integrated, beside pass_gate_fc, to show how far the edge is from small signal.

Consistency: the sum of the paths (sum_fc) must equal the charge that the rail takes up, C_L times
its change at 50 ns (cdec_fc, C_L the MIM and the MOS capacitor at its operating point) plus the
ring's extra current, g_ring times the integral of the rail's change (ring_fc), where g_ring comes
from the ring's mean current at the two settled control levels after the edge. unexplained_pct is
sum_fc less those two, in % of sum_fc; what remains is the ring's own capacitance, the rail's
other junctions and the OTA's input. budget_fc is 3 mV times C_L.

The first structure's figures (Miller Cc onto the pass gate, no cascode) are recorded in
doc/supply-rejection.md from the run of this bench at that structure.
"""
import os
import sys
import numpy as np
sys.path.insert(0, os.getcwd())
from ilixor_meas import read_wrdata, read_pairs, crossings, MeasureError, run_post  # noqa: E402

SPAN = 50e-9
BEFORE = 200e-9
BUDGET_V = 3e-3
# settled levels for the ring's conductance: the control steps by 20 mV 0.6 us after the edge
LEVELS = ((0.35e-6, 0.55e-6), (1.2e-6, 1.4e-6))
# numpy 2 renamed trapz
integral = getattr(np, "trapezoid", None) or np.trapz

COLUMNS = ["v(vdd_src)", "v(vdd_m)", "v(xdut.rail)", "v(xdut.xm.tap)", "v(xdut.xm.xcore.gate)",
           "v(xdut.xm.xcore.x)", "v(xdut.xm.xcore.vcas)", "v(xdut.xm.xcore.s)", "pass_id", "pass_gm",
           "pass_gds", "cas_id", "cas_cbd", "cas_cgdo", "mos_cgg", "bleed_id"]


class Edge:
    """The waveforms around one supply edge: d(name, t) is the change from the mean before the
    edge, q(name) its integral over the 50 ns, op(name) the mean before the edge."""

    def __init__(self, t, data, t0, ring_edges):
        self.t, self.data, self.t0 = t, data, t0
        self.t1 = t0 + SPAN
        self.edges = ring_edges
        self.base = {k: self._mean(v, t0 - BEFORE, t0) for k, v in data.items() if k != "time"}

    def _mean(self, v, a, b):
        m = (self.t >= a) & (self.t <= b)
        if m.sum() < 2:
            raise MeasureError(f"no samples between {a * 1e9:.0f} and {b * 1e9:.0f} ns")
        return integral(v[m], self.t[m]) / (self.t[m][-1] - self.t[m][0])

    def op(self, name):
        return self.base[name]

    def delta(self, name):
        return self.data[name] - self.base[name]

    def q(self, values):
        m = (self.t >= self.t0) & (self.t <= self.t1)
        return integral(values[m], self.t[m])

    def at_end(self, values):
        """values averaged over the ring period that holds the end of the 50 ns."""
        k = np.searchsorted(self.edges, self.t1)
        if k == 0 or k >= self.edges.size:
            raise MeasureError("no whole ring period around the end of the 50 ns")
        a, b = self.edges[k - 1], self.edges[k]
        m = (self.t >= a) & (self.t <= b)
        return integral(values[m], self.t[m]) / (self.t[m][-1] - self.t[m][0])


def regulator_paths(e, caps):
    dvdd, drail = e.delta("v(vdd_m)"), e.delta("v(xdut.rail)")
    dgate, dx = e.delta("v(xdut.xm.xcore.gate)"), e.delta("v(xdut.xm.xcore.x)")
    dvcas, ds = e.delta("v(xdut.xm.xcore.vcas)"), e.delta("v(xdut.xm.xcore.s)")
    gds = e.op("pass_gds")
    conductance = e.q(gds * (dvdd - dx))
    channel = e.q(e.delta("pass_id"))
    x_charge = e.q(e.delta("cas_id") - e.delta("pass_id"))
    return {
        "pass_gate": channel - conductance,
        "cascode_gate": e.q(gds * (dvdd - dvcas)),
        "stack": e.q(gds * (dvcas - dx)) + x_charge,
        "cascode_junction": e.op("cas_cbd") * e.at_end(dvdd - drail),
        "cascode_cgd": e.op("cas_cgdo") * e.at_end(dvcas - drail),
        "cc": caps["cc"] * e.at_end(ds - drail),
        "bleeder": -e.q(e.delta("bleed_id")),
    }, {"pass_gate_linear": e.q(e.op("pass_gm") * (dvdd - dgate))}


def read_caps(path):
    caps = read_pairs(path)
    for name in ("cc", "cdec"):
        if not caps.get(name, 0) > 0:
            raise MeasureError(f"{path}: no positive {name}")
    return caps


def period_mean(t, v, edges, a, b, least=1):
    """Mean of v over the whole ring periods inside [a, b]."""
    e = edges[(edges >= a) & (edges <= b)]
    if e.size < least + 1:
        raise MeasureError(f"{max(e.size - 1, 0)} ring periods between {a * 1e6:.2f} and {b * 1e6:.2f} us")
    m = (t >= e[0]) & (t <= e[-1])
    return integral(v[m], t[m]) / (e[-1] - e[0])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_wrdata(os.path.join(run, "errcharge.dat"), COLUMNS)
    caps = read_caps(os.path.join(run, "errcharge_caps.txt"))
    t = d["time"]
    src = d["v(vdd_src)"]
    moved = np.nonzero(np.abs(src - src[0]) > 1e-6)[0]
    if moved.size == 0:
        raise MeasureError("no supply edge in the run")
    t0 = t[moved[0] - 1]
    step = src[-1] - src[0]
    if t[-1] < t0 + LEVELS[1][1]:
        raise MeasureError("the run ends before the second settled level")

    rail = d["v(xdut.rail)"]
    level = 0.5 * rail[(t >= t0 - BEFORE) & (t <= t0)].mean()
    edges = crossings(t, d["v(xdut.xm.tap)"], level, "rise")
    e = Edge(t, d, t0, edges)

    paths, extra = regulator_paths(e, caps)
    total = sum(paths.values())
    print(f"step_mv = {step * 1e3:.4g}")
    for name, q in paths.items():
        print(f"{name}_fc = {q * 1e15:.4g}")
        print(f"{name}_pct = {q / total * 100:.3g}")
    for name, q in extra.items():
        print(f"{name}_fc = {q * 1e15:.4g}")
    print(f"sum_fc = {total * 1e15:.4g}")

    # what the rail takes up
    drail = e.delta("v(xdut.rail)")
    drail_end = e.at_end(drail)
    ring_i = d["cas_id"] - d["bleed_id"]
    (a0, a1), (b0, b1) = ((t0 + p, t0 + q) for p, q in LEVELS)
    dv = period_mean(t, rail, edges, b0, b1, 10) - period_mean(t, rail, edges, a0, a1, 10)
    if abs(dv) < 5e-3:
        raise MeasureError(f"the control step moved the rail by {dv * 1e3:.2f} mV only")
    g_ring = (period_mean(t, ring_i, edges, b0, b1, 10) - period_mean(t, ring_i, edges, a0, a1, 10)) / dv
    c_load = caps["cdec"] + e.op("mos_cgg")
    cdec_q = c_load * drail_end
    ring_q = g_ring * e.q(drail)
    print(f"cdec_pf = {c_load * 1e12:.4g}")
    print(f"cc_pf = {caps['cc'] * 1e12:.4g}")
    print(f"g_ring_us = {g_ring * 1e6:.4g}")
    inside = edges[(edges >= t0) & (edges <= e.t1)]
    peak = max((period_mean(t, drail, edges, a, b) for a, b in zip(inside[:-1], inside[1:])), key=abs)
    print(f"rail_peak_mv = {peak * 1e3:.4g}")
    print(f"rail_50ns_mv = {drail_end * 1e3:.4g}")
    print(f"cdec_fc = {cdec_q * 1e15:.4g}")
    print(f"ring_fc = {ring_q * 1e15:.4g}")
    print(f"unexplained_pct = {(total - cdec_q - ring_q) / total * 100:.3g}")
    print(f"budget_fc = {BUDGET_V * c_load * 1e15:.4g}")


if __name__ == "__main__":
    run_post(main, "post_errcharge")
