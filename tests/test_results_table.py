"""The typical results table names the cells each run simulated from extraction."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from results_table import TableError, main, table  # noqa: E402


def make_run(folder, netlists=("nevlin_ota.spice", "nevlin_bias.schematic.spice", "nevlin_cmfb.schematic.spice"),
             values="row,where,value,unit,netlist\nthd_1mhz,typical,-90.8,dB,schematic\n"):
    (folder / "netlists").mkdir(parents=True)
    for name in netlists:
        (folder / "netlists" / name).write_text("* cell\n")
    (folder / "spec").mkdir()
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    return folder


def test_extracted_and_schematic_cells_are_named(tmp_path):
    lines = table(make_run(tmp_path))
    assert lines[2] == "| thd_1mhz | typical | -90.8 | dB | nevlin_ota | nevlin_bias, nevlin_cmfb |"


def test_all_schematic_run_says_no_extracted_cell(tmp_path):
    lines = table(make_run(tmp_path, netlists=("nevlin_ota.schematic.spice",)))
    assert "| none | nevlin_ota |" in lines[2]


@pytest.mark.parametrize("netlists, values", [
    ((), "row,where,value,unit\nq,typical,1.35,\n"),
    (("nevlin_ota.spice",), None),
    (("nevlin_ota.spice",), "row,where\n"),
])
def test_incomplete_runs_fail(tmp_path, capsys, netlists, values):
    make_run(tmp_path, netlists=netlists, values=values)
    assert main([str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TableError):
        table(tmp_path / "absent")
