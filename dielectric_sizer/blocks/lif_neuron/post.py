import numpy as np

from ...post import Bench, WaveformError, energy_between, falling_crossings, read_prediction, read_wrdata

RATE_WINDOW_S = 0.5
ENERGY_NO_SECOND_SPIKE_FJ = 1000.0
MISSING_SPIKE_ERROR_PCT = 100.0
LINEARITY_RUNS = (("0p1", 0.1e-12), ("0p3", 0.3e-12), ("1p", 1e-12), ("3p", 3e-12), ("10p", 10e-12))
REFERENCE_RUN = "1p"
PREDICTED = ("t_int_1p_ms", "t_int_10p_ms")
RANGE_RUNS = ("10p", "30p", "50p", "100p", "300p")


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


def rest_figures(sweep, vdd):
    """From a DC sweep of mem, V_sw where na falls through half the rail, and the largest net current into mem
    in pA from V_sw/2 up to the onset of the sodium feedback, which must be negative for a rest point.

    In a DC sweep M_Na conducts by design as na falls towards V_sw, so the window ends where the net current
    is least below V_sw, the point from which the feedback lifts it.
    """
    mem, current = sweep["time"], sweep["i(vhold)"]
    switch = falling_crossings(mem, sweep["v(na)"], vdd / 2)
    if not switch:
        raise WaveformError(f"na never falls through {vdd / 2:.3g} V over the sweep of mem to {mem[-1]:.3g} V")
    v_sw = switch[0]
    below = np.nonzero((mem >= v_sw / 2) & (mem <= v_sw))[0]
    if len(below) < 2:
        raise WaveformError(f"fewer than two sweep points between V_sw/2 and V_sw ({v_sw:.4g} V)")
    onset = below[np.argmin(current[below])]
    window = below[below <= onset]
    return {
        "v_sw_mv": 1e3 * v_sw,
        "leak_pa": 1e12 * float(np.max(current[window])),
        "onset_mv": 1e3 * float(mem[onset]),
        "leak_0_pa": 1e12 * float(current[0]),
    }


def range_figures(runs, vdd):
    """For each input of the range study, the spikes and the highest mem, in mV; a neuron that resets fires
    at least twice."""
    figures = {}
    for label in RANGE_RUNS:
        run = runs[label]
        figures[f"spikes_{label}"] = len(falling_crossings(run["time"], run["v(na)"], vdd / 2))
        figures[f"mem_max_mv_{label}"] = 1e3 * float(np.max(run["v(mem)"]))
    return figures


def _range(run_dir, vdd):
    runs = {label: read_wrdata(run_dir / f"range_{label}.txt", ("v(mem)", "v(na)")) for label in RANGE_RUNS}
    return range_figures(runs, vdd)


def _rate(run_dir, vdd):
    columns = ("v(na)", "i(vdd)")
    runs = [read_wrdata(run_dir / f"rate_{label}.txt", columns) for label in ("1p", "10p")]
    return rate_figures(*runs, vdd)


def _prediction(figures, path, corner):
    return {"pred_err_pct": prediction_error(figures, read_prediction(path, corner, PREDICTED))}


def _idle(run_dir, vdd):
    figures = idle_figures(read_wrdata(run_dir / "idle.txt", ("v(mem)", "v(na)")), vdd)
    return {**figures, **rest_figures(read_wrdata(run_dir / "rest.txt", ("v(na)", "i(vhold)")), vdd)}


def _hold(run_dir, vdd):
    run = read_wrdata(run_dir / "hold.txt", ("v(mem)", "v(na)"))
    return {**idle_figures(run, vdd), "mem_end_mv": 1e3 * float(run["v(mem)"][-1])}


def _lin(run_dir, vdd):
    runs = {label: read_wrdata(run_dir / f"lin_{label}.txt", ("v(na)",)) for label, _ in LINEARITY_RUNS}
    return linearity_figures(runs, vdd)


BENCHES = {"rate": Bench(_rate, _prediction), "idle": Bench(_idle), "lin": Bench(_lin), "range": Bench(_range),
           "hold": Bench(_hold)}
