"""Reading the model records for the plots."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from plot_model import read_records

from nevlin.table import ExtractError

HEADER = "amplitude_mvpp,frequency_hz,model_db,transistor_db,error_db\n"


def write(tmp_path, text):
    folder = tmp_path / "typical" / "spec" / "model_records" / "typical"
    folder.mkdir(parents=True)
    (folder / "records.csv").write_text(text)


def test_good_records_are_read(tmp_path):
    print("records with two rows")
    write(tmp_path, HEADER + "300,1000000.0,-96.00,-90.80,-5.20\n30,1000000.0,-133.20,-127.50,-5.70\n")
    rows = read_records(tmp_path, "typical")
    assert [row["amplitude_mvpp"] for row in rows] == [300, 30]
    assert rows[0]["error_db"] == pytest.approx(-5.2)


@pytest.mark.parametrize("text", ["", HEADER, HEADER + "300,1e6,-96.0,abc,-5.2\n", HEADER + "300,1e6\n"])
def test_bad_records_fail(tmp_path, text):
    print(f"records {text!r}")
    write(tmp_path, text)
    with pytest.raises(ExtractError):
        read_records(tmp_path, "typical")


def test_missing_records_fail(tmp_path):
    print("no records file")
    with pytest.raises(ExtractError):
        read_records(tmp_path, "typical")
