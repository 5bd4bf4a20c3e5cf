"""Reading ngspice `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`."""
import os
import numpy as np


class MeasureError(Exception):
    """A figure could not be measured; the caller must report the run as failed."""


class ShortWindow(MeasureError):
    """The window is too short to hold the periods a figure needs, whatever the signal does."""


def read_wrdata(path, names=None):
    """Return {name: array} (names in lower case) from a wrdata file with one time column and a
    header of names.

    Raises MeasureError for a missing or empty file, a line that does not parse, a row with the
    wrong number of columns, time that does not increase, or a requested name that is absent.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"trace file missing: {path}")
    with open(path) as fh:
        header = [h.lower() for h in fh.readline().split()]   # ngspice names are case-blind
        rows = []
        for lineno, line in enumerate(fh, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise MeasureError(f"{path}:{lineno}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise MeasureError(f"{path}:{lineno}: not a number: {line.strip()[:60]}")
    if not header or not rows:
        raise MeasureError(f"trace file empty: {path}")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names {header}")
    data = np.array(rows)
    out = {h: data[:, i] for i, h in enumerate(header)}
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    out["time"] = t
    for n in names or []:
        if n.lower() not in out:
            raise MeasureError(f"{path}: no column {n!r} (has {header})")
    return out


def read_pairs(path):
    """Return {name: value} from a file of `name value` lines, as an ngspice `echo` or `print`
    block writes them.

    Raises MeasureError for a missing file, a line that is not two fields, or a value that is not
    a number.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    out = {}
    with open(path) as fh:
        for line in fh:
            parts = line.split()
            if len(parts) != 2:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
            try:
                out[parts[0]] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}: not a number in {line.strip()!r}")
    return out
