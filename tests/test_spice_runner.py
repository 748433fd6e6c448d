"""Writing the model's block decks for a corner."""
import pytest

from nevlin.spice import Corner
from nevlin.table import ExtractError


def corner(tmp_path, header_text="* typical\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nevlin_ota a b\n.ends\n")
    return Corner(header, netlist, tmp_path / "run")


def test_deck_drops_cell_includes_and_keeps_others(tmp_path):
    print("deck from the sweep deck")
    path = corner(tmp_path).deck("benches/gm_sweep.sp", "gm")
    text = path.read_text()
    assert "spice/nevlin_bias.spice" not in text
    assert "benches/lib/fixture.inc" in text
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert text.rstrip().endswith(".end")


def test_seed_turns_on_mismatch(tmp_path):
    print("header with a seed")
    text = corner(tmp_path).header_text(seed=7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text


def test_header_without_switch_fails_for_a_seed(tmp_path):
    print("header without a mismatch switch")
    with pytest.raises(ExtractError):
        corner(tmp_path, "* typical\n.temp 27\n").header_text(seed=3)


def test_missing_replace_target_fails(tmp_path):
    print("replacement of a line the deck lacks")
    with pytest.raises(ExtractError, match="no line starting"):
        corner(tmp_path).deck("benches/gm_sweep.sp", "gm", replace={"tran": "tran 1n 1u"})


def test_missing_header_fails(tmp_path):
    print("corner without its header")
    with pytest.raises(ExtractError):
        Corner(tmp_path / "none.spice", tmp_path / "none.spice", tmp_path)


def test_environment_must_be_set(monkeypatch):
    print("corner outside sign-off")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ExtractError, match="not set"):
        Corner.from_environment()
