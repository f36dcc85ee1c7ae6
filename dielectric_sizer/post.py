import argparse
import json
import math
import os
import sys
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Bench:
    """A block's post script: figures from the bench's runs, and where set, figures against the tool's prediction.

    figures takes the run folder and the supply, predicted the figures, the prediction file and the corner.
    """

    figures: Callable
    predicted: Callable | None = None


def read_wrdata(path, columns):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    if not lines:
        raise WaveformError(f"{path}: empty")

    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {missing[0]} in the header {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != len(header) or not all(math.isfinite(v) for v in values):
            raise WaveformError(f"{path}:{number}: expected {len(header)} finite values")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")

    data = np.array(rows)
    table = {name: data[:, header.index(name)] for name in columns}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    table["time"] = time
    return table


def falling_crossings(time, value, level):
    above = value > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return list(t0 + (v0 - level) * (t1 - t0) / (v0 - v1))


def energy_between(time, current, vdd, start, stop):
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(-vdd * np.trapezoid(i, t))


def read_prediction(path, corner, keys):
    """The figures of keys that sizing.json predicts for the corner, each a positive number."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise WaveformError(f"{path}: not valid JSON ({error})") from None
    try:
        entry = data["corners"][corner]
    except (KeyError, TypeError):
        raise WaveformError(f"{path}: no prediction for corner {corner!r}") from None
    prediction = {}
    for key in keys:
        value = entry.get(key) if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WaveformError(f"{path}: corners.{corner}.{key} is not a positive number: {value!r}")
        prediction[key] = float(value)
    return prediction


def _vdd(args):
    if args.vdd is not None:
        return args.vdd
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise WaveformError("SIGNOFF_VDD is not set and no --vdd was given") from None
    except ValueError:
        raise WaveformError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dielectric_sizer.post")
    parser.add_argument("block", choices=blocks.NAMES)
    parser.add_argument("bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--prediction", help="the tool's prediction (default: build/BLOCK/sizing.json)")
    args = parser.parse_args(argv)
    benches = blocks.module(args.block, "post").BENCHES
    if args.bench not in benches:
        parser.error(f"{args.block} has no bench {args.bench!r} (benches: {', '.join(benches)})")
    bench = benches[args.bench]

    try:
        figures = bench.figures(Path(args.dir), _vdd(args))
    except WaveformError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    _print(figures)

    # the measured figures stand even when the prediction can't be read, but the run fails
    if bench.predicted is not None:
        try:
            if not args.corner:
                raise WaveformError("SIGNOFF_CORNER is not set and no --corner was given")
            prediction = args.prediction or f"build/{args.block}/sizing.json"
            _print(bench.predicted(figures, prediction, args.corner))
        except WaveformError as error:
            print(f"post: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    # run as -m, this file is __main__, while the blocks raise the WaveformError of dielectric_sizer.post
    from dielectric_sizer.post import main as package_main

    sys.exit(package_main())
