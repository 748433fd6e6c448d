"""Start-up from the latched state, on synthetic records."""
import numpy as np
import pytest

from test_extractors import figures, run_post

VCM = 1.016


def write_point(folder, vcmx=VCM + 0.004):
    (folder / "latch_op.txt").write_text(
        " outp vdiff vcmout vcmx vcmref\n"
        f" 1.09 0.1490 {VCM + 0.002:.6f} {vcmx:.6f} {VCM:.6f}\n")


def write_release(folder, start_x=0.15, start_out=1.05):
    time = np.linspace(0, 3e-6, 1501)
    settle = np.exp(-time / 100e-9)
    diff = 0.149 * (1 - settle)
    out = VCM + (start_out - VCM) * settle
    x = VCM + (start_x - VCM) * settle
    rows = ["time vdiff vcmout vcmx vcmref"]
    rows += [f"{t:.6e} {d:.6e} {o:.6e} {c:.6e} {VCM:.6e}" for t, d, o, c in zip(time, diff, out, x)]
    (folder / "latch.txt").write_text("\n".join(rows) + "\n")


def test_clean_recovery(tmp_path):
    write_point(tmp_path)
    write_release(tmp_path)
    result = run_post("latch_post.py", tmp_path, "0.15", "1.05")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["op_cm_x_error_mv"] == pytest.approx(4.0, abs=0.01)
    assert values["op_out_error_mv"] == pytest.approx(-1.0, abs=0.01)
    # the output's 1% band sets it: 100 ns * ln(100)
    assert values["settle_us"] == pytest.approx(0.1 * np.log(100), rel=0.02)


@pytest.mark.parametrize("damage", ["no point", "no release", "garbled point", "two points", "not latched"])
def test_bad_records_fail(tmp_path, damage):
    write_point(tmp_path)
    write_release(tmp_path, start_x=0.5 if damage == "not latched" else 0.15)
    if damage == "no point":
        (tmp_path / "latch_op.txt").unlink()
    elif damage == "no release":
        (tmp_path / "latch.txt").unlink()
    elif damage == "garbled point":
        (tmp_path / "latch_op.txt").write_text(" outp vdiff vcmout vcmx vcmref\n 1.09 0.149 x 1.0 1.0\n")
    elif damage == "two points":
        text = (tmp_path / "latch_op.txt").read_text()
        (tmp_path / "latch_op.txt").write_text(text + text.splitlines()[1] + "\n")
    result = run_post("latch_post.py", tmp_path, "0.15", "1.05")
    print(damage, result.returncode, result.stderr.strip())
    assert result.returncode != 0
    assert "error" in result.stderr


def test_arguments_are_checked(tmp_path):
    write_point(tmp_path)
    write_release(tmp_path)
    assert run_post("latch_post.py", tmp_path).returncode != 0
    assert run_post("latch_post.py", tmp_path, "low", "1.05").returncode != 0
