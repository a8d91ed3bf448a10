import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402
import power_blocks  # noqa: E402

SINE = {"centre": 0.8025, "amplitude": 0.151, "fin": 2.34375e6, "start": 100e-9, "period": 50e-9}
FIRST_EDGE = 100.05e-9


def record(delay, conversions=128):
    edges = FIRST_EDGE + np.arange(conversions) * SINE["period"]

    def sine(t):
        return SINE["centre"] + SINE["amplitude"] * np.sin(2 * np.pi * SINE["fin"] * (t - SINE["start"]))

    return np.round(sine(edges), 6), datasheet.ideal_codes(sine(edges - delay)).astype(int)


@pytest.mark.parametrize("delay", [2.5e-9, 13.7e-9])
def test_aperture_delay_of_a_delayed_ideal_quantiser(delay):
    vin, codes = record(delay)
    found = datasheet.aperture_delay(vin, codes, *SINE.values())
    assert found["from"] <= delay <= found["to"]
    assert found["to"] - found["from"] < 0.5e-9
    assert found["rms"] == 0
    assert found["rms_at_zero"] > 0.3
    assert found["first_edge"] == pytest.approx(FIRST_EDGE, abs=2e-12)


def test_aperture_delay_rejects_inputs_off_the_deck_sine():
    vin, codes = record(5e-9)
    with pytest.raises(datasheet.DatasheetError, match="rms about the deck's sine"):
        datasheet.aperture_delay(vin + 0.01, codes, *SINE.values())


def test_aperture_delay_rejects_unequal_columns():
    vin, codes = record(5e-9)
    with pytest.raises(datasheet.DatasheetError, match="matching"):
        datasheet.aperture_delay(vin, codes[:-1], *SINE.values())


LISTING = """\
   389 : n.xdut.xpre0.xm1.nsg13_lv_pmos xdut.out0 xdut.g vdd vdd xdut.xpre0.xm1:sg13g2_lv_pmos_psp w=1e-06
   389 : n.xdut.xpre1.xm1.nsg13_lv_pmos vdd xdut.g xdut.out1 vdd xdut.xpre1.xm1:sg13g2_lv_pmos_psp w=1e-06
   389 : n.xdut.xfold.x9.nsg13_lv_pmos vdd vdd vdd vdd xdut.xfold.x9:sg13g2_lv_pmos_psp w=1e-06
   387 : n.xdut.xfold.x1.nsg13_lv_nmos xdut.out1 xdut.g 0 0 xdut.xfold.x1:sg13g2_lv_nmos_psp w=1e-06
  1300 : n.xdut.xbias.xr.nr1 xdut.top 0 vdd xdut.xbias.xr.dt xdut.xbias.xr:res_rppd l=1e-06
  1359 : c.xdut.xfold.cw1 xdut.out0 vdd 3.7e-15
  3462 : vdd vdd 0    1.200000000000000e+00
"""
VALUES = """\
vdd = 1.2000000000e+00
xdut.out0 = 8.0000000000e-01
xdut.out1 = 7.0000000000e-01
xdut.top = 1.0000000000e+00
n.xdut.xbias.xr.nr1#flow(b_re1) = -2.0000000000e-06
n.xdut.xbias.xr.nr1#flow(b_re2) = 2.0000000000e-06
vdd#branch = -1.2000000000e-05
"""


def test_supply_current_counts_drain_and_source_on_the_supply():
    devices = power_blocks.parse_listing(LISTING)
    values = power_blocks.parse_values(VALUES)
    assert power_blocks.supply_mos(devices) == ["n.xdut.xpre0.xm1.nsg13_lv_pmos", "n.xdut.xpre1.xm1.nsg13_lv_pmos"]
    # unequal currents, the supply once on the source and once on the drain, with ids of either sign
    ids = power_blocks.parse_ids("@n.xdut.xpre0.xm1.nsg13_lv_pmos[ids] = 3.0e-06\n"
                                 "@n.xdut.xpre1.xm1.nsg13_lv_pmos[ids] = -7.0e-06\n")
    currents = power_blocks.supply_currents(devices, values, ids)
    assert currents == pytest.approx({"n.xdut.xpre0.xm1.nsg13_lv_pmos": 3e-6, "n.xdut.xpre1.xm1.nsg13_lv_pmos": 7e-6,
                                      "n.xdut.xbias.xr.nr1": 2e-6})
    blocks = dict((label, current) for label, _, current in power_blocks.sum_blocks(currents, devices))
    assert blocks["preamplifiers"] == pytest.approx(10e-6)
    assert blocks["bias"] == pytest.approx(2e-6)
    assert blocks["fold_core"] == 0
    power_blocks.check_sum(sum(currents.values()), -values["vdd#branch"])


@pytest.mark.parametrize("blocks, supply", [(1.02e-3, 1.0e-3), (1.0e-3, 1.02e-3)])
def test_blocks_that_miss_the_supply_current_fail(blocks, supply):
    with pytest.raises(power_blocks.PowerError, match="add up"):
        power_blocks.check_sum(blocks, supply)


def test_garbled_listing_fails():
    with pytest.raises(power_blocks.PowerError, match="unparsed"):
        power_blocks.parse_listing("   389 : n.xdut.xpre0.xm1.nsg13_lv_pmos vdd\n")
    with pytest.raises(power_blocks.PowerError, match="no device"):
        power_blocks.parse_listing("Circuit: * run at tt\n")


def test_missing_ids_or_voltage_fails():
    devices = power_blocks.parse_listing(LISTING)
    values = power_blocks.parse_values(VALUES)
    with pytest.raises(power_blocks.PowerError, match="no ids"):
        power_blocks.supply_currents(devices, values, {"n.xdut.xpre0.xm1.nsg13_lv_pmos": 3e-6})
    del values["xdut.out1"]
    ids = {"n.xdut.xpre0.xm1.nsg13_lv_pmos": 3e-6, "n.xdut.xpre1.xm1.nsg13_lv_pmos": 7e-6}
    with pytest.raises(power_blocks.PowerError, match="xdut.out1"):
        power_blocks.supply_currents(devices, values, ids)


def test_unknown_device_on_the_supply_fails():
    devices = power_blocks.parse_listing("  12 : b.xdut.xbias.b1 vdd xdut.top i=1u\n")
    with pytest.raises(power_blocks.PowerError, match="neither"):
        power_blocks.supply_currents(devices, {"vdd": 1.2, "xdut.top": 1.0}, {})


def test_op_deck_replaces_control_and_drops_cosimulation():
    deck = "* t\nvdd vdd 0 1.2\nain [a] [b] tobits\n+ extra\n.control\ntran 1n 10n\n.endc\n.end\n"
    made = power_blocks.op_deck(deck, ["op"])
    assert ".control\nop\n.endc" in made and "tran" not in made and "ain" not in made and "extra" not in made
    with pytest.raises(power_blocks.PowerError, match="no .control"):
        power_blocks.op_deck("* t\n.end\n", ["op"])


def test_figures_printed_twice_with_different_values_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_mw = 3.4\nmean_power = 3.4e-03 from= 1e-07\npower_mw = 3.5\n")
    with pytest.raises(datasheet.DatasheetError, match="printed as"):
        datasheet.read_figures(log)


def test_garbled_code_record_fails(tmp_path):
    path = tmp_path / "sndr_codes.txt"
    path.write_text("# vin code\n0.80 32\n0.81 thirty\n")
    with pytest.raises(datasheet.DatasheetError, match="does not parse"):
        datasheet.read_codes(path, 2)


def test_flow_delays(tmp_path):
    path = tmp_path / "input_delays.tcl"
    path.write_text("# from the hold bench\n# ss_cold: 1.2345 to 2.5000\n# tt: 0.9000 to 1.8000\n"
                    "set comparator_delay_min 0.900\nset comparator_delay_max 2.500\n")
    corners, least, greatest = datasheet.read_delays(path)
    assert corners == [("ss_cold", 1.2345, 2.5), ("tt", 0.9, 1.8)]
    assert (least, greatest) == (0.9, 2.5)
    path.write_text("set comparator_delay_min 0.900\n")
    with pytest.raises(datasheet.DatasheetError, match="does not set"):
        datasheet.read_delays(path)
