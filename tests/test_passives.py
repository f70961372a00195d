# Passive device tests

import re

import pytest

import lortile_magic as magic
from lortile_magic import ROOT

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Width of each resistor type and the Magic type of its body, as the .mag names it
RESISTOR_TYPES = {
    "high_po_0p35": (0.35, "ppolyres"),
    "high_po_0p69": (0.69, "ppolyres"),
    "high_po_1p41": (1.41, "ppolyres"),
    "high_po_2p85": (2.85, "ppolyres"),
    "high_po_5p73": (5.73, "ppolyres"),
    "xhigh_po_0p35": (0.35, "xpolyres"),
    "xhigh_po_0p69": (0.69, "xpolyres"),
    "xhigh_po_1p41": (1.41, "xpolyres"),
    "xhigh_po_2p85": (2.85, "xpolyres"),
    "xhigh_po_5p73": (5.73, "xpolyres"),
}

# The resistor marker that Magic extracts reaches 0.08 um into each contact head
BODY_SHORTENING = 0.16
HEAD_LENGTH = 2.16

MIM_CASES = {
    "pas_mim_single": dict(w=3, l=4, count=1, top="TOP", bottom="BOT"),
    "pas_mim_array": dict(w=5, l=8, count=5, top="CG", bottom="VSS"),
    "pas_mim_smallest": dict(w=2, l=2, count=2, top="TOP", bottom="BOT"),
    "pas_mim_largest": dict(w=30, l=30, count=1, top="TOP", bottom="BOT"),
}

RES_CASES = {f"pas_res_{name}": dict(type=name, w=width, l=4, segments=1, ends=("A", "B"))
             for name, (width, body) in RESISTOR_TYPES.items()}
RES_CASES.update({
    "pas_res_series": dict(type="high_po_0p35", w=0.35, l=10, segments=3, ends=("A", "B")),
    "pas_res_even": dict(type="high_po_1p41", w=1.41, l=2, segments=4, ends=("IN", "OUT")),
    "pas_res_tied": dict(type="high_po_0p69", w=0.69, l=0.51, segments=2, ends=("VSS", "B")),
})

MIM = "lortile::mim_cap {cell} -w 10 -l 10 -top TOP -bottom BOT -ring VSS"
RES = "lortile::poly_res {cell} -w 0.35 -l 10 -type high_po_0p35 -ends {{A B}} -ring VSS"

BAD_CASES = [
    ("mim_w_negative", MIM + " -w -5", ["-w", "-5"]),
    ("mim_w_text", MIM + " -w wide", ["-w", "wide"]),
    ("mim_w_off_grid", MIM + " -w 10.003", ["-w", "10.003"]),
    ("mim_w_under_kit", MIM + " -w 1.5", ["-w", "1.5"]),
    ("mim_l_over_kit", MIM + " -l 31", ["-l", "31"]),
    ("mim_count_zero", MIM + " -count 0", ["-count", "0"]),
    ("mim_count_text", MIM + " -count many", ["-count", "many"]),
    ("mim_plates_same", MIM + " -top N1 -bottom N1", ["-top", "-bottom", "N1"]),
    ("mim_top_on_ring", MIM + " -top VSS", ["-top", "VSS"]),
    ("mim_ports_short", MIM + " -ports {{TOP BOT}}", ["-ports"]),
    ("mim_option_unknown", MIM + " -value 3", ["-value"]),
    ("mim_kit", MIM + " -kit nokit", ["-kit", "nokit"]),
    ("res_type_unknown", RES + " -type high_po_0p50", ["-type", "high_po_0p50"]),
    ("res_w_not_kit", RES + " -w 0.5", ["-w", "0.5"]),
    ("res_w_other_type", RES + " -w 0.69", ["-w", "0.69", "-type"]),
    ("res_l_negative", RES + " -l -10", ["-l", "-10"]),
    ("res_l_off_grid", RES + " -l 10.002", ["-l", "10.002"]),
    ("res_l_under", RES + " -l 0.5", ["-l", "0.5"]),
    ("res_segments_zero", RES + " -segments 0", ["-segments", "0"]),
    ("res_segments_text", RES + " -segments two", ["-segments", "two"]),
    ("res_ends_one", RES + " -ends A", ["-ends"]),
    ("res_ends_same", RES + " -ends {{A A}}", ["-ends", "A"]),
    ("res_ring_empty", RES + " -ring {{}}", ["-ring"]),
    ("res_kit", RES + " -kit nokit", ["-kit", "nokit"]),
]


def tcl_mim(cell, case):
    return (f"lortile::mim_cap {cell} -w {case['w']} -l {case['l']} -count {case['count']} "
            f"-top {case['top']} -bottom {case['bottom']} -ring VSS")


def tcl_res(cell, case):
    return (f"lortile::poly_res {cell} -w {case['w']} -l {case['l']} -type {case['type']} "
            f"-segments {case['segments']} -ends {{{' '.join(case['ends'])}}} -ring VSS")


def example_cells():
    text = (ROOT / "layout" / "examples_passives.tcl").read_text()
    return re.findall(r"^lortile::\w+\s+(\w+)", text, flags=re.MULTILINE)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    library = ROOT / "lib" / "lortile" / "passives.tcl"
    cases = [("passives", f"if {{[info commands lortile::mim_cap] eq {{}}}} {{source {{{library}}}}}"),
             ("examples", f"source {{{ROOT / 'layout' / 'examples_passives.tcl'}}}")]
    cases += [(cell, tcl_mim(cell, case)) for cell, case in MIM_CASES.items()]
    cases += [(cell, tcl_res(cell, case)) for cell, case in RES_CASES.items()]
    cases.append(("pas_mim_bare", "lortile::mim_cap pas_mim_bare -w 4 -l 4 -top T -bottom B -ring {}"))
    cases += magic.refusal_cases(BAD_CASES, "pas_bad_")
    results, outdir = magic.run_batch(cases, tmp_path_factory.mktemp("passives"), "passive cases")
    if results["passives"][0] != "ok":
        pytest.fail(f"passives.tcl did not load: {results['passives'][1]}", pytrace=False)
    return results, outdir


def succeeded(run, name):
    return magic.succeeded(run[0], name)


def drawn(run, cell):
    succeeded(run, cell)
    return magic.read_cell(run[1], cell, prefix="X")


def shapes(mag, layers):
    """Bounds of each island of the given layers, in um."""
    rects = [rect for layer in layers for rect in mag["rects"].get(layer, [])]
    return [magic.bounds(group) for group in magic.islands(rects)]


def size_of(box):
    x1, y1, x2, y2 = box
    return round(x2 - x1, 3), round(y2 - y1, 3)


# Parameter checks

@pytest.mark.parametrize("name, words", magic.refusal_params(BAD_CASES))
def test_bad_parameter_is_refused(run, name, words):
    magic.assert_refused(*run, name, words, "pas_bad_")


def test_width_refusal_lists_the_kit_widths(run):
    status, text = run[0]["res_w_not_kit"]
    assert status == "error"
    for width in ("0.35", "0.69", "1.41", "2.85", "5.73"):
        assert magic.names_word(text, width), f"message does not list {width}: {text}"


# MIM capacitors

@pytest.mark.parametrize("cell", sorted(MIM_CASES))
def test_mim_netlist_has_one_line_per_unit(run, cell):
    case = MIM_CASES[cell]
    mag, (ports, devices) = drawn(run, cell)
    assert len(devices) == case["count"]
    for device in devices:
        assert device["model"] == MIM_MODEL
        assert device["nets"] == [case["top"], case["bottom"]], "the top plate must come first"
        assert device["sizes"] == {"w": case["w"], "l": case["l"]}
    assert len({device["name"] for device in devices}) == len(devices)


@pytest.mark.parametrize("cell", sorted(MIM_CASES))
def test_mim_draws_each_unit_at_its_size(run, cell):
    case = MIM_CASES[cell]
    mag, netlist = drawn(run, cell)
    units = shapes(mag, ["mimcap", "mimcapcontact"])
    assert len(units) == case["count"]
    assert {size_of(box) for box in units} == {(case["w"], case["l"])}


@pytest.mark.parametrize("cell", sorted(MIM_CASES))
def test_mim_plates_sit_on_their_metals(run, cell):
    mag, netlist = drawn(run, cell)
    plates = shapes(mag, ["metal3"])
    tops = shapes(mag, ["metal4"])
    assert len(tops) == 1, f"{len(tops)} pieces of top plate metal"
    for x1, y1, x2, y2 in shapes(mag, ["mimcap", "mimcapcontact"]):
        assert any(p[0] + 0.14 <= x1 + 1e-6 and p[1] + 0.14 <= y1 + 1e-6 and x2 + 0.14 <= p[2] + 1e-6
                   and y2 + 0.14 <= p[3] + 1e-6 for p in plates), "metal 3 does not enclose a unit by 0.14 um"


def test_mim_without_ring_has_no_tap(run):
    mag, (ports, devices) = drawn(run, "pas_mim_bare")
    assert ports == ["T", "B"]
    assert len(devices) == 1
    assert [size_of(box) for box in shapes(mag, ["mimcap", "mimcapcontact"])] == [(4.0, 4.0)]
    assert not mag["rects"].get("psubdiff"), "a tap was drawn with -ring {}"


def test_mim_bottom_on_ring_net_is_not_a_second_port(run):
    mag, (ports, devices) = drawn(run, "pas_mim_array")
    assert ports == ["CG", "VSS"]
    assert [name for index, name in sorted(mag["ports"])] == ["CG", "VSS"]
    assert mag["rects"].get("via2"), "no via joins the bottom plate to the ring"


# Poly resistors

@pytest.mark.parametrize("cell", sorted(RES_CASES))
def test_resistor_netlist_is_a_chain(run, cell):
    case = RES_CASES[cell]
    model = f"sky130_fd_pr__res_{case['type']}"
    mag, (ports, devices) = drawn(run, cell)
    assert len(devices) == case["segments"]
    first, last = case["ends"]
    node = first
    for device in devices:
        assert device["model"] == model
        assert device["sizes"] == {"l": case["l"]}
        start, end, bulk = device["nets"]
        assert bulk == "VSS"
        assert start == node, f"{device['name']} starts at {start}, not {node}"
        node = end
    assert node == last


@pytest.mark.parametrize("cell", sorted(RES_CASES))
def test_resistor_draws_each_body_at_its_size(run, cell):
    case = RES_CASES[cell]
    width, layer = RESISTOR_TYPES[case["type"]]
    mag, netlist = drawn(run, cell)
    bodies = shapes(mag, [layer])
    assert len(bodies) == case["segments"]
    assert {size_of(box) for box in bodies} == {(width, round(case["l"] - BODY_SHORTENING, 3))}
    heads = [size_of(rect) for rect in mag["rects"]["xpolycontact"]]
    assert len(heads) == 2 * case["segments"]
    assert set(heads) == {(width, HEAD_LENGTH)}


def test_resistor_end_on_ring_net_is_not_a_second_port(run):
    mag, (ports, devices) = drawn(run, "pas_res_tied")
    assert ports == ["VSS", "B"]
    assert [name for index, name in sorted(mag["ports"])] == ["VSS", "B"]


# Drawn files

@pytest.mark.parametrize("cell", example_cells())
def test_example_port_labels_match_subckt(run, cell):
    succeeded(run, "examples")
    mag, (ports, devices) = magic.read_cell(run[1], cell, prefix="X")
    assert devices, "the netlist holds no device"
    magic.assert_ports_labelled(mag, ports)


@pytest.mark.parametrize("cell", example_cells())
def test_example_sits_in_a_ptap_ring(run, cell):
    succeeded(run, "examples")
    mag = magic.read_mag(run[1] / f"{cell}.mag")
    taps = shapes(mag, ["psubdiff", "psubdiffcont"])
    assert len(taps) == 1, f"{len(taps)} pieces of tap"
    x1, y1, x2, y2 = taps[0]
    inner = [box for name, box in mag["rects"].items() if name not in ("psubdiff", "psubdiffcont", "locali",
                                                                        "viali", "metal1", "pwell", "checkpaint")]
    for group in inner:
        for rect in group:
            assert x1 < rect[0] and rect[2] < x2 and y1 < rect[1] and rect[3] < y2
