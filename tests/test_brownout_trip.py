import shutil
import subprocess
from pathlib import Path

import pytest

from dielectric_sizer import corners, netlist, post, spec
from dielectric_sizer.blocks.brownout import settle, sizing

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "brownout.limits.toml"


def test_predicted_trip_against_the_bench_at_tt(tmp_path, capsys):
    """The trip, release and hysteresis the tool predicts at tt against the trip bench on the same netlist."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    design = spec.load(ROOT / "spec" / "brownout.toml")
    corner = next(c for c in corners.load(LIMITS) if c.name == "tt")
    path = netlist.write(design, tmp_path / "netlist")
    values, _ = settle.settle(design.name, path, corner, design.ports, tmp_path / "settle")
    top, bottom, switch = sizing.divider_counts(design)
    fall = sizing.trip(values["ref"], top, bottom)
    rise = sizing.release(values["ref"], top, bottom, switch)

    lines = ["* trip bench of brownout at tt"] + corners.model_lines(corner)
    lines += [".option gmin=1e-15", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              f".include {path.resolve()}", ".control", "set num_threads=1", ".endc"]
    lines += (ROOT / "benches" / "trip.sp").read_text().splitlines()
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, timeout=600)
    assert (run / "trip.txt").exists(), result.stdout[-2000:]

    assert post.main(["brownout", "trip", "--dir", str(run), "--vdd", str(corner.vdd)]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    print(f"tt: trip {fall:.4f} predicted, {figures['fall_v']:.4f} on the bench; release {rise:.4f} predicted, "
          f"{figures['rise_v']:.4f} on the bench")
    # the comparator's gain moves the bench by some millivolts; a factor of 2 or a swapped edge moves it
    # by hundreds of millivolts or by the hysteresis, about 50 mV
    assert figures["fall_v"] == pytest.approx(fall, abs=0.025)
    assert figures["rise_v"] == pytest.approx(rise, abs=0.025)
    assert figures["hyst_mv"] == pytest.approx(1e3 * (rise - fall), rel=0.3)
