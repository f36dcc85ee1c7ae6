import math
import re
import shutil
import subprocess
from pathlib import Path

GMIN = "gmin=1e-15"
THREADS = "set num_threads=1"
TIMEOUT_S = 300
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def options(*extra):
    """The decks' .option line, with the kit's gmin ahead of any extra settings."""
    return " ".join([".option", GMIN, *extra])


def control(commands):
    """A deck's closing lines: its commands in a control block on one thread, then the end."""
    return [".control", THREADS, *commands, ".endc", ".end", ""]


def require(error, label):
    if shutil.which("ngspice") is None:
        raise error(f"{label}: ngspice is not on PATH")


def run(folder, deck, error, label, what, timeout=TIMEOUT_S):
    """ngspice's batch run of deck in folder, its output kept beside the deck with the suffix .out.

    A missing ngspice, a run longer than timeout seconds and a non-zero exit raise error, whose message
    starts with label and calls the run what.
    """
    require(error, label)
    folder = Path(folder)
    log = folder / Path(deck).with_suffix(".out").name
    log.unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise error(f"{label}: the {what} took over {timeout:g} s") from None
    except OSError as failure:
        raise error(f"{label}: ngspice did not start for the {what}: {failure.strerror}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise error(f"{label}: ngspice failed in the {what} with exit code {result.returncode}, see {log}")
    return result


def number(word):
    """The finite number that word spells, or None."""
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _scan(text, names, error, label, origin):
    wanted = {name.lower(): name for name in names}
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, word = match.groups()
        value = number(word)
        if value is None:
            raise error(f"{label}: {origin} printed {name} = {word}, not a number")
        found[wanted[name.lower()]].append((word, value))
    return found


def values(text, names, error, label, origin="ngspice"):
    """The value printed as `name = value` for each of names, a dict from the printed name to what a
    message calls it; matched regardless of case, and returned by the names as given.

    A value of a named line that is not a finite number, a name not printed and a name printed twice
    with unequal values raise error.
    """
    found = _scan(text, names, error, label, origin)
    result = {}
    for name, called in names.items():
        printed = found[name]
        if not printed:
            raise error(f"{label}: {origin} printed no {called}")
        unequal = next((word for word, value in printed if value != printed[0][1]), None)
        if unequal is not None:
            raise error(f"{label}: {origin} printed {called} twice, as {printed[0][0]} and {unequal}")
        result[name] = printed[0][1]
    return result


def series(text, names, lengths, error, label, origin="ngspice"):
    """The values printed as `name = value` for each of names in printed order, as values reads them,
    where each name is printed exactly lengths[name] times."""
    found = _scan(text, names, error, label, origin)
    result = {}
    for name, called in names.items():
        if len(found[name]) != lengths[name]:
            raise error(f"{label}: expected {lengths[name]} values for {called}, {origin} printed "
                        f"{len(found[name])}")
        result[name] = [value for _, value in found[name]]
    return result
