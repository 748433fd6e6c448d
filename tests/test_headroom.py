"""Load headroom from the thd run's operating points."""
import pytest

from nevlin.headroom import load_margins
from nevlin.table import ExtractError


def test_margin_is_supply_less_peak_less_saturation():
    margins = load_margins(1.62, 1.167, {"fixed": 0.185, "steered": 0.257})
    assert margins["fixed"] == pytest.approx(0.268)
    assert margins["steered"] == pytest.approx(0.196)


def test_smaller_margin_follows_the_larger_saturation_in_either_order():
    first = load_margins(1.8, 1.1, {"fixed": 0.30, "steered": 0.20})
    second = load_margins(1.8, 1.1, {"fixed": 0.20, "steered": 0.30})
    assert min(first, key=first.get) == "fixed"
    assert min(second, key=second.get) == "steered"


def test_negative_margin_is_reported_not_clipped():
    assert load_margins(1.62, 1.5, {"steered": 0.257})["steered"] == pytest.approx(-0.137)


@pytest.mark.parametrize("supply, peak, saturation", [
    (1.62, 1.7, {"fixed": 0.2}),
    (1.62, 0.0, {"fixed": 0.2}),
    (1.62, 1.1, {"fixed": 0.0}),
    (1.62, 1.1, {"fixed": float("nan")}),
    (1.62, 1.1, {}),
])
def test_bad_operating_points_fail(supply, peak, saturation):
    with pytest.raises(ExtractError):
        load_margins(supply, peak, saturation)


def device_size(path, name):
    """W and L of one instance line in a netlist."""
    import re
    from pathlib import Path

    text = (Path(__file__).resolve().parents[1] / path).read_text()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == name:
            sizes = dict(re.findall(r"(?i)\b([wl])=([0-9.]+)", line))
            return float(sizes["W"]), float(sizes["L"])
    raise AssertionError(f"{path}: no instance {name}")


@pytest.mark.parametrize("copy, load", [("xcopy_fixed", "xmlpf"), ("xcopy_steered", "xmlps")])
def test_thd_bench_copies_match_the_loads(copy, load):
    assert device_size("benches/thd.sp", copy) == device_size("spice/nevlin_ota.spice", load)
