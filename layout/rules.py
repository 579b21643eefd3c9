import argparse
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# kit layer map, by the names of sg13g2.lyp less ".drawing"
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_A_REACH = 20.0
LU_A_STEP = 0.25
LU_B_REACH = 20.0
LU_B_STEP = 0.5
OCTAGON = 1

# rule, layer, line wider than, parallel run longer than, min space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

METALS = [name for name in LAYERS if "Metal" in name]

Violation = namedtuple("Violation", "rule layer box")


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: KLayout cannot read it ({error})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
        return layout, cell

    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        raise RuleError(f"{path}: the layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(tops[:4]) + (", ..." if len(tops) > 4 else "")
        raise RuleError(f"{path}: {len(tops)} top cells ({names}), so one must be named with --cell")
    return layout, layout.cell(tops[0])


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, value):
    return round(value / layout.dbu)


def out_of_reach(layout, rule, victims, ties, reach_um, step_um, inside=None):
    # Tie reach grows in octagon steps as in the kit deck, kept inside a region
    # where one is given, and every part of a victim beyond it is flagged.
    reach = ties
    step = to_dbu(layout, step_um)
    for _ in range(round(reach_um / step_um)):
        reach = reach.sized(step, step, OCTAGON)
        if inside is not None:
            reach &= inside
    far = (victims - reach).merged()
    return [Violation(rule, "Activ", polygon.bbox().to_dtype(layout.dbu)) for polygon in far.each()]


def lu_b(layout, cell):
    activ = region(layout, cell, "Activ")
    if activ.is_empty():
        raise RuleError(f"cell {cell.name} has no Activ, so LU.b cannot run")

    # Unlike the kit deck, a tie must carry a Cont under Metal1, and every part of N+
    # out of reach is flagged, not only N+ shapes wholly out of reach. The deck's 1 nm
    # DigiSub outline cut from PWell is left out.
    wells = region(layout, cell, "NWell") + region(layout, cell, "PWell.block")
    psd = region(layout, cell, "pSD")
    nplus = activ - (psd + region(layout, cell, "nSD.block")) - wells
    pplus = (activ & psd) - wells
    contacts = region(layout, cell, "Cont") & region(layout, cell, "Metal1")
    ties = pplus.overlapping(contacts)

    # Off a tie corner the octagon steps can reach 21.6 um at the octagon
    # vertices, which the deck accepts as well.
    return out_of_reach(layout, "LU.b", nplus, ties, LU_B_REACH, LU_B_STEP)


def lu_a(layout, cell):
    activ = region(layout, cell, "Activ")
    if activ.is_empty():
        raise RuleError(f"cell {cell.name} has no Activ, so LU.a cannot run")

    # P+ in a well and the n+ ties of that well, a tie carrying a Cont under Metal1
    wells = region(layout, cell, "NWell").merged()
    psd = region(layout, cell, "pSD")
    pplus = (activ & psd) & wells
    nplus = (activ - psd - region(layout, cell, "nSD.block")) & wells
    contacts = region(layout, cell, "Cont") & region(layout, cell, "Metal1")
    ties = nplus.overlapping(contacts)

    # Reach grows inside the well only, as the kit deck's enlarge inside NWell, in
    # steps shorter than the well space so that it never jumps to another well.
    return out_of_reach(layout, "LU.a", pplus, ties, LU_A_REACH, LU_A_STEP, inside=wells)


def wide_space(layout, cell):
    metals = {name: region(layout, cell, name) for name in METALS}
    metals = {name: shapes for name, shapes in metals.items() if not shapes.is_empty()}
    if not metals:
        raise RuleError(f"cell {cell.name} has no metal, so the wide-metal spacing cannot run")

    inductors = region(layout, cell, "IND")
    violations = []
    for rule, name, width, run, space in WIDE_RULES:
        metal = metals.get(name)
        if metal is None:
            continue

        # wide parts
        lines = metal - inductors if name == "TopMetal2" else metal
        half = to_dbu(layout, width / 2)
        wide = lines.sized(-half).sized(half)

        # Shielding is off because with it the gap between two wide lines goes unseen,
        # each line's copy in the wide set hiding the other. The kit deck misses it too.
        limit = to_dbu(layout, run) + 1  # run strictly over the limit
        pairs = metal.separation_check(
            wide, to_dbu(layout, space), False, db.Metrics.Projection, None, limit, None, False
        )

        # Two wide lines report their gap once from each side, so the markers are
        # merged to count each gap once.
        for marker in pairs.polygons().merged().each():
            violations.append(Violation(rule, name, marker.bbox().to_dtype(layout.dbu)))
    return violations


def describe(violation):
    box = violation.box
    return (
        f"{violation.rule:<7} {violation.layer:<10} "
        f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.a, LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, by default the single top cell")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        well_ties = lu_a(layout, cell)
        latchup = lu_b(layout, cell)
        spacing = wide_space(layout, cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for violation in well_ties + latchup + spacing:
        print(describe(violation))
    print(f"lu_a = {len(well_ties)}, lu_b = {len(latchup)}, wide_space = {len(spacing)}")
    return 1 if well_ties or latchup or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
