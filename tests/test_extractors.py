"""Extractor tests on synthetic signals with known answers."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nevlin.measures import gain_margin, gm_deviation, phase_margin, settling_time
from nevlin.polefit import pole_pair
from nevlin.table import ExtractError, read_table
from nevlin.thd import thd_db

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_post(script, folder, *arguments):
    """Run a post script on a folder, as the sign-off run does."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    """The 'name = number' lines of a post script."""
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# THD of known tones

@pytest.mark.parametrize("case, expected", [
    ("tone_thd_m49p59.txt", 10 * math.log10(10 ** -6 + 10 ** -5)),
    ("tone_thd_m70.txt", -70.0),
    ("tone_thd_m40_fifth.txt", -40.0),
])
def test_thd_of_known_tones(case, expected):
    table = read_table(CASES / case)
    value = thd_db(table["time"], table["v(out)"], 1e6, periods=8)
    print(f"{case}: {value:.3f} dB, expected {expected:.3f} dB")
    assert value == pytest.approx(expected, abs=0.1)


def test_thd_uses_whole_periods_only():
    table = read_table(CASES / "tone_thd_m70.txt")
    with pytest.raises(ExtractError):
        thd_db(table["time"], table["v(out)"], 1e6, periods=20)


def test_thd_rejects_a_waveform_with_no_tone():
    time = np.linspace(0, 10e-6, 5001)
    with pytest.raises(ExtractError):
        thd_db(time, np.zeros_like(time), 1e6)


# pole pair of known responses

@pytest.mark.parametrize("case, gain, w0, q", [
    ("lowpass_w63e6_q1p3219.txt", 1.0, 63e6, 1.3219),
    ("lowpass_w50e6_q0p9_k0p95.txt", 0.95, 50e6, 0.9),
])
def test_pole_pair_of_known_responses(case, gain, w0, q):
    table = read_table(CASES / case)
    fitted_gain, fitted_w0, fitted_q = pole_pair(table["frequency"], table["v(out)"])
    print(f"{case}: k {fitted_gain:.4f} w0 {fitted_w0:.4e} q {fitted_q:.4f}")
    assert fitted_gain == pytest.approx(gain, rel=2e-3)
    assert fitted_w0 == pytest.approx(w0, rel=2e-3)
    assert fitted_q == pytest.approx(q, rel=5e-3)


# A second-order fit reads the delay case as Q 1.415, so these catch a fit
# that folds excess phase into the pair.
@pytest.mark.parametrize("case", [
    "lowpass_w63e6_q1p3219_delay1p3ns.txt",
    "lowpass_w63e6_q1p3219_rhp_zeros.txt",
])
def test_pole_pair_behind_excess_phase(case):
    table = read_table(CASES / case)
    gain, w0, q = pole_pair(table["frequency"], table["v(out)"])
    print(f"{case}: k {gain:.4f} w0 {w0:.4e} q {q:.4f}")
    assert gain == pytest.approx(1.0, rel=2e-3)
    assert w0 == pytest.approx(63e6, rel=0.01)
    assert q == pytest.approx(1.3219, rel=0.01)


def test_pole_pair_needs_a_complex_pair():
    table = read_table(CASES / "lowpass_w63e6_q0p4.txt")
    with pytest.raises(ExtractError, match="no complex pole pair"):
        pole_pair(table["frequency"], table["v(out)"])


def test_pole_pair_needs_the_whole_band():
    table = read_table(CASES / "lowpass_w63e6_q1p3219.txt")
    keep = table["frequency"] <= 30e6
    with pytest.raises(ExtractError, match="must cover"):
        pole_pair(table["frequency"][keep], table["v(out)"][keep])


def test_pole_pair_post_script(tmp_path):
    text = (CASES / "lowpass_w63e6_q1p3219.txt").read_text().replace("v(out)", "h")
    (tmp_path / "ac.txt").write_text(text)
    result = run_post("ac_post.py", tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["w0_mrad_s"] == pytest.approx(63.0, rel=2e-3)
    assert values["q"] == pytest.approx(1.3219, rel=5e-3)
    assert values["dc_gain_db"] == pytest.approx(0.0, abs=0.02)


# Gm deviation, worst side in either order

@pytest.mark.parametrize("case", ["gm_high_side_worse.txt", "gm_low_side_worse.txt"])
def test_gm_deviation_takes_the_worse_side(case):
    table = read_table(CASES / case)
    gm0, deviation = gm_deviation(table["v-sweep"], table["i(out)"])
    print(f"{case}: gm0 {gm0 * 1e6:.3f} uS, deviation {deviation:.3f} %")
    assert gm0 == pytest.approx(90e-6, rel=1e-3)
    assert deviation == pytest.approx(1.2, abs=0.02)


def test_gm_deviation_needs_the_whole_range():
    vin = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(ExtractError):
        gm_deviation(vin, 90e-6 * vin)


# phase margin, lower loop in either order

def expected_margin(p2_hz, p1_hz=0.1e6, crossover_hz=20e6):
    return 180 - math.degrees(math.atan(crossover_hz / p1_hz) + math.atan(crossover_hz / p2_hz))


@pytest.mark.parametrize("x_case, out_case", [
    ("loop_low_margin.txt", "loop_high_margin.txt"),
    ("loop_high_margin.txt", "loop_low_margin.txt"),
])
def test_cmfb_post_reports_the_lower_margin(tmp_path, x_case, out_case):
    # add a pole at 2 GHz, so that the phase reaches -180 degrees for the gain margin
    far_pole = 2e9
    for name, case in (("x", x_case), ("out", out_case)):
        table = read_table(CASES / case)
        frequency = np.asarray(table["frequency"])
        loop = np.asarray(table["loop"]) / (1 + 1j * frequency / far_pole)
        rows = [f"{f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequency, loop)]
        (tmp_path / f"loop_{name}.txt").write_text("frequency loop loop\n" + "\n".join(rows) + "\n")
    result = run_post("cmfb_post.py", tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    low = expected_margin(20e6 / math.tan(math.radians(35))) - math.degrees(math.atan(20e6 / far_pole))
    assert figures(result.stdout)["pm_deg"] == pytest.approx(low, abs=0.3)


def test_phase_margin_of_known_loops():
    for case, p2 in (("loop_low_margin.txt", 20e6 / math.tan(math.radians(35))),
                     ("loop_high_margin.txt", 20e6 / math.tan(math.radians(20)))):
        table = read_table(CASES / case)
        assert phase_margin(table["frequency"], table["loop"]) == pytest.approx(expected_margin(p2), abs=0.3)


def test_phase_margin_with_an_unstable_inner_loop():
    # T = -k / ((1 - s/p1) (1 + s/p2)) crossing at 20 MHz: margin atan(fc/p1) - atan(fc/p2)
    frequency = np.logspace(3, 10, 281)
    p1, p2, crossover = 1e6, 60e6, 20e6
    k = abs((1 - 1j * crossover / p1) * (1 + 1j * crossover / p2))
    loop = -k / ((1 - 1j * frequency / p1) * (1 + 1j * frequency / p2))
    expected = math.degrees(math.atan(crossover / p1) - math.atan(crossover / p2))
    assert phase_margin(frequency, loop) == pytest.approx(expected, abs=0.3)


def test_phase_margin_of_positive_feedback_is_negative():
    frequency = np.logspace(3, 9, 61)
    loop = -100 / (1 + 1j * frequency / 1e5)
    assert phase_margin(frequency, loop) < 0


def test_phase_margin_rejects_a_loop_below_unity():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(ExtractError):
        phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e5))


# gain margin, at the crossings of the negative real axis

def three_pole_loop(k, pole=10e6):
    frequency = np.logspace(3, 10, 281)
    return frequency, k / (1 + 1j * frequency / pole) ** 3


@pytest.mark.parametrize("k, expected", [(4, 20 * math.log10(2)), (2, 20 * math.log10(4))])
def test_gain_margin_of_three_poles(k, expected):
    # each pole gives -60 degrees at sqrt(3) times its frequency, where |T| = k / 8
    frequency, loop = three_pole_loop(k)
    value = gain_margin(frequency, loop)
    print(f"k {k}: {value:.3f} dB, expected {expected:.3f} dB")
    assert value == pytest.approx(expected, abs=0.1)


def test_gain_margin_of_two_poles_and_a_delay():
    # T = k exp(-s tau) / (1 + s/p)^2 reaches -180 degrees where w tau + 2 atan(w/p) = pi
    frequency = np.logspace(3, 10, 561)
    pole, delay, k = 10e6, 2e-9, 5.0
    omega = 2 * np.pi * frequency
    loop = k * np.exp(-1j * omega * delay) / (1 + 1j * frequency / pole) ** 2
    from scipy.optimize import brentq
    crossing = brentq(lambda w: w * delay + 2 * math.atan(w / (2 * math.pi * pole)) - math.pi, 1e6, 1e10)
    expected = -20 * math.log10(k / (1 + (crossing / (2 * math.pi * pole)) ** 2))
    value = gain_margin(frequency, loop)
    print(f"crossing {crossing / 2 / math.pi:.4g} Hz: {value:.3f} dB, expected {expected:.3f} dB")
    assert value == pytest.approx(expected, abs=0.1)


def test_gain_margin_with_an_unstable_inner_loop():
    # T = -k / ((1 - s/p1) (1 + s/p)^2) starts at -180 and returns there at w = p sqrt(1 - 2 p1/p)
    frequency = np.logspace(3, 10, 281)
    p1, pole = 1e6, 100e6
    crossing = pole * math.sqrt(1 - 2 * p1 / pole)
    k = 10 ** (-8 / 20) * math.sqrt(1 + (crossing / p1) ** 2) * (1 + (crossing / pole) ** 2)
    loop = -k / ((1 - 1j * frequency / p1) * (1 + 1j * frequency / pole) ** 2)
    value = gain_margin(frequency, loop)
    print(f"k {k:.1f}: {value:.3f} dB, expected 8 dB")
    assert value == pytest.approx(8.0, abs=0.1)


@pytest.mark.parametrize("k, expected", [(16, -20 * math.log10(2)), (32, -20 * math.log10(4))])
def test_gain_margin_of_an_unstable_loop_is_negative(k, expected):
    frequency, loop = three_pole_loop(k)
    assert gain_margin(frequency, loop) == pytest.approx(expected, abs=0.1)


def test_gain_margin_of_positive_feedback_is_negative():
    frequency = np.logspace(3, 9, 61)
    assert gain_margin(frequency, -4 / (1 + 1j * frequency / 1e5)) == pytest.approx(-20 * math.log10(4), abs=0.05)


def test_gain_margin_of_a_conditionally_stable_loop():
    # three poles at 1 MHz take the phase under -180 degrees at |T| >> 1, two
    # zeros at 20 MHz bring it back above |T| = 1, and three poles at 300 MHz
    # take it under again below unity; only that last crossing sets the margin
    frequency = np.logspace(3, 10, 561)
    k = 1e4
    def response(f):
        s = 1j * f
        return k * (1 + s / 20e6) ** 2 / ((1 + s / 1e6) ** 3 * (1 + s / 300e6) ** 3)
    def phase(f):
        return (2 * math.atan(f / 20e6) - 3 * math.atan(f / 1e6) - 3 * math.atan(f / 300e6)) + math.pi
    from scipy.optimize import brentq
    first = brentq(phase, 1e6, 3e6)
    last = brentq(phase, 100e6, 300e6)
    assert abs(response(first)) > 1
    expected = -20 * math.log10(abs(response(last)))
    value = gain_margin(frequency, response(frequency))
    print(f"first {first:.4g} Hz |T| {abs(response(first)):.3g}, last {last:.4g} Hz: {value:.3f} dB, expected {expected:.3f} dB")
    assert value == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("x_k, out_k", [(4, 2), (2, 4)])
def test_cmfb_posts_report_the_lower_gain_margin(tmp_path, x_k, out_k):
    for name, k in (("x", x_k), ("out", out_k)):
        frequency, loop = three_pole_loop(k)
        rows = [f"{f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequency, loop)]
        text = "frequency loop loop\n" + "\n".join(rows) + "\n"
        (tmp_path / f"loop_{name}.txt").write_text(text)
    result = run_post("cmfb_post.py", tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert values["gm_x_db"] == pytest.approx(20 * math.log10(8 / x_k), abs=0.1)


def test_gain_margin_fails_without_a_crossing():
    # two poles never reach -180 degrees, so the margin lies beyond any sweep
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(ExtractError):
        gain_margin(frequency, 100 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e7)))


@pytest.mark.parametrize("frequency, loop", [
    ([1e3, 1e4], [10, 1]),
    ([1e3, 1e4, 1e5], [10, 5]),
    ([1e3, 1e4, 1e5], [10, float("nan"), 1]),
    ([1e3, 1e5, 1e4], [10, 5, 1]),
    ([1e3, 1e4, 1e5], [10j, 5j, 1j]),
])
def test_gain_margin_rejects_garbled_loops(frequency, loop):
    with pytest.raises(ExtractError):
        gain_margin(frequency, loop)


# settling

def test_settling_time_of_a_known_exponential():
    time = np.linspace(0, 2e-6, 20001)
    value = 0.15 * (1 - np.exp(-np.clip(time - 0.2e-6, 0, None) / 100e-9))
    # within 1% after 100 ns x ln(100) = 460.5 ns
    assert settling_time(time, value, 0.15, 0.0015, 0.2e-6) == pytest.approx(460.5e-9, abs=1e-9)


def test_settling_time_fails_when_still_moving():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ExtractError):
        settling_time(time, time * 1e6, 2.0, 0.01, 0.0)


# bad input

@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "header_only.txt", "no_such_file.txt"])
def test_bad_tables_fail(case):
    with pytest.raises(ExtractError):
        read_table(CASES / case)


@pytest.mark.parametrize("script, file, arguments", [
    ("thd_post.py", "thd_large.txt", []),
    ("ac_post.py", "ac.txt", []),
    ("tune_post.py", "tune_low.txt", []),
    ("gm_post.py", "gm.txt", []),
    ("cmfb_post.py", "loop_x.txt", []),
    ("settle_post.py", "wake.txt", ["wake.txt", "wake_us", "0.2e-6"]),
])
@pytest.mark.parametrize("content", [None, "", "time vout\n0 1\n1e-9 nan-ish\n"])
def test_post_scripts_fail_on_bad_input(tmp_path, script, file, arguments, content):
    if content is not None:
        (tmp_path / file).write_text(content)
    result = run_post(script, tmp_path, *arguments)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert "=" not in result.stdout


def test_post_script_fails_without_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "gm_post.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0


# values printed in a log

def test_printed_value_reads_a_measure(tmp_path):
    from nevlin.cli import printed_value
    log = tmp_path / "run.log"
    log.write_text("Note: x\nvoffset             =  -9.160870e-03 from=  3.9e-06 to=  4e-06\n")
    assert printed_value(log, "voffset") == pytest.approx(-9.16087e-3)


@pytest.mark.parametrize("text", ["", "voffset = \n", "voffset = 1\nvoffset = 2\n", "offset = 1\n"])
def test_printed_value_fails_on_missing_or_doubled_values(tmp_path, text):
    from nevlin.cli import printed_value
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ExtractError):
        printed_value(log, "voffset")
