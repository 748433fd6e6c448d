"""Triode finger sizes agree between the transconductor, the bias replica and the pair bench."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

GROUPS = {
    "transconductor, inp side": ("spice/nevlin_ota.spice", r"xmtp\d+"),
    "transconductor, inn side": ("spice/nevlin_ota.spice", r"xmtn\d+"),
    "bias replica, upper half": ("spice/nevlin_bias.spice", r"xtriode_upper\d+"),
    "bias replica, lower half": ("spice/nevlin_bias.spice", r"xtriode_lower\d+"),
    "pair bench, threshold replica": ("benches/triode_pair.sp", r"xmr\d+"),
    "pair bench, inp side": ("benches/triode_pair.sp", r"xmp\d+"),
    "pair bench, inn side": ("benches/triode_pair.sp", r"xmn\d+"),
}


def read_fingers(text, pattern, source):
    """Return (W, L) of every instance whose name matches pattern."""
    fingers = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not re.match(rf"(?i){pattern}\s", line):
            continue
        width = re.search(r"(?i)\bW=([0-9.eE+-]+)", line)
        length = re.search(r"(?i)\bL=([0-9.eE+-]+)", line)
        if not width or not length:
            raise ValueError(f"{source}: no literal W and L in '{line}'")
        fingers.append((float(width.group(1)), float(length.group(1))))
    if not fingers:
        raise ValueError(f"{source}: no instance matches {pattern}")
    return fingers


def load_group(name):
    path, pattern = GROUPS[name]
    full = ROOT / path
    if not full.is_file():
        raise FileNotFoundError(f"{path} is missing")
    print(f"reading {name} from {path}")
    return read_fingers(full.read_text(), pattern, path)


def test_every_group_has_an_even_count_of_equal_fingers():
    for name in GROUPS:
        fingers = load_group(name)
        assert len(fingers) % 2 == 0, f"{name}: {len(fingers)} fingers, not an even count"
        assert len(set(fingers)) == 1, f"{name}: unequal fingers {sorted(set(fingers))}"


def test_all_groups_use_the_same_finger_and_count():
    reference_name = "transconductor, inp side"
    reference = load_group(reference_name)
    for name in GROUPS:
        fingers = load_group(name)
        assert fingers == reference, (
            f"{name} has {len(fingers)} x W={fingers[0][0]} L={fingers[0][1]}, "
            f"{reference_name} has {len(reference)} x W={reference[0][0]} L={reference[0][1]}")


def test_a_device_without_sizes_is_an_error():
    with pytest.raises(ValueError, match="no literal W and L"):
        read_fingers("xmtp1 rp inp vss vss sky130_fd_pr__nfet_01v8 L=2\n", r"xmtp\d+", "case")


def test_a_missing_group_is_an_error():
    with pytest.raises(ValueError, match="no instance matches"):
        read_fingers("xmcp outn gp rp vss sky130_fd_pr__nfet_01v8 W=40 L=0.15\n", r"xmtp\d+", "case")


def test_a_wider_replica_finger_is_caught():
    ota = read_fingers("xmtp1 a b c d n W=3.68 L=2\nxmtp2 a b c d n W=3.68 L=2\n", r"xmtp\d+", "case")
    replica = read_fingers("xtriode_upper1 a b c d n W=3.75 L=2\nxtriode_upper2 a b c d n W=3.68 L=2\n",
                           r"xtriode_upper\d+", "case")
    assert replica != ota


def test_tune_bench_knee_copy_uses_the_transconductor_finger():
    path = "benches/tune.sp"
    print(f"reading the knee copy from {path}")
    copy = read_fingers((ROOT / path).read_text(), r"xknee", path)
    finger = load_group("transconductor, inp side")[0]
    assert copy == [finger], f"knee copy {copy}, transconductor finger {finger}"


def test_missing_instance_fails():
    with pytest.raises(ValueError):
        read_fingers("xother a b c d sky130_fd_pr__nfet_01v8 W=1 L=1", r"xknee", "text")
