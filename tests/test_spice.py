import os
import re
import shutil
from pathlib import Path

import pytest

from dielectric_sizer import spice

CASES = Path(__file__).resolve().parent / "cases"

PRINTOUT = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
v(xdut.a) = 6.941498e-01
LAST_IDD = -3.1e-07
  s_v_mm_m_p1 = 2.5e+00
"""
NAMES = {"v(xdut.a)": "v(xdut.a)", "last_idd": "final value of idd", "s_v_mm_m_p1": "sensitivity to v_mm_m_p1"}


class RunError(Exception):
    pass


def test_values_read_by_name_regardless_of_case_and_indent():
    assert spice.values(PRINTOUT, NAMES, RunError, "tt") == {
        "v(xdut.a)": 0.6941498, "last_idd": -3.1e-07, "s_v_mm_m_p1": 2.5}


def test_missing_name_is_named():
    with pytest.raises(RunError, match=r"^tt: ngspice printed no v\(xdut\.ct\)$"):
        spice.values(PRINTOUT, {"v(xdut.a)": "v(xdut.a)", "v(xdut.ct)": "v(xdut.ct)"}, RunError, "tt")
    with pytest.raises(RunError, match="^tt: the ref run printed no final value of idd$"):
        spice.values("", {"last_idd": "final value of idd"}, RunError, "tt", "the ref run")


@pytest.mark.parametrize("word", ["6.94.1498e-01", "nan", "inf", "-inf", "1e999", "nan("])
def test_garbled_or_infinite_value_is_named(word):
    text = PRINTOUT.replace("6.941498e-01", word)
    with pytest.raises(RunError, match=rf"^tt: ngspice printed v\(xdut\.a\) = {re.escape(word)}, not a number$"):
        spice.values(text, NAMES, RunError, "tt")


def test_garbled_line_of_a_name_not_asked_for_is_left_alone():
    text = PRINTOUT + "v(xdut.b) = 1.0.3\n"
    assert spice.values(text, {"v(xdut.a)": "v(xdut.a)"}, RunError, "tt") == {"v(xdut.a)": 0.6941498}


@pytest.mark.parametrize("first, second", [("0.5", "0.5001"), ("0.5001", "0.5")])
def test_name_printed_twice_with_unequal_values_fails(first, second):
    text = f"v(xdut.a) = {first}\nV(XDUT.A) = {second}\n"
    with pytest.raises(RunError, match=rf"^tt: ngspice printed v\(xdut\.a\) twice, as {first} and {second}$"):
        spice.values(text, {"v(xdut.a)": "v(xdut.a)"}, RunError, "tt")


def test_name_printed_twice_with_equal_values_is_read():
    text = "v(xdut.a) = 5.000000e-01\nv(xdut.a) = 0.5\n"
    assert spice.values(text, {"v(xdut.a)": "v(xdut.a)"}, RunError, "tt") == {"v(xdut.a)": 0.5}


SERIES = "imag(i(vm)) = -1.2e-09\nimag(i(vk)) = -2e-09\nimag(i(vm)) = -1.1e-09\n"
SERIES_NAMES = {"imag(i(vm))": "mem", "imag(i(vk))": "k"}


def test_series_read_in_printed_order():
    found = spice.series(SERIES, SERIES_NAMES, {"imag(i(vm))": 2, "imag(i(vk))": 1}, RunError, "tt")
    assert found == {"imag(i(vm))": [-1.2e-09, -1.1e-09], "imag(i(vk))": [-2e-09]}


@pytest.mark.parametrize("lengths, message", [
    ({"imag(i(vm))": 3, "imag(i(vk))": 1}, "expected 3 values for mem, ngspice printed 2"),
    ({"imag(i(vm))": 1, "imag(i(vk))": 1}, "expected 1 values for mem, ngspice printed 2"),
    ({"imag(i(vm))": 2, "imag(i(vk))": 2}, "expected 2 values for k, ngspice printed 1"),
])
def test_series_of_the_wrong_length_fails(lengths, message):
    with pytest.raises(RunError, match=f"^tt: {re.escape(message)}$"):
        spice.series(SERIES, SERIES_NAMES, lengths, RunError, "tt")


def test_series_with_a_garbled_value_fails():
    with pytest.raises(RunError, match=r"printed imag\(i\(vk\)\) = -2e-09x, not a number"):
        spice.series(SERIES.replace("-2e-09", "-2e-09x"), SERIES_NAMES, {"imag(i(vm))": 2, "imag(i(vk))": 1},
                     RunError, "tt")


def test_deck_lines():
    assert spice.options() == ".option gmin=1e-15"
    assert spice.options("noopiter") == ".option gmin=1e-15 noopiter"
    assert spice.control(["op"]) == [".control", "set num_threads=1", "op", ".endc", ".end", ""]


def test_run_returns_the_output_and_keeps_it(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "* divider\nv1 in 0 1.8\nr1 in out 1k\nr2 out 0 1k\n" + "\n".join(spice.control(["op", "print v(out)"]))
    (tmp_path / "divider.sp").write_text(deck)
    result = spice.run(tmp_path, "divider.sp", RunError, "tt", "divider run")
    assert spice.values(result.stdout, {"v(out)": "v(out)"}, RunError, "tt") == {"v(out)": pytest.approx(0.9)}
    assert "v(out) = " in (tmp_path / "divider.out").read_text()


def fake_ngspice(tmp_path, monkeypatch, case):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_run_without_ngspice_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    (tmp_path / "deck.sp").write_text("* empty\n.end\n")
    with pytest.raises(RunError, match="^tt: ngspice is not on PATH$"):
        spice.run(tmp_path, "deck.sp", RunError, "tt", "operating point")
    with pytest.raises(RunError, match="^ss_cold: ngspice is not on PATH$"):
        spice.require(RunError, "ss_cold")


def test_run_with_a_non_zero_exit_fails_and_keeps_the_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice_fails.sh")
    (tmp_path / "deck.sp").write_text("* empty\n.end\n")
    log = tmp_path / "deck.out"
    with pytest.raises(RunError, match=rf"^tt: ngspice failed in the operating point with exit code 1, see {log}$"):
        spice.run(tmp_path, "deck.sp", RunError, "tt", "operating point")
    assert "deck.sp could not be read" in log.read_text()


def test_run_past_its_time_out_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice_sleeps.sh")
    (tmp_path / "deck.sp").write_text("* empty\n.end\n")
    (tmp_path / "deck.out").write_text("from an earlier run\n")
    with pytest.raises(RunError, match="^tt: the supply sweep took over 0.5 s$"):
        spice.run(tmp_path, "deck.sp", RunError, "tt", "supply sweep", timeout=0.5)
    assert not (tmp_path / "deck.out").exists()
