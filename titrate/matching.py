"""Flying-capacitor matching of the drawn pump under a linear capacitance gradient."""
import argparse
import os
import shlex
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

FLYING = ["fa1", "fb1", "fa2", "fb2"]
UNITS_PER_CAPACITOR = 4

# 1% per 100 um, in x and in y
GRADIENT_PER_UM = 1e-4

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1",)


class LayoutError(ValueError):
    """A layout or extraction that cannot give the matching figure."""


def ext_records(path):
    """(line number, fields) of every non-empty line of a Magic extraction."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        try:
            fields = shlex.split(line)
        except ValueError as error:
            raise LayoutError(f"{path}:{number}: {error}") from error
        if fields:
            yield number, fields


def read_units(path, nets=FLYING, models=MIM_MODELS):
    """Centres (um), sizes (um) and bottom-plate nets of the MIM units in a flat Magic extraction.

    Only units whose bottom plate is on one of nets are kept. Magic gives each
    device the lower-left corner of its capacitor region, and w and l as its
    extent in x and in y.
    """
    scale = None
    style = None
    centres, sizes, owners = [], [], []
    for number, fields in ext_records(path):
        keyword = fields[0]

        if keyword == "style":
            style = fields[1] if len(fields) > 1 else ""
        elif keyword == "scale":
            try:
                scale = float(fields[3])
            except (IndexError, ValueError) as error:
                raise LayoutError(f"{path}:{number}: unreadable scale line") from error
        elif keyword == "use":
            raise LayoutError(f"{path}:{number}: a subcell in the extraction; flatten the layout first")
        elif keyword == "device" and len(fields) > 2 and fields[2] in models:
            if scale is None:
                raise LayoutError(f"{path}:{number}: device before the scale line")
            centre, size, bottom = _read_device(fields, scale, f"{path}:{number}")
            if bottom in nets:
                centres.append(centre)
                sizes.append(size)
                owners.append(bottom)

    # the (si) styles give lengths in centimicrons times the scale; the kit's plain
    # ngspice style multiplies them by a further 1e6
    if style is None or not style.endswith("(si)"):
        raise LayoutError(f"{path}: extraction style {style!r} is not an (si) style")
    return np.array(centres).reshape(-1, 2), np.array(sizes).reshape(-1, 2), owners


def _read_device(fields, scale, where):
    # device csubckt MODEL xl yl xh yh name=value ... "substrate" top length attributes bottom length attributes
    try:
        left, bottom_edge = float(fields[3]), float(fields[4])
        rest = fields[7:]
        parameters = {}
        while rest and "=" in rest[0]:
            key, value = rest.pop(0).split("=", 1)
            parameters[key] = float(value)
        width, length = parameters["w"], parameters["l"]
        terminals = rest[1:]
        if len(terminals) != 6:
            raise LayoutError(f"{where}: a MIM device needs two terminals, found {len(terminals) / 3:g}")
        bottom = terminals[3]
        lengths = float(terminals[1]), float(terminals[4])
    except (IndexError, KeyError, ValueError) as error:
        raise LayoutError(f"{where}: unreadable device line") from error
    if width <= 0 or length <= 0 or min(lengths) < 0:
        raise LayoutError(f"{where}: a device of no size")

    um = scale * 0.01
    centre = ((left + width / 2) * um, (bottom_edge + length / 2) * um)
    return centre, (width * um, length * um), bottom


def capacitances(centres, owners, nets=FLYING, gradient=(GRADIENT_PER_UM, GRADIENT_PER_UM),
                 unit=1.0):
    """Each capacitor as the sum of its units, C0 (1 + gx x + gy y), about the array's centre."""
    centres = np.asarray(centres, dtype=float)
    relative = centres - centres.mean(axis=0)
    units = unit * (1 + relative @ np.asarray(gradient, dtype=float))
    owners = np.asarray(owners)
    return np.array([units[owners == net].sum() for net in nets])


def mismatch_pct(values):
    """Largest pairwise difference over the mean, in percent."""
    values = np.asarray(values, dtype=float)
    return 100 * (values.max() - values.min()) / values.mean()


def check_array(sizes, owners, nets=FLYING, units=UNITS_PER_CAPACITOR):
    found = {net: owners.count(net) for net in nets}
    if len(owners) != units * len(nets) or any(count != units for count in found.values()):
        counts = ", ".join(f"{net} {count}" for net, count in found.items())
        raise LayoutError(f"expected {len(nets)} capacitors of {units} units, found {counts}")
    areas = np.prod(sizes, axis=1)
    perimeters = np.sum(sizes, axis=1)
    if np.ptp(areas) > 1e-6 * areas.max() or np.ptp(perimeters) > 1e-6 * perimeters.max():
        raise LayoutError("the flying units are not all of one size")


def read_netlist_units(path, cell, models=MIM_MODELS):
    """Bottom-plate nets and sizes (um) of the MIM instances of cell in a SPICE netlist."""
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"cannot read {path}: {error}") from error

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    names = [line.split()[1].lower() if line.lower().startswith(".subckt ") else None for line in lines]
    if cell.lower() in names:
        start = names.index(cell.lower())
        stop = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), len(lines))
        lines = lines[start + 1:stop]

    owners, sizes = [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        model = next((k for k, field in enumerate(fields) if field in models), None)
        if model is None:
            continue
        try:
            parameters = {key.lower(): float(value) for key, value in
                          (field.split("=", 1) for field in fields[model + 1:] if "=" in field)}
            count = int(parameters.get("m", 1) * parameters.get("mult", 1))
            size = (parameters["w"], parameters["l"])
        except (KeyError, ValueError) as error:
            raise LayoutError(f"{path}: unreadable MIM instance {fields[0]}") from error
        if model != 3:
            raise LayoutError(f"{path}: MIM instance {fields[0]} has {model - 1} nodes")
        owners += [fields[2]] * count
        sizes += [size] * count
    return owners, np.array(sizes).reshape(-1, 2)


def check_netlist(path, cell, sizes, owners, nets=FLYING):
    """The extracted netlist holds the same flying units, of the same size, as the layout read."""
    netlist_owners, netlist_sizes = read_netlist_units(path, cell)
    for net in nets:
        if netlist_owners.count(net) != owners.count(net):
            raise LayoutError(f"{path}: {netlist_owners.count(net)} units on {net}, "
                              f"the layout has {owners.count(net)}")
    flying = np.isin(netlist_owners, nets)
    expected = np.sort(sizes[0])
    if not np.allclose(np.sort(netlist_sizes[flying], axis=1), expected, rtol=0.01):
        raise LayoutError(f"{path}: flying units of another size than the layout's {expected} um")


def extract(layout, run_dir, cell=None):
    """Flatten and extract a .mag or .gds layout with Magic; returns the flat .ext file."""
    layout = Path(layout).resolve()
    if not layout.is_file():
        raise LayoutError(f"no layout at {layout}")
    cell = cell or layout.stem
    flat = f"{cell}_flat"
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

    if layout.suffix == ".gds":
        read = f"gds read {{{layout}}}\nload {cell}"
    elif layout.suffix == ".mag":
        read = f"path search {{{layout.parent}}}\nload {{{layout.with_suffix('')}}}"
    else:
        raise LayoutError(f"{layout}: neither a .mag nor a .gds file")

    script = run_dir / "matching_extract.tcl"
    script.write_text(
        f"{read}\n"
        "select top cell\n"
        f"flatten {flat}\n"
        f"load {flat}\n"
        "extract style ngspice(si)\n"
        f"extract path {{{run_dir}}}\n"
        "extract all\n"
        "quit -noprompt\n")
    ext = run_dir / f"{flat}.ext"
    ext.unlink(missing_ok=True)
    with open(run_dir / "matching_extract.log", "w") as log:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
            cwd=run_dir, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not ext.is_file():
        raise LayoutError(f"Magic did not extract {layout} (see {run_dir}/matching_extract.log)")
    return ext


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", help="pump layout (.gds or .mag), or a flat Magic extraction (.ext)")
    parser.add_argument("--cell", help="top cell, by default the file's name")
    parser.add_argument("--run", help="folder for Magic's files, by default a temporary one")
    parser.add_argument("--netlist", help="extracted SPICE netlist, checked to hold the same flying units")
    parser.add_argument("--gradient", type=float, nargs=2, default=[GRADIENT_PER_UM] * 2,
                        metavar=("GX", "GY"), help="relative capacitance gradient per um in x and y")
    args = parser.parse_args(argv)

    try:
        if args.layout.endswith(".ext"):
            ext = args.layout
            centres, sizes, owners = read_units(ext)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                ext = extract(args.layout, args.run or scratch, args.cell)
                centres, sizes, owners = read_units(ext)
        check_array(sizes, owners)
        if args.netlist:
            check_netlist(args.netlist, args.cell or Path(args.layout).stem, sizes, owners)
        values = capacitances(centres, owners, gradient=args.gradient)
    except LayoutError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 1

    mean = values.mean()
    for net, value in zip(FLYING, values):
        print(f"dev_{net}_pct = {100 * (value - mean) / mean:.6f}")
    print(f"match_pct = {mismatch_pct(values):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
