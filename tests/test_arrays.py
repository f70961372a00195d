# Array, mirror, driver and ring tests

import shlex
from pathlib import Path

import pytest

import lortile_magic as magic

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5",
}
CHANNEL = {device: layers[2] for device, layers in magic.DIFFUSION_LAYERS.items()}

# SKY130 well rules: nwell.8 spacing, nwell.5a and nwell.5a,7 straddle of the deep n-well edge
WELL_SPACING = 2.0
DNW_OUTSIDE = 0.4
DNW_INSIDE = 1.03
EPSILON = 1e-6


def tcl_units(units):
    return " ".join(f"{name} {{{' '.join(nets)}}}" for name, nets in units.items())


# Common-centroid cases: device, pattern, rows, units

SHARED_UNITS = {"A": ("VSS", "GA", "DA"), "B": ("VSS", "GB", "DB")}
SPLIT_UNITS = {"A": ("SA", "GA", "DA"), "B": ("SB", "GB", "DB")}
CENTROID_CASES = {
    "arr_cc_symmetric": ("nfet_01v8", "D A B B A D", 3, SHARED_UNITS),
    "arr_cc_two_rows": ("nfet_01v8", "D A A B B D", 2, SHARED_UNITS),
    "arr_cc_four_rows": ("nfet_01v8", "D A A B B D", 4, SPLIT_UNITS),
    "arr_cc_thick": ("nfet_g5v0d10v5", "A A B A B B", 2, SHARED_UNITS),
}


def centroid_command(cell, device, pattern, rows, units):
    length = 0.5 if device != "nfet_01v8" else 0.15
    return (f"lortile::common_centroid {cell} -device {device} -w 1 -l {length} -pattern {{{pattern}}} "
            f"-rows {rows} -units {{{tcl_units(units)}}} -bulk VSS -ring VSS")


# Mirror cases: input, cascode, reference units, ratios, supply, ring

MIRROR_CASES = {
    "arr_mirror_sink": (("nfet_01v8", 2, 1), ("nfet_g5v0d10v5", 2, 0.5), 2, (1, 2), "VSS", "VSS"),
    "arr_mirror_sink_three": (("nfet_01v8", 1, 0.5), ("nfet_g5v0d10v5", 1, 0.5), 4, (1, 3, 2), "VSS", "VSS"),
    "arr_mirror_source": (("pfet_g5v0d10v5", 2, 2), ("pfet_g5v0d10v5", 2, 0.5), 2, (1, 2), "VDD", "VSS"),
    "arr_mirror_source_high": (("pfet_g5v0d10v5", 1, 1), ("pfet_g5v0d10v5", 1, 0.5), 4, (2, 1), "VDDH", "VSS"),
}


def mirror_command(cell, first, second, reference, ratios, supply, ring):
    return (f"lortile::cascode_mirror {cell} -input {{{' '.join(map(str, first))}}} "
            f"-cascode {{{' '.join(map(str, second))}}} -ref_units {reference} "
            f"-ratios {{{' '.join(map(str, ratios))}}} -supply {supply} -ring {ring}")


# Driver cases: wn, wp, l, first stage fingers, output stage fingers (nmos, pmos)

DRIVER_CASES = {
    "arr_driver": (1, 2, 0.5, (2, 2), (4, 4)),
    "arr_driver_uneven": (1, 2, 0.5, (4, 2), (2, 6)),
}
DRIVER_PORTS = ["EN", "CG", "VDD", "VCG", "VSS"]


def driver_command(cell, wn, wp, length, first, output):
    return (f"lortile::enable_driver {cell} -wn {wn} -wp {wp} -l {length} "
            f"-first {{{first[0]} {first[1]}}} -output {{{output[0]} {output[1]}}}")


# Ring cases: cell, inner cell, net

RING_CASES = [
    ("arr_ring_pinner", "lortile::device_row arr_ring_pinner -device pfet_g5v0d10v5 -w 2 -l 0.5 -fingers 2 "
                        "-nets {VDD G D} -bulk VDD -ring {}"),
    ("arr_ring_ninner", "lortile::device_row arr_ring_ninner -device nfet_01v8 -w 2 -l 0.15 -fingers 2 "
                        "-nets {VSS G D} -bulk VSS -ring {}"),
    ("arr_ring_ntap", "lortile::ntap_ring arr_ring_ntap -net VDD -around arr_ring_pinner"),
    ("arr_ring_pwell", "lortile::ptap_ring arr_ring_pwell -net VSS -around arr_ring_ninner"),
    ("arr_ring_dnw", "lortile::dnw_ring arr_ring_dnw -net VDD -around arr_ring_pwell"),
    ("arr_ring_dnw_outer", "lortile::ptap_ring arr_ring_dnw_outer -net VSS -around arr_ring_dnw"),
]
WRAPPED = {"arr_ring_ntap": ("arr_ring_pinner", "VDD"), "arr_ring_pwell": ("arr_ring_ninner", "VSS"),
           "arr_ring_dnw": ("arr_ring_pwell", "VDD"), "arr_ring_dnw_outer": ("arr_ring_dnw", "VSS")}

CENTROID = "lortile::common_centroid {cell} -device nfet_01v8 -w 1 -l 0.15 -units {{A {{VSS GA DA}}}} -bulk VSS -ring VSS"
MIRROR = "lortile::cascode_mirror {cell} -input {{nfet_01v8 1 0.5}} -cascode {{nfet_g5v0d10v5 1 0.5}} -supply VSS -ring VSS"
DRIVER = "lortile::enable_driver {cell} -wn 1 -wp 2 -l 0.5"

# Name, command, words the message must hold
BAD_CASES = [
    ("cc_rows_one", CENTROID + " -pattern {{D A D}} -rows 1", ["-rows", "1"]),
    ("cc_rows_text", CENTROID + " -pattern {{D A D}} -rows x", ["-rows", "x"]),
    ("cc_pattern_empty", CENTROID + " -pattern {{}} -rows 2", ["-pattern"]),
    ("cc_pattern_blank", CENTROID + " -pattern {{   }} -rows 2", ["-pattern"]),
    ("mirror_mixed_n_p", MIRROR.replace("nfet_g5v0d10v5 1 0.5", "pfet_g5v0d10v5 1 0.5"), ["-cascode", "NMOS", "PMOS"]),
    ("mirror_mixed_p_n", MIRROR.replace("nfet_01v8 1 0.5", "pfet_g5v0d10v5 1 0.5") + " -supply VDD",
     ["-cascode", "NMOS", "PMOS"]),
    ("mirror_ref_odd", MIRROR + " -ref_units 3", ["-ref_units", "3"]),
    ("mirror_ref_one", MIRROR + " -ref_units 1", ["-ref_units", "1"]),
    ("mirror_ratio_zero", MIRROR + " -ratios {{1 0}}", ["-ratios", "0"]),
    ("mirror_ratio_fraction", MIRROR + " -ratios {{1.5}}", ["-ratios", "1.5"]),
    ("mirror_ratios_empty", MIRROR + " -ratios {{}}", ["-ratios"]),
    ("mirror_ratio_text", MIRROR + " -ratios {{1 x}}", ["-ratios", "x"]),
    ("mirror_sink_supply", MIRROR + " -supply VDD", ["-supply", "-ring"]),
    ("driver_first_odd", DRIVER + " -first {{3 2}}", ["-first", "3"]),
    ("driver_output_zero", DRIVER + " -output {{2 0}}", ["-output", "0"]),
    ("driver_first_one_count", DRIVER + " -first {{2}}", ["-first"]),
    ("driver_output_text", DRIVER + " -output {{2 x}}", ["-output", "x"]),
    ("driver_first_negative", DRIVER + " -first {{2 -2}}", ["-first", "-2"]),
]
for proc in ("ntap_ring", "dnw_ring"):
    BAD_CASES += [
        (f"{proc}_no_around", f"lortile::{proc} {{cell}} -net VDD", ["-around"]),
        (f"{proc}_undrawn", f"lortile::{proc} {{cell}} -net VDD -around arr_never_drawn", ["-around", "arr_never_drawn"]),
        (f"{proc}_net_empty", f"lortile::{proc} {{cell}} -net {{{{}}}} -around arr_ring_pinner", ["-net"]),
        (f"{proc}_kit", f"lortile::{proc} {{cell}} -net VDD -around arr_ring_pinner -kit nokit", ["kit", "nokit"]),
    ]
BAD_CASES += [
    ("ptap_ring_undrawn", "lortile::ptap_ring {cell} -net VSS -around arr_never_drawn", ["-around", "arr_never_drawn"]),
    ("ptap_ring_net_empty", "lortile::ptap_ring {cell} -net {{}} -around arr_ring_ninner", ["-net"]),
]


EXTRACTED = list(CENTROID_CASES) + list(MIRROR_CASES) + list(DRIVER_CASES)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    cases = [(cell, centroid_command(cell, *spec)) for cell, spec in CENTROID_CASES.items()]
    cases += [(cell, mirror_command(cell, *spec)) for cell, spec in MIRROR_CASES.items()]
    cases += [(cell, driver_command(cell, *spec)) for cell, spec in DRIVER_CASES.items()]
    cases += RING_CASES
    cases += magic.refusal_cases(BAD_CASES, "arr_bad_")

    # Extract the cells so that Magic names each channel's gate and well apart from the library's netlist
    cases += [(f"extract_{cell}", f"load {cell}; extract all") for cell in EXTRACTED]
    return magic.run_batch(cases, tmp_path_factory.mktemp("arrays"))


def drawn(run, cell):
    magic.succeeded(run[0], cell)
    return magic.read_cell(run[1], cell)


def terminals(finger):
    return finger["drain"], finger["gate"], finger["source"], finger["bulk"]


def is_dummy(finger, bulk):
    return set(terminals(finger)) == {bulk}


# Layout readers

def mag_scale(path):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "magscale":
            return magic.LAMBDA_UM * int(fields[1]) / int(fields[2])
    raise ValueError(f"{path}: no magscale line")


def extracted_devices(run, cell):
    """Devices of Magic's extraction: model, a point of the channel in um, substrate and gate nets."""
    results, outdir = run
    status, text = results[f"extract_{cell}"]
    assert status == "ok", f"extraction of {cell} failed: {text}"
    path = outdir / f"{cell}.ext"
    assert path.is_file(), f"no {path}"
    scale = mag_scale(outdir / f"{cell}.mag")
    devices = []
    for line in path.read_text().splitlines():
        if not line.startswith("device "):
            continue
        fields = shlex.split(line)
        nets = [field for field in fields[7:] if "=" not in field]
        devices.append({"model": fields[2], "x": int(fields[3]) * scale, "y": int(fields[4]) * scale,
                        "substrate": nets[0], "gate": nets[1]})
    assert devices, f"{path} holds no device"
    return devices


def channels(mag, device):
    rects = mag["rects"].get(CHANNEL[device], [])
    assert rects, f"no {CHANNEL[device]} in the cell"
    return rects


def named_channels(mag, devices, device):
    """Each channel rect of a device type with its extracted device."""
    named = []
    for rect in channels(mag, device):
        inside = [found for found in devices if found["model"] == MODELS[device]
                  and rect[0] - EPSILON <= found["x"] < rect[2] and rect[1] - EPSILON <= found["y"] < rect[3]]
        assert len(inside) == 1, f"channel {rect} holds {len(inside)} extracted devices"
        named.append((rect, inside[0]))
    return named


def rows_of(named):
    """Channels grouped into rows by their bottom edge, bottom row first, each sorted by x."""
    rows = {}
    for rect, device in named:
        rows.setdefault(round(rect[1], 4), []).append((rect, device))
    return [sorted(rows[y], key=lambda item: item[0][0]) for y in sorted(rows)]


def area(rect):
    return max(0.0, rect[2] - rect[0]) * max(0.0, rect[3] - rect[1])


def overlap(first, second):
    return area((max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3])))


def covered(rect, cover):
    """True when the tiles of one plane in cover, which never overlap, cover rect whole."""
    return sum(overlap(rect, tile) for tile in cover) >= area(rect) - EPSILON


def centre(rect):
    return (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2


# Refused parameters

@pytest.mark.parametrize("name, words", magic.refusal_params(BAD_CASES))
def test_bad_parameter_is_refused(run, name, words):
    magic.assert_refused(*run, name, words, "arr_bad_")


# Common-centroid arrays

def centroid_rows(cell):
    device, pattern, count, units = CENTROID_CASES[cell]
    tokens = pattern.split()
    return [tokens if row % 2 == 0 else tokens[::-1] for row in range(count)]


def finger_terminals(token, units):
    if token == "D":
        return ("VSS",) * 4
    source, gate, drain = units[token]
    return drain, gate, source, "VSS"


@pytest.mark.parametrize("cell", sorted(CENTROID_CASES))
def test_common_centroid_netlist_mirrors_each_row(run, cell):
    device, pattern, count, units = CENTROID_CASES[cell]
    mag, (ports, fingers) = drawn(run, cell)
    assert len(fingers) == count * 2 * len(pattern.split())
    expected = [finger_terminals(token, units) for row in centroid_rows(cell) for token in row for finger in (1, 2)]
    assert [terminals(finger) for finger in fingers] == expected
    assert {finger["model"] for finger in fingers} == {MODELS[device]}


@pytest.mark.parametrize("cell", sorted(CENTROID_CASES))
def test_common_centroid_layout_mirrors_each_row(run, cell):
    device, pattern, count, units = CENTROID_CASES[cell]
    mag, netlist = drawn(run, cell)
    rows = rows_of(named_channels(mag, extracted_devices(run, cell), device))
    assert len(rows) == count, f"{len(rows)} rows of channels"
    for index, (row, tokens) in enumerate(zip(rows, centroid_rows(cell))):
        expected = [finger_terminals(token, units)[1] for token in tokens for finger in (1, 2)]
        assert [found["gate"] for rect, found in row] == expected, f"row {index}"


@pytest.mark.parametrize("cell", sorted(CENTROID_CASES))
def test_common_centroid_centres_coincide(run, cell):
    device, pattern, count, units = CENTROID_CASES[cell]
    mag, netlist = drawn(run, cell)
    centres = {}
    for rect, found in named_channels(mag, extracted_devices(run, cell), device):
        centres.setdefault(found["gate"], []).append(centre(rect))
    means = {gate: (sum(x for x, y in points) / len(points), sum(y for x, y in points) / len(points))
             for gate, points in centres.items()}
    print(f"{cell}: channel centroids {means}")
    assert len(centres["GA"]) == len(centres["GB"]) > 0
    assert means["GA"] == pytest.approx(means["GB"], abs=EPSILON)


# Cascode mirrors

def mirror_levels(cell, fingers):
    first, second, reference, ratios, supply, ring = MIRROR_CASES[cell]
    bulk = supply if first[0].startswith("pfet") else ring
    sizes = {}
    for role, (device, width, length) in (("input", first), ("cascode", second)):
        sizes[(MODELS[device], float(width), float(length))] = role
    levels = {"input": [], "cascode": []}
    for finger in fingers:
        if is_dummy(finger, bulk):
            continue
        role = sizes.get((finger["model"], finger["w"], finger["l"]))
        assert role, f"{finger['name']} is {finger['model']} w={finger['w']} l={finger['l']}, of neither level"
        levels[role].append(finger)
    return levels


@pytest.mark.parametrize("cell", sorted(MIRROR_CASES))
def test_mirror_ports(run, cell):
    first, second, reference, ratios, supply, ring = MIRROR_CASES[cell]
    mag, (ports, fingers) = drawn(run, cell)
    expected = ["IREF"] + [f"OUT{k}" for k in range(1, len(ratios) + 1)] + [supply]
    if ring not in expected:
        expected.append(ring)
    assert ports == expected


@pytest.mark.parametrize("cell", sorted(MIRROR_CASES))
def test_mirror_reference_is_diode_connected(run, cell):
    first, second, reference, ratios, supply, ring = MIRROR_CASES[cell]
    mag, (ports, fingers) = drawn(run, cell)
    levels = mirror_levels(cell, fingers)
    below = [finger for finger in levels["input"] if finger["drain"] == "XR"]
    above = [finger for finger in levels["cascode"] if finger["drain"] == "IREF"]
    assert len(below) == len(above) == 2 * reference
    assert {(finger["gate"], finger["source"]) for finger in below} == {("XR", supply)}
    assert {(finger["gate"], finger["source"]) for finger in above} == {("IREF", "XR")}


@pytest.mark.parametrize("cell", sorted(MIRROR_CASES))
def test_mirror_output_fingers_follow_ratios(run, cell):
    first, second, reference, ratios, supply, ring = MIRROR_CASES[cell]
    mag, (ports, fingers) = drawn(run, cell)
    levels = mirror_levels(cell, fingers)
    assert {finger["gate"] for finger in levels["input"]} == {"XR"}
    assert {finger["source"] for finger in levels["input"]} == {supply}
    assert {finger["gate"] for finger in levels["cascode"]} == {"IREF"}
    middles = set()
    for index, ratio in enumerate(ratios, 1):
        above = [finger for finger in levels["cascode"] if finger["drain"] == f"OUT{index}"]
        sources = {finger["source"] for finger in above}
        assert len(sources) == 1, f"OUT{index} cascodes have sources {sources}"
        middle = sources.pop()
        below = [finger for finger in levels["input"] if finger["drain"] == middle]
        print(f"{cell} OUT{index}: {len(below)} input and {len(above)} cascode fingers through {middle}")
        assert len(below) == len(above) == 2 * ratio * reference
        middles.add(middle)
    assert len(middles) == len(ratios) and "XR" not in middles
    branches = len(levels["input"]) - 2 * reference
    assert branches == sum(2 * ratio * reference for ratio in ratios), "input fingers outside every branch"


@pytest.mark.parametrize("cell", sorted(MIRROR_CASES))
def test_mirror_bulk(run, cell):
    first, second, reference, ratios, supply, ring = MIRROR_CASES[cell]
    mag, (ports, fingers) = drawn(run, cell)
    bulk = supply if first[0].startswith("pfet") else ring
    assert {finger["bulk"] for finger in fingers} == {bulk}


@pytest.mark.parametrize("cell", sorted(cell for cell, spec in MIRROR_CASES.items() if spec[0][0].startswith("pfet")))
def test_sourcing_mirror_sits_in_its_well(run, cell):
    first, second, reference, ratios, supply, ring = MIRROR_CASES[cell]
    mag, (ports, fingers) = drawn(run, cell)
    wells = mag["rects"].get("nwell", [])
    assert wells, "no n-well"
    for layer in ("mvpmos", "mvpdiff"):
        outside = [rect for rect in mag["rects"][layer] if not covered(rect, wells)]
        assert not outside, f"{layer} outside the n-well: {outside[:3]}"
    named = named_channels(mag, extracted_devices(run, cell), "pfet_g5v0d10v5")
    assert len(named) == len(fingers)
    assert {found["substrate"] for rect, found in named} == {supply}


# Enable drivers

def driver_groups(fingers):
    groups = {}
    for finger in fingers:
        kind = "p" if finger["model"] == MODELS["pfet_g5v0d10v5"] else "n"
        stage = "first" if finger["gate"] == "EN" else "output"
        groups.setdefault((stage, kind), []).append(finger)
    return groups


@pytest.mark.parametrize("cell", sorted(DRIVER_CASES))
def test_driver_netlist(run, cell):
    wn, wp, length, first, output = DRIVER_CASES[cell]
    mag, (ports, fingers) = drawn(run, cell)
    assert ports == DRIVER_PORTS
    assert {finger["model"] for finger in fingers} == {MODELS["nfet_g5v0d10v5"], MODELS["pfet_g5v0d10v5"]}
    groups = driver_groups(fingers)
    expected = {
        ("first", "n"): (("ENB", "EN", "VSS", "VSS"), first[0], wn),
        ("first", "p"): (("ENB", "EN", "VDD", "VDD"), first[1], wp),
        ("output", "n"): (("CG", "ENB", "VSS", "VSS"), output[0], wn),
        ("output", "p"): (("CG", "ENB", "VCG", "VCG"), output[1], wp),
    }
    assert set(groups) == set(expected)
    for key, (nets, count, width) in expected.items():
        assert {terminals(finger) for finger in groups[key]} == {nets}, key
        assert len(groups[key]) == count, key
        assert {(finger["w"], finger["l"]) for finger in groups[key]} == {(width, length)}, key


@pytest.mark.parametrize("cell", sorted(DRIVER_CASES))
def test_driver_pmos_sit_in_separate_wells(run, cell):
    wn, wp, length, first, output = DRIVER_CASES[cell]
    mag, netlist = drawn(run, cell)
    wells = magic.islands(mag["rects"].get("nwell", []))
    assert len(wells) == 2, f"{len(wells)} n-wells"
    named = named_channels(mag, extracted_devices(run, cell), "pfet_g5v0d10v5")
    assert len(named) == first[1] + output[1]
    homes = {}
    for rect, found in named:
        home = [index for index, well in enumerate(wells) if covered(rect, well)]
        assert len(home) == 1, f"channel {rect} lies in {len(home)} n-wells"
        homes.setdefault(found["gate"], set()).add((home[0], found["substrate"]))
    print(f"{cell}: pmos wells by gate {homes}")
    assert set(homes) == {"EN", "ENB"}
    assert len(homes["EN"]) == len(homes["ENB"]) == 1
    (first_well, first_net), = homes["EN"]
    (output_well, output_net), = homes["ENB"]
    assert first_well != output_well
    assert (first_net, output_net) == ("VDD", "VCG")
    gap = magic.spacing(wells[0], wells[1])
    print(f"{cell}: n-wells {gap:.3f} um apart")
    assert gap >= WELL_SPACING - EPSILON


# Rings

def read_instances(path, cell):
    """Ports and instance lines (as field lists) of one subcircuit, and the names of every subcircuit."""
    ports, instances, names, inside = None, [], [], False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            names.append(fields[1])
            if fields[1] == cell:
                ports, inside = fields[2:], True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].upper().startswith("X"):
            instances.append(fields)
    assert ports is not None, f"{path}: no subcircuit {cell}"
    return ports, instances, names


@pytest.mark.parametrize("cell", sorted(WRAPPED))
def test_ring_netlist_places_the_inner_cell(run, cell):
    inner, net = WRAPPED[cell]
    results, outdir = run
    drawn(run, cell)
    inner_ports = read_instances(outdir / f"{inner}.spice", inner)[0]
    ports, instances, names = read_instances(outdir / f"{cell}.spice", cell)
    assert instances == [["X1", *inner_ports, inner]]
    assert ports == inner_ports + ([net] if net not in inner_ports else [])
    assert inner in names, f"{cell}.spice does not carry {inner}"
    assert read_instances(outdir / f"{cell}.spice", inner)[0] == inner_ports


def test_dnw_ring_straddles_the_deep_well_edge(run):
    mag, netlist = drawn(run, "arr_ring_dnw")
    deep = magic.islands(mag["rects"].get("dnwell", []))
    assert len(deep) == 1, f"{len(deep)} deep n-wells"
    x1, y1, x2, y2 = magic.bounds(deep[0])
    assert sum(area(rect) for rect in deep[0]) == pytest.approx((x2 - x1) * (y2 - y1)), "the deep n-well is no rectangle"
    bands = magic.islands(mag["rects"].get("nwell", []))
    assert len(bands) == 1, f"{len(bands)} n-well islands"
    outer = (x1 - DNW_OUTSIDE, y1 - DNW_OUTSIDE, x2 + DNW_OUTSIDE, y2 + DNW_OUTSIDE)
    hole = (x1 + DNW_INSIDE, y1 + DNW_INSIDE, x2 - DNW_INSIDE, y2 - DNW_INSIDE)
    print(f"deep n-well {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}, n-well band {magic.bounds(bands[0])}")
    assert magic.bounds(bands[0]) == pytest.approx(outer, abs=EPSILON)
    assert not [rect for rect in bands[0] if overlap(rect, hole) > EPSILON], "n-well inside the band's hole"
    assert sum(area(rect) for rect in bands[0]) == pytest.approx(area(outer) - area(hole), abs=EPSILON)


def test_ntap_ring_taps_sit_in_its_well(run):
    mag, netlist = drawn(run, "arr_ring_ntap")
    taps = mag["rects"].get("mvnsubdiff", [])
    assert taps, "no N+ taps"
    wells = mag["rects"].get("nwell", [])
    assert not [rect for rect in taps if not covered(rect, wells)], "N+ tap outside the n-well"


# Drawn files

@pytest.mark.parametrize("cell", sorted(CENTROID_CASES) + sorted(MIRROR_CASES) + sorted(DRIVER_CASES) + sorted(WRAPPED))
def test_port_labels_match_subckt(run, cell):
    mag, (ports, fingers) = drawn(run, cell)
    magic.assert_ports_labelled(mag, ports)
