import numpy as np
import pytest

from dielectric_sizer import post
from dielectric_sizer.blocks.brownout import post as monitor

VDD = 1.8
REF = 0.74
STEP = 1e-6
HEADER = "time v(vdd) v(pgood) v(xdut.ref) i(vdd) v(xdut.tap)"


def ramp(points, step=STEP):
    """Time and supply of a piecewise-linear ramp through (time, volts) points, with each corner sampled."""
    times, levels = zip(*points)
    t = np.union1d(np.round(np.arange(0, times[-1] + step / 2, step), 12), np.round(times, 12))
    return t, np.interp(t, times, levels)


def write(path, t, supply, pgood, ref=None, current=None, tap=None):
    ref = np.minimum(REF, supply) if ref is None else ref
    current = np.full_like(t, -0.3e-6) if current is None else current
    tap = supply / 2 if tap is None else tap
    rows = [HEADER] + [" ".join(f"{value:.9e}" for value in row) for row in zip(t, supply, pgood, ref, current, tap)]
    path.write_text("\n".join(rows) + "\n")


def pgood_between(t, supply, intervals):
    """pgood following vdd inside the (start, stop) intervals and at 0 V outside them."""
    high = np.zeros_like(t, dtype=bool)
    for start, stop in intervals:
        high |= (t >= start) & (t < stop)
    return np.where(high, supply, 0.0)


def run_fall(tmp_path):
    """The figures of a fall from the full supply, as the trip bench reads its final fall."""
    try:
        figures, _ = monitor.fall_figures(post.read_wrdata(tmp_path / "fall.txt", monitor.COLUMNS), VDD)
    except post.WaveformError as error:
        return 1, {}, str(error)
    return 0, figures, ""


def run(bench, tmp_path, capsys):
    code = post.main(["brownout", bench, "--dir", str(tmp_path), "--vdd", str(VDD)])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.splitlines())}
    return code, figures, captured.err


# a fall: up in 10 us, hold, down to 0 V at 10 V/ms from 300 us
FALL = ((0, 0), (10e-6, VDD), (300e-6, VDD), (480e-6, 0), (500e-6, 0))


def fall_time(volts, points=FALL, start=300e-6, rate=1e4):
    return start + (VDD - volts) / rate


@pytest.mark.parametrize("trip", [1.3499, 1.3501, 1.6499, 1.6501])
def test_fall_trip_is_the_supply_at_the_falling_edge(tmp_path, capsys, trip):
    t, supply = ramp(FALL)
    write(tmp_path / "fall.txt", t, supply, pgood_between(t, supply, [(100e-6, fall_time(trip))]))
    code, figures, err = run_fall(tmp_path)
    assert code == 0, err
    # pgood steps from vdd to 0 within one sample, so the edge through VDD / 2 lies within a step of the trip
    assert figures["fall_v"] == pytest.approx(trip, abs=0.011)


def test_slew_bench_reads_its_own_file(tmp_path, capsys):
    t, supply = ramp(FALL)
    write(tmp_path / "slew.txt", t, supply, pgood_between(t, supply, [(100e-6, fall_time(1.45))]))
    code, figures, err = run("slew", tmp_path, capsys)
    assert code == 0, err
    assert list(figures) == ["fall_v", "low_max_mv"]
    assert figures["fall_v"] == pytest.approx(1.45, abs=0.011)


def test_fall_with_pgood_following_vdd_down_reads_a_failing_trip(tmp_path, capsys):
    t, supply = ramp(FALL)
    write(tmp_path / "fall.txt", t, supply, pgood_between(t, supply, [(100e-6, 600e-6)]))
    code, figures, err = run_fall(tmp_path)
    assert code == 0, err
    # pgood that follows vdd down passes half the full supply with it, a value that fails the row
    assert figures["fall_v"] == pytest.approx(VDD / 2, abs=0.011)
    assert figures["low_max_mv"] == pytest.approx(1300, abs=11)


@pytest.mark.parametrize("first, second", [(0.15, 0.25), (0.25, 0.15)])
def test_held_low_takes_the_highest_pgood_in_the_window(tmp_path, capsys, first, second):
    t, supply = ramp(FALL)
    pgood = pgood_between(t, supply, [(100e-6, fall_time(1.45))])
    for volts, level in ((1.2, first), (0.9, second)):
        pgood[np.argmin(np.abs(t - fall_time(volts)))] = level
    # outside the window, at 1.35 V and 0.7 V, pgood may stand higher
    for volts in (1.35, 0.7):
        pgood[np.argmin(np.abs(t - fall_time(volts)))] = 0.6
    write(tmp_path / "fall.txt", t, supply, pgood)
    code, figures, err = run_fall(tmp_path)
    assert code == 0, err
    assert figures["low_max_mv"] == pytest.approx(250)


@pytest.mark.parametrize("ref, failed", [(0.5999, True), (0.6001, False), (0.7999, False), (0.8001, True)])
def test_fall_with_ref_off_the_reference_fails(tmp_path, capsys, ref, failed):
    t, supply = ramp(FALL)
    write(tmp_path / "fall.txt", t, supply, pgood_between(t, supply, [(100e-6, fall_time(1.45))]),
          ref=np.minimum(ref, supply))
    code, figures, err = run_fall(tmp_path)
    if failed:
        assert code == 1 and figures == {}
        assert "off the reference" in err
    else:
        assert code == 0, err


@pytest.mark.parametrize("column, volts, failed", [
    ("ref", VDD + 0.5001, True), ("ref", VDD + 0.4999, False), ("pgood", -0.5001, True), ("pgood", -0.4999, False),
    ("current", 1.0001e-6, True), ("current", 0.9999e-6, False)])
def test_fall_outside_the_rails_fails(tmp_path, capsys, column, volts, failed):
    t, supply = ramp(FALL)
    values = {"pgood": pgood_between(t, supply, [(100e-6, fall_time(1.45))]), "ref": np.full_like(t, REF),
              "current": np.full_like(t, -0.3e-6)}
    values["ref"] = np.minimum(REF, supply)
    values[column][np.argmin(np.abs(t - 200e-6))] = volts
    write(tmp_path / "fall.txt", t, supply, values["pgood"], values["ref"], values["current"])
    code, figures, err = run_fall(tmp_path)
    if failed:
        assert code == 1 and figures == {}
        assert "outside the rails" in err or "back into vdd" in err
    else:
        assert code == 0, err


@pytest.mark.parametrize("drawn, failed", [(5.0001e-6, True), (4.9999e-6, False)])
def test_fall_drawing_more_than_the_monitor_before_the_fall_fails(tmp_path, capsys, drawn, failed):
    t, supply = ramp(FALL)
    current = np.where((t >= 280e-6) & (t <= 300e-6), -drawn, -0.3e-6)
    write(tmp_path / "fall.txt", t, supply, pgood_between(t, supply, [(100e-6, fall_time(1.45))]), current=current)
    code, figures, err = run_fall(tmp_path)
    if failed:
        assert code == 1 and figures == {}
        assert "more than 5 uA" in err
    else:
        assert code == 0, err


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("", "empty"),
    ("time v(vdd) v(pgood) v(xdut.ref)\n0 0 0 0\n1e-6 0 0 0\n", "no column i(vdd)"),
    (HEADER + "\n0 0 0 0.74 0 0\n1e-6 1.8 oops 0.74 0 0.9\n", "not a row of numbers"),
])
def test_fall_with_a_missing_or_garbled_file_fails(tmp_path, capsys, text, message):
    if text is not None:
        (tmp_path / "fall.txt").write_text(text)
    code, figures, err = run_fall(tmp_path)
    assert code == 1 and figures == {}
    assert message in err


def test_fall_from_the_first_point_fails_for_want_of_a_settled_supply(tmp_path, capsys):
    t, supply = ramp(((0, VDD), (180e-6, 0), (200e-6, 0)))
    write(tmp_path / "fall.txt", t, supply, pgood_between(t, supply, [(0, fall_time(1.45, start=0))]))
    code, figures, err = run_fall(tmp_path)
    assert code == 1 and figures == {}
    assert "holds no time before 0 us" in err


def test_fall_that_never_falls_fails(tmp_path, capsys):
    t, supply = ramp(((0, 0), (10e-6, VDD), (500e-6, VDD)))
    write(tmp_path / "fall.txt", t, supply, pgood_between(t, supply, [(100e-6, 600e-6)]))
    code, figures, err = run_fall(tmp_path)
    assert code == 1 and figures == {}
    assert "never falls" in err


# fast: up in 10 us, hold, down to 0 V at 30 V/ms from 300 us, hold 20 us, up at 3.6 V/ms
FAST = ((0, 0), (10e-6, VDD), (300e-6, VDD), (360e-6, 0), (380e-6, 0), (880e-6, VDD), (1100e-6, VDD))


def rise_time(volts):
    return 380e-6 + volts / 3.6e3


@pytest.mark.parametrize("delay_us", [40.0, 120.0])
def test_ready_delay_runs_from_the_tap_passing_ref_to_pgood_rising(tmp_path, capsys, delay_us):
    t, supply = ramp(FAST)
    cross = rise_time(1.5)
    pgood = pgood_between(t, supply, [(100e-6, 300e-6 + (VDD - 1.3) / 3e4), (cross + 1e-6 * delay_us, 2e-3)])
    # ref stands only from 1.0 V on the rise, so that the tap lies above it before that
    ref = np.where((t > 360e-6) & (t < rise_time(1.0)), 0.0, np.minimum(REF, supply))
    tap = np.where(t < 380e-6, supply / 2, np.where(t < cross, supply * REF / 1.5, supply / 2))
    write(tmp_path / "fast.txt", t, supply, pgood, ref=ref, tap=tap)
    code, figures, err = run("fast", tmp_path, capsys)
    assert code == 0, err
    assert figures["ready_us"] == pytest.approx(delay_us, abs=1.0)
    assert figures["fall_v"] == pytest.approx(1.3, abs=0.031)


def test_fast_without_a_rise_of_pgood_fails(tmp_path, capsys):
    t, supply = ramp(FAST)
    write(tmp_path / "fast.txt", t, supply, pgood_between(t, supply, [(100e-6, 310e-6)]))
    code, figures, err = run("fast", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "never rises" in err


def test_fast_held_low_covers_the_rise_back(tmp_path, capsys):
    t, supply = ramp(FAST)
    pgood = pgood_between(t, supply, [(100e-6, 310e-6), (rise_time(1.55), 2e-3)])
    pgood[np.argmin(np.abs(t - rise_time(1.0)))] = 0.3
    write(tmp_path / "fast.txt", t, supply, pgood)
    code, figures, err = run("fast", tmp_path, capsys)
    assert code == 0, err
    assert figures["low_max_mv"] == pytest.approx(300)


# powerup: one file a ramp, each from 0 V and held
def write_powerup(tmp_path, edges=None, ramps=monitor.POWERUP_RAMPS, skip=None, lift=None):
    """A file for each ramp, and the 10 us ramp alone to 12 us; lift, as (name, vdd, volts), sets pgood to volts
    at the first point where vdd reaches vdd in the run of that name (a ramp of POWERUP_RAMPS, SLOW_RAMP or
    "10us_ramp")."""
    edges = edges or {}
    lengths = {"10us": 10e-6, "36ms": 36e-3, "1s": 1.0, "10us_ramp": 10e-6}
    for name in monitor.POWERUP_RAMPS + (monitor.SLOW_RAMP, "10us_ramp"):
        length = lengths[name]
        if name == skip:
            continue
        if name.endswith("_ramp"):
            t, supply = ramp(((0, 0), (length, VDD), (12e-6, VDD)), 25e-9)
        else:
            t, supply = ramp(((0, 0), (length, VDD), (length * 1.5 + 1e-4, VDD)), length / 2000)
        rise_at = edges.get(name, [length * 1.5 / 1.8 * 1.0 if name != "10us" else length + 1e-6 * 50])
        intervals = [(start, stop) for start, stop in zip(rise_at[::2], list(rise_at[1::2]) + [np.inf])]
        if name.endswith("_ramp"):
            intervals = []
        pgood = pgood_between(t, supply, intervals)
        if lift is not None and lift[0] == name:
            pgood[int(np.argmax(supply >= lift[1]))] = lift[2]
        write(tmp_path / f"powerup_{name}.txt", t, supply, pgood)


def test_powerup_gives_the_point_held_low_and_edges_of_each_ramp(tmp_path, capsys):
    write_powerup(tmp_path, {"36ms": [36e-3 * 1.54 / VDD], "1s": [1.5 / VDD, 1.6 / VDD, 1.7 / VDD]})
    code, figures, err = run("powerup", tmp_path, capsys)
    assert code == 0, err
    assert list(figures) == ["v_10us", "low_10us_mv", "edges_10us", "v_36ms", "low_36ms_mv", "edges_36ms"]
    assert figures["v_10us"] == pytest.approx(VDD)
    assert figures["v_36ms"] == pytest.approx(1.54, abs=0.002)
    assert figures["edges_10us"] == 0 and figures["edges_36ms"] == 0

    code, figures, err = run("powerup_slow", tmp_path, capsys)
    assert code == 0, err
    assert list(figures) == ["v_1s", "low_1s_mv", "edges_1s"]
    assert figures["v_1s"] == pytest.approx(1.5, abs=0.002)
    assert figures["edges_1s"] == 2
    assert figures["low_1s_mv"] == 0


def test_powerup_slow_broken_by_ngspice_fails_and_leaves_the_faster_ramps(tmp_path, capsys):
    write_powerup(tmp_path, lift=("1s", 0.77, 2.4))
    code, figures, err = run("powerup_slow", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "outside the rails" in err
    code, figures, err = run("powerup", tmp_path, capsys)
    assert code == 0, err


def test_powerup_without_a_rise_reads_a_failing_point(tmp_path, capsys):
    write_powerup(tmp_path, {"36ms": [1.0]})
    code, figures, err = run("powerup", tmp_path, capsys)
    assert code == 0, err
    assert figures["v_36ms"] == 2 * VDD


# the 10 us ramp alone runs to 12 us, past the ramp's end, so it stands for the whole run's window
@pytest.mark.parametrize("lifted, expected", [("10us_ramp", 250.0), ("10us", 0.0)])
def test_powerup_held_low_of_10us_is_read_on_the_ramp_alone(tmp_path, capsys, lifted, expected):
    write_powerup(tmp_path, lift=(lifted, 1.0, 0.25))
    code, figures, err = run("powerup", tmp_path, capsys)
    assert code == 0, err
    assert figures["low_10us_mv"] == pytest.approx(expected)


def test_powerup_without_the_10us_ramp_alone_fails(tmp_path, capsys):
    write_powerup(tmp_path, skip="10us_ramp")
    code, figures, err = run("powerup", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "powerup_10us_ramp.txt" in err


@pytest.mark.parametrize("bench, missing", [("powerup", "36ms"), ("powerup_slow", "1s")])
def test_powerup_with_a_ramp_missing_fails(tmp_path, capsys, bench, missing):
    write_powerup(tmp_path, skip=missing)
    code, figures, err = run(bench, tmp_path, capsys)
    assert code == 1 and figures == {}
    assert f"powerup_{missing}.txt" in err


# recover: up in 10 us, the core stopped from 500 to 505 us, run to 2 ms
RECOVER = ((0, 0), (10e-6, VDD), (2e-3, VDD))
KICK_START, KICK_STOP = monitor.KICK_S


def recovering_ref(t, back):
    """ref at REF, collapsing during the kick and settling back back seconds after it ends."""
    ref = np.full_like(t, REF)
    ref[t < 50e-6] = 0.0
    during = (t > KICK_START) & (t < KICK_STOP + back)
    ref[during] = 0.5 * REF
    return ref


@pytest.mark.parametrize("back_us", [200.0, 999.0])
def test_recover_gives_the_fall_and_the_time_for_ref_to_return(tmp_path, capsys, back_us):
    t, supply = ramp(RECOVER)
    pgood = pgood_between(t, supply, [(100e-6, KICK_START + 5e-6), (KICK_STOP + 400e-6, 3e-3)])
    write(tmp_path / "recover.txt", t, supply, pgood, ref=recovering_ref(t, 1e-6 * back_us))
    code, figures, err = run("recover", tmp_path, capsys)
    assert code == 0, err
    assert figures["falls"] == 1 and figures["high_end"] == 1
    assert figures["ref_us"] == pytest.approx(back_us, abs=1.0)


def test_recover_that_stays_high_with_ref_gone_reads_failing_figures(tmp_path, capsys):
    t, supply = ramp(RECOVER)
    pgood = pgood_between(t, supply, [(100e-6, 3e-3)])
    ref = np.where(t <= KICK_START, REF, 0.0)
    ref[t < 50e-6] = 0.0
    write(tmp_path / "recover.txt", t, supply, pgood, ref=ref)
    code, figures, err = run("recover", tmp_path, capsys)
    assert code == 0, err
    assert figures["falls"] == 0
    # a ref that never returns reads as the whole run after the kick
    assert figures["ref_us"] == pytest.approx(1e6 * (2e-3 - KICK_STOP))


def test_recover_with_pgood_low_at_the_kick_fails(tmp_path, capsys):
    t, supply = ramp(RECOVER)
    write(tmp_path / "recover.txt", t, supply, pgood_between(t, supply, [(KICK_STOP + 400e-6, 3e-3)]),
          ref=recovering_ref(t, 200e-6))
    code, figures, err = run("recover", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "not high when the kick starts" in err


def test_recover_run_too_short_for_the_kick_fails(tmp_path, capsys):
    t, supply = ramp(((0, 0), (10e-6, VDD), (400e-6, VDD)))
    write(tmp_path / "recover.txt", t, supply, pgood_between(t, supply, [(100e-6, 1)]))
    code, figures, err = run("recover", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "does not hold the kick" in err
