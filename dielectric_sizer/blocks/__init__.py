import importlib
from pathlib import Path

# every block that the spec reader knows, each a package of this folder
NAMES = ("lif_neuron", "brownout")


def module(name, part=None):
    """A known block's package, or one of its modules: sizing, floorplan or post."""
    if name not in NAMES:
        raise KeyError(f"{name!r} is not a known block")
    if part and not (folder(name) / f"{part}.py").is_file():
        raise BlockError(f"{name} has no {part} yet")
    return importlib.import_module(f"{__name__}.{name}" + (f".{part}" if part else ""))


def folder(name):
    """The folder of a block's package, which holds its netlist template."""
    return Path(__file__).parent / name


def limits(name):
    return f"signoff/{name}.limits.toml"


def crossings(name):
    return f"signoff/{name}_crossings.toml"


class BlockError(RuntimeError):
    """A block's own measurement that can't be made, reported by the command line as a failed input."""
