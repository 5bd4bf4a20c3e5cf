"""The CI cost table of doc/design_review.rst from signoff run folders.

Usage: python3 doc/ci_cost.py build/signoff/ilixor [build/signoff/core ...]
                              [build/signoff/model/faults/fault_circuit_1/run ...]

For every bench run (spec/BENCH/POINT/ of each folder): the wall time from the run's deck to its
post script's log (or a command bench's log), and the data rows of every analysis in its ngspice
logs (one row a timepoint for a transient). Prints one row a bench and configuration: runs,
minutes summed over the runs, the longest run, and the timepoints of the longest run and of all.
A run's minutes are wall time: on a crowded machine they exceed its CPU time, and the model
bench, which runs two ngspice threads side by side, uses more CPU than its wall time.
"""
import glob
import os
import re
import sys

ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")


def run_cost(path):
    """(minutes, data rows) of one run folder."""
    starts = [f for f in ("run.sp", "command.log.cmd") if os.path.isfile(os.path.join(path, f))]
    ends = [f for f in ("post.log", "command.log") if os.path.isfile(os.path.join(path, f))]
    if not starts or not ends:
        raise SystemExit(f"{path}: no deck or no final log, so the run is unfinished or not a run")
    start = min(os.path.getmtime(os.path.join(path, f)) for f in starts)
    end = max(os.path.getmtime(os.path.join(path, f)) for f in ends)
    rows = 0
    for log in glob.glob(os.path.join(path, "*.log")):
        with open(log, errors="replace") as fh:
            rows += sum(int(n) for n in ROWS.findall(fh.read()))
    return (end - start) / 60.0, rows


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    print(f"{'bench (configuration)':32} {'runs':>5} {'minutes':>8} {'longest':>8} "
          f"{'rows, longest':>14} {'rows, all':>11}")
    total = 0.0
    for folder in sys.argv[1:]:
        parts = os.path.normpath(folder).split(os.sep)
        # a fault's rerun lies in CONFIG/faults/FAULT/run
        if len(parts) >= 4 and parts[-1] == "run" and parts[-3] == "faults":
            config = f"{parts[-4]}, {parts[-2]}"
        else:
            config = parts[-1]
        for bench_dir in sorted(glob.glob(os.path.join(folder, "spec", "*"))):
            if not os.path.isdir(bench_dir):
                continue
            costs = [run_cost(p) for p in sorted(glob.glob(os.path.join(bench_dir, "*")))
                     if os.path.isdir(p)]
            if not costs:
                continue
            minutes = sum(c[0] for c in costs)
            longest = max(costs)
            total += minutes
            name = f"{os.path.basename(bench_dir)} ({config})"
            print(f"{name:32} {len(costs):5d} {minutes:8.1f} {longest[0]:8.1f} {longest[1]:14d} "
                  f"{sum(c[1] for c in costs):11d}")
    print(f"{'total':32} {'':5} {total:8.1f}")


if __name__ == "__main__":
    main()
