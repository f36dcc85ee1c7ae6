import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dielectric_sizer import post
from dielectric_sizer.blocks.lif_neuron import post as neuron_post

VDD = 0.4


def spike_train(times, stop=0.5, step=5e-5, current=-1e-12):
    t = np.arange(0, stop + step / 2, step)
    na = np.full_like(t, VDD)
    for start in times:
        na[(t >= start) & (t < start + 1e-3)] = 0.0
    return t, na, np.full_like(t, current)


def write_run(path, times, **kwargs):
    t, na, current = spike_train(times, **kwargs)
    rows = ["time v(mem) v(na) v(k) i(vdd)"]
    rows += [f"{a:.9e} {0.1:.6e} {b:.6e} {0.0:.6e} {c:.6e}" for a, b, c in zip(t, na, current)]
    path.write_text("\n".join(rows) + "\n")


def write_prediction(path, t_int_1p_ms=30.0, t_int_10p_ms=3.0, corner="tt"):
    path.write_text(json.dumps({"corners": {corner: {"t_int_1p_ms": t_int_1p_ms, "t_int_10p_ms": t_int_10p_ms}}}))


def run(tmp_path, bench, capsys, prediction=None):
    if prediction is None:
        prediction = tmp_path / "sizing.json"
        if not prediction.exists():
            write_prediction(prediction)
    code = post.main(["lif_neuron", bench, "--dir", str(tmp_path), "--vdd", str(VDD),
                      "--corner", "tt", "--prediction", str(prediction)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_crossing_is_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.4, 0.0, 0.4])
    assert post.falling_crossings(t, v, 0.2) == [0.5]
    assert post.falling_crossings(t, v[::-1] * 0 + 0.4, 0.2) == []


def test_rate_figures_from_known_spikes(tmp_path, capsys):
    write_run(tmp_path / "rate_1p.txt", [0.030, 0.200, 0.400])
    write_run(tmp_path / "rate_10p.txt", [0.003, 0.020, 0.040])
    code, figures, _ = run(tmp_path, "rate", capsys)
    assert code == 0
    assert figures["spikes_1p"] == 3
    assert figures["spikes_10p"] == 3
    assert figures["t_int_1p_ms"] == pytest.approx(30.0, abs=0.05)
    assert figures["t_int_10p_ms"] == pytest.approx(3.0, abs=0.05)
    assert figures["ratio"] == pytest.approx(10.0, rel=0.01)
    assert figures["refr_ms"] == pytest.approx(20.0 - 3.0 - 3.0, abs=0.1)


def test_energy_against_hand_value(tmp_path, capsys):
    # 1 nA drawn from 0.4 V for the 170 ms between spikes is 68 pJ
    write_run(tmp_path / "rate_1p.txt", [0.030, 0.200], current=-1e-9)
    write_run(tmp_path / "rate_10p.txt", [0.003, 0.020])
    _, figures, _ = run(tmp_path, "rate", capsys)
    assert figures["energy_fj"] == pytest.approx(68000.0, rel=1e-3)


def test_one_spike_prints_failing_figures(tmp_path, capsys):
    write_run(tmp_path / "rate_1p.txt", [0.030])
    write_run(tmp_path / "rate_10p.txt", [0.003])
    code, figures, _ = run(tmp_path, "rate", capsys)
    assert code == 0
    assert figures["spikes_10p"] == 1
    assert figures["refr_ms"] == 0.0
    assert figures["energy_fj"] > 50


def test_no_spike_at_one_picoampere_fails_ratio(tmp_path, capsys):
    write_run(tmp_path / "rate_1p.txt", [])
    write_run(tmp_path / "rate_10p.txt", [0.003, 0.020])
    _, figures, _ = run(tmp_path, "rate", capsys)
    assert figures["spikes_1p"] == 0
    assert figures["ratio"] == 0.0
    assert figures["t_int_1p_ms"] == pytest.approx(500.0)


def test_spike_just_past_window_is_not_counted(tmp_path, capsys):
    write_run(tmp_path / "rate_1p.txt", [0.030, 0.4999], stop=0.51)
    write_run(tmp_path / "rate_10p.txt", [0.003, 0.5001], stop=0.51)
    _, figures, _ = run(tmp_path, "rate", capsys)
    assert figures["spikes_1p"] == 2
    assert figures["spikes_10p"] == 1


def test_idle_counts_spikes_and_peak(tmp_path, capsys):
    t, na, _ = spike_train([0.05], stop=0.2)
    mem = np.linspace(0, 0.123, len(t))
    rows = ["time v(mem) v(na) v(k)"] + [f"{a:.9e} {m:.6e} {b:.6e} 0" for a, m, b in zip(t, mem, na)]
    (tmp_path / "idle.txt").write_text("\n".join(rows) + "\n")
    write_rest(tmp_path / "rest.txt", rest_current())
    code, figures, _ = run(tmp_path, "idle", capsys)
    assert code == 0
    assert figures["spikes"] == 1
    assert figures["mem_peak_mv"] == pytest.approx(123.0)


def test_missing_file_fails(tmp_path, capsys):
    write_run(tmp_path / "rate_1p.txt", [0.030])
    code, figures, err = run(tmp_path, "rate", capsys)
    assert code == 1
    assert figures == {}
    assert "rate_10p.txt" in err


def test_garbled_row_fails(tmp_path, capsys):
    write_run(tmp_path / "rate_1p.txt", [0.030])
    write_run(tmp_path / "rate_10p.txt", [0.003])
    with open(tmp_path / "rate_10p.txt", "a") as handle:
        handle.write("0.6 0.1 nan-ish 0 0\n")
    code, _, err = run(tmp_path, "rate", capsys)
    assert code == 1
    assert "not a row of numbers" in err


def test_missing_column_fails(tmp_path, capsys):
    (tmp_path / "idle.txt").write_text("time v(mem)\n0 0\n1 0\n")
    code, _, err = run(tmp_path, "idle", capsys)
    assert code == 1
    assert "no column v(na)" in err


def test_missing_vdd_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_run(tmp_path / "rate_1p.txt", [0.030])
    write_run(tmp_path / "rate_10p.txt", [0.003])
    assert post.main(["lif_neuron", "rate", "--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_unknown_bench_of_the_block_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        post.main(["lif_neuron", "trip", "--dir", str(tmp_path), "--vdd", str(VDD)])
    assert stop.value.code == 2
    assert "lif_neuron has no bench 'trip' (benches: rate, idle, lin, range, hold)" in capsys.readouterr().err


def test_prediction_defaults_to_the_block_build(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_run(tmp_path / "rate_1p.txt", [0.030, 0.200])
    write_run(tmp_path / "rate_10p.txt", [0.003, 0.020])
    (tmp_path / "build" / "lif_neuron").mkdir(parents=True)
    write_prediction(tmp_path / "build" / "lif_neuron" / "sizing.json", 29.975 * 1.10, 2.975)
    assert post.main(["lif_neuron", "rate", "--dir", str(tmp_path), "--vdd", str(VDD), "--corner", "tt"]) == 0
    assert "pred_err_pct = 10" in capsys.readouterr().out


def prediction_case(tmp_path, capsys, t_int_1p_ms, t_int_10p_ms):
    write_run(tmp_path / "rate_1p.txt", [0.030, 0.200])
    write_run(tmp_path / "rate_10p.txt", [0.003, 0.020])
    write_prediction(tmp_path / "sizing.json", t_int_1p_ms, t_int_10p_ms)
    return run(tmp_path, "rate", capsys)


def test_prediction_error_just_past_limit(tmp_path, capsys):
    # the run gives 29.975 ms at 1 pA (the crossing is interpolated half a step early)
    code, figures, _ = prediction_case(tmp_path, capsys, 29.975 * 1.252, 2.975)
    assert code == 0
    assert 25.0 < figures["pred_err_pct"] < 25.5


def test_prediction_error_takes_the_worse_current_in_both_orders(tmp_path, capsys):
    _, first, _ = prediction_case(tmp_path, capsys, 29.975 * 1.10, 2.975 * 1.20)
    _, second, _ = prediction_case(tmp_path, capsys, 29.975 * 1.20, 2.975 * 1.10)
    assert first["pred_err_pct"] == pytest.approx(20.0, abs=0.2)
    assert second["pred_err_pct"] == pytest.approx(20.0, abs=0.2)


def test_prediction_missing_spike_reads_as_full_error(tmp_path, capsys):
    write_run(tmp_path / "rate_1p.txt", [])
    write_run(tmp_path / "rate_10p.txt", [0.003, 0.020])
    write_prediction(tmp_path / "sizing.json", 30.0, 3.0)
    code, figures, _ = run(tmp_path, "rate", capsys)
    assert code == 0
    assert figures["pred_err_pct"] == 100.0


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("{not json", "not valid JSON"),
    ('{"corners": {"ss_hot": {"t_int_1p_ms": 1, "t_int_10p_ms": 1}}}', "no prediction for corner 'tt'"),
    ('{"corners": {"tt": {"t_int_1p_ms": "x", "t_int_10p_ms": 1}}}', "t_int_1p_ms is not a positive number"),
    ('{"corners": {"tt": {"t_int_1p_ms": 30}}}', "t_int_10p_ms is not a positive number"),
])
def test_bad_prediction_file_fails_but_keeps_figures(tmp_path, capsys, text, message):
    write_run(tmp_path / "rate_1p.txt", [0.030, 0.200])
    write_run(tmp_path / "rate_10p.txt", [0.003, 0.020])
    prediction = tmp_path / "prediction.json"
    if text is not None:
        prediction.write_text(text)
    code, figures, err = run(tmp_path, "rate", capsys, prediction=prediction)
    assert code == 1
    assert message in err
    assert "pred_err_pct" not in figures
    assert figures["spikes_1p"] == 2


def write_linearity(tmp_path, charges):
    """One run per current whose first spike comes after charge / current seconds."""
    for (label, current), charge in zip(neuron_post.LINEARITY_RUNS, charges):
        stop = 0.6
        first = [] if charge is None else [charge / current]
        t, na, _ = spike_train(first, stop=stop, step=2e-5)
        rows = ["time v(na)"] + [f"{a:.9e} {b:.6e}" for a, b in zip(t, na)]
        (tmp_path / f"lin_{label}.txt").write_text("\n".join(rows) + "\n")


def test_linearity_of_equal_charges_is_zero(tmp_path, capsys):
    write_linearity(tmp_path, [30e-15] * 5)
    code, figures, _ = run(tmp_path, "lin", capsys)
    assert code == 0
    assert figures["err_pct"] < 0.7


def test_linearity_just_past_limit_in_both_orders(tmp_path, capsys):
    write_linearity(tmp_path, [30e-15 * 1.105, 30e-15, 30e-15, 30e-15, 30e-15 * 1.02])
    _, low, _ = run(tmp_path, "lin", capsys)
    write_linearity(tmp_path, [30e-15 * 1.02, 30e-15, 30e-15, 30e-15, 30e-15 * 1.105])
    _, high, _ = run(tmp_path, "lin", capsys)
    assert 10.0 < low["err_pct"] < 11.5
    assert 10.0 < high["err_pct"] < 11.5


def test_linearity_missing_spike_reads_as_full_error(tmp_path, capsys):
    write_linearity(tmp_path, [None, 30e-15, 30e-15, 30e-15, 30e-15])
    code, figures, _ = run(tmp_path, "lin", capsys)
    assert code == 0
    assert figures["err_pct"] == 100.0


def test_linearity_missing_run_fails(tmp_path, capsys):
    write_linearity(tmp_path, [30e-15] * 5)
    (tmp_path / "lin_3p.txt").unlink()
    code, figures, err = run(tmp_path, "lin", capsys)
    assert code == 1
    assert "lin_3p.txt" in err
    assert figures == {}


def test_post_run_as_a_module_reports_a_missing_file_without_a_traceback(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dielectric_sizer.post", "lif_neuron", "idle", "--dir",
                             str(tmp_path), "--vdd", "0.4"], capture_output=True, text=True,
                            cwd=Path(__file__).resolve().parents[1])
    assert result.returncode == 1
    assert result.stderr.startswith("post: ") and "idle.txt" in result.stderr
    assert "Traceback" not in result.stderr


SWEEP = np.arange(421) / 1000


def switching_na(mem, v_sw):
    return np.clip(VDD / 2 - 4 * (mem - v_sw), 0.0, VDD)


def rest_current(points=None):
    """Net current into mem in pA over the sweep: positive at 0 V, negative from 0.1 V, least at 0.24 V and
    rising sharply from there as the sodium feedback sets in; points sets single sweep points, keyed in mV."""
    knots = [(0.0, 0.4), (0.08, 0.0), (0.1, -0.1), (0.125, -0.3), (0.24, -0.35), (0.25, 40.0), (0.42, 90.0)]
    current = np.interp(SWEEP, *zip(*knots))
    for millivolts, value in (points or {}).items():
        current[millivolts] = value
    return current


def write_quiet_idle(folder):
    t, na, _ = spike_train([], stop=0.2)
    rows = ["time v(mem) v(na) v(k)"] + [f"{a:.9e} 1e-02 {b:.6e} 0" for a, b in zip(t, na)]
    (folder / "idle.txt").write_text("\n".join(rows) + "\n")


def write_rest(path, current_pa, mem=SWEEP, na=None):
    """The rest sweep that ends the idle run, beside a quiet idle transient if the folder has none."""
    na = switching_na(mem, 0.25) if na is None else na
    rows = ["v-sweep v(na) i(vhold)"]
    rows += [f"{m:.9e} {v:.6e} {1e-12 * i:.6e}" for m, v, i in zip(mem, na, current_pa)]
    path.write_text("\n".join(rows) + "\n")
    if not (path.parent / "idle.txt").exists():
        write_quiet_idle(path.parent)


def test_rest_figures_from_a_known_sweep(tmp_path, capsys):
    write_rest(tmp_path / "rest.txt", rest_current({160: -0.12}))
    code, figures, _ = run(tmp_path, "idle", capsys)
    assert code == 0
    assert figures["v_sw_mv"] == pytest.approx(250.0, abs=1e-6)
    assert figures["onset_mv"] == pytest.approx(240.0)
    assert figures["leak_0_pa"] == pytest.approx(0.4)

    # the rise of 40 pA at V_sw lies past the onset, so the hump at 160 mV is the largest
    assert figures["leak_pa"] == pytest.approx(-0.12)


@pytest.mark.parametrize("peak", [0.001, -0.001])
def test_rest_leak_just_either_side_of_zero_is_printed(tmp_path, capsys, peak):
    write_rest(tmp_path / "rest.txt", rest_current({180: peak}))
    code, figures, _ = run(tmp_path, "idle", capsys)
    assert code == 0
    assert figures["leak_pa"] == pytest.approx(peak, rel=1e-6)


def test_rest_leak_takes_the_worst_point_in_both_orders(tmp_path, capsys):
    write_rest(tmp_path / "rest.txt", rest_current({130: -0.05, 235: -0.08}))
    _, first, _ = run(tmp_path, "idle", capsys)
    write_rest(tmp_path / "rest.txt", rest_current({130: -0.08, 235: -0.05}))
    _, second, _ = run(tmp_path, "idle", capsys)
    assert first["leak_pa"] == pytest.approx(-0.05)
    assert second["leak_pa"] == pytest.approx(-0.05)


def test_rest_onset_takes_the_least_point_in_both_orders(tmp_path, capsys):
    write_rest(tmp_path / "rest.txt", rest_current({190: -0.6}))
    _, first, _ = run(tmp_path, "idle", capsys)
    write_rest(tmp_path / "rest.txt", rest_current({190: -0.34, 240: -0.6}))
    _, second, _ = run(tmp_path, "idle", capsys)
    assert first["onset_mv"] == pytest.approx(190.0)
    assert second["onset_mv"] == pytest.approx(240.0)


def test_rest_window_starts_at_half_of_v_sw(tmp_path, capsys):
    write_rest(tmp_path / "rest.txt", rest_current({124: 5.0}))
    _, outside, _ = run(tmp_path, "idle", capsys)
    write_rest(tmp_path / "rest.txt", rest_current({126: 5.0}))
    _, inside, _ = run(tmp_path, "idle", capsys)
    assert outside["leak_pa"] == pytest.approx(-0.3, abs=0.001)
    assert inside["leak_pa"] == pytest.approx(5.0)


def test_rest_na_that_never_switches_fails(tmp_path, capsys):
    write_rest(tmp_path / "rest.txt", rest_current(), na=np.full_like(SWEEP, VDD))
    code, figures, err = run(tmp_path, "idle", capsys)
    assert code == 1
    assert figures == {}
    assert "na never falls through 0.2 V" in err


def test_rest_window_of_one_point_fails_and_of_two_passes(tmp_path, capsys):
    # sweep points 50 mV apart: V_sw at 110 mV leaves only 100 mV inside, at 190 mV 100 and 150 mV
    mem = np.arange(9) * 0.05
    current = np.full_like(mem, -0.2)
    write_rest(tmp_path / "rest.txt", current, mem=mem, na=switching_na(mem, 0.11))
    code, figures, err = run(tmp_path, "idle", capsys)
    assert code == 1
    assert figures == {}
    assert "fewer than two sweep points between V_sw/2 and V_sw" in err

    write_rest(tmp_path / "rest.txt", current, mem=mem, na=switching_na(mem, 0.19))
    code, figures, _ = run(tmp_path, "idle", capsys)
    assert code == 0
    assert figures["v_sw_mv"] == pytest.approx(190.0)


def test_rest_missing_sweep_fails(tmp_path, capsys):
    write_quiet_idle(tmp_path)
    code, figures, err = run(tmp_path, "idle", capsys)
    assert code == 1
    assert figures == {}
    assert "rest.txt" in err


def test_rest_garbled_row_fails(tmp_path, capsys):
    write_rest(tmp_path / "rest.txt", rest_current())
    with open(tmp_path / "rest.txt", "a") as handle:
        handle.write("4.21e-01 0 9.0e-11x\n")
    code, figures, err = run(tmp_path, "idle", capsys)
    assert code == 1
    assert figures == {}
    assert "not a row of numbers" in err


def write_mem_run(path, times, mem_peak, stop=0.06, step=1e-5):
    t, na, _ = spike_train(times, stop=stop, step=step)
    mem = np.full_like(t, 0.1)
    mem[len(t) // 2] = mem_peak
    rows = ["time v(mem) v(na)"] + [f"{a:.9e} {m:.6e} {b:.6e}" for a, m, b in zip(t, mem, na)]
    path.write_text("\n".join(rows) + "\n")


def test_range_counts_spikes_and_peak_of_each_input(tmp_path, capsys):
    # the neuron fires three times at 10 pA and latches after one spike at 300 pA, with mem at 0.76 V there
    spikes = {"10p": [0.005, 0.025, 0.045], "30p": [0.002, 0.02], "50p": [0.001, 0.015], "100p": [0.001, 0.01],
              "300p": [0.0005]}
    for label, times in spikes.items():
        write_mem_run(tmp_path / f"range_{label}.txt", times, 0.76 if label == "300p" else 0.41)
    code, figures, _ = run(tmp_path, "range", capsys)
    assert code == 0
    assert [figures[f"spikes_{label}"] for label in neuron_post.RANGE_RUNS] == [3, 2, 2, 2, 1]
    assert figures["mem_max_mv_300p"] == pytest.approx(760.0)
    assert figures["mem_max_mv_10p"] == pytest.approx(410.0)


def test_range_missing_run_fails(tmp_path, capsys):
    for label in neuron_post.RANGE_RUNS[:-1]:
        write_mem_run(tmp_path / f"range_{label}.txt", [0.005], 0.41)
    code, _, err = run(tmp_path, "range", capsys)
    assert code == 1
    assert "range_300p.txt" in err


def test_hold_reports_spikes_and_where_mem_ends(tmp_path, capsys):
    write_mem_run(tmp_path / "hold.txt", [], 0.125, stop=2.0, step=1e-3)
    code, figures, _ = run(tmp_path, "hold", capsys)
    assert code == 0
    assert figures["spikes"] == 0
    assert figures["mem_peak_mv"] == pytest.approx(125.0)
    assert figures["mem_end_mv"] == pytest.approx(100.0)


def test_hold_without_its_run_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, "hold", capsys)
    assert code == 1
    assert "hold.txt" in err
