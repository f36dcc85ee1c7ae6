import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

RATE_WINDOW_S = 0.5
ENERGY_NO_SECOND_SPIKE_FJ = 1000.0
MISSING_SPIKE_ERROR_PCT = 100.0
LINEARITY_RUNS = (("0p1", 0.1e-12), ("0p3", 0.3e-12), ("1p", 1e-12), ("3p", 3e-12), ("10p", 10e-12))
REFERENCE_RUN = "1p"
PREDICTION = "build/lif_neuron/sizing.json"


class WaveformError(ValueError):
    pass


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


def rate_figures(run_1p, run_10p, vdd):
    level = vdd / 2
    spikes = {}
    for label, run in (("1p", run_1p), ("10p", run_10p)):
        times = falling_crossings(run["time"], run["v(na)"], level)
        spikes[label] = [t for t in times if t <= RATE_WINDOW_S]

    figures = {
        "spikes_1p": len(spikes["1p"]),
        "spikes_10p": len(spikes["10p"]),
    }

    # a missing first spike reads as the whole window, and the ratio then fails its row
    t_int = {label: times[0] if times else RATE_WINDOW_S for label, times in spikes.items()}
    figures["t_int_1p_ms"] = 1e3 * t_int["1p"]
    figures["t_int_10p_ms"] = 1e3 * t_int["10p"]
    figures["ratio"] = t_int["1p"] / t_int["10p"] if spikes["1p"] and spikes["10p"] else 0.0

    ten = spikes["10p"]
    figures["refr_ms"] = 1e3 * (ten[1] - ten[0] - t_int["10p"]) if len(ten) >= 2 else 0.0

    one = spikes["1p"]
    if len(one) >= 2:
        joules = energy_between(run_1p["time"], run_1p["i(vdd)"], vdd, one[0], one[1])
        figures["energy_fj"] = 1e15 * joules
    else:
        figures["energy_fj"] = ENERGY_NO_SECOND_SPIKE_FJ
    return figures


def read_prediction(path, corner):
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
    for key in ("t_int_1p_ms", "t_int_10p_ms"):
        value = entry.get(key) if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WaveformError(f"{path}: corners.{corner}.{key} is not a positive number: {value!r}")
        prediction[key] = float(value)
    return prediction


def prediction_error(figures, prediction):
    """Largest error of the predicted t_int against the run, in percent; a missing spike reads as 100."""
    if not figures["spikes_1p"] or not figures["spikes_10p"]:
        return MISSING_SPIKE_ERROR_PCT
    errors = [
        abs(prediction[key] - figures[key]) / figures[key]
        for key in ("t_int_1p_ms", "t_int_10p_ms")
    ]
    return 100 * max(errors)


def linearity_figures(runs, vdd):
    """Largest deviation of I t_int(I) from its value at 1 pA, in percent; a missing spike reads as 100."""
    charge = {}
    for label, current in LINEARITY_RUNS:
        run = runs[label]
        times = falling_crossings(run["time"], run["v(na)"], vdd / 2)
        if not times:
            return {"err_pct": MISSING_SPIKE_ERROR_PCT}
        charge[label] = current * times[0]
    reference = charge[REFERENCE_RUN]
    worst = max(abs(value / reference - 1) for value in charge.values())
    return {"err_pct": min(100 * worst, MISSING_SPIKE_ERROR_PCT)}


def idle_figures(run, vdd):
    times = falling_crossings(run["time"], run["v(na)"], vdd / 2)
    return {
        "spikes": len(times),
        "mem_peak_mv": 1e3 * float(np.max(run["v(mem)"])),
    }


def _vdd(args):
    if args.vdd is not None:
        return args.vdd
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise WaveformError("SIGNOFF_VDD is not set and no --vdd was given") from None
    except ValueError:
        raise WaveformError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dielectric_sizer.post")
    parser.add_argument("bench", choices=("rate", "idle", "lin"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--prediction", default=PREDICTION)
    args = parser.parse_args(argv)

    try:
        vdd = _vdd(args)
        run_dir = Path(args.dir)
        if args.bench == "rate":
            columns = ("v(na)", "i(vdd)")
            figures = rate_figures(
                read_wrdata(run_dir / "rate_1p.txt", columns),
                read_wrdata(run_dir / "rate_10p.txt", columns),
                vdd,
            )
        elif args.bench == "lin":
            runs = {label: read_wrdata(run_dir / f"lin_{label}.txt", ("v(na)",)) for label, _ in LINEARITY_RUNS}
            figures = linearity_figures(runs, vdd)
        else:
            figures = idle_figures(read_wrdata(run_dir / "idle.txt", ("v(mem)", "v(na)")), vdd)
    except WaveformError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # the measured figures stand even when the prediction can't be read, but the run fails
    if args.bench == "rate":
        try:
            if not args.corner:
                raise WaveformError("SIGNOFF_CORNER is not set and no --corner was given")
            error = prediction_error(figures, read_prediction(args.prediction, args.corner))
        except WaveformError as error:
            print(f"post: {error}", file=sys.stderr)
            return 1
        print(f"pred_err_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
