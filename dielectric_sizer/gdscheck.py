import sys
from pathlib import Path

import klayout.db as db


def top_cell(path, error):
    """The layout of a GDS file and its one top cell; a missing or unreadable file, or a file with other than
    one top cell, raises error with a message that names the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: not a readable layout ({str(failure).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def publish(lines, report=None):
    """A check's report on standard output and, where a path is given, the same text in that file."""
    text = "\n".join(lines) + "\n"
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(text)
    sys.stdout.write(text)
