# ------------------------------------------------------------------------------
# density.py   Current density of the drawn supply paths
# ------------------------------------------------------------------------------

import os
import re
import sys

import klayout.db as db

# average limits at Tj 90 C, technology LEF of the kit's standard cells
METAL_MA_PER_UM = {"metal1": 2.8, "metal2": 2.8, "metal3": 6.8, "metal4": 6.8, "metal5": 10.17}
CUT_MA = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}

# GDS layer and datatype of each cut
CUT_LAYER = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}

NUMBER = r"([-+0-9.eE]+)"
METAL_LINE = re.compile(r"^density (\S+) metal (\S+) width_um " + NUMBER + r" current_ma " + NUMBER + r"$")
CUT_LINE = re.compile(r"^density (\S+) cut (\S+) box " + " ".join([NUMBER] * 4) + r" current_ma " + NUMBER + r"$")


class DensityError(Exception):
    pass


def number(text, what, line_number):
    try:
        value = float(text)
    except ValueError:
        raise DensityError(f"line {line_number}: {what} '{text}' is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise DensityError(f"line {line_number}: {what} '{text}' is not finite")
    return value


# Path lines of one layout log, each a dict with its kind, layer and figures.
def read_paths(log):
    if not os.path.isfile(log):
        raise DensityError(f"no layout log {log}")
    paths = []
    with open(log) as channel:
        for line_number, line in enumerate(channel, 1):
            line = line.strip()
            if not line.startswith("density "):
                continue
            metal = METAL_LINE.match(line)
            cut = CUT_LINE.match(line)
            if metal:
                name, layer, width, current = metal.groups()
                if layer not in METAL_MA_PER_UM:
                    raise DensityError(f"line {line_number}: no limit for metal layer '{layer}'")
                width = number(width, "width", line_number)
                if width <= 0:
                    raise DensityError(f"line {line_number}: width {width} is not positive")
                paths.append({"name": name, "kind": "metal", "layer": layer, "width": width,
                              "current": number(current, "current", line_number)})
            elif cut:
                name, layer, x0, y0, x1, y1, current = cut.groups()
                if layer not in CUT_MA:
                    raise DensityError(f"line {line_number}: no limit for cut layer '{layer}'")
                box = [number(value, "box", line_number) for value in (x0, y0, x1, y1)]
                if box[2] <= box[0] or box[3] <= box[1]:
                    raise DensityError(f"line {line_number}: empty box {box}")
                paths.append({"name": name, "kind": "cut", "layer": layer, "box": box,
                              "current": number(current, "current", line_number)})
            else:
                raise DensityError(f"line {line_number}: unreadable density line '{line}'")
    if not paths:
        raise DensityError(f"{log} prints no density line")
    for path in paths:
        if path["current"] <= 0:
            raise DensityError(f"path {path['name']}: current {path['current']} mA is not positive")
    return paths


# Cuts of one layer that lie wholly inside a box of the flattened top cell.
def count_cuts(layout, layer, box):
    index = layout.find_layer(*CUT_LAYER[layer])
    if index is None:
        return 0
    search = db.DBox(*box).to_itype(layout.dbu)
    shapes = db.RecursiveShapeIterator(layout, layout.top_cell(), index, search, False)
    return db.Region(shapes).merged().inside(db.Region(search)).count()


def judge(paths, layout):
    rows = []
    for path in paths:
        if path["kind"] == "metal":
            limit = METAL_MA_PER_UM[path["layer"]] * path["width"]
            drawn = f"{path['width']:.2f} um"
        else:
            cuts = count_cuts(layout, path["layer"], path["box"])
            if cuts == 0:
                raise DensityError(f"path {path['name']}: no {path['layer']} cut inside its box")
            limit = CUT_MA[path["layer"]] * cuts
            drawn = f"{cuts} cuts"
        rows.append((path["name"], path["layer"], drawn, path["current"], limit, path["current"] / limit))
    return rows


def main(arguments):
    if len(arguments) == 1:
        block = arguments[0]
        arguments = ["--log", os.path.join("build", "layout", block + ".log"),
                     "--gds", os.path.join("build", "gds", block + ".gds")]
    if len(arguments) != 4 or arguments[0] != "--log" or arguments[2] != "--gds":
        raise DensityError("usage: density.py BLOCK | --log LOG --gds GDS")
    log, gds = arguments[1], arguments[3]

    paths = read_paths(log)
    if not os.path.isfile(gds):
        raise DensityError(f"no GDS {gds}")
    layout = db.Layout()
    layout.read(gds)
    rows = judge(paths, layout)

    print(f"{'path':<24} {'layer':<7} {'drawn':>10} {'current_ma':>11} {'limit_ma':>9} {'ratio':>6}")
    for name, layer, drawn, current, limit, ratio in rows:
        print(f"{name:<24} {layer:<7} {drawn:>10} {current:>11.3f} {limit:>9.3f} {ratio:>6.2f}")
    worst = max(rows, key=lambda row: row[5])
    print(f"worst ratio {worst[5]:.2f} at {worst[0]}")
    over = [row[0] for row in rows if row[5] > 1.0]
    if over:
        raise DensityError("over the limit: " + ", ".join(over))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DensityError as error:
        sys.exit(f"density: {error}")
