# Sizing, block netlist and symbol tests

import itertools
import math
import os
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

from conftest import load_check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "design" / "sizing.tcl"
SCHEMATIC = ROOT / "design" / "schematic.tcl"
TABLE = ROOT / "design" / "unit_finger.tsv"
PARAMS = ROOT / "design" / "params.tcl"
LOAD = ROOT / "benches" / "load.inc"
SYMBOL = ROOT / "schematic" / "driver_pair.sym"

PORTS = "VDD VDDA VDDB VSS IREF INP_A INN_A INP_B INN_B OUTP_A OUTN_A OUTP_B OUTN_B EN_A0 EN_A1 EN_A2 EN_B0 EN_B1 EN_B2".split()
DIRECTIONS = {"VDD": "inout", "VDDA": "inout", "VDDB": "inout", "VSS": "inout", "OUTP_A": "out", "OUTN_A": "out",
              "OUTP_B": "out", "OUTN_B": "out"}
KIT_MODELS = {"nfet_01v8", "nfet_g5v0d10v5", "nfet_05v0_nvt", "pfet_g5v0d10v5", "cap_mim_m3_1", "res_high_po_0p35", "res_high_po_0p69",
              "res_high_po_1p41", "res_xhigh_po_0p35"}
OMEGA = 2 * 3.141592653589793 * 2.4e9
QUALITY = 8.0

hand = load_check("hand")


def size(*options, env=None):
    print(f"running sizing.tcl {' '.join(map(str, options))}")
    done = subprocess.run(["tclsh", str(SIZING), *map(str, options)], capture_output=True, text=True, env=env)
    print(done.stdout[-2000:])
    print(done.stderr[-2000:])
    return done


def netlist(params, folder):
    block = folder / "driver_pair.spice"
    print(f"running schematic.tcl -params {params} -block {block}")
    done = subprocess.run(["tclsh", str(SCHEMATIC), "-params", str(params), "-block", str(block),
                           str(folder / "segment_array.spice")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return block.read_text()


def subcircuits(text):
    """Each subcircuit's ports and device lines, by name."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = {"ports": words[2:], "lines": []}
        elif words[0] == ".ends":
            assert current is not None and words[1:] == [current], f"unmatched {line}"
            current = None
        else:
            assert current is not None, f"line outside a subcircuit: {line}"
            found[current]["lines"].append(words)
    return found


def model_of(words):
    return [word for word in words[1:] if "=" not in word][-1]


def fingers(lines, prefix):
    return sum(1 for words in lines if re.fullmatch(rf"{prefix}_\d+", words[0]))


def committed_options():
    """The options that the committed params.tcl names in its header, such as -output-pf."""
    header = re.search(r"(?m)^# Written by design/sizing\.tcl(.*?) from ", PARAMS.read_text())
    assert header, f"{PARAMS} names no sizing command in its header"
    return header[1].split()


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized")
    options = committed_options()
    print(f"sizing with {options or 'no options'}, as the committed params name")
    done = size("-out", folder, *options)
    assert done.returncode == 0, done.stderr
    return folder, done.stdout


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    return subcircuits(netlist(PARAMS, folder))


# Sizing script

def test_sizing_prints_its_reasoning(sized):
    folder, output = sized
    for phrase in ("gm a side", "quiescent", "swing at", "headroom at 3.0 V", "VX ", "stress", "mirror ratio",
                   "VCG reservoir", "enable driver 4", "load200", "load100"):
        assert phrase in output, f"no '{phrase}' in the sizing output"


def test_committed_outputs_match_the_table(sized):
    folder, output = sized
    assert (folder / "params.tcl").read_text() == PARAMS.read_text()
    assert (folder / "load.inc").read_text() == LOAD.read_text()


def test_params_keys_and_groups_of_four(sized):
    folder, output = sized
    params = folder / "params.tcl"
    text, where = hand.read_params(params), str(params)
    entries = {}
    for path in ("path_a", "path_b"):
        for role, device in (("input", "nfet_01v8"), ("cascode", "nfet_g5v0d10v5")):
            assert hand.entry(text, (path, role, "device"), where).strip() == device
            assert hand.positive(text, (path, role, "w"), where) > 0
            assert hand.positive(text, (path, role, "l"), where) > 0
        units = {weight: int(hand.entry(text, (path, "segments", weight), where)) for weight in ("1", "2", "4")}
        print(f"{path} units a side {units}")
        assert all(count % 4 == 0 for count in units.values())
        assert units["2"] == 2 * units["1"] and units["4"] == 4 * units["1"]
        entries[path] = hand.entry(text, (path,), where)
    assert entries["path_a"] == entries["path_b"]
    for key in ("vb", "vcasc", "vcg", "iref", "ratio", "branches"):
        assert hand.positive(text, ("bias", key), where) > 0
    assert hand.read_sizes(params, "path_b")["fingers"] % 8 == 0


def test_load_file_holds_both_loads(sized):
    folder, output = sized
    text = (folder / "load.inc").read_text()
    values = {}
    for name, ohms in (("load200", 200.0), ("load100", 100.0)):
        body = re.search(rf"(?ms)^\.subckt {name} outp outn vdd$(.*?)^\.ends {name}$", text)
        assert body, f"no subcircuit {name}"
        lines = {line.split()[0]: line.split() for line in body[1].strip().splitlines()}
        assert lines["LP"][1:3] == ["outp", "vdd"] and lines["LN"][1:3] == ["outn", "vdd"]
        half = float(lines["LP"][3].rstrip("n")) * 1e-9
        assert half == pytest.approx(ohms / (QUALITY * OMEGA) / 2, rel=1e-3)
        assert float(lines["RD"][3]) == ohms
        values[name] = QUALITY / (ohms * OMEGA) - float(lines["CD"][3].rstrip("p")) * 1e-12
    print(f"driver output capacitance taken off: {values}")
    assert values["load200"] == pytest.approx(values["load100"], rel=1e-3)
    assert 0 < values["load200"] < 0.5e-12


def test_measured_output_capacitance_takes_the_place_of_the_estimate(sized, tmp_path):
    # A measured value moves both tank capacitors by exactly its difference from the value used before
    folder, output = sized
    used = float(re.search(r"output capacitance [\d.]+ pF from the fingers, ([\d.]+) pF used", output)[1])
    done = size("-output-pf", "0.2", "-out", tmp_path)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "load.inc").read_text()
    assert "Written by design/sizing.tcl -output-pf 0.2." in text
    assert "less the driver output capacitance of 0.2000 pF (code 7, tt, measured on the block" in text
    assert "-output-pf 0.2 from" in (tmp_path / "params.tcl").read_text()
    for name in ("load200", "load100"):
        pattern = rf"(?ms)^\.subckt {name} .*?^CD outp outn ([\d.]+)p$"
        before = float(re.search(pattern, (folder / "load.inc").read_text())[1])
        after = float(re.search(pattern, text)[1])
        print(f"{name}: C {before} pF with {used} pF of output, {after} pF with 0.2 pF")
        assert before - after == pytest.approx(0.2 - used, abs=2e-4)


def test_sizing_refuses_a_load_past_the_gain_limit(sized, tmp_path):
    folder, output = sized
    smallest = float(re.search(r"smallest load for 10 dB is ([\d.]+) ohm", output)[1])
    refused = size("-load", f"{smallest * 0.99:.3f}", "-out", tmp_path / "refused", *committed_options())
    assert refused.returncode != 0
    assert "cannot reach 10 dB" in refused.stderr
    assert not (tmp_path / "refused" / "params.tcl").exists()
    accepted = size("-load", f"{smallest * 1.01:.3f}", "-out", tmp_path / "accepted", *committed_options())
    assert accepted.returncode == 0, accepted.stderr
    assert (tmp_path / "accepted" / "params.tcl").exists()


def test_held_array_is_the_chosen_one(sized):
    folder, output = sized
    options = committed_options()
    assert "-array" in options, "the committed params name no held array"
    held = [float(value) for value in options[options.index("-array") + 1].split(",")]
    chosen = printed(output, r"chosen: input ([\d.]+) um x (\d+) fingers a side, cascode ([\d.]+) um, ([\d.]+) uA a finger")
    tried = printed(output, r"(\d+) arrays and bias points tried")
    print(f"held {held}, chosen {chosen}, {tried[0]:g} tried")
    assert chosen == held
    assert tried[0] == 1


def test_sizing_fails_on_a_missing_table(tmp_path):
    done = size("-table", tmp_path / "absent.tsv", "-out", tmp_path)
    assert done.returncode != 0
    assert "no unit-finger table" in done.stderr and "absent.tsv" in done.stderr
    assert not (tmp_path / "params.tcl").exists()


@pytest.mark.parametrize("case, message", [
    ("sizing_garbled_fields.tsv", "sizing_garbled_fields.tsv:4: garbled line, 13 fields"),
    ("sizing_garbled_number.tsv", "sizing_garbled_number.tsv:4: garbled line, id_ua is '55.9uA'"),
    ("sizing_unknown_device.tsv", "sizing_unknown_device.tsv:4: garbled line, unknown device 'inptu'"),
    ("sizing_bad_header.tsv", "sizing_bad_header.tsv:2: header"),
])
def test_sizing_fails_on_a_garbled_table(case, message, tmp_path):
    done = size("-table", CASES / case, "-out", tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "params.tcl").exists()


def test_sizing_fails_on_a_table_without_a_corner(tmp_path):
    table = tmp_path / "tt_only.tsv"
    lines = TABLE.read_text().splitlines()
    table.write_text("\n".join(lines[:2] + [line for line in lines[2:] if line.startswith("tt\t")]) + "\n")
    done = size("-table", table, "-out", tmp_path)
    assert done.returncode != 0
    assert "has no input rows at ss" in done.stderr


def test_sizing_refuses_when_ss_never_compresses(tmp_path):
    case = [line for line in (CASES / "sizing_ss_linear_rows.tsv").read_text().splitlines() if not line.startswith("#")]
    lines = TABLE.read_text().splitlines()
    kept = [line for line in lines[2:] if not line.startswith("ss\tinput\t")]
    table = tmp_path / "ss_linear.tsv"
    table.write_text("\n".join(lines[1:2] + kept + case[1:]) + "\n")
    print(f"ss input rows replaced by {len(case) - 1} linear rows")
    done = size("-table", table, "-out", tmp_path / "out")
    assert done.returncode != 0
    assert "no array and bias point in the table fits" in done.stderr
    assert "without a 1 dB point at ss" in done.stderr
    assert not (tmp_path / "out" / "params.tcl").exists()


@pytest.mark.parametrize("options, message", [
    (("-load", "100ohm"), "-load must be a positive resistance in ohms, not '100ohm'"),
    (("-load", "0"), "-load must be a positive resistance in ohms, not '0'"),
    (("-load",), "usage: tclsh design/sizing.tcl"),
    (("-loud", "100"), "usage: tclsh design/sizing.tcl"),
    (("-output-pf", "0.13pF"), "-output-pf must be a positive capacitance in pF, not '0.13pF'"),
    (("-output-pf", "-0.1"), "-output-pf must be a positive capacitance in pF, not '-0.1'"),
    (("-output-pf",), "usage: tclsh design/sizing.tcl"),
    (("-array", "6,56,8"), "-array must be the input width, fingers a side, cascode width and finger current"),
    (("-array", "6,56,8,137.5uA"), "not '6,56,8,137.5uA'"),
    (("-array", "6,56,0,137.5"), "not '6,56,0,137.5'"),
    (("-array",), "usage: tclsh design/sizing.tcl"),
])
def test_sizing_fails_on_a_garbled_option(options, message, tmp_path):
    done = size("-out", tmp_path, *options)
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "params.tcl").exists()


@pytest.mark.parametrize("kit, message", [
    ("empty", "no kit models at"),
    ("unset", "PDK_ROOT is not set"),
])
def test_measure_fails_without_the_kit(kit, message, tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if kit == "empty":
        (tmp_path / "kit").mkdir()
        env["PDK_ROOT"] = str(tmp_path / "kit")
    table = tmp_path / "measured" / "t.tsv"
    done = size("-measure", "-table", table, "-out", tmp_path / "out", env=env)
    assert done.returncode != 0
    assert message in done.stderr and "PDK_ROOT" in done.stderr
    assert not table.exists()
    assert not (tmp_path / "out" / "params.tcl").exists()


def test_deck_names_no_kit_path():
    deck = (ROOT / "design" / "unit_finger.sp").read_text()
    libraries = [line for line in deck.splitlines() if line.startswith(".lib ")]
    assert libraries == [".lib sky130.lib.spice tt"]
    for path in [*(ROOT / "design").glob("*.tcl"), *(ROOT / "design").glob("*.sp")]:
        assert "/opt/pdk" not in path.read_text(), f"{path.name} names the kit's folder"


# Sizing procedures, sourced without the sizing run

def procedures(folder, body):
    script = folder / "probe.tcl"
    script.write_text(f"source {{{SIZING}}}\n{body}\n")
    print(f"running the sizing procedures: {body.strip().splitlines()[-1]}")
    done = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def tcl_dict(values):
    return "{" + " ".join(f"{key} {value}" for key, value in values.items()) + "}"


def test_sourcing_runs_no_sizing(tmp_path):
    output = procedures(tmp_path, "puts [list [info exists params_file] [info procs pick]]")
    assert output.split() == ["0", "pick"]


CORNER_FIGURES = {"gain_db": (12.5, 11.0, 14.0), "gain_ms": (40.0, 35.0, 45.0), "op1db": (9.0, 8.5, 10.5),
                  "thin": (1.10, 1.30, 1.20), "side_dc_ma": (11.0, 12.5, 10.0)}
WORST_FIGURES = {"gain_db": 11.0, "gain_ms": 35.0, "op1db": 8.5, "thin": 1.30, "side_dc_ma": 12.5}

# The cold corner's figures are never the worst here, and its current stays under the others
# by more than its own allowance
COLD_FIGURES = {"gain_db": 15.0, "gain_ms": 50.0, "op1db": 11.0, "thin": 1.05, "side_dc_ma": 9.0}

# The feed of the PMOS mirror (50 uA), the VPC branch (25 uA), the replica's copy (two fingers at
# 137.5 uA, 2 % under), the stack and its drain shift (50 and 25 uA) and both followers (100 uA
# each) draw 0.6195 mA, half of it a path
PATH_DC_MA = 2 * 12.5 + (50 + 25 + 2 * 137.5 * 0.98 + 50 + 25 + 100 + 100) / 1000 / 2

EVALUATE_STUBS = """
proc headroom_vx {args} {return $::held}
proc stack_vx {args} {return {0.71 1.9}}
proc at_corner {corner args} {return [dict get $::figures $corner]}
"""


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_evaluate_keeps_the_worst_corner(order, tmp_path):
    figures = {corner: {key: values[position] for key, values in CORNER_FIGURES.items()}
               for corner, position in zip(("tt", "ss", "ff"), order)}
    figures["tt_cold"] = COLD_FIGURES
    print(f"corner figures {figures}")
    output = procedures(tmp_path, EVALUATE_STUBS + f"""
set held {{0.7 0.69 {{fingers 1}}}}
set figures {tcl_dict({corner: tcl_dict(values) for corner, values in figures.items()})}
set candidate [evaluate 6.0 1 8.0 137.5 200.0]
foreach key {{gain_db gain_ms op1db thin side_dc_ma dc_ma fingers}} {{
    puts "$key [dict get $candidate $key]"
}}
""")
    found = {line.split()[0]: float(line.split()[1]) for line in output.splitlines()}
    for key, worst in WORST_FIGURES.items():
        if key != "op1db":
            assert found[key] == pytest.approx(worst), key
    assert found["dc_ma"] == pytest.approx(PATH_DC_MA)
    assert found["fingers"] == 56

    # op1db at -40 C (ff and tt_cold) counts with its allowance
    cold, = script_values(tmp_path, "budget(cold_op1db_allowance_db)")
    op1db = min(figures["tt"]["op1db"], figures["ss"]["op1db"], figures["ff"]["op1db"] + cold,
                figures["tt_cold"]["op1db"] + cold)
    print(f"op1db with the cold allowance of {cold} dB: hand {op1db}, evaluated {found['op1db']}")
    assert found["op1db"] == pytest.approx(op1db)


GOOD_CORNER = {"gain_db": 12.0, "gain_ms": 40.0, "op1db": 9.0, "thin": 1.1, "side_dc_ma": 11.0}


@pytest.mark.parametrize("held, typical, slow, fast, cold, reason", [
    ("", GOOD_CORNER, GOOD_CORNER, GOOD_CORNER, GOOD_CORNER, "without a stack that holds VX at ss"),
    ("0.7 0.69 {fingers 1}", None, GOOD_CORNER, GOOD_CORNER, GOOD_CORNER, "without a 1 dB point at tt"),
    ("0.7 0.69 {fingers 1}", {**GOOD_CORNER, "op1db": 7.99}, GOOD_CORNER, GOOD_CORNER, GOOD_CORNER,
     "under the op1db limit at tt"),
    ("0.7 0.69 {fingers 1}", GOOD_CORNER, None, GOOD_CORNER, GOOD_CORNER, "without a 1 dB point at ss"),
    ("0.7 0.69 {fingers 1}", GOOD_CORNER, GOOD_CORNER, None, GOOD_CORNER, "without a 1 dB point at ff"),
    ("0.7 0.69 {fingers 1}", GOOD_CORNER, GOOD_CORNER, GOOD_CORNER, None, "without a 1 dB point at tt_cold"),
    ("0.7 0.69 {fingers 1}", {**GOOD_CORNER, "op1db": 8.01}, GOOD_CORNER, GOOD_CORNER, GOOD_CORNER, None),
])
def test_evaluate_refuses_an_array_by_its_reason(held, typical, slow, fast, cold, reason, tmp_path):
    figures = {corner: "{}" if values is None else tcl_dict(values)
               for corner, values in (("tt", typical), ("ss", slow), ("ff", fast), ("tt_cold", cold))}
    output = procedures(tmp_path, EVALUATE_STUBS + f"""
set held {{{held}}}
set figures {tcl_dict(figures)}
set candidate [evaluate 6.0 1 8.0 137.5 200.0]
puts [llength $candidate]
puts [array get rejected]
""")
    count, tally = output.splitlines()
    if reason is None:
        assert int(count) > 0 and tally == ""
    else:
        assert int(count) == 0
        assert tally == f"{{{reason}}} 1"


# A cold side current half the cold allowance over the warm worst counts as that much more
# path current, and one just under the warm worst counts as nothing
@pytest.mark.parametrize("cold_side_over, order", [(0.3, (0, 1, 2)), (0.3, (2, 1, 0)), (-0.01, (0, 1, 2)),
                                                   (-0.01, (1, 2, 0))])
def test_evaluate_takes_the_cold_current_with_its_allowance(cold_side_over, order, tmp_path):
    extra, = script_values(tmp_path, "budget(cold_current_allowance_ma)")
    figures = {corner: {key: values[position] for key, values in CORNER_FIGURES.items()}
               for corner, position in zip(("tt", "ss", "ff"), order)}
    warm_side = max(CORNER_FIGURES["side_dc_ma"])
    cold_side = warm_side - extra / 2 + cold_side_over
    figures["tt_cold"] = {**COLD_FIGURES, "side_dc_ma": cold_side}
    output = procedures(tmp_path, EVALUATE_STUBS + f"""
set held {{0.7 0.69 {{fingers 1}}}}
set figures {tcl_dict({corner: tcl_dict(values) for corner, values in figures.items()})}
puts [dict get [evaluate 6.0 1 8.0 137.5 200.0] dc_ma]
""")
    expected = PATH_DC_MA + 2 * max(cold_side_over, 0.0)
    print(f"cold side {cold_side:.3f} mA against a warm worst of {warm_side} mA: path {output.strip()} mA, hand {expected:.4f} mA")
    assert float(output) == pytest.approx(expected, abs=1e-6)


# The cold corner's op1db with its allowance is the least when it falls under the warm worst by less
# than the allowance's margin, and is passed over when the warm worst is lower
@pytest.mark.parametrize("cold_op1db, expected", [(7.95, "cold"), (8.05, "ss")])
def test_evaluate_takes_the_cold_op1db_with_its_allowance(cold_op1db, expected, tmp_path):
    allowance, = script_values(tmp_path, "budget(cold_op1db_allowance_db)")
    figures = {corner: {key: values[position] for key, values in CORNER_FIGURES.items()}
               for corner, position in zip(("tt", "ss", "ff"), (2, 1, 0))}
    figures["tt_cold"] = {**COLD_FIGURES, "op1db": 8.5 - allowance + (cold_op1db - 8.0)}
    output = procedures(tmp_path, EVALUATE_STUBS + f"""
set held {{0.7 0.69 {{fingers 1}}}}
set figures {tcl_dict({corner: tcl_dict(values) for corner, values in figures.items()})}
puts [dict get [evaluate 6.0 1 8.0 137.5 200.0] op1db]
""")
    warm = figures["ss"]["op1db"]
    cold = figures["tt_cold"]["op1db"] + allowance
    print(f"ss {warm} dBm, tt_cold {figures['tt_cold']['op1db']:.3f} dBm and {cold:.3f} dBm with its allowance: {output.strip()}")
    assert warm == 8.5
    assert float(output) == pytest.approx(cold if expected == "cold" else warm)


def allowances(folder):
    """The sizing's allowances for its estimates: op1db in dB and the path current in mA."""
    output = procedures(folder, "puts [list $budget(op1db_allowance_db) $budget(current_allowance_ma)]")
    op1db, current = map(float, output.split())
    print(f"allowances: op1db {op1db} dB, current {current} mA")
    assert 0 <= op1db < 1.0 and 0 <= current < 2.0
    return op1db, current


def hand_score(gain_db, op1db, dc_ma, op1db_allowance, current_allowance):
    """Least of the three margins over their targets, with a tenth of their mean added."""
    margins = ((gain_db - 10.0) / 3.0, (op1db - op1db_allowance - 8.0) / 0.7, (25.0 - dc_ma - current_allowance) / 1.0)
    return min(margins) + 0.1 * sum(margins) / 3.0


# Each case is written around the allowances, so that it names the margin that should be the least
@pytest.mark.parametrize("gain_db, op1db_over, dc_under, least", [
    (13.0, 0.5, 1.5, "compression"),
    (11.5, 1.4, 1.5, "gain"),
    (14.0, 1.4, 0.6, "current"),
    (9.5, 0.9, 1.0, "gain"),
])
def test_score_takes_the_least_margin(gain_db, op1db_over, dc_under, least, tmp_path):
    op1db_allowance, current_allowance = allowances(tmp_path)
    op1db = 8.0 + op1db_allowance + op1db_over
    dc_ma = 25.0 - current_allowance - dc_under
    margins = {"gain": (gain_db - 10.0) / 3.0, "compression": op1db_over / 0.7, "current": dc_under / 1.0}
    assert min(margins, key=margins.get) == least
    expected = hand_score(gain_db, op1db, dc_ma, op1db_allowance, current_allowance)
    assert expected == pytest.approx(margins[least] + 0.1 * sum(margins.values()) / 3.0, abs=1e-9)
    output = procedures(tmp_path, f"puts [score {{gain_db {gain_db} op1db {op1db} dc_ma {dc_ma}}}]")
    assert float(output) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_by_score_ranks_the_larger_margin_first(order, tmp_path):
    candidates = {"low": "{name low gain_db 13.0 op1db 9.0 dc_ma 21.0}",
                  "high": "{name high gain_db 13.0 op1db 10.0 dc_ma 21.0}"}
    output = procedures(tmp_path, f"""
foreach candidate [lsort -decreasing -command by_score [list {candidates[order[0]]} {candidates[order[1]]}]] {{
    puts [dict get $candidate name]
}}
""")
    assert output.split() == ["high", "low"]


@pytest.mark.parametrize("ranked, expected", [
    ([("large", 112, 1.5), ("small", 56, 1.2), ("largest", 168, 1.1)], "small"),
    ([("small", 56, 1.5), ("large", 112, 1.2)], "small"),
    ([("large", 112, 1.5), ("small", 56, 1.0)], "small"),
    ([("large", 112, 1.5), ("small", 56, 0.99)], "large"),
    ([("large", 112, 0.9), ("small", 56, 0.5)], "large"),
    ([("small", 56, 0.9), ("large", 112, 0.5)], "small"),
])
def test_pick_takes_the_smallest_array_at_one_or_the_best(ranked, expected, tmp_path):
    candidates = " ".join(f"{{name {name} fingers {fingers} margin {margin}}}" for name, fingers, margin in ranked)
    output = procedures(tmp_path, f"""
proc score {{candidate}} {{return [dict get $candidate margin]}}
puts [dict get [pick [list {candidates}]] name]
""")
    assert output.strip() == expected


# Each case gives op1db over its limit and current under its limit, both after the allowances
@pytest.mark.parametrize("candidates, kept, best_gain_ms", [
    ([("a", 1.0, 1.0, 1.5, 40.0), ("b", 1.0, 1.0, 1.5, 60.0)], ["a", "b"], 60.0),
    ([("b", 1.0, 1.0, 1.5, 60.0), ("a", 1.0, 1.0, 1.5, 40.0)], ["b", "a"], 60.0),
    ([("a", 0.0, 0.0, 1.95, 40.0), ("b", -0.01, 1.0, 1.5, 80.0)], ["a"], 40.0),
    ([("b", 1.0, -0.01, 1.5, 80.0), ("a", 0.0, 0.0, 1.95, 40.0)], ["a"], 40.0),
    ([("a", 0.0, 0.0, 1.95, 40.0), ("b", 1.0, 1.0, 1.96, 80.0)], ["a"], 40.0),
])
def test_allowed_keeps_the_limits_and_the_largest_gain(candidates, kept, best_gain_ms, tmp_path):
    op1db_allowance, current_allowance = allowances(tmp_path)
    text = " ".join(f"{{name {name} op1db {8.0 + op1db_allowance + over:.6f} dc_ma {25.0 - current_allowance - under:.6f} "
                    f"thin {thin} gain_ms {gain_ms}}}" for name, over, under, thin, gain_ms in candidates)
    output = procedures(tmp_path, f"""
lassign [allowed [list {text}]] kept best
puts [lmap candidate $kept {{dict get $candidate name}}]
puts $best
""")
    names, best = output.splitlines()
    assert names.split() == kept
    assert float(best) == pytest.approx(best_gain_ms)


def synthetic_points(threshold, slope, span, top, tilt):
    """Transfer of a finger on the 10 mV grid: current linear in the gate between two clips, VX linear in the gate."""
    gates = np.round(np.arange(161) * 0.01, 2)
    currents = slope * np.clip(gates - threshold, 0.0, span)
    return gates, currents, top + tilt * gates


def one_db_amplitude(threshold, slope, span, bias):
    """Peak gate drive at which the fundamental current falls 1 dB under the linear slope, by bisection."""
    phase = np.linspace(0.0, 2 * math.pi, 4096, endpoint=False)
    low, high = 0.001, 0.8
    for step in range(60):
        amplitude = (low + high) / 2
        current = slope * np.clip(bias + amplitude * np.cos(phase) - threshold, 0.0, span)
        fundamental = 2 * np.mean(current * np.cos(phase))
        if 20 * math.log10(fundamental / (slope * amplitude)) > -1.0:
            low = amplitude
        else:
            high = amplitude
    return amplitude


# The last case drives VX below ground at the top of the drive, which no real
# finger does; it makes the gate-to-drain term at the gate's high point the largest.
@pytest.mark.parametrize("threshold, span, finger_ua, top, tilt, largest", [
    (0.4, 0.6, 150.0, 0.3, 0.0, "gate high"),
    (0.4, 0.6, 150.0, 1.6, -0.6, "VX high"),
    (0.0, 0.4, 100.0, 1.2, -0.5, "VX high over gate low"),
    (0.4, 0.6, 150.0, 0.9, -1.0, "gate high over VX low"),
])
def test_at_corner_thin_oxide_stress(threshold, span, finger_ua, top, tilt, largest, tmp_path):
    slope = 500.0
    gates, currents, nodes = synthetic_points(threshold, slope, span, top, tilt)
    points = " ".join(f"{{{gate:.2f} {current:.6g} {node:.6g}}}" for gate, current, node in zip(gates, currents, nodes))
    output = procedures(tmp_path, f"""
set coupling_ratio 0.9
proc gate_for_fast {{args}} {{return 1.2}}
proc transfer_curve {{args}} {{return {{{points}}}}}
puts [at_corner tt 6.0 56 8.0 {finger_ua} 0.7 200.0]
""")
    words = output.split()
    found = {key: float(value) for key, value in zip(words[::2], words[1::2])}

    # Check the bias point, the gain and the 1 dB drive
    bias = threshold + finger_ua / slope
    assert found["vb"] == pytest.approx(bias, abs=1e-6)
    assert found["gm_ms"] == pytest.approx(56 * slope / 1000.0, rel=1e-6)
    assert found["amplitude"] == pytest.approx(one_db_amplitude(threshold, slope, span, bias), rel=0.01)

    # Rebuild the device voltages 3 dB past the 1 dB drive
    peak = math.sqrt(2.0) * found["amplitude"]
    gate_high, gate_low = found["vb"] + peak, found["vb"] - peak
    node_at_gate_high, node_at_gate_low = top + tilt * gate_high, top + tilt * gate_low
    assert found["vx_low"] == pytest.approx(node_at_gate_high, abs=1e-6)
    assert found["vx_high"] == pytest.approx(node_at_gate_low, abs=1e-6)
    terms = {"gate high": gate_high, "VX high": node_at_gate_low,
             "gate high over VX low": gate_high - node_at_gate_high, "VX high over gate low": node_at_gate_low - gate_low}
    print(f"thin-oxide terms {terms}")
    assert max(terms, key=terms.get) == largest
    assert found["thin"] == pytest.approx(max(terms.values()), abs=1e-6)


# Printed figures of the sizing run against hand values from the table

class FingerTable:
    """Unit-finger curves of the table, straight between rows and past the ends by the end slope."""

    COLUMNS = {"id": 1, "gm": 2, "cgs": 4, "cgd": 5}

    def __init__(self, path):
        rows = defaultdict(list)
        for line in path.read_text().splitlines():
            fields = line.split("\t")
            if line.startswith("#") or fields[0] == "corner":
                continue
            corner, device, width = fields[0], fields[1], float(fields[2])
            bias = {"input": fields[4], "cascode": fields[5]}.get(device, "0")
            rows[corner, device, width, float(bias)].append([float(value) for value in fields[6:]])
        self.curves = {key: np.array(sorted(values)) for key, values in rows.items()}

    def widths(self, device):
        return sorted({key[2] for key in self.curves if key[:2] == ("tt", device)})

    def value(self, corner, device, width, bias, gate, column):
        biases = sorted(key[3] for key in self.curves if key[:3] == (corner, device, width))
        values = [straight(gate, self.curves[corner, device, width, each][:, 0],
                           self.curves[corner, device, width, each][:, self.COLUMNS[column]]) for each in biases]
        return values[0] if len(biases) == 1 else straight(bias, np.array(biases), np.array(values))

    def input_current(self, corner, width, drain, gate):
        """Below the lowest drain voltage of the table the finger is in triode, its current in proportion to its drain."""
        lowest = min(key[3] for key in self.curves if key[:3] == (corner, "input", width))
        if drain >= lowest:
            return self.value(corner, "input", width, drain, gate, "id")
        return self.value(corner, "input", width, lowest, gate, "id") * max(drain, 0.0) / lowest

    def node(self, corner, input_width, cascode_width, cascode_gate, gate):
        """VX at which the input finger and the cascode above it carry the same current."""
        low, high = 0.0, cascode_gate
        for step in range(50):
            middle = (low + high) / 2
            below = self.value(corner, "cascode", cascode_width, middle, cascode_gate - middle, "id")
            if self.input_current(corner, input_width, middle, gate) > below:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def gate(self, corner, device, width, bias, current):
        low, high = 0.0, 3.0
        for step in range(50):
            middle = (low + high) / 2
            if self.value(corner, device, width, bias, middle, "id") < current:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def straight(x, xs, ys):
    index = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    return ys[index] + (ys[index + 1] - ys[index]) * (x - xs[index]) / (xs[index + 1] - xs[index])


def printed(output, pattern):
    found = re.search(pattern, output)
    assert found, f"no line matching '{pattern}' in the sizing output"
    return [float(value) for value in found.groups()]


def mim_pf(w, l, count):
    """MIM capacitance at 2 fF/um2, each side grown by 0.15 um."""
    return count * 2.0 * (w + 0.15) * (l + 0.15) / 1000.0


@pytest.fixture(scope="module")
def fingers_table():
    return FingerTable(TABLE)


@pytest.fixture(scope="module")
def drives(sized, fingers_table):
    folder, output = sized
    found = {}
    for corner in ("tt", "ss", "ff", "tt_cold"):
        values = printed(output, rf"drive at {corner}: VB ([\d.]+) V, VCG ([\d.]+) V, VX ([\d.]+) V, 1 dB at ([\d.]+) V peak; "
                                 r"3 dB past it gate (-?[\d.]+) V to ([\d.]+) V, VX ([\d.]+) V to ([\d.]+) V")
        found[corner] = dict(zip(("vb", "vcg", "vx", "amplitude", "gate_low", "gate_high", "vx_at_gate_low",
                                  "vx_at_gate_high"), values))
    return found


@pytest.fixture(scope="module")
def chosen(sized):
    folder, output = sized
    win, count, wc, finger_ua = printed(output, r"chosen: input ([\d.]+) um x (\d+) fingers a side, cascode ([\d.]+) um, "
                                                r"([\d.]+) uA a finger")
    return {"win": win, "fingers": int(count), "wc": wc, "finger_ua": finger_ua}


def fundamental(gates, currents, bias, amplitude):
    phase = np.linspace(0.0, 2 * math.pi, 256, endpoint=False)
    current = np.maximum(np.interp(bias + amplitude * np.cos(phase), gates, currents), 0.0)
    return 2 * np.mean(current * np.cos(phase))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "tt_cold"])
def test_drive_follows_the_table(corner, drives, chosen, fingers_table):
    drive = drives[corner]
    win, wc = chosen["win"], chosen["wc"]
    print(f"{corner}: printed {drive}")

    # Check the bias point through the cascode
    node = fingers_table.node(corner, win, wc, drive["vcg"], drive["vb"])
    assert node == pytest.approx(drive["vx"], abs=0.005)
    assert fingers_table.input_current(corner, win, node, drive["vb"]) == pytest.approx(chosen["finger_ua"], rel=0.02)

    # Check the gate swing 3 dB (a factor of root 2) past the 1 dB drive
    peak = math.sqrt(2.0) * drive["amplitude"]
    assert drive["gate_low"] == pytest.approx(drive["vb"] - peak, abs=0.002)
    assert drive["gate_high"] == pytest.approx(drive["vb"] + peak, abs=0.002)

    # Solve VX at both ends of the gate swing
    assert fingers_table.node(corner, win, wc, drive["vcg"], drive["gate_low"]) == pytest.approx(drive["vx_at_gate_low"], abs=0.015)
    assert fingers_table.node(corner, win, wc, drive["vcg"], drive["gate_high"]) == pytest.approx(drive["vx_at_gate_high"], abs=0.015)

    # Read the compression at the printed drive, against the gain at a 30 mV drive
    # The table's gate steps are 25 mV, so a smaller reference drive reads the slope of a single segment.
    gates = np.linspace(0.0, 1.6, 321)
    currents = np.array([fingers_table.input_current(corner, win, fingers_table.node(corner, win, wc, drive["vcg"], gate), gate)
                         for gate in gates])
    small = fundamental(gates, currents, drive["vb"], 0.03) / 0.03
    compression = 20 * math.log10(fundamental(gates, currents, drive["vb"], drive["amplitude"]) / drive["amplitude"] / small)
    print(f"{corner}: compression {compression:.3f} dB at {drive['amplitude']} V peak")
    assert compression == pytest.approx(-1.0, abs=0.1)


def test_thin_oxide_stress_is_the_worst_drive_term(sized, drives, chosen, fingers_table):
    folder, output = sized
    thin, cascode_vgs = printed(output, r"stress 3 dB past the 1 dB drive: thin oxide ([\d.]+) V \(limit 1\.95 V\), "
                                        r"cascode Vgs up to ([\d.]+) V")
    worst_thin, worst_cascode = 0.0, 0.0
    for corner, drive in drives.items():
        peak = math.sqrt(2.0) * drive["amplitude"]
        gate_high, gate_low = drive["vb"] + peak, drive["vb"] - peak
        node_high = fingers_table.node(corner, chosen["win"], chosen["wc"], drive["vcg"], gate_low)
        node_low = fingers_table.node(corner, chosen["win"], chosen["wc"], drive["vcg"], gate_high)

        # Take the largest of Vgs, Vds and Vgd of the input finger over the swing
        stress = max(gate_high, node_high, gate_high - node_low, node_high - gate_low)
        print(f"{corner}: thin-oxide stress {stress:.3f} V, cascode Vgs {drive['vcg'] - node_low:.3f} V")
        worst_thin = max(worst_thin, stress)
        worst_cascode = max(worst_cascode, drive["vcg"] - node_low)
    assert thin == pytest.approx(worst_thin, abs=0.015)
    assert cascode_vgs == pytest.approx(worst_cascode, abs=0.015)


def test_swing_from_the_power(sized):
    folder, output = sized
    differential_100, differential_200, side_100, side_200 = printed(
        output, r"swing at 8 dBm: ([\d.]+) V peak differential into 100 ohm, ([\d.]+) V into 200 ohm, "
                r"([\d.]+) V and ([\d.]+) V a side")

    # Peak of a sine that delivers 8 dBm into R is the root of 2 P R
    power = 1e-3 * 10 ** (8.0 / 10)
    for ohms, differential, side in ((100.0, differential_100, side_100), (200.0, differential_200, side_200)):
        swing = math.sqrt(2 * power * ohms)
        print(f"{ohms:g} ohm: hand {swing:.4f} V, printed {differential} V")
        assert differential == pytest.approx(swing, abs=0.006)
        assert side == pytest.approx(swing / 2, abs=0.006)


def test_bias_loop_phase_margin(sized, drives, chosen, fingers_table):
    folder, output = sized
    text, where = hand.read_params(PARAMS), str(PARAMS)
    replica_fingers, gm_replica_ms, follower_fingers, follower_w, follower_ua, gm_follower_ms = printed(
        output, r"replica (\d+) fingers at [\d.]+ uA, gm ([\d.]+) mS; VB follower (\d+) x ([\d.]+)/[\d.]+ um at ([\d.]+) uA, "
                r"gm ([\d.]+) mS")
    compensation_pf, unity_mhz, node_pf, second_mhz, margin_deg = printed(
        output, r"VB loop: ([\d.]+) pF at the replica drain sets ([\d.]+) MHz of unity gain, ([\d.]+) pF on VB puts the "
                r"follower pole at ([\d.]+) MHz, phase margin about ([\d.]+) degrees")
    vb, vx = drives["tt"]["vb"], drives["tt"]["vx"]
    win = chosen["win"]

    # Take both transconductances from the table at the tt bias
    gm_replica = replica_fingers * fingers_table.value("tt", "input", win, vx, vb, "gm") * 1e-6
    follower_gate = fingers_table.gate("tt", "cascode", follower_w, vb, follower_ua / follower_fingers)
    gm_follower = follower_fingers * fingers_table.value("tt", "cascode", follower_w, vb, follower_gate, "gm") * 1e-6
    assert gm_replica_ms == pytest.approx(gm_replica * 1e3, abs=0.02)
    assert gm_follower_ms == pytest.approx(gm_follower * 1e3, abs=0.02)

    # Add the VB node's gates to its decap
    compensation = mim_pf(*(float(hand.entry(text, ("bias", "compensation", key), where)) for key in ("w", "l", "count")))
    decap = mim_pf(*(float(hand.entry(text, ("bias", "vb_decap", key), where)) for key in ("w", "l", "count")))
    gates_ff = (replica_fingers * (fingers_table.value("tt", "input", win, vx, vb, "cgs")
                                   + fingers_table.value("tt", "input", win, vx, vb, "cgd"))
                + follower_fingers * fingers_table.value("tt", "cascode", follower_w, vb, follower_gate, "cgs"))
    node = decap + gates_ff / 1000.0
    assert compensation_pf == pytest.approx(compensation, abs=0.01)
    assert node_pf == pytest.approx(node, abs=0.01)

    # Unity gain gm/C at the replica drain, second pole gm/C at VB
    unity = gm_replica / (2 * math.pi * compensation * 1e-12)
    second = gm_follower / (2 * math.pi * node * 1e-12)
    margin = 90.0 - math.degrees(math.atan(unity / second))
    print(f"hand: unity {unity / 1e6:.1f} MHz, second pole {second / 1e6:.1f} MHz, phase margin {margin:.1f} degrees")
    assert unity_mhz == pytest.approx(unity / 1e6, rel=0.015)
    assert second_mhz == pytest.approx(second / 1e6, rel=0.015)
    assert margin_deg == pytest.approx(margin, abs=1.0)


def test_follower_gate_capacitance(sized, fingers_table):
    folder, output = sized
    text, where = hand.read_params(PARAMS), str(PARAMS)
    stack_ua, vcasc, follower_gate = printed(output, r"stack at ([\d.]+) uA: .* to VCASC ([\d.]+) V, "
                                                     r"matched follower to ([\d.]+) V")
    matched, finger_w, vcg_fingers = printed(output, r"followers in their own p-wells: matched (\d+) x ([\d.]+)/[\d.]+ um, "
                                                     r"VCG (\d+) x")
    decap_pf, cgs_pf = printed(output, r"VCG follower gate ([\d.]+) pF \(4 times its ([\d.]+) pF of Cgs\)")

    # Run the table's follower finger at the matched followers' current density
    table_w = fingers_table.widths("follower")[0]
    density = stack_ua / (matched * finger_w)
    vgs = fingers_table.gate("tt", "follower", table_w, 0.0, density * table_w)
    cgs = vcg_fingers * finger_w / table_w * fingers_table.value("tt", "follower", table_w, 0.0, vgs, "cgs") / 1000.0
    print(f"hand: follower Vgs {vgs:.3f} V, VCG follower Cgs {cgs:.4f} pF")
    assert follower_gate - vcasc == pytest.approx(vgs, abs=0.003)
    assert cgs_pf == pytest.approx(cgs, rel=0.01)

    # Check the decap against four times the hand Cgs and against params.tcl
    decap = mim_pf(*(float(hand.entry(text, ("bias", "vfg_decap", key), where)) for key in ("w", "l", "count")))
    assert decap_pf == pytest.approx(decap, abs=0.005)
    assert 4 * cgs <= decap < 1.2 * 4 * cgs


def stack_node(fingers_table, corner, cascode_width, finger_ua, vcasc):
    """VX under a cascode whose gate sits at VCASC, carrying one finger's quiescent current."""
    vx = vcasc - 1.2
    for step in range(8):
        vx = vcasc - fingers_table.gate(corner, "cascode", cascode_width, vx, finger_ua)
    return vx


def test_stack_from_the_table(sized, drives, chosen, fingers_table, tmp_path):
    folder, output = sized
    stack_ua, count, width, length, diode, resistor, stack_l, vcasc = printed(
        output, r"stack at ([\d.]+) uA: thick diode of (\d+) x ([\d.]+)/([\d.]+) um at ([\d.]+) V, then ([\d.]+) ohm "
                r"\(l ([\d.]+) um\) to VCASC ([\d.]+) V")
    head, per_um = script_values(tmp_path, "poly(head_ohm)", "poly(ohm_per_um)")
    assert width in fingers_table.widths("stack")

    # The diode's Vgs at its share of the stack current, then the resistor's drop
    hand_diode = fingers_table.gate("tt", "stack", width, 0.0, stack_ua / count)
    print(f"hand: diode {hand_diode:.4f} V, VCASC {hand_diode + stack_ua * 1e-6 * resistor:.4f} V; printed {diode} V and {vcasc} V")
    assert diode == pytest.approx(hand_diode, abs=0.003)
    assert vcasc == pytest.approx(diode + stack_ua * 1e-6 * resistor, abs=0.002)
    assert vcasc == pytest.approx(drives["tt"]["vcg"], abs=0.002)
    assert 0 <= head + per_um * stack_l - resistor < per_um * 0.01 + 1.0

    # VX at each corner follows the diode and the cascode of the table, and falls when cold
    vx = {}
    for corner in ("tt", "ss", "ff", "tt_cold"):
        corner_vcasc = fingers_table.gate(corner, "stack", width, 0.0, stack_ua / count) + stack_ua * 1e-6 * resistor
        vx[corner] = stack_node(fingers_table, corner, chosen["wc"], chosen["finger_ua"], corner_vcasc)
        print(f"{corner}: hand VCASC {corner_vcasc:.4f} V, VX {vx[corner]:.4f} V; printed VX {drives[corner]['vx']} V")
        assert drives[corner]["vcg"] == pytest.approx(corner_vcasc, abs=0.003)
        assert drives[corner]["vx"] == pytest.approx(vx[corner], abs=0.005)
    assert vx["tt_cold"] < vx["tt"] < vx["ss"]


def test_input_capacitance_with_the_miller_factor(sized, drives, chosen, fingers_table):
    folder, output = sized
    input_pf, miller_factor = printed(output, r"input ([\d.]+) pF a side \(Miller factor ([\d.]+)\)")
    vb, vcg, vx = drives["tt"]["vb"], drives["tt"]["vcg"], drives["tt"]["vx"]
    win, wc = chosen["win"], chosen["wc"]

    # Drain gain, gm of the input over gm of the cascode
    gain = fingers_table.value("tt", "input", win, vx, vb, "gm") / fingers_table.value("tt", "cascode", wc, vx, vcg - vx, "gm")
    factor = 1.0 + gain
    cgs = fingers_table.value("tt", "input", win, vx, vb, "cgs")
    cgd = fingers_table.value("tt", "input", win, vx, vb, "cgd")
    capacitance = chosen["fingers"] * (cgs + cgd * factor) / 1000.0
    print(f"hand: Miller factor {factor:.3f}, input {capacitance:.4f} pF a side; printed {miller_factor} and {input_pf} pF")
    assert miller_factor == pytest.approx(factor, abs=0.01)
    assert input_pf == pytest.approx(capacitance, abs=0.002)


def pmos_curve(corner, width):
    """|Vgs|, |Id| and gm of the table's PMOS mirror finger at one corner, as the diode rows give them."""
    rows = sorted((-float(fields[6]), -float(fields[7]), float(fields[8]))
                  for fields in (line.split("\t") for line in TABLE.read_text().splitlines())
                  if fields[0] == corner and fields[1] == "mirror_p" and float(fields[2]) == width)
    return tuple(np.array(column) for column in zip(*rows))


def script_values(folder, *names):
    output = procedures(folder, "puts [list " + " ".join(f"${name}" for name in names) + "]")
    return [float(value) for value in output.split()]


def test_copy_headroom_from_the_table(sized, fingers_table, tmp_path):
    folder, output = sized
    reference, width, length, each, feed, vpc_w, vpc_ua, ratio = printed(
        output, r"PMOS mirror: (\d+) reference fingers of ([\d.]+)/([\d.]+) um at ([\d.]+) uA for ([\d.]+) uA, "
                r"VPC diode ([\d.]+)/[\d.]+ um at ([\d.]+) uA, ([\d.]+) times their density")
    least_margin, = printed(output, r"mirror finger Vds [\d.]+ V over 2I/gm [\d.]+ V at \w+, the least margin, ([\d.]+) V")
    body, margin = script_values(tmp_path, "source_body_v", "headroom_margin_v")
    each = feed / reference
    assert ratio == pytest.approx(vpc_ua / vpc_w / (each / width), abs=0.06)
    assert margin <= least_margin < margin + 0.05

    # Rebuild each corner's need from the diode rows: the VPC diode's Vsg less the finger's and the body effect, then Vdsat and the margin
    for corner in ("ss", "ss_cold"):
        drop, vdd, temp, native, density = printed(
            output, rf"a cascoded copy needs ([\d.]+) V under VDD at {corner} \(([\d.]+) V, (-?[\d.]+) C\); "
                    r"native follower Vgs ([\d.]+) V at ([\d.]+) uA/um")
        vsg, current, gm = pmos_curve(corner, width)
        gate = np.interp(each, current, vsg)
        vdsat = 2 * each / np.interp(gate, vsg, gm)
        vds = np.interp(vpc_ua / vpc_w / (each / width) * each, current, vsg) - gate - body
        print(f"{corner}: hand Vds {vds:.3f} V, 2I/gm {vdsat:.3f} V, need {vds + vdsat + margin:.3f} V; printed {drop}")
        assert drop == pytest.approx(vds + vdsat + margin, abs=0.004)
        table_w = fingers_table.widths("follower")[0]
        assert native == pytest.approx(fingers_table.gate(corner, "follower", table_w, 0.0, density * table_w), abs=0.003)


def test_stack_copy_keeps_its_headroom(sized, tmp_path):
    folder, output = sized
    shift, top_ss, top_cold = printed(output, r"the matched follower's drain sits ([\d.]+) V over its gate, and the copy that "
                                              r"feeds it stays under ([\d.]+) V at ss and ([\d.]+) V at ss_cold")
    for corner, top in (("ss", top_ss), ("ss_cold", top_cold)):
        drop, vdd, temp, native, density = printed(
            output, rf"a cascoded copy needs ([\d.]+) V under VDD at {corner} \(([\d.]+) V, (-?[\d.]+) C\); "
                    r"native follower Vgs ([\d.]+) V at ([\d.]+) uA/um")
        drain, vcasc, under = printed(output, rf"stack copy at {corner}: drain ([\d.]+) V \(VCASC ([\d.]+) V\), "
                                              r"(-?[\d.]+) V under the most it may reach")
        print(f"{corner}: VCASC {vcasc} V, follower {native} V, shift {shift} V, drain {drain} V under {top} V")
        assert top == pytest.approx(vdd - drop, abs=0.002)
        assert drain == pytest.approx(vcasc + native + shift, abs=0.002)
        assert under == pytest.approx(top - drain, abs=0.002)
        assert under >= 0


# Block netlist

def test_block_ports_in_order(block):
    assert block["driver_pair"]["ports"] == PORTS


def test_block_holds_no_ideal_element(block):
    for name, circuit in block.items():
        for words in circuit["lines"]:
            assert words[0].startswith("X"), f"{name}: {' '.join(words)} is not a subcircuit instance"
            model = model_of(words)
            if model.startswith("sky130_fd_pr__"):
                assert model.removeprefix("sky130_fd_pr__") in KIT_MODELS, f"{name}: {model} is not a kit device of the block"
            else:
                assert model in block, f"{name}: {model} is neither a kit device nor a subcircuit of the netlist"
                assert not any(word.startswith("m=") for word in words), f"{name}: m= on {' '.join(words)}"


def test_drain_feeds_touch_nothing_inside(block):
    nets = {net for words in block["driver_pair"]["lines"] for net in words[1:]}
    assert "VDDA" not in nets and "VDDB" not in nets


def test_six_enable_drivers(block):
    drivers = [words for words in block["driver_pair"]["lines"] if model_of(words).startswith("enable")]
    assert len(drivers) == 6
    wiring = {words[1]: (words[2], model_of(words)) for words in drivers}
    for path in "AB":
        for bit, weight in zip("012", "124"):
            assert wiring[f"EN_{path}{bit}"] == (f"CG_{path}{weight}", f"enable{weight}")
    for weight in "124":
        lines = block[f"enable{weight}"]["lines"]
        pull_ups = [words for words in lines if words[0].startswith("XP2_")]
        assert pull_ups and all(words[1:5] == ["CG", "ENB", "VCG", "VCG"] for words in pull_ups)
        assert all(model_of(words).endswith("g5v0d10v5") for words in lines)


def test_paths_follow_their_entries(block):
    text = hand.read_params(PARAMS)
    for path in ("path_a", "path_b"):
        lines = block[path]["lines"]
        for side in "PN":
            for weight in "124":
                units = int(hand.entry(text, (path, "segments", weight), str(PARAMS)))
                assert fingers(lines, f"XI{side}{weight}") == 2 * units
                assert fingers(lines, f"XC{side}{weight}") == 2 * units


def test_path_b_is_built_from_its_own_entry(tmp_path):
    text = PARAMS.read_text()
    start = text.index("    path_b {")
    segments = re.search(r"segments \{1 (\d+) 2 (\d+) 4 (\d+)\}", text[start:])
    halved = f"segments {{1 {segments[1]} 2 {segments[2]} 4 {int(segments[3]) // 2}}}"
    patched = tmp_path / "params.tcl"
    patched.write_text(text[:start] + text[start:].replace(segments[0], halved, 1))
    circuits = subcircuits(netlist(patched, tmp_path))
    print(f"path_b segment 4 halved to {int(segments[3]) // 2} units")
    for side in "PN":
        assert fingers(circuits["path_a"]["lines"], f"XI{side}4") == 2 * int(segments[3])
        assert fingers(circuits["path_b"]["lines"], f"XI{side}4") == int(segments[3])
        assert fingers(circuits["path_b"]["lines"], f"XC{side}4") == int(segments[3])


def test_segment_array_output_is_unchanged(tmp_path):
    done = subprocess.run(["tclsh", str(SCHEMATIC), str(tmp_path / "segment_array.spice")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert not (tmp_path / "driver_pair.spice").exists()
    assert "12 device lines" in done.stdout


# Symbol

def symbol_pins():
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\S+) sim_pinnumber=(\d+)\}$", SYMBOL.read_text(), re.M)


def test_symbol_pins_match_the_pin_table():
    pins = symbol_pins()
    assert [name for name, direction, number in pins] == PORTS
    assert [int(number) for name, direction, number in pins] == list(range(1, len(PORTS) + 1))
    for name, direction, number in pins:
        assert direction == DIRECTIONS.get(name, "in"), f"{name} is {direction}"


def test_symbol_netlists_in_xschem(tmp_path):
    assert shutil.which("xschem"), "xschem is not on PATH, so the symbol cannot be netlisted"
    schematic = tmp_path / "top.sch"
    schematic.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                         f"C {{{SYMBOL}}} 0 0 0 0 {{name=x1}}\n")
    print("running xschem on a schematic that places the symbol")
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(tmp_path), str(schematic)],
                   stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=tmp_path)
    netlist_file = tmp_path / "top.spice"
    assert netlist_file.exists(), "xschem wrote no netlist of the schematic that places the symbol"
    text = netlist_file.read_text()
    assert re.search(r"(?m)^x1( net\d+){19} driver_pair$", text)
    assert f".subckt driver_pair {' '.join(PORTS)}" in text
