# Layout library tests

import re
from collections import Counter
from fractions import Fraction

import pytest

import lortile_magic as magic
from lortile_magic import ROOT

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5",
}

# Diffusion spacing across a break, from the SKY130 rules (difftap.3, difftap.15a)
BREAK_SPACING = {"nfet_01v8": 0.27, "nfet_g5v0d10v5": 0.30, "pfet_g5v0d10v5": 0.30}
LENGTH = {"nfet_01v8": 0.15, "nfet_g5v0d10v5": 0.5, "pfet_g5v0d10v5": 0.5}
BULK = {"nfet_01v8": "VSS", "nfet_g5v0d10v5": "VSS", "pfet_g5v0d10v5": "VDD"}

PATTERN = "D A B A B D"
UNITS = {"A": ("VSS", "GA", "DA"), "B": ("VSS", "GB", "DB")}

CASCODE_PATTERN = "D A B B A D"
CASCODE_UNITS = {"A": ("VSS", "GA", "XA", "CG", "OUTA"), "B": ("VSS", "GB", "XB", "CG", "OUTB")}
CASCODE_PORTS = ["OUTB", "OUTA", "CG", "VSS", "GB", "GA"]

SEGMENT_PORTS = ["GP", "GN", "CG1", "CG2", "CG4", "OUTP", "OUTN", "VSS"]


def tcl_units(units):
    return " ".join(f"{name} {{{' '.join(nets)}}}" for name, nets in units.items())


def example_cells():
    text = (ROOT / "layout" / "examples.tcl").read_text()
    return re.findall(r"^lortile::\w+\s+(\w+)", text, flags=re.MULTILINE)


# Cases of the Magic run

GOOD_CASES = [
    ("rule_poly_2", "lortile::rule poly.2"),
    ("rule_difftap_3", "lortile::rule difftap.3"),
    ("rule_difftap_15a", "lortile::rule difftap.15a"),
    ("rule_missing", "lortile::rule poly.99"),
    ("examples", f"source {{{ROOT / 'layout' / 'examples.tcl'}}}"),
    ("lib_row", "lortile::device_row lib_row -device nfet_01v8 -w 1 -l 0.15 -fingers 4 -nets {VSS G D} "
                "-bulk VSS -ring VSS"),
    ("lib_interdigitated", f"lortile::interdigitated lib_interdigitated -device nfet_01v8 -w 2 -l 0.15 "
                           f"-pattern {{{PATTERN}}} -units {{{tcl_units(UNITS)}}} -bulk VSS -ring VSS "
                           f"-ports {{GA GB DA DB VSS}}"),
    ("lib_cascode", f"lortile::cascode_stack lib_cascode -input {{nfet_01v8 2 0.15}} "
                    f"-cascode {{nfet_g5v0d10v5 2 0.5}} -pattern {{{CASCODE_PATTERN}}} "
                    f"-units {{{tcl_units(CASCODE_UNITS)}}} -bulk VSS -ring VSS "
                    f"-ports {{{' '.join(CASCODE_PORTS)}}}"),
]

for device, bulk in BULK.items():
    GOOD_CASES.append((f"lib_share_{device}",
                       f"lortile::interdigitated lib_share_{device} -device {device} -w 1 -l {LENGTH[device]} "
                       f"-pattern {{{PATTERN}}} -units {{A {{{bulk} GA DA}} B {{{bulk} GB DB}}}} "
                       f"-bulk {bulk} -ring VSS"))
    GOOD_CASES.append((f"lib_split_{device}",
                       f"lortile::interdigitated lib_split_{device} -device {device} -w 1 -l {LENGTH[device]} "
                       f"-pattern {{A B}} -units {{A {{SA GA DA}} B {{SB GB DB}}}} -bulk {bulk} -ring VSS"))

LIMIT_CASES = {
    "lib_limit_thin": ("nfet_01v8", 0.42, 0.15),
    "lib_limit_thin_grid": ("nfet_01v8", 0.425, 0.155),
    "lib_limit_thick": ("nfet_g5v0d10v5", 0.42, 0.5),
    "lib_limit_pfet": ("pfet_g5v0d10v5", 0.42, 0.5),
}
for cell, (device, width, length) in LIMIT_CASES.items():
    bulk = BULK[device]
    GOOD_CASES.append((cell, f"lortile::device_row {cell} -device {device} -w {width} -l {length} -fingers 2 "
                             f"-nets {{{bulk} G D}} -bulk {bulk} -ring VSS"))

SEGMENT_CASES = [
    ("params", f"source {{{ROOT / 'design' / 'params.tcl'}}}"),
    ("segment_array", f"source {{{ROOT / 'layout' / 'segment_array.tcl'}}}"),
    ("segments_path_a", "dict get $params path_a segments"),
    ("pattern_path_a", "segment_pattern [dict get $params path_a segments]"),
    ("pattern_listed", "segment_pattern {1 4 2 8 4 16}"),
    ("pattern_odd", "segment_pattern {1 3 2 8 4 16}"),
    ("pattern_halved", "segment_pattern {1 2 2 4 4 8}"),
]

ROW = "lortile::device_row {cell} -device nfet_01v8 -w 1 -l 0.15 -fingers 2 -nets {{VSS G D}} -bulk VSS -ring VSS"
PAIR = "lortile::interdigitated {cell} -device nfet_01v8 -w 1 -l 0.15 -bulk VSS -ring VSS"
STACK = ("lortile::cascode_stack {cell} -input {{nfet_01v8 1 0.15}} -cascode {{nfet_g5v0d10v5 1 0.5}} "
         "-units {{A {{VSS G X CG OUT}}}} -bulk VSS -ring VSS")

# Name, command, words the message must hold
BAD_CASES = [
    ("w_negative", ROW + " -w -1", ["-w", "-1"]),
    ("w_off_grid", ROW + " -w 0.4213", ["-w", "0.4213"]),
    ("w_under_minimum", ROW + " -w 0.41", ["-w", "0.41"]),
    ("l_under_thin", ROW + " -l 0.1", ["-l", "0.1"]),
    ("l_under_thick", ROW + " -device nfet_g5v0d10v5 -l 0.3", ["-l", "0.3"]),
    ("l_under_pfet", ROW + " -device pfet_g5v0d10v5 -nets {{VDD G D}} -bulk VDD -l 0.3", ["-l", "0.3"]),
    ("device_unknown", ROW + " -device nfet_99", ["device", "nfet_99"]),
    ("fingers_odd", ROW + " -fingers 3", ["-fingers", "3"]),
    ("pattern_empty", PAIR + " -pattern {{}} -units {{A {{VSS G D}}}}", ["-pattern"]),
    ("pattern_blank", PAIR + " -pattern {{  }} -units {{A {{VSS G D}}}}", ["-pattern"]),
    ("pattern_undefined_unit", PAIR + " -pattern {{D A C D}} -units {{A {{VSS G D}}}}", ["-pattern", "C"]),
    ("stack_pattern_empty", STACK + " -pattern {{}}", ["-pattern"]),
    ("stack_pattern_undefined_unit", STACK + " -pattern {{D A Z D}}", ["-pattern", "Z"]),
    ("stack_l_under", STACK.replace("nfet_g5v0d10v5 1 0.5", "nfet_g5v0d10v5 1 0.3") + " -pattern {{A}}",
     ["-l", "0.3"]),
    ("kit_on_row", ROW + " -kit nokit", ["kit", "nokit"]),
    ("kit_on_interdigitated", PAIR + " -pattern {{A}} -units {{A {{VSS G D}}}} -kit nokit", ["kit", "nokit"]),
    ("kit_on_stack", STACK + " -pattern {{A}} -kit nokit", ["kit", "nokit"]),
    ("kit_on_ring", "lortile::ptap_ring {cell} -net VSS -width 4 -height 4 -kit nokit", ["kit", "nokit"]),
]

# The refused setup goes last, then one proc shows the kit was left alone
LAST_CASES = [
    ("kit_on_setup", "lortile::setup -kit nokit"),
    ("lib_after_setup", ROW.format(cell="lib_after_setup")),
]
SETUP_WORDS = ["kit", "nokit"]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    cases = list(GOOD_CASES) + list(SEGMENT_CASES) + magic.refusal_cases(BAD_CASES, "lib_bad_") + LAST_CASES
    return magic.run_batch(cases, tmp_path_factory.mktemp("library"))


def succeeded(run, name):
    return magic.succeeded(run[0], name)


def drawn(run, cell):
    succeeded(run, cell)
    return magic.read_cell(run[1], cell)


# Rule table

@pytest.mark.parametrize("name, value", [("poly_2", "210"), ("difftap_3", "270"), ("difftap_15a", "300")])
def test_rule_table_returns_known_rule(run, name, value):
    assert succeeded(run, f"rule_{name}") == value


def test_rule_table_refuses_missing_rule(run):
    status, text = run[0]["rule_missing"]
    assert status == "error"
    assert "poly.99" in text


# Parameter checks

@pytest.mark.parametrize("name, words", magic.refusal_params(BAD_CASES) +
                         [pytest.param("kit_on_setup", SETUP_WORDS, id="kit_on_setup")])
def test_bad_parameter_is_refused(run, name, words):
    magic.assert_refused(*run, name, words, "lib_bad_")


def test_refused_setup_keeps_the_kit(run):
    assert run[0]["kit_on_setup"][0] == "error"
    succeeded(run, "lib_after_setup")


@pytest.mark.parametrize("cell", sorted(LIMIT_CASES))
def test_value_at_limit_is_accepted(run, cell):
    device, width, length = LIMIT_CASES[cell]
    mag, (ports, devices) = drawn(run, cell)
    assert len(devices) == 2
    for finger in devices:
        assert finger["model"] == MODELS[device]
        assert finger["w"] == pytest.approx(width, abs=1e-9)
        assert finger["l"] == pytest.approx(length, abs=1e-9)


# Diffusion sharing

def row_islands(mag, device):
    layers = magic.DIFFUSION_LAYERS[device]
    rects = [rect for layer in layers for rect in mag["rects"].get(layer, [])]
    assert rects, f"no {'/'.join(layers)} in the cell"
    return magic.islands(rects)


def channels_in(mag, device, island):
    x1, y1, x2, y2 = magic.bounds(island)
    channel_layer = magic.DIFFUSION_LAYERS[device][2]
    return [rect for rect in mag["rects"][channel_layer] if x1 <= rect[0] and rect[2] <= x2]


@pytest.mark.parametrize("device", sorted(BULK))
def test_shared_source_gives_one_island(run, device):
    mag, netlist = drawn(run, f"lib_share_{device}")
    found = row_islands(mag, device)
    assert len(found) == 1, f"{len(found)} diffusion islands, at x {[magic.bounds(i)[0] for i in found]}"
    x1, y1, x2, y2 = magic.bounds(found[0])
    assert y2 - y1 == pytest.approx(1.0, abs=1e-6)
    assert len(channels_in(mag, device, found[0])) == 2 * len(PATTERN.split())


@pytest.mark.parametrize("device", sorted(BULK))
def test_different_sources_break_the_diffusion(run, device):
    mag, netlist = drawn(run, f"lib_split_{device}")
    found = row_islands(mag, device)
    assert len(found) == 2, f"{len(found)} diffusion islands"
    gap = magic.spacing(found[0], found[1])
    assert gap >= BREAK_SPACING[device] - 1e-6, f"islands {gap:.3f} um apart"
    for island in found:
        assert len(channels_in(mag, device, island)) == 2


# Netlists of the procs

def expected_fingers(pattern, units, bulk):
    fingers = []
    for token in pattern.split():
        if token == "D":
            fingers += [(bulk, bulk, bulk, bulk)] * 2
        else:
            source, gate, drain = units[token]
            fingers += [(drain, gate, source, bulk)] * 2
    return fingers


def terminals(finger):
    return finger["drain"], finger["gate"], finger["source"], finger["bulk"]


def test_device_row_netlist(run):
    mag, (ports, devices) = drawn(run, "lib_row")
    assert [terminals(finger) for finger in devices] == [("D", "G", "VSS", "VSS")] * 4
    assert {(finger["model"], finger["w"], finger["l"]) for finger in devices} == {(MODELS["nfet_01v8"], 1.0, 0.15)}
    assert sorted(ports) == ["D", "G", "VSS"]


def test_interdigitated_netlist_follows_pattern(run):
    mag, (ports, devices) = drawn(run, "lib_interdigitated")
    assert [terminals(finger) for finger in devices] == expected_fingers(PATTERN, UNITS, "VSS")
    assert {(finger["model"], finger["w"], finger["l"]) for finger in devices} == {(MODELS["nfet_01v8"], 2.0, 0.15)}
    assert ports == ["GA", "GB", "DA", "DB", "VSS"]


def test_interdigitated_counts_per_net(run):
    mag, (ports, devices) = drawn(run, "lib_interdigitated")
    dummies = [finger for finger in devices if set(terminals(finger)) == {"VSS"}]
    assert len(dummies) == 4
    assert Counter(finger["gate"] for finger in devices) == {"VSS": 4, "GA": 4, "GB": 4}
    assert Counter(finger["drain"] for finger in devices) == {"VSS": 4, "DA": 4, "DB": 4}


def cascode_rows(devices):
    inputs = [finger for finger in devices if finger["model"] == MODELS["nfet_01v8"]]
    cascodes = [finger for finger in devices if finger["model"] == MODELS["nfet_g5v0d10v5"]]
    assert len(inputs) + len(cascodes) == len(devices), "a device of another model"
    return inputs, cascodes


def test_cascode_stack_ports_as_given(run):
    mag, (ports, devices) = drawn(run, "lib_cascode")
    assert ports == CASCODE_PORTS


def test_cascode_stack_rows_follow_pattern(run):
    mag, (ports, devices) = drawn(run, "lib_cascode")
    inputs, cascodes = cascode_rows(devices)
    tokens = [token for token in CASCODE_PATTERN.split() for finger in (1, 2)]
    assert len(inputs) == len(cascodes) == len(tokens)
    for token, below, above in zip(tokens, inputs, cascodes):
        assert (below["w"], below["l"], above["w"], above["l"]) == (2.0, 0.15, 2.0, 0.5)
        if token == "D":
            assert set(terminals(below)) == set(terminals(above)) == {"VSS"}
            continue
        source, gate, middle, cascode_gate, drain = CASCODE_UNITS[token]
        assert (below["gate"], below["source"], below["bulk"]) == (gate, source, "VSS")
        assert below["drain"] == middle
        assert (above["gate"], above["bulk"]) == (cascode_gate, "VSS")
        assert {above["drain"], above["source"]} == {middle, drain}


def test_cascode_stack_input_drain_is_cascode_source(run):
    mag, (ports, devices) = drawn(run, "lib_cascode")
    inputs, cascodes = cascode_rows(devices)
    for below, above in zip(inputs, cascodes):
        assert above["source"] == below["drain"], f"{above['name']} source {above['source']}, " \
                                                  f"{below['name']} drain {below['drain']}"


def test_cascode_stack_draws_input_under_cascode(run):
    mag, netlist = drawn(run, "lib_cascode")
    inputs = mag["rects"]["nmos"]
    cascodes = mag["rects"]["mvnmos"]
    assert len(inputs) == len(cascodes) == 2 * len(CASCODE_PATTERN.split())
    assert max(rect[3] for rect in inputs) < min(rect[1] for rect in cascodes)


# Segment array

def pattern_tokens(run, name):
    return succeeded(run, name).split()


def segment_counts(run):
    values = [int(value) for value in succeeded(run, "segments_path_a").split()]
    return dict(zip(values[0::2], values[1::2]))


def centroid_offsets(tokens):
    centre = Fraction(len(tokens) - 1, 2)
    offsets = {}
    for token in set(tokens) - {"D"}:
        places = [index for index, value in enumerate(tokens) if value == token]
        offsets[token] = Fraction(sum(places), len(places)) - centre
    return offsets


@pytest.mark.parametrize("name", ["pattern_path_a", "pattern_listed"])
def test_segment_pattern_is_centred(run, name):
    offsets = centroid_offsets(pattern_tokens(run, name))
    assert offsets and all(offset == 0 for offset in offsets.values()), offsets


def test_segment_pattern_counts_follow_params(run):
    segments = segment_counts(run)
    assert sorted(segments) == [1, 2, 4]
    assert all(units == weight * segments[1] for weight, units in segments.items()), segments
    tokens = pattern_tokens(run, "pattern_path_a")
    expected = {"D": 2}
    for weight, units in segments.items():
        expected[f"P{weight}"] = units
        expected[f"N{weight}"] = units
    assert Counter(tokens) == expected


def test_segment_pattern_has_dummies_at_both_ends(run):
    tokens = pattern_tokens(run, "pattern_path_a")
    assert tokens[0] == tokens[-1] == "D"
    assert "D" not in tokens[1:-1]


def test_segment_pattern_pairs_p_with_n(run):
    body = pattern_tokens(run, "pattern_path_a")[1:-1]
    assert len(body) % 2 == 0
    for index in range(0, len(body), 2):
        first, second = body[index], body[index + 1]
        assert {first[0], second[0]} == {"P", "N"} and first[1:] == second[1:], \
            f"units {index + 1} and {index + 2} are {first} {second}"


def test_segment_pattern_refuses_odd_unit_count(run):
    status, text = run[0]["pattern_odd"]
    assert status == "error", f"accepted as {text}"
    assert "segment 1" in text and magic.names_word(text, "3")


def test_segment_pattern_centres_or_refuses_two_units(run):
    status, text = run[0]["pattern_halved"]
    if status == "error":
        assert "segment 1" in text
        return
    offsets = centroid_offsets(text.split())
    assert all(offset == 0 for offset in offsets.values()), offsets


def test_segment_array_netlist_follows_params(run):
    mag, (ports, devices) = drawn(run, "segment_array")
    assert ports == SEGMENT_PORTS
    inputs, cascodes = cascode_rows(devices)
    assert sum(set(terminals(finger)) == {"VSS"} for finger in inputs) == 4
    assert sum(set(terminals(finger)) == {"VSS"} for finger in cascodes) == 4
    for weight, units in segment_counts(run).items():
        for side in "PN":
            middle = f"X{side}{weight}"
            below = [finger for finger in inputs if finger["drain"] == middle]
            above = [finger for finger in cascodes if middle in (finger["drain"], finger["source"])]
            assert len(below) == len(above) == 2 * units, middle
            assert {(finger["gate"], finger["source"]) for finger in below} == {(f"G{side}", "VSS")}
            assert {finger["gate"] for finger in above} == {f"CG{weight}"}
            assert {finger["drain"] if finger["source"] == middle else finger["source"] for finger in above} == \
                {f"OUT{side}"}


# Drawn files

@pytest.mark.parametrize("cell", example_cells() + ["segment_array"])
def test_port_labels_match_subckt(run, cell):
    succeeded(run, "segment_array" if cell == "segment_array" else "examples")
    mag, (ports, devices) = magic.read_cell(run[1], cell)
    magic.assert_ports_labelled(mag, ports)
