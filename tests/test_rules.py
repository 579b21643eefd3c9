import importlib.util
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
module_spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(rules)

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

TIE = [
    ("Activ", (0, 0, 1, 10)),
    ("pSD", (-0.2, -0.2, 1.2, 10.2)),
    ("Cont", (0.42, 4.92, 0.58, 5.08)),
    ("Metal1", (0.3, 4.8, 0.7, 5.2)),
]


def draw(shapes, cells=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(*box))
    return layout


def save(tmp_path, shapes, cells=("TOP",)):
    path = tmp_path / "case.gds"
    draw(shapes, cells).write(str(path))
    return path


def latchup(shapes):
    layout = draw(shapes)
    return rules.lu_b(layout, layout.top_cell())


def well_ties(shapes):
    layout = draw(shapes)
    return rules.lu_a(layout, layout.top_cell())


def spacing(shapes):
    layout = draw(shapes)
    return rules.wide_space(layout, layout.top_cell())


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True, timeout=60)


def boxes(violations):
    return [(v.rule, round(v.box.left, 3), round(v.box.bottom, 3), round(v.box.right, 3), round(v.box.top, 3)) for v in violations]


# LU.b

def nplus(far_edge):
    # 3 um of N+ beside the tie, its far edge the given distance from the tie
    return ("Activ", (1 + far_edge - 3, 4.5, 1 + far_edge, 5.5))


def test_nplus_within_reach_passes():
    violations = latchup(TIE + [nplus(19.9)])
    assert violations == []


def test_nplus_out_of_reach_flags_only_the_far_part():
    violations = latchup(TIE + [nplus(20.1)])
    assert boxes(violations) == [("LU.b", 21.0, 4.5, 21.1, 5.5)]


def test_nplus_inside_nwell_is_exempt():
    violations = latchup(TIE + [nplus(40), ("NWell", (30, 0, 50, 10))])
    assert violations == []


def test_tie_without_contact_counts_for_nothing():
    violations = latchup(TIE[:2] + [nplus(5)])
    assert boxes(violations) == [("LU.b", 3.0, 4.5, 6.0, 5.5)]


def test_psd_activ_is_no_nplus():
    violations = latchup(TIE + [("Activ", (40, 0, 42, 2)), ("pSD", (39.8, -0.2, 42.2, 2.2))])
    assert violations == []


# LU.a

WELL = [("NWell", (-1, -1, 40, 11))]
WELL_TIE = [
    ("Activ", (0, 0, 1, 10)),
    ("Cont", (0.42, 4.92, 0.58, 5.08)),
    ("Metal1", (0.3, 4.8, 0.7, 5.2)),
]


def pplus(far_edge, bottom=4.5):
    # 3 um of P+ beside the well tie, its far edge the given distance from the tie
    left = 1 + far_edge - 3
    return [("Activ", (left, bottom, 1 + far_edge, bottom + 1)), ("pSD", (left - 0.2, bottom - 0.2, 1.2 + far_edge, bottom + 1.2))]


def test_pplus_within_reach_of_its_well_tie_passes():
    assert well_ties(WELL + WELL_TIE + pplus(19.9)) == []


def test_pplus_out_of_reach_flags_only_the_far_part():
    violations = well_ties(WELL + WELL_TIE + pplus(20.1))
    assert boxes(violations) == [("LU.a", 21.0, 4.5, 21.1, 5.5)]


def test_tie_of_another_well_counts_for_nothing():
    # the P+ sits 5 um from the tie but in a well of its own, 0.7 um away
    wells = [("NWell", (-1, -1, 2, 11)), ("NWell", (2.7, -1, 40, 11))]
    violations = well_ties(wells + WELL_TIE + pplus(5))
    assert boxes(violations) == [("LU.a", 3.0, 4.5, 6.0, 5.5)]


def test_well_tie_without_contact_counts_for_nothing():
    violations = well_ties(WELL + WELL_TIE[:1] + pplus(5))
    assert boxes(violations) == [("LU.a", 3.0, 4.5, 6.0, 5.5)]


def test_pplus_outside_a_well_is_exempt():
    assert well_ties(WELL + WELL_TIE + pplus(60)) == []


def test_reach_stays_inside_the_well():
    # the P+ is 13 um from the tie straight across, over 30 um round the cut
    shapes = WELL_TIE + pplus(13, bottom=1)
    assert well_ties([("NWell", (-1, -1, 40, 20))] + shapes) == []
    cut = [("NWell", (-1, -1, 6, 15)), ("NWell", (-1, 15, 40, 20)), ("NWell", (7, -1, 40, 15))]
    assert boxes(well_ties(cut + shapes)) != []


# wide-metal spacing

def pair(layer, wide, gap, run, narrow=0.2, wide_length=None):
    return [
        (layer, (0, 0, wide_length or run, wide)),
        (layer, (0, wide + gap, run, wide + gap + narrow)),
    ]


@pytest.mark.parametrize(
    "shapes, expected",
    [
        (pair("Metal1", 0.4, 0.21, 2), [("M1.e", 0, 0.4, 2, 0.61)]),
        (pair("Metal1", 0.4, 0.23, 2), []),
        (pair("Metal1", 0.4, 0.21, 0.9, wide_length=2), []),
        (pair("Metal1", 0.3, 0.21, 2), []),
        (pair("Metal3", 0.5, 0.23, 2), [("M3.e", 0, 0.5, 2, 0.73)]),
        (pair("Metal3", 0.5, 0.25, 2), []),
        (pair("Metal2", 12, 0.55, 12, narrow=12), [("M2.f", 0, 12, 12, 12.55)]),
        (pair("Metal2", 12, 0.65, 12, narrow=12), []),
        (pair("TopMetal2", 6, 4.9, 60, narrow=2), [("TM2.bR", 0, 6, 60, 10.9)]),
        (pair("TopMetal2", 6, 5.1, 60, narrow=2), []),
    ],
    ids=[
        "m1-0.21", "m1-0.23", "m1-short-run", "m1-not-wide",
        "m3-0.23", "m3-0.25", "m2-bars-0.55", "m2-bars-0.65", "tm2-4.9", "tm2-5.1",
    ],
)
def test_wide_space(shapes, expected):
    assert boxes(spacing(shapes)) == expected


def test_inductor_lines_are_not_wide():
    shapes = pair("TopMetal2", 6, 4.9, 60, narrow=2) + [("IND", (-5, -5, 65, 5.5))]
    assert spacing(shapes) == []


# rule values and layers against the kit

def test_rule_values_match_the_kit():
    values = json.loads((KLAYOUT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert values["LU_a"] == rules.LU_A_REACH
    assert values["LU_b"] == rules.LU_B_REACH
    kit = {"M1": "M1", "M2": "Mn", "M3": "Mn", "M4": "Mn", "M5": "Mn"}
    for rule, _, width, run, space in rules.WIDE_RULES:
        key = "TM2_bR" if rule == "TM2.bR" else kit[rule[:2]] + "_" + rule[3]
        assert (values[key + "_w"], values[key + "_cr"], values[key]) == (width, run, space), rule


def test_layer_numbers_match_the_kit():
    sources = {}
    for entry in ElementTree.parse(KLAYOUT_TECH / "sg13g2.lyp").getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name] = source
    for name, (layer, datatype) in rules.LAYERS.items():
        assert sources[name if "." in name else name + ".drawing"] == f"{layer}/{datatype}"


# command line

def test_clean_layout_exits_zero(tmp_path):
    result = run(save(tmp_path, TIE + [nplus(19.9)] + pair("Metal1", 0.4, 0.23, 2)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "lu_a = 0, lu_b = 0, wide_space = 0"


def test_violations_are_listed_and_counted(tmp_path):
    well = [("NWell", (59, -1, 100, 11))] + [(layer, (x + 60, y1, x2 + 60, y2)) for layer, (x, y1, x2, y2) in WELL_TIE]
    well += [(layer, (x + 60, y1, x2 + 60, y2)) for layer, (x, y1, x2, y2) in pplus(20.1)]
    result = run(save(tmp_path, TIE + [nplus(20.1)] + pair("Metal1", 0.4, 0.21, 2) + well))
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert lines[0].split()[:2] == ["LU.a", "Activ"]
    assert lines[1].split()[:2] == ["LU.b", "Activ"]
    assert lines[2].split()[:2] == ["M1.e", "Metal1"]
    assert lines[-1] == "lu_a = 1, lu_b = 1, wide_space = 1"


def test_named_cell_among_several_tops(tmp_path):
    path = save(tmp_path, TIE + [nplus(19.9)], cells=("A", "B"))
    assert run(path, "--cell", "B").returncode == 0
    several = run(path)
    assert several.returncode == 2 and "--cell" in several.stderr
    absent = run(path, "--cell", "C")
    assert absent.returncode == 2 and "C" in absent.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2 and "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    result = run(path)
    assert result.returncode == 2 and "cannot read" in result.stderr


def test_layout_without_activ_fails(tmp_path):
    result = run(save(tmp_path, pair("Metal1", 0.4, 0.23, 2)))
    assert result.returncode == 2 and "Activ" in result.stderr


def test_layout_without_metal_fails(tmp_path):
    result = run(save(tmp_path, [("Activ", (0, 0, 1, 1))]))
    assert result.returncode == 2 and "metal" in result.stderr
