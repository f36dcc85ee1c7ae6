import numpy as np

from ...post import Bench, energy_between, falling_crossings, read_prediction, read_wrdata

RATE_WINDOW_S = 0.5
ENERGY_NO_SECOND_SPIKE_FJ = 1000.0
MISSING_SPIKE_ERROR_PCT = 100.0
LINEARITY_RUNS = (("0p1", 0.1e-12), ("0p3", 0.3e-12), ("1p", 1e-12), ("3p", 3e-12), ("10p", 10e-12))
REFERENCE_RUN = "1p"
PREDICTED = ("t_int_1p_ms", "t_int_10p_ms")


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


def prediction_error(figures, prediction):
    """Largest error of the predicted t_int against the run, in percent; a missing spike reads as 100."""
    if not figures["spikes_1p"] or not figures["spikes_10p"]:
        return MISSING_SPIKE_ERROR_PCT
    return 100 * max(abs(prediction[key] - figures[key]) / figures[key] for key in PREDICTED)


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


def _rate(run_dir, vdd):
    columns = ("v(na)", "i(vdd)")
    runs = [read_wrdata(run_dir / f"rate_{label}.txt", columns) for label in ("1p", "10p")]
    return rate_figures(*runs, vdd)


def _prediction(figures, path, corner):
    return {"pred_err_pct": prediction_error(figures, read_prediction(path, corner, PREDICTED))}


def _idle(run_dir, vdd):
    return idle_figures(read_wrdata(run_dir / "idle.txt", ("v(mem)", "v(na)")), vdd)


def _lin(run_dir, vdd):
    runs = {label: read_wrdata(run_dir / f"lin_{label}.txt", ("v(na)",)) for label, _ in LINEARITY_RUNS}
    return linearity_figures(runs, vdd)


BENCHES = {"rate": Bench(_rate, _prediction), "idle": Bench(_idle), "lin": Bench(_lin)}
