import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "floorplan.py"
module_spec = importlib.util.spec_from_file_location("floorplan", SCRIPT)
floorplan = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(floorplan)

CORE_WIDTH = floorplan.CELLS * floorplan.PITCH
# the core's switch row, binary cells in the middle
SWITCH_ORDER = [0, 1, 2, 3, 4, 5, 6, 15, 16, 17, 18, 7, 8, 9, 10, 11, 12, 13, 14]


def write(path, width, height, pins, implant=0.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    if implant:
        cell.shapes(layout.layer(14, 0)).insert(db.DBox(-implant, 0, width + implant, 0.5))
    for name, (x, y) in pins.items():
        cell.shapes(layout.layer(8, 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


@pytest.fixture
def leaves(tmp_path):
    # core pins straight above each driver's, except cell 0's gp, 5 um to the right
    pins = {}
    for place, cell in enumerate(SWITCH_ORDER):
        pins[f"gp{cell}"] = (place * floorplan.PITCH + 2 + (5 if cell == 0 else 0), 0)
        pins[f"gn{cell}"] = (place * floorplan.PITCH + 6, 0)
    pins.update({"vcn": (78, 50), "vbn": (80, 50), "vss": (81, 50)})
    core = write(tmp_path / "core.gds", CORE_WIDTH, 50, pins)
    driver = write(tmp_path / "driver.gds", floorplan.PITCH, 20, {"gp": (2, 20), "gn": (6, 20), "clk_l": (4, 2), "vlow": (4, 18)}, implant=0.03)
    clkbuf = write(tmp_path / "clkbuf.gds", 60, 60, {"clk_l": (0, 5), "vlow": (0, 12), "en": (10, 0), "ivlow": (20, 0)})
    bias = write(tmp_path / "bias.gds", CORE_WIDTH, 70, BIAS_PINS)
    return core, driver, clkbuf, bias


# the bias as wide as the core, its bottom pins over the core's top ones
BIAS_PINS = {"vcn": (78, 0), "vbn": (80, 0), "vss": (81, 0), "ivlow": (CORE_WIDTH, 60), "en": (CORE_WIDTH, 5), "fast": (CORE_WIDTH, 6)}


def plan(paths):
    return floorplan.plan(*(floorplan.read_cell(path) for path in paths))


def test_gate_lines_are_the_channel_plus_the_jog(leaves):
    lines = {name: (channel, jog, capacitance) for name, channel, jog, capacitance in plan(leaves)["lines"]}
    channel = floorplan.CHANNEL * floorplan.farads_per_um("metal5", 0.3)
    assert lines["gn0"] == pytest.approx((4.0, 0.0, channel), abs=1e-9)
    # every other driver sits under its own pair, binary cells in the middle
    assert [name for name, (_, jog, _) in lines.items() if jog > 1e-6] == ["gp0"]
    assert lines["gp0"][1] == pytest.approx(5.0)
    assert lines["gp0"][2] == pytest.approx(channel + 5 * floorplan.farads_per_um("metal4", 0.3))
    # a 0.3 um metal5 line reads 57.2 aF/um over the substrate
    assert floorplan.farads_per_um("metal5", 0.3) == pytest.approx(57.195e-18)


def test_jumpers_run_from_the_clock_buffer_to_the_row(leaves):
    jumpers = {net: length for net, length, *_ in plan(leaves)["jumpers"]}
    # clock buffer 1 um right of the row with its bottom on the row's: 1 um across
    # and 3 um up to clk_l, 1 um across and 6 um down to vlow
    assert jumpers == pytest.approx({"clk_l": 4.0, "vlow": 7.0})


def test_rails_stand_for_the_drawn_driver_wiring(leaves, tmp_path):
    text = floorplan.netlist(plan(leaves))
    assert "crail_clk_l clk_l vss {rails * 66.690f}" in text
    assert text.splitlines()[3].startswith(".subckt wires vss clk_l vlow gp0 gn0 gp1 gn1")
    assert text.count("\ncgp") == text.count("\ncgn") == floorplan.CELLS


def test_driver_wider_than_its_pitch_fails(leaves, tmp_path):
    core, _, clkbuf, bias = leaves
    wide = write(tmp_path / "wide.gds", floorplan.PITCH + 0.1, 20, {"gp": (2, 20), "gn": (6, 20), "clk_l": (4, 2), "vlow": (4, 18)})
    with pytest.raises(floorplan.FloorplanError, match="pitch"):
        plan([core, wide, clkbuf, bias])


def test_missing_pin_fails(leaves, tmp_path):
    core, driver, _, bias = leaves
    clkbuf = write(tmp_path / "clkbuf.gds", 60, 60, {"clk_l": (0, 5)})
    with pytest.raises(floorplan.FloorplanError, match="no pin vlow"):
        plan([core, driver, clkbuf, bias])


def test_missing_file_fails_on_the_command_line(leaves, tmp_path):
    core, driver, _, bias = leaves
    result = subprocess.run([sys.executable, str(SCRIPT), str(core), str(driver), str(tmp_path / "absent.gds"), str(bias)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 2 and "no such file" in result.stderr


def test_bias_straps_run_straight_down_to_the_core(leaves):
    floorplan_ = plan(leaves)
    assert floorplan_["bias"] == pytest.approx((0.0, 50 + floorplan.BIAS_CHANNEL))
    straps = {net: (length, capacitance) for net, length, capacitance in floorplan_["straps"]}
    assert straps["vbn"] == pytest.approx((4.0, 4.0 * floorplan.farads_per_um("metal4", 0.8)))
    text = floorplan.netlist(floorplan_)
    assert ".subckt bias_wires vss vbn vcn ivlow en fast" in text
    assert "cvss" not in text


def test_bias_side_wires_run_down_the_right_side(leaves):
    side = {net: length for net, length, _ in plan(leaves)["side"]}
    row_left, row_bottom, row_right = plan(leaves)["row"]
    # fast: 1 um out from the bias's edge and down from 54 + 6 um to the row's bottom
    assert side["fast"] == pytest.approx(1.0 + 60 - row_bottom)
    assert side["en"] > side["fast"] > 0 and side["ivlow"] > 0


def test_bias_pin_off_the_core_fails(leaves, tmp_path):
    core, driver, clkbuf, _ = leaves
    pins = dict(BIAS_PINS, vss=(81.5, 0))
    bias = write(tmp_path / "bias.gds", CORE_WIDTH, 70, pins)
    with pytest.raises(floorplan.FloorplanError, match="vss pin is"):
        plan([core, driver, clkbuf, bias])
