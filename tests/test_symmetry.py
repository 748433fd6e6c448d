"""Pair symmetry check on small synthetic extractions."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

HEAD = ".subckt nevlin_ota vdd vss inp inn outp outn vtun cmc nbias pbias ptail pd\n"
DEVICES = """X0 rp inp vss vss sky130_fd_pr__nfet_01v8 w=3.68 l=2
X1 rn inn vss vss sky130_fd_pr__nfet_01v8 w=3.68 l=2
X2 outn gp rp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 outp gn rn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X4 gp rp tp tp sky130_fd_pr__pfet_01v8 w=25 l=2
X5 gn rn tn tn sky130_fd_pr__pfet_01v8 w=25 l=2
X6 mp mp vss vss sky130_fd_pr__nfet_01v8 w=16 l=16
X7 mn mn vss vss sky130_fd_pr__nfet_01v8 w=16 l=16
X8 vdd inp fp vss sky130_fd_pr__nfet_01v8 w=4 l=1
X9 vdd inn fn vss sky130_fd_pr__nfet_01v8 w=4 l=1
"""
SYMMETRIC = """C0 outp inp 10f
C1 inn outn 1e-14
C2 outp vdd 20.4f
C3 outn vdd 20.4f
C4 rp vss 23.1f
C5 rn VSUBS 23.1f
C6 gp tp 7.5f
C7 gn tn 7.5f
C8 mp vtun 10.3f
C9 mn vtun 10.3f
C10 fp vss 4.7f
C11 fn vss 4.7f
C12 outp outn 2f
"""


def write(folder, capacitors, devices=DEVICES, head=HEAD):
    path = folder / "nevlin_ota.spice"
    path.write_text("* extracted\n" + head + devices + capacitors + ".ends nevlin_ota\n")
    return path


def check(path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "symmetry.py"), str(path)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def row(result, name):
    for line in result.stdout.splitlines():
        if line.split()[:1] == [name]:
            return line.split()
    raise AssertionError(f"no row {name}")


def test_symmetric_extraction_passes(tmp_path):
    result = check(write(tmp_path, SYMMETRIC))
    assert result.returncode == 0
    assert row(result, "inp-outp")[1:5] == ["10.000", "inn-outn", "10.000", "0.000"]
    assert row(result, "rp-ground")[1:4] == ["23.100", "rn-ground", "23.100"]
    assert "0 missed" in result.stdout


@pytest.mark.parametrize("larger", ["p", "n"])
def test_coupling_difference_of_3ff_fails(tmp_path, larger):
    extra = "C20 outp inp 3f\n" if larger == "p" else "C20 outn inn 3f\n"
    result = check(write(tmp_path, SYMMETRIC + extra))
    assert result.returncode == 1
    values = row(result, "inp-outp")
    assert values[-1] == "MISS"
    assert float(values[4]) == pytest.approx(3.0)
    assert (float(values[1]), float(values[3])) == ((13.0, 10.0) if larger == "p" else (10.0, 13.0))


@pytest.mark.parametrize("rp, rn, verdict", [
    (60.0, 62.0, "MISS"),    # 2 fF and 3.2%
    (100.0, 101.5, "pass"),  # 1.5 fF but 1.5%
    (20.0, 20.9, "pass"),    # 4.5% but 0.9 fF
])
def test_ground_limit_is_1ff_or_2pct(tmp_path, rp, rn, verdict):
    capacitors = SYMMETRIC.replace("C4 rp vss 23.1f", f"C4 rp vss {rp}f")
    capacitors = capacitors.replace("C5 rn VSUBS 23.1f", f"C5 rn VSUBS {rn}f")
    result = check(write(tmp_path, capacitors))
    assert row(result, "rp-ground")[-1] == verdict
    assert result.returncode == (1 if verdict == "MISS" else 0)


def test_missing_partner_coupling_counts_as_zero(tmp_path):
    result = check(write(tmp_path, SYMMETRIC + "C20 gp outp 1.5f\n"))
    assert result.returncode == 1
    assert row(result, "gp-outp")[1:5] == ["1.500", "gn-outn", "0.000", "1.500"]


@pytest.mark.parametrize("broken", ["missing", "garbled", "no_cell", "positional", "no_caps"])
def test_bad_extraction_fails(tmp_path, broken):
    path = write(tmp_path, SYMMETRIC)
    if broken == "missing":
        path.unlink()
    elif broken == "garbled":
        write(tmp_path, SYMMETRIC + "C20 outp inp ten\n")
    elif broken == "no_cell":
        write(tmp_path, SYMMETRIC, head=HEAD.replace("nevlin_ota", "other_cell"))
    elif broken == "positional":
        write(tmp_path, SYMMETRIC + "C20 a_2120_n8318# outp 1f\n")
    else:
        write(tmp_path, "")
    result = check(path)
    assert result.returncode == 2
    assert "error" in result.stderr
    assert "missed" not in result.stdout
