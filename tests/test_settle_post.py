"""Wake-up figures of the settle post script on synthetic waveforms."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RELEASE_S = 0.2e-6
VCM = 0.95
TIME = np.arange(0, 4e-6, 0.5e-9)


def second_order_step(final, q, w0=63.0e6):
    """Step response of the biquad's low-pass from rest, released at RELEASE_S."""
    zeta = 1 / (2 * q)
    root = math.sqrt(1 - zeta ** 2)
    t = np.clip(TIME - RELEASE_S, 0, None)
    ringing = np.cos(w0 * root * t) + zeta / root * np.sin(w0 * root * t)
    return final * (1 - np.exp(-zeta * w0 * t) * ringing)


def clean_overshoot(q):
    zeta = 1 / (2 * q)
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def write_wake(folder, diff):
    lines = ["time vdiff vcmout vcmref"]
    lines += [f"{t:.9e} {d:.9e} {VCM:.6f} {VCM:.6f}" for t, d in zip(TIME, diff)]
    (folder / "wake.txt").write_text("\n".join(lines) + "\n")


def run_settle(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, str(ROOT / "scripts" / "settle_post.py"), "wake.txt", "wake_us", str(RELEASE_S)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stdout.strip() or result.stderr.strip())
    return result


def figures_of(folder, diff):
    write_wake(folder, diff)
    result = run_settle(folder)
    assert result.returncode == 0, result.stderr
    return {name.strip(): float(value) for name, value in (line.split("=") for line in result.stdout.splitlines())}


# waveforms with known answers

def test_clean_step(tmp_path):
    diff = 0.15 * (1 - np.exp(-np.clip(TIME - RELEASE_S, 0, None) / 40e-9))
    result = figures_of(tmp_path, diff)
    assert result["peak_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert result["dip_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["out_error_mv"] == pytest.approx(0.0, abs=1e-3)
    assert result["wake_us"] == pytest.approx(40e-9 * math.log(100) * 1e6, abs=0.002)


@pytest.mark.parametrize("q", [1.3219, 1.407])
def test_overshooting_step(tmp_path, q):
    overshoot = clean_overshoot(q)
    print(f"Q {q}: expected peak ratio {1 + overshoot:.4f}")
    result = figures_of(tmp_path, second_order_step(0.15, q))
    assert result["peak_ratio"] == pytest.approx(1 + overshoot, abs=2e-3)
    assert result["peak_mv"] == pytest.approx(150 * (1 + overshoot), abs=0.3)
    assert result["dip_mv"] == pytest.approx(0.0, abs=1e-6)


def test_overshooting_step_of_negative_sign(tmp_path):
    result = figures_of(tmp_path, second_order_step(-0.15, 1.3219))
    assert result["peak_ratio"] == pytest.approx(1 + clean_overshoot(1.3219), abs=2e-3)
    assert result["peak_mv"] < -150
    assert result["dip_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["out_error_mv"] == pytest.approx(-300, abs=0.1)


def test_dip_below_zero(tmp_path):
    # swing to -300 mV, then settle at +148 mV
    swing = -0.3 * np.exp(-((TIME - 0.5e-6) / 60e-9) ** 2)
    late = np.clip(TIME - 0.5e-6, 0, None)
    diff = swing + 0.148 * (1 - np.exp(-late / 50e-9))
    result = figures_of(tmp_path, diff)
    assert result["dip_mv"] == pytest.approx(-300, abs=1)
    assert result["peak_mv"] == pytest.approx(-300, abs=1)
    assert result["peak_ratio"] == pytest.approx(300 / 148, abs=0.01)


# bad input

def test_missing_file_fails(tmp_path):
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "=" not in result.stdout


def test_garbled_line_fails(tmp_path):
    write_wake(tmp_path, second_order_step(0.15, 1.3219))
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[1000] = "5.0e-07 0.1x 0.95 0.95"
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("text", ["", "time vdiff vcmout vcmref\n", "time vdiff vcmout vcmref\n0 0 0.95 0.95\n"])
def test_no_samples_fails(tmp_path, text):
    (tmp_path / "wake.txt").write_text(text)
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert "=" not in result.stdout


def test_run_that_ends_before_release_fails(tmp_path):
    lines = ["time vdiff vcmout vcmref"] + [f"{t:.3e} 0.15 0.95 0.95" for t in np.arange(0, 0.19e-6, 1e-9)]
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_missing_column_fails(tmp_path):
    (tmp_path / "wake.txt").write_text("time vdiff vcmout\n0 0 0.95\n1e-9 0 0.95\n")
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert "vcmref" in result.stderr
