"""Bare triode pair figures on synthetic sweeps with known answers."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "triode_pair_post.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def lay_out(folder, replica="triode_replica_theta0p2.txt", pair="triode_pair_a3_compressive.txt"):
    shutil.copy(CASES / replica, folder / "triode_replica.txt")
    shutil.copy(CASES / pair, folder / "triode_pair.txt")


def test_known_theta_and_cubic_term(tmp_path):
    lay_out(tmp_path)
    result = run_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = {name.strip(): float(value) for name, value in
              (line.split("=") for line in result.stdout.splitlines() if "=" in line)}
    assert values["theta_per_v"] == pytest.approx(0.2, abs=0.002)
    assert values["theta_fit_vth_v"] == pytest.approx(0.57, abs=0.002)
    assert values["a3_sign"] == -1
    assert values["a3_per_v2"] == pytest.approx(-1.5 / 90, rel=0.01)
    # Gm(0.3 V) = a1 + 3 a3 0.09, so -0.45%
    assert values["gm_dev_bare_signed_pct"] == pytest.approx(-0.45, abs=0.01)
    assert values["knee_margin_low_mv"] == pytest.approx(130.0, abs=0.5)
    assert values["knee_margin_high_mv"] == pytest.approx(130.0, abs=0.5)


@pytest.mark.parametrize("broken", ["missing", "empty", "garbled"])
def test_bad_sweeps_fail(tmp_path, broken):
    lay_out(tmp_path)
    target = tmp_path / "triode_pair.txt"
    if broken == "missing":
        target.unlink()
    elif broken == "empty":
        target.write_text("")
    else:
        target.write_text("0.1 0.2 zz\n")
    result = run_post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "=" not in result.stdout.replace("figures follow", "")
