# Junction sizes of the schematic against the drawn diffusion

import os
import re
import subprocess
from pathlib import Path

import pytest

import lortile_magic as magic
import ngspice_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "design" / "schematic.tcl"
PARAMS = ROOT / "design" / "params.tcl"
DECK = ROOT / "design" / "unit_finger.sp"
SEGMENT_ARRAY = ROOT / "layout" / "segment_array.tcl"
UNITS_DECK = CASES / "junction_units.sp"

KEYS = ("ad", "as", "pd", "ps")
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+")

# Magic prints five significant digits
TOLERANCE = 1e-4

# Kit junction capacitance of nfet_01v8 at tt: sw_nsd_pw_cj per area, and the
# sidewall per length away from the gate
AREA_FF_PER_UM2 = 1.35
EDGE_FF_PER_UM = 0.0367354
UNITS_TOLERANCE = 0.01

# Rows of each device type: device, w, l, fingers, source and bulk net
ROWS = {
    "jx_nfet_row": ("nfet_01v8", 2, 0.15, 4, "VSS"),
    "jx_nfet_long_row": ("nfet_01v8", 1.505, 0.15, 6, "VSS"),
    "jx_nfet_thick_row": ("nfet_g5v0d10v5", 2, 0.5, 4, "VSS"),
    "jx_pfet_thick_row": ("pfet_g5v0d10v5", 3, 0.5, 4, "VDD"),
}


class JunctionError(Exception):
    pass


def mos_lines(path):
    """Every kit MOS line of a netlist with its nets and sizes; a line without w, l, ad, as, pd or ps fails."""
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"no netlist {path}")
    devices = []
    for number, line in enumerate(path.read_text().replace("\n+", " ").splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Xx" or not any(MOS_MODEL.fullmatch(word) for word in words):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        sizes = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", value):
                    raise JunctionError(f"{path.name}:{number}: garbled value {word}")
                sizes[key.lower()] = float(value)
        missing = [key for key in ("w", "l") + KEYS if key not in sizes]
        if len(nets) != 5 or missing:
            raise JunctionError(f"{path.name}:{number}: garbled MOS line, missing {missing or 'nets'}: {line.strip()}")
        devices.append(dict(zip(("name", "drain", "gate", "source", "bulk", "model"), [words[0]] + nets), **sizes))
    if not devices:
        raise JunctionError(f"{path} holds no MOS line")
    return devices


def oriented(device, drain):
    """ad, as, pd and ps of a finger with its drain on the given net, whichever terminal the line names drain."""
    if device["drain"] == drain:
        return {key: device[key] for key in KEYS}
    if device["source"] == drain:
        return {"ad": device["as"], "as": device["ad"], "pd": device["ps"], "ps": device["pd"]}
    raise JunctionError(f"{device['name']} has no terminal on {drain}")


def mismatches(found, expected, tolerance=TOLERANCE):
    """Each of ad, as, pd and ps on which found differs from expected by more than the relative tolerance."""
    return [f"{key} {found[key]:g} against {expected[key]:g}" for key in KEYS
            if abs(found[key] - expected[key]) > tolerance * abs(expected[key])]


def shown(sizes):
    return " ".join(f"{key} {sizes[key]:.5g}" for key in KEYS)


def mean(fingers):
    return {key: sum(finger[key] for finger in fingers) / len(fingers) for key in KEYS}


def schematic_junctions(requests, folder, prelude=""):
    """Junction sizes from design/schematic.tcl, one for each (Tcl command giving a part, count or role)."""
    script = Path(folder) / "junctions.tcl"
    lines = [f"source {{{SCHEMATIC}}}", prelude]
    lines += [f'puts "JUNCTION {index} [junctions [{part}] {what}]"' for index, (part, what) in enumerate(requests)]
    script.write_text("\n".join(lines) + "\n")
    print(f"asking schematic.tcl for {len(requests)} junctions")
    done = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"JUNCTION (\d+) ad (\S+) as (\S+) pd (\S+) ps (\S+)", line)
        if match:
            found[int(match[1])] = dict(zip(KEYS, map(float, match.groups()[1:])))
    assert sorted(found) == list(range(len(requests))), f"schematic.tcl answered {sorted(found)}:\n{done.stdout}"
    return [found[index] for index in range(len(requests))]


def row_part(device, w, l):
    return f"dict create device {device} w {w} l {l} layout row"


def design_part(role):
    return f"lindex [path_devices [read_params {{{PARAMS}}}] path_a] {['input', 'cascode'].index(role)}"


# Drawn and extracted cells

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("junctions")
    spice = workdir / "extracted"
    spice.mkdir()
    cases = []
    for cell, (device, w, l, fingers, source) in ROWS.items():
        cases.append((cell, f"lortile::device_row {cell} -device {device} -w {w} -l {l} -fingers {fingers} "
                            f"-nets {{{source} G D}} -bulk {source} -ring VSS"))
    cases += [("params", f"source {{{PARAMS}}}"), ("segment_array", f"source {{{SEGMENT_ARRAY}}}")]
    for cell in list(ROWS) + ["segment_array"]:
        cases.append((f"extract_{cell}", f"load {cell}; extract all; ext2spice lvs; ext2spice -o {{{spice / cell}.spice}}"))
    results, outdir = magic.run_batch(cases, workdir, "drawings and extractions")
    for name, body in cases:
        magic.succeeded(results, name)
    return spice


@pytest.mark.parametrize("cell", sorted(ROWS))
def test_row_fingers_match_the_drawn_diffusion(extracted, cell, tmp_path):
    device, w, l, count, source = ROWS[cell]
    fingers = [oriented(finger, "D") for finger in mos_lines(extracted / f"{cell}.spice")]
    assert len(fingers) == count

    # Hold each finger to its role, two ends and the rest inner, and the mean to the schematic's line
    part = row_part(device, w, l)
    inner, end, group = schematic_junctions([(part, "inner"), (part, "end"), (part, count)], tmp_path)
    expected = sorted([end] * 2 + [inner] * (count - 2), key=lambda finger: finger["as"])
    print(f"{cell}: inner {shown(inner)}, end {shown(end)}, mean of {count} {shown(group)}")
    for found, wanted in zip(sorted(fingers, key=lambda finger: finger["as"]), expected):
        assert not mismatches(found, wanted), mismatches(found, wanted)
    assert not mismatches(mean(fingers), group), mismatches(mean(fingers), group)


def segments(devices):
    """Input and cascode fingers of the extracted array by side and weight, drain first."""
    found = {}
    for device in devices:
        nets = {device["drain"], device["source"]}
        if nets == {"VSS"}:
            continue
        output = sorted(net for net in nets if net.startswith("OUT"))
        if output:
            side, weight = output[0][3], device["gate"][2]
            found.setdefault(("cascode", side, weight), []).append(oriented(device, output[0]))
        else:
            node = sorted(nets - {"VSS"})[0]
            found.setdefault(("input", node[1], node[2]), []).append(oriented(device, node))
    return found


def netlist_segments(folder):
    """ad, as, pd, ps and m of each line of the schematic's segment array."""
    output = folder / "segment_array.spice"
    done = subprocess.run(["tclsh", str(SCHEMATIC), str(output)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = {}
    for device in mos_lines(output):
        role = "input" if device["name"][1] == "I" else "cascode"
        lines[role, device["name"][2], device["name"][3]] = device
    return lines


def test_segment_array_fingers_match_the_drawn_diffusion(extracted, tmp_path):
    found = segments(mos_lines(extracted / "segment_array.spice"))
    lines = netlist_segments(tmp_path)
    assert sorted(found) == sorted(lines)
    requests = [(design_part(role), what) for role in ("input", "cascode") for what in ("inner", "end")]
    input_inner, input_end, cascode_inner, cascode_end = schematic_junctions(requests, tmp_path)
    assert input_inner == input_end

    # Hold every input finger to the one input role, and every cascode finger to one of its two
    for key, fingers in sorted(found.items()):
        assert len(fingers) == lines[key]["m"], f"{key}: {len(fingers)} fingers drawn, m={lines[key]['m']:g}"
        for finger in fingers:
            if key[0] == "input":
                assert not mismatches(finger, input_inner), (key, mismatches(finger, input_inner))
            else:
                assert not mismatches(finger, cascode_inner) or not mismatches(finger, cascode_end), (key, finger)

    # Each cascode unit has one drain at a break, but per side the unit beside the dummy
    # and the one at the centre line have two; the schematic leaves those two out.
    for side in "PN":
        extra = {}
        for weight in "124":
            fingers = found["cascode", side, weight]
            ends = sum(1 for finger in fingers if not mismatches(finger, cascode_end))
            extra[weight] = ends - len(fingers) // 2
            assert extra[weight] >= 0
            wanted = {key: lines["cascode", side, weight][key]
                      + extra[weight] * (cascode_end[key] - cascode_inner[key]) / len(fingers) for key in KEYS}
            assert not mismatches(mean(fingers), wanted), (side, weight, mismatches(mean(fingers), wanted))
            found_input = mean(found["input", side, weight])
            assert not mismatches(found_input, lines["input", side, weight]), mismatches(found_input, lines["input", side, weight])
        drawn = sum(sum(finger["ad"] for finger in found["cascode", side, weight]) for weight in "124")
        written = sum(lines["cascode", side, weight]["ad"] * lines["cascode", side, weight]["m"] for weight in "124")
        print(f"side {side}: extra end fingers {extra}, output drain {drawn:.2f} um2 drawn, {written:.2f} um2 written")
        assert sum(extra.values()) == 2


# Unit-finger deck

def test_unit_finger_deck_follows_the_schematic(tmp_path):
    devices = mos_lines(DECK)
    inputs = [device for device in devices if device["name"].startswith("XI")]
    cascodes = [device for device in devices if device["name"].startswith("XC")]
    assert inputs and cascodes
    assert len({device["l"] for device in inputs}) == 1 and len({(device["model"], device["l"]) for device in cascodes}) == 1
    kit = len("sky130_fd_pr__")
    input_base = row_part(inputs[0]["model"][kit:], 1, inputs[0]["l"])
    cascode_base = row_part(cascodes[0]["model"][kit:], 1, cascodes[0]["l"])

    # Segment fingers take the mean of a unit, the rest a finger inside a row
    requests = []
    for device in devices:
        part = row_part(device["model"][kit:], device["w"], device["l"])
        if device in inputs:
            requests.append((f"lindex [segment_parts [{part}] [{cascode_base}]] 0", 2))
        elif device in cascodes:
            requests.append((f"lindex [segment_parts [{input_base}] [{part}]] 1", 2))
        else:
            requests.append((part, "inner"))
    for device, wanted in zip(devices, schematic_junctions(requests, tmp_path)):
        found = {key: device[key] for key in KEYS}
        assert not mismatches(found, wanted), (device["name"], mismatches(found, wanted))
    print(f"{len(devices)} device lines of {DECK.name} match the schematic")


# Block netlist

def test_every_mos_line_of_the_block_carries_its_junctions(tmp_path):
    block = tmp_path / "driver_pair.spice"
    done = subprocess.run(["tclsh", str(SCHEMATIC), "-block", str(block), str(tmp_path / "segment_array.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    devices = mos_lines(block)
    print(f"{len(devices)} MOS lines in the block")
    assert all(device[key] > 0 for device in devices for key in KEYS)

    # Give each path finger the values of its line in the segment array
    lines = netlist_segments(tmp_path)
    for device in devices:
        match = re.fullmatch(r"X([IC])([PN])([124])_\d+", device["name"])
        if match:
            line = lines["input" if match[1] == "I" else "cascode", match[2], match[3]]
            assert not mismatches(device, line), (device["name"], mismatches(device, line))


# Kit units

def test_junction_units_of_the_kit(tmp_path):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert models.is_file(), f"no kit models at {models}"
    text = UNITS_DECK.read_text()
    assert text.count("\n.lib sky130.lib.spice tt\n") == 1
    deck = tmp_path / "units.sp"
    deck.write_text(text.replace(".lib sky130.lib.spice tt", f".lib {models} tt"))
    values = ngspice_deck.values(ngspice_deck.run_deck(deck, tmp_path))
    assert "area_ff" in values and "edge_ff" in values, f"the deck printed {sorted(values)}"

    # One um2 of ad and 2 um of pd, in the kit's scale of um
    area, edge = values["area_ff"][0], values["edge_ff"][0]
    print(f"1 um2 of drain adds {area:.4f} fF, 2 um of drain perimeter {edge:.4f} fF")
    assert area == pytest.approx(AREA_FF_PER_UM2, rel=UNITS_TOLERANCE)
    assert edge == pytest.approx(2 * EDGE_FF_PER_UM, rel=UNITS_TOLERANCE)


# Comparison and readers

@pytest.mark.parametrize("factor, held", [
    (1 + 0.9 * TOLERANCE, True),
    (1 + 1.1 * TOLERANCE, False),
    (1 - 0.9 * TOLERANCE, True),
    (1 - 1.1 * TOLERANCE, False),
])
@pytest.mark.parametrize("key", KEYS)
def test_tolerance_edges(key, factor, held):
    expected = {"ad": 0.28, "as": 0.57, "pd": 2.28, "ps": 4.57}
    found = dict(expected, **{key: expected[key] * factor})
    assert (not mismatches(found, expected)) == held
    if not held:
        assert mismatches(found, expected)[0].startswith(f"{key} ")


@pytest.mark.parametrize("case, words", [
    ("junction_garbled.spice", "garbled value ad=0.28x"),
    ("junction_no_ps.spice", "missing ['ps']"),
    ("junction_few_nets.spice", "missing nets"),
    ("junction_no_mos.spice", "holds no MOS line"),
    ("junction_absent.spice", "no netlist"),
])
def test_reader_fails_on_a_bad_netlist(case, words):
    with pytest.raises(JunctionError, match=re.escape(words)):
        mos_lines(CASES / case)


def test_reader_takes_a_good_netlist():
    devices = mos_lines(CASES / "junction_good.spice")
    assert [oriented(device, "D") for device in devices] == [
        {"ad": 0.28, "as": 0.57, "pd": 2.28, "ps": 4.57}, {"ad": 0.28, "as": 0.28, "pd": 2.28, "ps": 2.28}]


def test_orientation_fails_off_the_drain_net():
    device = mos_lines(CASES / "junction_good.spice")[0]
    with pytest.raises(JunctionError, match="no terminal on OUT"):
        oriented(device, "OUT")


# Schematic refusals

@pytest.mark.parametrize("rules, message", [
    ("junction_rules_no_licon.tcl", "has no rule licon.5c"),
    ("junction_rules_text.tcl", "rule licon.11 of tests/cases/junction_rules_text.tcl is '0.o55', not a positive number"),
    ("junction_rules_garbled.tcl", "does not parse"),
    ("junction_rules_absent.tcl", "cannot read the rule table"),
])
def test_schematic_fails_on_a_bad_rule_table(rules, message, tmp_path):
    script = tmp_path / "rules.tcl"
    script.write_text(f"source {{{SCHEMATIC}}}\nset rules_file {{{CASES / rules}}}\nset rules [read_rules $rules_file]\n"
                      f"puts [junctions [{row_part('nfet_01v8', 2, 0.15)}] 4]\n")
    done = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0 and message in done.stderr
    assert "ad" not in done.stdout


@pytest.mark.parametrize("what, message", [
    ("middle", "not 'middle'"),
    ("0", "not '0'"),
    ("2.5", "not '2.5'"),
])
def test_junctions_refuse_a_bad_count_or_role(what, message, tmp_path):
    script = tmp_path / "what.tcl"
    script.write_text(f"source {{{SCHEMATIC}}}\nputs [junctions [{row_part('nfet_01v8', 2, 0.15)}] {what}]\n")
    done = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert done.returncode != 0 and message in done.stderr


def test_junctions_refuse_an_unknown_layout(tmp_path):
    script = tmp_path / "layout.tcl"
    script.write_text(f"source {{{SCHEMATIC}}}\nputs [junctions {{device nfet_01v8 w 2 l 0.15 layout ring}} 4]\n")
    done = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert done.returncode != 0 and "unknown layout 'ring'" in done.stderr
