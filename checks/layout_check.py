# Layout check of rings and shields

import json
import sys
import time
from pathlib import Path

import klayout.db as db

# GDS layers as Magic writes them for sky130A
DRAWING = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
}
CONDUCTORS = {
    "tap": (65, 44),
    "li": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "met4": (71, 20),
    "met5": (72, 20),
}
CUTS = {
    "licon": (66, 44),
    "mcon": (67, 44),
    "via": (68, 44),
    "via2": (69, 44),
    "via3": (70, 44),
    "via4": (71, 44),
}
STACK = [
    ("tap", "licon", "li"),
    ("li", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3", "met4"),
    ("met4", "via4", "met5"),
]

# Labels sit on the label and pin datatypes, sometimes on the drawing one
LABEL_DATATYPES = (5, 16, 20)

# Shield layers by their Magic names
SHIELD_LAYERS = {"li": "li", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}

RING_KINDS = ("ptap", "ntap", "dnw")
ENTRY_KEYS = {
    "ring": {"type", "cell", "kind", "net", "region"},
    "shield": {"type", "cell", "lines", "net", "layer", "length"},
}

# Facing edges of the two lines further apart than this are not one run
LINE_REACH_UM = 10.0


class CheckError(Exception):
    pass


# Requirements file

def reject_duplicates(pairs):
    keys = [key for key, _ in pairs]
    for key in keys:
        if keys.count(key) > 1:
            raise CheckError(f"key '{key}' appears twice in one object")
    return dict(pairs)


def reject_constant(name):
    raise CheckError(f"value {name} is not a number")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_name(value):
    return isinstance(value, str) and value.strip() != "" and value == value.strip()


def entry_problems(entry):
    if not isinstance(entry, dict):
        return ["is not an object"]
    kind = entry.get("type")
    if not isinstance(kind, str) or kind not in ENTRY_KEYS:
        return [f"has unknown type {json.dumps(kind)}"]
    problems = []
    expected = ENTRY_KEYS[kind]
    for key in sorted(set(entry) - expected):
        problems.append(f"has unknown key '{key}'")
    for key in sorted(expected - set(entry)):
        problems.append(f"lacks key '{key}'")
    if problems:
        return problems

    for key in ("cell", "net"):
        if not is_name(entry[key]):
            problems.append(f"{key} {json.dumps(entry[key])} is not a name")
    if kind == "ring":
        if entry["kind"] not in RING_KINDS:
            problems.append(f"has unknown ring kind {json.dumps(entry['kind'])}")
        region = entry["region"]
        if not (isinstance(region, list) and len(region) == 4 and all(is_number(v) for v in region)):
            problems.append(f"region {json.dumps(region)} is not 4 numbers")
        elif not (region[0] < region[2] and region[1] < region[3]):
            problems.append(f"region {json.dumps(region)} is not x1 y1 x2 y2 with x1 < x2 and y1 < y2")
    else:
        lines = entry["lines"]
        if not (isinstance(lines, list) and len(lines) == 2 and all(is_name(v) for v in lines)):
            problems.append(f"lines {json.dumps(lines)} are not two names")
        elif lines[0] == lines[1] or entry["net"] in lines:
            problems.append(f"lines {json.dumps(lines)} and net {json.dumps(entry['net'])} are not three nets")
        if not isinstance(entry["layer"], str) or entry["layer"] not in SHIELD_LAYERS:
            problems.append(f"has unknown layer {json.dumps(entry['layer'])}")
        if not (is_number(entry["length"]) and entry["length"] > 0):
            problems.append(f"length {json.dumps(entry['length'])} is not a positive number")
    return problems


def read_requirements(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no requirements file {path}")
    text = path.read_text(encoding="utf-8", errors="strict")
    try:
        data = json.loads(text, object_pairs_hook=reject_duplicates, parse_constant=reject_constant)
    except json.JSONDecodeError as error:
        raise CheckError(f"{path} line {error.lineno}: cannot parse ({error.msg})")
    except CheckError as error:
        raise CheckError(f"{path}: {error}")

    if not isinstance(data, dict):
        raise CheckError(f"{path}: top level is not an object")
    problems = [f"unknown key '{key}'" for key in sorted(set(data) - {"required", "drawn"})]
    problems += [f"lacks key '{key}'" for key in ("required", "drawn") if key not in data]
    for key in ("required", "drawn"):
        if key in data and not isinstance(data[key], list):
            problems.append(f"'{key}' is not a list")
    if problems:
        raise CheckError(f"{path}: " + "; ".join(problems))

    for key in ("required", "drawn"):
        for index, entry in enumerate(data[key]):
            problems += [f"{key} entry {index + 1} {p}" for p in entry_problems(entry)]
    if problems:
        raise CheckError(f"{path}: " + "; ".join(problems))
    if not data["required"] and not data["drawn"]:
        raise CheckError(f"{path}: no entries")
    if not data["required"]:
        raise CheckError(f"{path}: no required entry")
    return data["required"], data["drawn"]


def describe(entry):
    if entry["type"] == "ring":
        region = " ".join(f"{v:g}" for v in entry["region"])
        return f"ring {entry['cell']} {entry['kind']} {entry['net']} [{region}]"
    lines = "/".join(entry["lines"])
    return f"shield {entry['cell']} {lines} {entry['net']} {entry['layer']} {entry['length']:g} um"


# Drawn entries the list omits

def ring_covers(required, drawn):
    inner = required["region"]
    outer = drawn["region"]
    tolerance = 0.0005
    return (
        inner[0] >= outer[0] - tolerance and inner[1] >= outer[1] - tolerance
        and inner[2] <= outer[2] + tolerance and inner[3] <= outer[3] + tolerance
    )


def is_listed(drawn, required):
    for entry in required:
        if entry["type"] != drawn["type"] or entry["cell"] != drawn["cell"] or entry["net"] != drawn["net"]:
            continue
        if drawn["type"] == "ring" and entry["kind"] == drawn["kind"] and ring_covers(entry, drawn):
            return True
        if drawn["type"] == "shield" and set(entry["lines"]) == set(drawn["lines"]) \
                and entry["layer"] == drawn["layer"]:
            return True
    return False


# Cell geometry, flattened through the hierarchy

class CellLayout:
    def __init__(self, gds_dir, cell_name):
        path = Path(gds_dir) / f"{cell_name}.gds"
        if not path.is_file():
            raise CheckError(f"no GDS file {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"cannot read {path}: {error}")
        cell = self.layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"cell {cell_name} is absent from {path}")
        self.cell = cell
        self.dbu = self.layout.dbu

        self.drawing = {name: self.region(*number) for name, number in DRAWING.items()}
        self.conductors = {name: self.region(*number) for name, number in CONDUCTORS.items()}
        self.cuts = {name: self.region(*number) for name, number in CUTS.items()}
        self.texts = {}
        for name, (layer, _) in CONDUCTORS.items():
            texts = db.Texts()
            for datatype in LABEL_DATATYPES:
                index = self.layout.find_layer(layer, datatype)
                if index is not None:
                    texts += db.Texts(self.cell.begin_shapes_rec(index))
            self.texts[name] = texts
        self.names = {text.string for texts in self.texts.values() for text in texts.each()}

    def region(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def box(self, region):
        return db.Box(*(self.to_dbu(v) for v in region))

    def require_names(self, *names):
        absent = [name for name in names if name not in self.names]
        if absent:
            raise CheckError(f"net {', '.join(absent)} absent from cell {self.cell.name} (no label text)")

    # Collect the shapes connected to a seed
    def grow(self, seed, replace=None):
        layers = dict(self.conductors)
        layers.update(replace or {})
        net = {name: layers[name].interacting(seed[name]) if name in seed else db.Region() for name in layers}
        size = -1
        while size != sum(region.count() for region in net.values()):
            size = sum(region.count() for region in net.values())
            for lower, cut, upper in STACK:
                vias = self.cuts[cut].overlapping(net[lower]) + self.cuts[cut].overlapping(net[upper])
                if vias.is_empty():
                    continue
                net[lower] = (net[lower] + layers[lower].overlapping(vias)).merged()
                net[upper] = (net[upper] + layers[upper].overlapping(vias)).merged()
        return net

    def labels(self, net, ignore=None):
        found = set()
        for name, region in net.items():
            if region.is_empty():
                continue
            texts = self.texts[name].interacting(region)
            if ignore and name in ignore:
                texts = texts.not_interacting(ignore[name])
            found |= {text.string for text in texts.each()}
        return found

    def net_of(self, name):
        return self.grow({layer: self.texts[layer].with_text(name, False) for layer in self.conductors})


# Rings

def loops_around(region, box):
    area = db.Region(box)
    found = db.Region()
    for polygon in region.each_merged():
        if polygon.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if not (area - hull).is_empty():
            continue
        holes = db.Region()
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
        if not (holes & area).is_empty():
            found.insert(polygon)
    return found


def covers_around(region, box):
    area = db.Region(box)
    found = db.Region()
    for polygon in region.each_merged():
        if (area - db.Region(db.Polygon(list(polygon.each_point_hull())))).is_empty():
            found.insert(polygon)
    return found


def tap_of_kind(cell, kind):
    tap = cell.drawing["tap"]
    if kind == "ptap":
        return ((tap & cell.drawing["psdm"]) - cell.drawing["nwell"]).merged()
    return (tap & cell.drawing["nsdm"] & cell.drawing["nwell"]).merged()


def check_ring(cell, entry):
    box = cell.box(entry["region"])
    area = db.Region(box)
    kind = entry["kind"]
    net = entry["net"]
    cell.require_names(net)

    # Check the deep n-well under the region and the n-well around it
    if kind == "dnw":
        if not (area - cell.drawing["dnwell"]).is_empty():
            return "missing", "no deep n-well under the whole region"
        if covers_around(cell.drawing["nwell"], box).interacting(cell.drawing["dnwell"]).is_empty():
            return "open", "n-well does not close around the region"

    # Find tap shapes of the kind around the region
    taps = tap_of_kind(cell, kind)
    outside = taps - area
    if outside.is_empty() or not box.inside(outside.bbox()):
        return "missing", f"no {kind} tap around the region"

    # Close each band by itself
    tap_loops = loops_around(taps, box)
    li_loops = loops_around(cell.conductors["li"], box)
    met1_loops = loops_around(cell.conductors["met1"], box)
    open_layers = [name for name, loops in (("tap", tap_loops), ("li", li_loops), ("met1", met1_loops))
                   if loops.is_empty()]
    if open_layers:
        verb = "does" if len(open_layers) == 1 else "do"
        return "open", f"{', '.join(open_layers)} {verb} not close around the region"

    # Join the bands by contacts
    li_loops = li_loops.overlapping(cell.cuts["licon"].overlapping(tap_loops))
    if li_loops.is_empty():
        return "open", "no licon joins the tap loop to an li loop"
    met1_loops = met1_loops.overlapping(cell.cuts["mcon"].overlapping(li_loops))
    if met1_loops.is_empty():
        return "open", "no mcon joins the li loop to a met1 loop"

    # Name the net of the ring's metal 1
    labels = cell.labels(cell.grow({"met1": met1_loops}))
    if net not in labels:
        joined = ", ".join(sorted(labels)) if labels else "no label"
        return "wrong net", f"met1 reaches {joined}, not {net}"
    if labels != {net}:
        return "wrong net", f"{net} is shorted to {', '.join(sorted(labels - {net}))}"
    return "pass", None


# Shields

# Find the rectangles between facing parallel edges of two lines, with their axis
def facing_runs(cell, first, second):
    reach = cell.to_dbu(LINE_REACH_UM)
    runs = []
    pairs = first.separation_check(second, reach, False, db.Region.Projection)
    for pair in pairs.each():
        a, b = pair.first, pair.second
        if a.dy() == 0 and b.dy() == 0:
            low = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
            high = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
            if high > low:
                runs.append(("x", db.Box(low, min(a.p1.y, b.p1.y), high, max(a.p1.y, b.p1.y))))
        elif a.dx() == 0 and b.dx() == 0:
            low = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
            high = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
            if high > low:
                runs.append(("y", db.Box(min(a.p1.x, b.p1.x), low, max(a.p1.x, b.p1.x), high)))
    return runs


def span(box, axis):
    return (box.left, box.right) if axis == "x" else (box.bottom, box.top)


def covered_length(pieces, axis):
    intervals = sorted(span(polygon.bbox(), axis) for polygon in pieces.each_merged())
    total = 0
    end = None
    for low, high in intervals:
        if end is None or low > end:
            total += high - low
            end = high
        elif high > end:
            total += high - end
            end = high
    return total


# Build the half plane past one end of a run
def beyond(cell, axis, side, limit):
    far = cell.to_dbu(1.0e5)
    if axis == "x":
        return db.Box(-far, -far, limit, far) if side == "low" else db.Box(limit, -far, far, far)
    return db.Box(-far, -far, far, limit) if side == "low" else db.Box(-far, limit, far, far)


# Build a band of a strip's width, endless along its axis
def along(cell, axis, across):
    far = cell.to_dbu(1.0e5)
    if axis == "x":
        return db.Box(-far, across[0], far, across[1])
    return db.Box(across[0], -far, across[1], far)


def check_shield(cell, entry):
    first, second = entry["lines"]
    net = entry["net"]
    layer = SHIELD_LAYERS[entry["layer"]]
    cell.require_names(first, second, net)

    # Trace the lines and the shield net
    line_nets = [cell.net_of(name) for name in (first, second)]
    for name, line_net in zip((first, second), line_nets):
        if line_net[layer].is_empty():
            return "missing", f"line {name} has no {entry['layer']} shape"
        others = cell.labels(line_net) - {name}
        if others:
            return "shorted", f"line {name} is shorted to {', '.join(sorted(others))}"
    shield_net = cell.net_of(net)
    shorted = cell.labels(shield_net) - {net}
    if shorted:
        return "shorted", f"{net} is shorted to {', '.join(sorted(shorted))}"

    # Find where the two lines face each other
    runs = facing_runs(cell, line_nets[0][layer], line_nets[1][layer])
    if not runs:
        return "missing", f"{first} and {second} do not face each other on {entry['layer']} " \
                          f"within {LINE_REACH_UM:g} um"
    between = db.Region()
    for _, box in runs:
        between.insert(box)
    strips = shield_net[layer].overlapping(between)
    if strips.is_empty():
        others = (cell.conductors[layer] - line_nets[0][layer] - line_nets[1][layer]) & between
        if others.is_empty():
            return "missing", f"no strip between {first} and {second}"
        return "missing", f"the strip between {first} and {second} is not tied to {net}"

    # Measure the run of the strip between both lines
    covered = {"x": 0, "y": 0}
    for axis, box in runs:
        covered[axis] += covered_length(strips & db.Region(box), axis)
    axis = max(covered, key=covered.get)
    length = covered[axis] * cell.dbu
    problems = []
    if length < entry["length"] - cell.dbu / 2:
        problems.append(("short", f"runs {length:.3f} um of {entry['length']:g} um between {first} and {second}"))

    # Trace each end beyond the run with the rest of the strip left out
    shielded = [box for a, box in runs if a == axis and not (strips & db.Region(box)).is_empty()]
    run_low = min(span(box, axis)[0] for box in shielded)
    run_high = max(span(box, axis)[1] for box in shielded)
    inside = db.Region()
    for box in shielded:
        inside += strips & db.Region(box)
    across = span(inside.bbox(), "y" if axis == "x" else "x")
    untied = []
    for side, limit in (("low", run_low), ("high", run_high)):
        end = strips & db.Region(beyond(cell, axis, side, limit))
        if end.is_empty():
            untied.append(f"{side} end stops inside the run")
            continue
        rest = (cell.conductors[layer] - strips + end).merged()

        # A label text on the strip's own extension names the strip but ties nothing
        extension = end & db.Region(along(cell, axis, across))
        if net not in cell.labels(cell.grow({layer: end}, {layer: rest}), {layer: extension}):
            untied.append(f"{side} end has no tie to {net}")
    if len(untied) == 1:
        problems.append(("grounded at one end only", untied[0]))
    elif untied:
        problems.append(("grounded at neither end", "; ".join(untied)))

    if problems:
        return problems[0][0], "; ".join(detail if status == problems[0][0] else f"{status}: {detail}"
                                        for status, detail in problems)
    return "pass", None


# Command

def main(arguments):
    if len(arguments) != 2:
        print("usage: layout_check.py REQUIREMENTS_JSON GDS_DIR")
        return 2
    start = time.monotonic()
    requirements, gds_dir = arguments
    print(f"layout_check: reading {requirements}", flush=True)
    try:
        required, drawn = read_requirements(requirements)
    except (CheckError, OSError, UnicodeDecodeError) as error:
        print(f"layout_check: FAIL {error}")
        return 1
    print(f"layout_check: {len(required)} required, {len(drawn)} drawn entries, GDS from {gds_dir}", flush=True)

    failures = 0
    cells = {}
    for entry in required:
        label = describe(entry)
        try:
            if entry["cell"] not in cells:
                cells[entry["cell"]] = CellLayout(gds_dir, entry["cell"])
            check = check_ring if entry["type"] == "ring" else check_shield
            status, detail = check(cells[entry["cell"]], entry)
        except CheckError as error:
            status, detail = "error", str(error)
        except Exception as error:
            status, detail = "error", f"check crashed: {type(error).__name__}: {error}"
        if status == "pass":
            print(f"{label}: pass", flush=True)
        else:
            failures += 1
            print(f"{label}: FAIL {status}: {detail}", flush=True)

    # Match each drawn entry to a required one
    for entry in drawn:
        if is_listed(entry, required):
            print(f"drawn {describe(entry)}: listed", flush=True)
        else:
            failures += 1
            print(f"drawn {describe(entry)}: FAIL not in the required list", flush=True)

    elapsed = time.monotonic() - start
    total = len(required) + len(drawn)
    verdict = "PASS" if failures == 0 else "FAIL"
    print(f"layout_check: {verdict}, {failures} of {total} entries failed in {elapsed:.2f} s")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
