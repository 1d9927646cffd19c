"""Areas and perimeters of the drawn isolated p-wells and deep n-well, from Magic's extraction.

Usage: python3 layout/wells.py build/layout/pump.gds [--run DIR]
"""

import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from titrate.matching import LayoutError, ext_records, extract  # noqa: E402

# the kit's first two resistance classes are (pwell,isosub)/well and (dnwell)/dwell,
# and a node line gives an area and a perimeter for each class in that order
CLASSES = {"pwell": 0, "dnwell": 1}
KIT_CLASSES = ["4400000", "2200000"]


def read_wells(path):
    """{(kind, node): (area in um2, perimeter in um)} for every node with p-well or deep n-well."""
    scale = None
    style = None
    wells = {}
    for number, fields in ext_records(path):
        if fields[0] == "style":
            style = fields[1] if len(fields) > 1 else ""
        elif fields[0] == "scale":
            try:
                scale = float(fields[3]) * 0.01
            except (IndexError, ValueError) as error:
                raise LayoutError(f"{path}:{number}: unreadable scale line") from error
        elif fields[0] == "resistclasses":
            if fields[1:3] != KIT_CLASSES:
                raise LayoutError(f"{path}:{number}: resistance classes are not the kit's")
        elif fields[0] == "use":
            raise LayoutError(f"{path}:{number}: a subcell in the extraction; flatten the layout first")
        elif fields[0] == "node":
            if scale is None:
                raise LayoutError(f"{path}:{number}: node before the scale line")
            try:
                pairs = [float(value) for value in fields[7:]]
            except ValueError as error:
                raise LayoutError(f"{path}:{number}: unreadable node line") from error
            for kind, index in CLASSES.items():
                if len(pairs) < 2 * index + 2:
                    raise LayoutError(f"{path}:{number}: node line without {kind}")
                area, perimeter = pairs[2 * index], pairs[2 * index + 1]
                if area > 0:
                    wells[(kind, fields[1])] = (area * scale**2, perimeter * scale)

    # the (si) styles give lengths in centimicrons times the scale
    if style is None or not style.endswith("(si)"):
        raise LayoutError(f"{path}: extraction style {style!r} is not an (si) style")
    return wells


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layout", help="pump layout (.gds or .mag), or a flat Magic extraction (.ext)")
    parser.add_argument("--cell", help="top cell, by default the file's name")
    parser.add_argument("--run", help="folder for Magic's files, by default a temporary one")
    args = parser.parse_args(argv)

    try:
        if args.layout.endswith(".ext"):
            wells = read_wells(args.layout)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                wells = read_wells(extract(args.layout, args.run or scratch, args.cell))
        if not any(kind == "pwell" for kind, _ in wells):
            raise LayoutError("no isolated p-well in the layout")
    except LayoutError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1

    for (kind, node), (area, perimeter) in sorted(wells.items()):
        print(f"{kind}_{node}_area_um2 = {area:.2f}")
        print(f"{kind}_{node}_perim_um = {perimeter:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
