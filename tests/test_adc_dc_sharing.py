"""Tests of what the converter's runs share: the trim search's key and the early conversions'
header (benches/core.py, benches/adc_dc.py)"""

import pathlib

from benches import adc_dc, core

CASES = pathlib.Path(__file__).parent / "cases"


def settings(tmp_path, header_text, name="run"):
    folder = tmp_path / name
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(header_text)
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt leaf a b\nr1 a b 1k\n.ends\n")
    return {"header": str(header), "netlist": str(netlist), "dir": folder, "vcm_in": 0.6, "vref": 1.0}


def test_header_at_moves_only_the_temperature_and_supply():
    corner = (CASES / "header_tt.spice").read_text()
    moved = adc_dc.header_at(corner, 1.32, -40.0).splitlines()
    before = corner.splitlines()
    changed = [(old, new) for old, new in zip(before, moved) if old != new]
    assert len(moved) == len(before)
    assert changed == [(".temp 27", ".temp -40"), (".param vdd=1.2", ".param vdd=1.32")]


def test_trim_key_ignores_the_run_condition_but_not_the_models(tmp_path):
    from model import block_cache
    corner = (CASES / "header_tt.spice").read_text()
    at_row = "* tt temp=-40 vdd=1.32\n" + adc_dc.header_at(corner, 1.32, -40.0).split("\n", 1)[1]
    other_process = corner.replace("mos_tt", "mos_ff")
    keys = []
    for name, text in (("corner", corner), ("at_row", at_row), ("other", other_process)):
        run = settings(tmp_path, text, name)
        keys.append(block_cache.key("trim_search", core.trim_key_text(run), run["dir"]))
    assert keys[0] == keys[1]
    assert keys[0] != keys[2]


def test_row_conditions_hold_the_cold_high_supply_row():
    assert {"vdd": 1.32, "temp": -40.0} in adc_dc.row_conditions()
    assert adc_dc.corner_condition("tt") == (1.2, 27.0)
