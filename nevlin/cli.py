"""Shared start-up for the bench post scripts."""
import os
import re
import sys
from pathlib import Path

from .table import ExtractError, read_table


def run_folder():
    """The folder of the run, from SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ExtractError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise ExtractError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def load(name):
    """A wrdata table of the run by file name."""
    return read_table(run_folder() / name)


def printed_value(path, name):
    """The value that ngspice printed as 'name = number' in a log, exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no such file")
    values = []
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)")
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            try:
                values.append(float(match[1]))
            except ValueError:
                raise ExtractError(f"{path}: {name} has no number in {line.strip()!r}") from None
    if len(values) != 1:
        raise ExtractError(f"{path}: {name} printed {len(values)} times, expected once")
    return values[0]


def report(**figures):
    """Print figures as 'name = number'."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(function):
    """Run a post script; any extraction error exits non-zero."""
    try:
        function()
    except ExtractError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
