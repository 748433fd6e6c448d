"""The typical results table names the cells each run simulated and marks pending rows."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from results_table import TableError, judge, main  # noqa: E402

CONFIG = '''name = "nevlin"
include = "signoff/limits.toml"
[[spec]]
name = "gain_margin"
figure = "loop.gm_db"
min = 10
about = "gain margin"
[[spec]]
name = "tuning"
figure = "tune.up_ratio"
min = 1.25
stretch = true
about = "tuning stretch"
'''
LIMITS = '''[[spec]]
name = "thd_1mhz"
figure = "thd.thd_db"
max = -50
about = "THD at 1 MHz"
'''
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def status_line(about, status):
    return f"| {about} | limit | 1 | dB | typical | 1 | 1 | {status} |\n"


def make_project(folder, statuses, values, pending="", netlists=("nevlin_ota.spice", "nevlin_bias.schematic.spice",
                                                                    "nevlin_cmfb.schematic.spice")):
    """A run folder, its configuration and pending file under folder; returns their paths."""
    (folder / "signoff").mkdir()
    (folder / "signoff" / "nevlin.toml").write_text(CONFIG)
    (folder / "signoff" / "limits.toml").write_text(LIMITS)
    (folder / "signoff" / "pending").write_text(pending)
    run = folder / "run"
    (run / "netlists").mkdir(parents=True)
    for name in netlists:
        (run / "netlists" / name).write_text("* cell\n")
    (run / "spec").mkdir()
    if statuses is not None:
        (run / "spec" / "table.md").write_text(HEADER + "".join(status_line(*item) for item in statuses))
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    return [str(run), str(folder / "signoff" / "nevlin.toml"), str(folder / "signoff" / "pending")]


MET = [("THD at 1 MHz", "met on the schematic")]
THD_VALUE = "row,where,value,unit,netlist\nthd_1mhz,typical,-90.8,dB,schematic\n"


def test_extracted_and_schematic_cells_are_named(tmp_path):
    lines, failures = judge(*make_project(tmp_path, MET, THD_VALUE))
    assert lines[2] == "| thd_1mhz | typical | -90.8 | dB | met on the schematic | nevlin_ota | nevlin_bias, nevlin_cmfb |"
    assert failures == []


def test_all_schematic_run_says_no_extracted_cell(tmp_path):
    lines, _ = judge(*make_project(tmp_path, MET, THD_VALUE, netlists=("nevlin_ota.schematic.spice",)))
    assert "| none | nevlin_ota |" in lines[2]


def test_missed_pending_row_is_marked_and_passes(tmp_path, capsys):
    values = THD_VALUE + "gain_margin,typical,3.7,dB,schematic\n"
    arguments = make_project(tmp_path, MET + [("gain margin", "missed on the schematic")], values,
                             pending="nevlin:spec:gain_margin  below 10 dB\n")
    assert main(arguments) == 0
    output = capsys.readouterr().out
    assert "| gain_margin | typical | 3.7 | dB | missed on the schematic, pending |" in output
    assert "-90.8" in output


def test_missed_row_outside_pending_fails_after_the_table(tmp_path, capsys):
    values = THD_VALUE + "gain_margin,typical,3.7,dB,schematic\n"
    arguments = make_project(tmp_path, [("gain margin", "missed on the schematic")] + MET, values,
                             pending="nevlin:spec:thd_1mhz  something else\n")
    assert main(arguments) == 1
    captured = capsys.readouterr()
    assert "| gain_margin | typical | 3.7 |" in captured.out
    assert "failed: gain_margin" in captured.err


def test_row_not_measured_fails_even_when_pending(tmp_path, capsys):
    arguments = make_project(tmp_path, MET + [("gain margin", "not measured")], THD_VALUE,
                             pending="nevlin:spec:gain_margin  below 10 dB\n")
    assert main(arguments) == 1
    assert "failed: gain_margin: not measured" in capsys.readouterr().err


def test_missed_stretch_row_does_not_fail(tmp_path):
    values = THD_VALUE + "tuning,typical,1.1,,schematic\n"
    _, failures = judge(*make_project(tmp_path, MET + [("tuning stretch", "missed on the schematic")], values))
    assert failures == []


@pytest.mark.parametrize("netlists, statuses, values", [
    ((), MET, THD_VALUE),
    (("nevlin_ota.spice",), MET, None),
    (("nevlin_ota.spice",), MET, "row,where\n"),
    (("nevlin_ota.spice",), None, THD_VALUE),
    (("nevlin_ota.spice",), [("a row nobody defined", "met")], THD_VALUE),
])
def test_incomplete_runs_fail(tmp_path, capsys, netlists, statuses, values):
    arguments = make_project(tmp_path, statuses, values, netlists=netlists)
    assert main(arguments) == 1
    assert "error:" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path):
    arguments = make_project(tmp_path, MET, THD_VALUE)
    Path(arguments[0], "spec", "table.md").write_text(HEADER + "| THD at 1 MHz | only two |\n")
    with pytest.raises(TableError):
        judge(*arguments)


def test_missing_folder_fails(tmp_path):
    arguments = make_project(tmp_path, MET, THD_VALUE)
    with pytest.raises(TableError):
        judge(str(tmp_path / "absent"), *arguments[1:])
