"""Running the model's block decks in ngspice at one sign-off corner."""
import os
import re
import subprocess
from pathlib import Path

from .table import ExtractError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("nevlin_ota", "nevlin_cmfb", "nevlin_bias")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such (command|vector)"
                   r"|unable to open|is not a valid|too (few|many) parameters", re.I)


class Corner:
    """The header and cell netlist that sign-off wrote for one corner."""

    def __init__(self, header, netlist, folder):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ExtractError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_environment(cls):
        """The corner of a sign-off command bench."""
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ExtractError(f"{', '.join(missing)} not set; run the model bench through signoff")
        return cls(*(os.environ[name] for name in names))

    def header_text(self, seed=None):
        """The header, with the kit's mismatch switch on for a seed."""
        text = self.header.read_text()
        if seed is None:
            return text
        if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
            raise ExtractError(f"{self.header}: no mismatch switch or seed line to set")
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)

    def deck(self, source, name, replace=None, seed=None):
        """Write a bench deck for this corner and return its path.

        The deck's own includes of the cells are dropped, since the netlist
        of the corner holds them, and its other includes get whole paths.
        replace maps a line's first word to the line that takes its place.
        """
        source = Path(source)
        if not source.is_absolute():
            source = ROOT / source
        if not source.is_file():
            raise ExtractError(f"{source}: no such deck")
        lines = source.read_text().splitlines()
        replace = dict(replace or {})
        body = []
        for line in lines[1:]:
            words = line.split()
            if words and words[0].lower() == ".include":
                target = words[1].strip("\"'")
                if Path(target).stem in CELLS:
                    continue
                if (ROOT / target).is_file():
                    line = f".include {ROOT / target}"
                elif not (self.folder / target).is_file():
                    raise ExtractError(f"{source}: include {target} is neither in the project nor in the run folder")
            elif words and words[0].lower() == ".end":
                continue
            elif words and words[0] in replace:
                line = replace.pop(words[0])
            body.append(line)
        if replace:
            raise ExtractError(f"{source}: no line starting {', '.join(replace)} to replace")
        text = "\n".join([f"* {lines[0]}", self.header_text(seed), f".include {self.netlist}", *body, ".end", ""])
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, deck):
        """Run one deck in batch mode in its own folder; fail on any error."""
        deck = Path(deck)
        folder = deck.parent
        # the kit's slow pfet bins carry a negative Pclm that the model check
        # rejects, so the check is skipped as in sign-off's own runs
        settings = ["set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        (folder / ".spiceinit").write_text("\n".join(settings) + "\n")
        log = deck.with_suffix(".log")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        with log.open("w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, env=environment)
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if ERROR.search(line)]
        if result.returncode != 0 or errors:
            detail = errors[0].strip() if errors else f"exit code {result.returncode}"
            raise ExtractError(f"{deck.name}: ngspice failed ({detail}); see {log}")
        return text
