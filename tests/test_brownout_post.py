import numpy as np
import pytest

from dielectric_sizer import post

VDD = 1.8
STEP = 20e-6
# the trip bench's supply: up to VDD, hold, down to 1.2 V, up again, hold
CORNERS = ((0.0, 0.0), (36e-3, VDD), (40e-3, VDD), (52e-3, 1.2), (64e-3, VDD), (66e-3, VDD))
RAMPS = {1: (0, 1), 2: (2, 3), 3: (3, 4)}
HOLD_CURRENT = -0.3e-6
OTHER_CURRENT = -2e-6


def on_ramp(number, volts):
    """Time at which the bench's vdd passes volts on ramp 1, 2 or 3."""
    (t0, v0), (t1, v1) = (CORNERS[i] for i in RAMPS[number])
    return round(t0 + (volts - v0) / (v1 - v0) * (t1 - t0), 12)


def write_ramp(path, points=((0.0, 0.0, 0.0), (12e-6, 1.62, 0.0)), step=25e-9):
    """The first ramp alone, as trip_ramp.txt: vdd and pgood through (time, vdd, pgood) points, each corner a
    sample, with a quiet ref and current."""
    times, supply, pgood = (np.array(column) for column in zip(*points))
    t = np.union1d(np.round(np.arange(0, times[-1] + step / 2, step), 12), np.round(times, 12))
    rows = ["time v(vdd) v(pgood) v(xdut.ref) i(vdd)"]
    rows += [f"{time:.9e} {np.interp(time, times, supply):.9e} {np.interp(time, times, pgood):.9e} 0 -3e-07"
             for time in t]
    path.write_text("\n".join(rows) + "\n")


def write_trip(path, edges=(), bumps=(), kicks=(), corners=CORNERS,
               columns="time v(vdd) v(pgood) v(xdut.ref) i(vdd)", ramp=True):
    """A wrdata file whose pgood follows vdd between rising and falling edges, at the edges exactly VDD / 2, and
    beside it a quiet trip_ramp.txt unless ramp is false.

    bumps set pgood and kicks add to ref at single instants, each as (time, volts).
    """
    if ramp:
        write_ramp(path.parent / "trip_ramp.txt")
    marks = sorted(edges)
    bumps = {round(time, 12): volts for time, volts in bumps}
    kicks = {round(time, 12): volts for time, volts in kicks}
    times, levels = zip(*corners)
    t = np.union1d(np.round(np.arange(0, times[-1] + STEP / 2, STEP), 12), marks + list(bumps) + list(kicks))
    supply = np.interp(t, times, levels)

    high = np.searchsorted(marks, t, side="right") % 2 == 1
    pgood = np.where(high, supply, 0.0)
    pgood[np.isin(t, marks)] = VDD / 2
    for time, volts in bumps.items():
        pgood[t == time] = volts

    ref = np.minimum(0.6 + 0.02 * supply, supply)
    for time, volts in kicks.items():
        ref[t == time] += volts
    current = np.where((t >= 38e-3) & (t <= 40e-3), HOLD_CURRENT, OTHER_CURRENT)
    rows = [columns] + [" ".join(f"{value:.9e}" for value in row) for row in zip(t, supply, pgood, ref, current)]
    path.write_text("\n".join(rows) + "\n")


def trip_edges(startup=1.48, fall=1.43, rise=1.48):
    return [on_ramp(1, startup), on_ramp(2, fall), on_ramp(3, rise)]


def run(tmp_path, capsys):
    code = post.main(["brownout", "trip", "--dir", str(tmp_path), "--vdd", str(VDD)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_clean_run_gives_every_figure(tmp_path, capsys):
    write_trip(tmp_path / "trip.txt", trip_edges())
    code, figures, err = run(tmp_path, capsys)
    assert code == 0, err
    assert list(figures) == ["fall_v", "rise_v", "hyst_mv", "startup_v", "low_max_mv", "extra_edges", "idd_ua",
                             "ref_fall_v"]
    assert figures == pytest.approx({
        "fall_v": 1.43, "rise_v": 1.48, "hyst_mv": 50.0, "startup_v": 1.48, "low_max_mv": 0.0,
        "extra_edges": 0, "idd_ua": 0.3, "ref_fall_v": 0.6 + 0.02 * 1.435,
    }, abs=1e-6)


def test_reference_is_read_before_the_kick_of_the_falling_edge(tmp_path, capsys):
    fall = on_ramp(2, 1.43)
    kicks = [(fall - 25e-6, 0.02), (fall - 10e-6, 0.02), (fall, 0.02)]
    write_trip(tmp_path / "trip.txt", trip_edges(), kicks=kicks)
    _, figures, _ = run(tmp_path, capsys)
    assert figures["ref_fall_v"] == pytest.approx(0.6 + 0.02 * 1.435, abs=1e-6)


def test_reference_follows_a_step_that_comes_before_the_lead(tmp_path, capsys):
    fall = on_ramp(2, 1.43)
    kicks = [(fall - 100e-6, 0.02)]
    write_trip(tmp_path / "trip.txt", trip_edges(), kicks=kicks)
    _, figures, _ = run(tmp_path, capsys)
    assert figures["ref_fall_v"] == pytest.approx(0.62 + 0.02 * 1.435, abs=1e-6)


def test_no_edge_prints_failing_figures(tmp_path, capsys):
    write_trip(tmp_path / "trip.txt")
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures == pytest.approx({
        "fall_v": 0.0, "rise_v": 2 * VDD, "hyst_mv": 0.0, "startup_v": 0.0, "low_max_mv": 0.0,
        "extra_edges": 0, "idd_ua": 0.3, "ref_fall_v": 0.0,
    }, abs=1e-6)


def test_startup_only_never_falls(tmp_path, capsys):
    write_trip(tmp_path / "trip.txt", [on_ramp(1, 1.48)])
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["startup_v"] == pytest.approx(1.48)
    assert (figures["fall_v"], figures["ref_fall_v"], figures["rise_v"], figures["hyst_mv"]) == (0, 0, 2 * VDD, 0)
    assert figures["extra_edges"] == 0
    assert figures["low_max_mv"] == pytest.approx(1300.0)


def test_chatter_at_the_trip(tmp_path, capsys):
    chatter = [on_ramp(2, 1.42), on_ramp(2, 1.41)]
    write_trip(tmp_path / "trip.txt", trip_edges() + chatter)
    _, figures, _ = run(tmp_path, capsys)
    assert figures["extra_edges"] == 2
    assert figures["fall_v"] == pytest.approx(1.43)
    assert figures["hyst_mv"] == pytest.approx(50.0)


def test_glitch_on_the_first_ramp(tmp_path, capsys):
    glitch = [on_ramp(1, 1.0), on_ramp(1, 1.1)]
    write_trip(tmp_path / "trip.txt", trip_edges() + glitch)
    _, figures, _ = run(tmp_path, capsys)
    assert figures["low_max_mv"] > 1000
    assert figures["extra_edges"] == 2
    assert figures["startup_v"] == pytest.approx(1.0)


@pytest.mark.parametrize("ramp, volts, pgood, expected", [
    (1, 1.0, 0.199, 199.0),
    (1, 1.0, 0.201, 201.0),
    (3, 1.25, 0.201, 201.0),
    (1, 1.29, 0.5, 500.0),
    (1, 1.31, 0.5, 0.0),
    (1, 0.79, 0.5, 0.0),
])
def test_pgood_held_low_only_inside_the_window(tmp_path, capsys, ramp, volts, pgood, expected):
    write_trip(tmp_path / "trip.txt", trip_edges(), bumps=[(on_ramp(ramp, volts), pgood)])
    _, figures, _ = run(tmp_path, capsys)
    assert figures["low_max_mv"] == pytest.approx(expected, abs=1e-6)
    assert figures["extra_edges"] == 0


# pgood falls from 0.4 V to 0 V while vdd goes from 0.78 V to 0.82 V, with no sample between
@pytest.mark.parametrize("top, expected", [(0.399, 199.5), (0.403, 201.5)])
def test_held_low_on_the_first_ramp_is_read_where_vdd_enters_the_window(tmp_path, capsys, top, expected):
    write_trip(tmp_path / "trip.txt", trip_edges())
    write_ramp(tmp_path / "trip_ramp.txt", ((0, 0, 0), (4.8e-6, 0.78, top), (5.6e-6, 0.82, 0.0), (12e-6, 1.62, 0)),
               step=1e-6)
    code, figures, err = run(tmp_path, capsys)
    assert code == 0, err
    assert figures["low_max_mv"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("ramp_mv, trip_mv", [(150.0, 250.0), (250.0, 150.0)])
def test_held_low_is_the_higher_of_the_first_ramp_and_the_rest_of_the_run(tmp_path, capsys, ramp_mv, trip_mv):
    write_trip(tmp_path / "trip.txt", trip_edges(), bumps=[(on_ramp(3, 1.25), trip_mv / 1e3)])
    write_ramp(tmp_path / "trip_ramp.txt", ((0, 0, 0), (8e-6, 1.08, ramp_mv / 1e3), (12e-6, 1.62, 0)))
    code, figures, err = run(tmp_path, capsys)
    assert code == 0, err
    assert figures["low_max_mv"] == pytest.approx(max(ramp_mv, trip_mv), abs=1e-6)


def test_held_low_of_the_whole_run_within_the_first_ramp_run_is_not_read(tmp_path, capsys):
    # the whole run's coarse steps within the span of the ramp run give way to the ramp run
    write_trip(tmp_path / "trip.txt", trip_edges(), bumps=[(10e-6, 0.3)],
               corners=((0.0, 0.0), (10e-6, 1.0), (36e-3, VDD)) + CORNERS[2:])
    code, figures, err = run(tmp_path, capsys)
    assert code == 0, err
    assert figures["low_max_mv"] == pytest.approx(0.0, abs=1e-6)


def garble_ramp(path):
    write_ramp(path)
    with open(path, "a") as handle:
        handle.write("1.3e-05 1.62 low 0 0\n")


@pytest.mark.parametrize("write, message", [
    (lambda path: None, "trip_ramp.txt"),
    (garble_ramp, "not a row of numbers"),
    (lambda path: write_ramp(path, ((0, 0, 0), (9e-6, 1.2999, 0))), "below 1.3 V"),
    (lambda path: write_ramp(path, ((0, 0, 0), (6e-6, 0.81, 1.3102), (12e-6, 1.62, 0))), "outside the rails"),
])
def test_bad_first_ramp_fails_without_figures(tmp_path, capsys, write, message):
    write_trip(tmp_path / "trip.txt", trip_edges(), ramp=False)
    write(tmp_path / "trip_ramp.txt")
    code, figures, err = run(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert message in err


@pytest.mark.parametrize("edges, figure, expected", [
    (trip_edges(fall=1.349), "fall_v", 1.349),
    (trip_edges(fall=1.651, rise=1.70), "fall_v", 1.651),
    (trip_edges(fall=1.45, rise=1.469), "hyst_mv", 19.0),
    (trip_edges(fall=1.45, rise=1.471), "hyst_mv", 21.0),
    (trip_edges(rise=1.711), "rise_v", 1.711),
    (trip_edges(startup=1.349), "startup_v", 1.349),
    (trip_edges(startup=1.711), "startup_v", 1.711),
    (trip_edges() + [on_ramp(3, 1.7)], "extra_edges", 1),
])
def test_figures_just_past_their_limits(tmp_path, capsys, edges, figure, expected):
    write_trip(tmp_path / "trip.txt", edges)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures[figure] == pytest.approx(expected, abs=1e-6)


def garble(path):
    write_trip(path, trip_edges())
    with open(path, "a") as handle:
        handle.write("0.067 1.8 high 0.64 0\n")


@pytest.mark.parametrize("write, message", [
    (garble, "not a row of numbers"),
    (lambda path: path.write_text(""), "empty"),
    (lambda path: None, "No such file"),
    (lambda path: write_trip(path, trip_edges(), columns="time v(vdd) v(pgood) v(ref) i(vdd)"), "no column v(xdut.ref)"),
    (lambda path: write_trip(path, corners=CORNERS[:2] + ((66e-3, VDD),)), "vdd never falls"),
    (lambda path: write_trip(path, corners=CORNERS[:4] + ((66e-3, 1.2),)), "does not ramp up again"),
])
def test_bad_run_fails_without_figures(tmp_path, capsys, write, message):
    write(tmp_path / "trip.txt")
    code, figures, err = run(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert message in err


@pytest.mark.parametrize("column, volts, failed", [
    ("v(xdut.ref)", 2.3001, True), ("v(xdut.ref)", 2.2999, False), ("v(pgood)", -0.5001, True),
    ("v(pgood)", -0.4999, False), ("i(vdd)", 1.0001e-6, True), ("i(vdd)", 0.9999e-6, False)])
def test_a_run_outside_the_rails_fails(tmp_path, capsys, column, volts, failed):
    write_trip(tmp_path / "trip.txt", trip_edges())
    lines = (tmp_path / "trip.txt").read_text().splitlines()
    index = 1 + lines[0].split().index(column) - 1
    # one sample on the hold at the top of the first ramp
    row = next(i for i, line in enumerate(lines[1:], 1) if abs(float(line.split()[0]) - 38e-3) < STEP / 2)
    fields = lines[row].split()
    fields[index] = f"{volts:.9e}"
    lines[row] = " ".join(fields)
    (tmp_path / "trip.txt").write_text("\n".join(lines) + "\n")
    code, figures, err = run(tmp_path, capsys)
    if failed:
        assert code == 1 and figures == {}
        assert "outside the rails" in err or "back into vdd" in err
    else:
        assert code == 0, err


def test_run_folder_and_supply_from_the_environment(tmp_path, capsys, monkeypatch):
    write_trip(tmp_path / "trip.txt", trip_edges())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["brownout", "trip"]) == 0
    assert "fall_v = 1.43\n" in capsys.readouterr().out


@pytest.mark.parametrize("where, drawn, failed", [
    ("hold", 5.0001e-6, True), ("hold", 4.9999e-6, False), ("end", 5.0001e-6, True), ("end", 4.9999e-6, False)])
def test_a_run_drawing_more_than_the_monitor_while_the_supply_holds_fails(tmp_path, capsys, where, drawn, failed):
    write_trip(tmp_path / "trip.txt", trip_edges())
    lines = (tmp_path / "trip.txt").read_text().splitlines()
    start, stop = (38e-3, 40e-3) if where == "hold" else (66e-3 - 20e-6, 66e-3)
    for number, line in enumerate(lines[1:], 1):
        fields = line.split()
        if start - 1e-9 <= float(fields[0]) <= stop + 1e-9:
            fields[4] = f"{-drawn:.9e}"
            lines[number] = " ".join(fields)
    (tmp_path / "trip.txt").write_text("\n".join(lines) + "\n")
    code, figures, err = run(tmp_path, capsys)
    if failed:
        assert code == 1 and figures == {}
        assert "more than 5 uA" in err
    else:
        assert code == 0, err


@pytest.mark.parametrize("ref, failed", [(0.5999, True), (0.6001, False), (0.7999, False), (0.8001, True)])
def test_a_run_with_ref_off_the_reference_at_the_top_fails(tmp_path, capsys, ref, failed):
    write_trip(tmp_path / "trip.txt", trip_edges())
    lines = (tmp_path / "trip.txt").read_text().splitlines()
    for number, line in enumerate(lines[1:], 1):
        fields = line.split()
        if 36e-3 <= float(fields[0]) <= 40e-3:
            fields[3] = f"{ref:.9e}"
            lines[number] = " ".join(fields)
    (tmp_path / "trip.txt").write_text("\n".join(lines) + "\n")
    code, figures, err = run(tmp_path, capsys)
    if failed:
        assert code == 1 and figures == {}
        assert "off the reference" in err
    else:
        assert code == 0, err
