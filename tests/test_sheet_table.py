"""Tests of the datasheet table script on run folders written here."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sheet_table.py"


def write_run(folder, rows):
    """A run folder of one bench, with table.md and values.csv as signoff sim leaves them.

    rows: (name, about, limit, [(where, value)]) for each row.
    """
    spec = folder / "spec"
    spec.mkdir(parents=True)
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    values = ["row,where,value,unit,netlist"]
    for name, about, limit, points in rows:
        table.append(f"| {about} | {limit} | 0 |  | x | 0 | 0 | met |")
        values += [f'{name},"{where}",{value},dB,schematic' for where, value in points]
    (spec / "table.md").write_text("\n".join(table) + "\n")
    (spec / "values.csv").write_text("\n".join(values) + "\n")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True)


def test_worst_is_the_least_margin_and_typical_is_shown(tmp_path):
    write_run(tmp_path / "ac-typical", [("dc_gain", "gain", "at least -0.5, at most 0.5", [("typical", -0.1)])])
    write_run(tmp_path / "ac-slow", [("dc_gain", "gain", "at least -0.5, at most 0.5", [("slow", -0.3)])])
    write_run(tmp_path / "ac-fast", [("dc_gain", "gain", "at least -0.5, at most 0.5", [("fast", 0.45)])])
    result = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("| dc_gain"))
    assert "| -0.1 dB |" in line and "0.45 dB (fast)" in line


def test_a_value_outside_its_limit_is_marked_missed(tmp_path):
    write_run(tmp_path / "thd-slow", [("thd_1mhz", "thd", "at most -50", [("slow", -45.0)])])
    result = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "-45 dB (slow, missed)" in result.stdout


def test_values_at_corners_a_row_does_not_judge_are_left_out(tmp_path):
    # pole_frequency is judged at typical alone in signoff/nevlin.toml's limits
    write_run(tmp_path / "ac-fast", [("pole_frequency", "pole", "at least 61.11, at most 64.89",
                                      [("fast", 53.0)])])
    write_run(tmp_path / "ac-typical", [("pole_frequency", "pole", "at least 61.11, at most 64.89",
                                         [("typical", 63.2)])])
    result = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "53" not in result.stdout and "63.2 dB (typical)" in result.stdout


def test_no_runs_is_an_error(tmp_path):
    result = run(str(tmp_path / "none"))
    assert result.returncode != 0 and "no run folders" in result.stderr


def test_missing_values_file_is_an_error(tmp_path):
    write_run(tmp_path / "ac-typical", [("dc_gain", "gain", "at least -0.5, at most 0.5", [("typical", -0.1)])])
    (tmp_path / "ac-typical" / "spec" / "values.csv").unlink()
    result = run(str(tmp_path))
    assert result.returncode != 0 and "values.csv: no such file" in result.stderr


def test_garbled_value_is_an_error(tmp_path):
    write_run(tmp_path / "ac-typical", [("dc_gain", "gain", "at least -0.5, at most 0.5", [("typical", "abc")])])
    result = run(str(tmp_path))
    assert result.returncode != 0 and "unparsed record" in result.stderr


def test_unknown_row_is_an_error(tmp_path):
    write_run(tmp_path / "ac-typical", [("no_such_row", "x", "at most 1", [("typical", 0.5)])])
    result = run(str(tmp_path))
    assert result.returncode != 0 and "not in" in result.stderr


def test_limit_with_no_bound_is_an_error(tmp_path):
    write_run(tmp_path / "ac-typical", [("dc_gain", "gain", "none", [("typical", -0.1)])])
    result = run(str(tmp_path))
    assert result.returncode != 0 and "names no bound" in result.stderr
