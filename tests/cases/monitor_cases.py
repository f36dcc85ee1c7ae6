import dataclasses
from pathlib import Path

from dielectric_sizer import spec

ROOT = Path(__file__).resolve().parent.parent.parent

# segment counts that the sizer gives the monitor
SIZED = {
    "R_2a": {"stack": 22},
    "R_2b": {"stack": 22},
    "R_3": {"stack": 13},
    "R_top": {"stack": 14},
    "R_bot": {"stack": 13},
}


def monitor(**changes):
    """The monitor's spec with the sizer's segment counts and the given changes of its devices."""
    found = spec.load(ROOT / "spec" / "brownout.toml")
    sized = dict(found.devices)
    for name, values in {**SIZED, **changes}.items():
        sized[name] = dataclasses.replace(sized[name], **values)
    return dataclasses.replace(found, devices=sized)
