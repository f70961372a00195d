# Sizing, block netlist and symbol tests

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
KIT_MODELS = {"nfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5", "cap_mim_m3_1", "res_high_po_0p35", "res_high_po_0p69",
              "res_high_po_1p41", "res_xhigh_po_0p35"}
OMEGA = 2 * 3.141592653589793 * 2.4e9
QUALITY = 8.0

specification = importlib.util.spec_from_file_location("hand", ROOT / "checks" / "hand.py")
hand = importlib.util.module_from_spec(specification)
specification.loader.exec_module(hand)


def size(*options):
    print(f"running sizing.tcl {' '.join(map(str, options))}")
    done = subprocess.run(["tclsh", str(SIZING), *map(str, options)], capture_output=True, text=True)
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


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized")
    done = size("-out", folder)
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


def test_sizing_refuses_a_load_past_the_gain_limit(sized, tmp_path):
    folder, output = sized
    smallest = float(re.search(r"smallest load for 10 dB is ([\d.]+) ohm", output)[1])
    refused = size("-load", f"{smallest * 0.99:.3f}", "-out", tmp_path / "refused")
    assert refused.returncode != 0
    assert "cannot reach 10 dB" in refused.stderr
    assert not (tmp_path / "refused" / "params.tcl").exists()
    accepted = size("-load", f"{smallest * 1.01:.3f}", "-out", tmp_path / "accepted")
    assert accepted.returncode == 0, accepted.stderr
    assert (tmp_path / "accepted" / "params.tcl").exists()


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


@pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem is not installed")
def test_symbol_netlists_in_xschem(tmp_path):
    schematic = tmp_path / "top.sch"
    schematic.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                         f"C {{{SYMBOL}}} 0 0 0 0 {{name=x1}}\n")
    print("running xschem on a schematic that places the symbol")
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(tmp_path), str(schematic)],
                   capture_output=True, text=True, timeout=120, cwd=tmp_path)
    text = (tmp_path / "top.spice").read_text()
    assert re.search(r"(?m)^x1( net\d+){19} driver_pair$", text)
    assert f".subckt driver_pair {' '.join(PORTS)}" in text
