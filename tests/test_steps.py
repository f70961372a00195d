# Step reader tests

import math
import re
from pathlib import Path

import pytest
from ngspice_deck import NUMBER, deck_params as params, errors, run_deck, values

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "compression.sp"
READER = ROOT / "benches" / "step_measures.inc"
LADDER = CASES / "steps_ladder.inc"

FOURIER_LINE = re.compile(rf"^\s*1\s+({NUMBER})\s+({NUMBER})\s")
LADDER_PARAMS = ("f0", "lead_cycles", "hold_cycles", "read_cycles", "samples_per_cycle", "step_db", "drive_1db_ff",
                 "start_db", "drive0", "load_ohm")

# Tank of steps_ladder.inc, and the load that the reader takes for the power
TANK_OHM = 100.0
LOAD_OHM = 100.0


def run_case(name, tmp_path):
    return run_deck(CASES / name, tmp_path)


def first_drive(settings):
    """The ladder's first drive, start_db below drive_1db_ff."""
    return float(settings["drive_1db_ff"]) * 10 ** (-float(settings["start_db"]) / 20)


def drive_expression(text):
    card = next(line for line in text.replace("\n+", " ").splitlines() if line.upper().startswith("BDRIVE"))
    return re.sub(r"\s+", " ", card.split("=", 1)[1]).strip()


def fundamental(amplitude, gm, saturation, points=4096):
    """Fundamental of gm * saturation * tanh(amplitude * sin / saturation)."""
    total = 0.0
    for index in range(points):
        angle = 2 * math.pi * index / points
        total += saturation * math.tanh(amplitude * math.sin(angle) / saturation) * math.sin(angle)
    return gm * 2 * total / points


def expected_one_db(drive0, gm, saturation):
    """Output power in dBm where the gain falls 1 dB below its value at drive0."""
    reference = fundamental(drive0, gm, saturation) / drive0

    def drop(amplitude):
        return 20 * math.log10(reference * amplitude / fundamental(amplitude, gm, saturation))

    low, high = drive0, 100 * drive0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if drop(middle) < 1 else (low, middle)
    output = TANK_OHM * fundamental(low, gm, saturation)
    return 10 * math.log10(output ** 2 / (2 * LOAD_OHM) / 1e-3), low


# Steps of one transient read apart

def test_doubling_sine_reads_both_steps(tmp_path):
    log = run_case("steps_doubling.sp", tmp_path)
    found = values(log)
    print(f"steps read {found['first_out'][0]:.5f} and {found['second_out'][0]:.5f}")
    assert found["first_out"][0] == pytest.approx(1.0, rel=1e-3)
    assert found["second_out"][0] == pytest.approx(2.0, rel=1e-3)
    assert found["first_in"][0] == pytest.approx(1.0, rel=1e-3)
    assert found["second_in"][0] == pytest.approx(1.0, rel=1e-3)


def test_fourier_reads_only_the_last_step(tmp_path):
    log = run_case("steps_doubling.sp", tmp_path)
    after = log.split("Fourier analysis for v(out)", 1)
    assert len(after) == 2, "ngspice printed no Fourier analysis"
    magnitude = next(float(match[2]) for match in map(FOURIER_LINE.match, after[1].splitlines()) if match)
    print(f"fourier reads {magnitude:.5f} for the whole run")
    assert magnitude == pytest.approx(2.0, rel=1e-2)


def test_ladder_reads_every_step(tmp_path):
    log = run_case("steps_ladder.sp", tmp_path)
    settings = params(LADDER.read_text()) | params((CASES / "steps_ladder.sp").read_text())
    drive0, step_db = first_drive(settings), float(settings["step_db"])
    gm, saturation, steps = float(settings["gm"]), float(settings["saturation"]), int(settings["steps"])
    found = values(log)
    assert len(found["step_in"]) == steps and len(found["step_out"]) == steps

    # Hold each step's gain against the first step's, as the reader does, up to 3 dB past the 1 dB point.
    # The tank has not quite settled in a short hold, which shows more in the steps that rise least.
    last = math.ceil(20 * math.log10(expected_one_db(drive0, gm, saturation)[1] / drive0) / step_db) + 3 / step_db
    first_gain = found["step_out"][0] / found["step_in"][0] / (fundamental(drive0, gm, saturation) / drive0)
    for index, (read_in, read_out) in enumerate(zip(found["step_in"], found["step_out"])):
        drive = drive0 * 10 ** (index * step_db / 20)
        assert read_in == pytest.approx(drive, rel=2e-3), f"step {index} input"
        gain = read_out / read_in / (fundamental(drive, gm, saturation) / drive)
        if index <= last:
            assert 20 * math.log10(gain / first_gain) == pytest.approx(0, abs=0.08), f"step {index} gain"
    print(f"{steps} steps read, the last at {found['step_in'][-1]:.4f} V in and {found['step_out'][-1]:.4f} V out")


def ladder_one_db():
    """Expected 1 dB point of steps_ladder.sp, in dBm out and volts in."""
    settings = params(LADDER.read_text()) | params((CASES / "steps_ladder.sp").read_text())
    return expected_one_db(first_drive(settings), float(settings["gm"]), float(settings["saturation"]))


def test_ladder_finds_the_one_db_point(tmp_path):
    log = run_case("steps_ladder.sp", tmp_path)
    power, drive = ladder_one_db()
    found = values(log)
    print(f"op1db {found['op1db_dbm'][0]:.3f} dBm, expected {power:.3f} dBm")
    assert not errors(log)
    assert found["op1db_dbm"] == [pytest.approx(power, abs=0.1)]
    assert found["vin_1db_v"] == [pytest.approx(drive, rel=0.02)]


# Ladders that must fail

def test_ladder_that_never_compresses_fails(tmp_path):
    log = run_case("steps_linear.sp", tmp_path)
    print("\n".join(errors(log)))
    assert "op1db_dbm" not in values(log)
    assert any("no step of path a falls 1 dB below" in line for line in errors(log))


def test_ladder_that_stops_short_fails(tmp_path):
    log = run_case("steps_short.sp", tmp_path)
    print("\n".join(errors(log)))
    assert any("ends before 3 dB past its 1 dB step" in line for line in errors(log))


# Read windows at and past their limits

# The whole hold takes in the tank's rise, which moves the input at 1 dB by about 2 %, so only the power is held here.
@pytest.mark.parametrize("case", ["steps_read_whole_hold.sp", "steps_read_one.sp"])
def test_window_inside_its_step_passes(case, tmp_path):
    log = run_case(case, tmp_path)
    power = ladder_one_db()[0]
    found = values(log)
    print(f"op1db {found['op1db_dbm'][0]:.3f} dBm, expected {power:.3f} dBm")
    assert not errors(log)
    assert found["op1db_dbm"] == [pytest.approx(power, abs=0.1)]


def test_lead_of_zero_passes(tmp_path):
    log = run_case("steps_doubling.sp", tmp_path)
    print("\n".join(errors(log)))

    # The second step's gain is 6 dB up, so the only error is that no step falls 1 dB
    assert errors(log) == ["Error: no step of path a falls 1 dB below the gain of its first step"]
    assert values(log)["second_out"] == [pytest.approx(2.0, rel=1e-3)]


@pytest.mark.parametrize("case, message", [
    ("steps_read_past_hold.sp", "the read window of 7 cycles starts before its step of 6 cycles on path a"),
    ("steps_read_past_short_hold.sp", "the read window of 2 cycles starts before its step of 1 cycles on path a"),
    ("steps_read_zero.sp", "read_cycles of path a is not a positive whole number of cycles"),
    ("steps_read_fraction.sp", "read_cycles of path a is not a positive whole number of cycles"),
    ("steps_read_missing.sp", "read_cycles of path a is not a positive whole number of cycles"),
    ("steps_lead_negative.sp", "lead_cycles of -1 puts the first step of path a before the transient"),
])
def test_window_outside_its_step_fails(case, message, tmp_path):
    log = run_case(case, tmp_path)
    found = errors(log)
    print(found[0] if found else "no error printed")

    # The reader refuses before it reads, so its error comes first, and no figure follows
    assert found and found[0] == f"Error: {message}"
    assert "op1db_dbm" not in values(log) and "vin_1db_v" not in values(log)


# The bench uses the reader and the ladder that these cases test

def test_bench_shares_the_ladder():
    bench, ladder = BENCH.read_text(), LADDER.read_text()
    assert re.search(r"(?m)^\s*\.include\s+step_measures\.inc\s*$", bench)
    assert READER.is_file()
    bench_params, ladder_params = params(bench), params(ladder)
    for name in LADDER_PARAMS:
        assert bench_params[name] == ladder_params[name], f"{name} differs"
    assert drive_expression(bench) == drive_expression(ladder)
    assert float(bench_params["lead_cycles"]) == 18


# The bench probes every device of the block

NETLIST = ROOT / "build" / "schematic" / "driver_pair.spice"
THIN = {"sky130_fd_pr__nfet_01v8"}
THICK = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_05v0_nvt", "sky130_fd_pr__pfet_g5v0d10v5"}
OPENERS = ("foreach", "while", "if", "repeat", "dowhile")
PROBE = re.compile(r"let probe = abs\(v\(([^)]+)\)(?: - v\(([^)]+)\))?\)")


def logical_lines(text):
    return [line.strip() for line in text.replace("\n+", " ").splitlines() if line.strip() and not line.startswith("*")]


def subcircuits(text):
    """{name: (ports, body lines)} of a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:]], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def devices(cells, cell, prefix, nodes):
    """Kit MOS devices below a cell as (model, drain, gate, source), with the bench's node names."""
    ports, body = cells[cell]

    def node(net):
        net = net.lower()
        return nodes[net] if net in nodes else f"{prefix}.{net}"

    found = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        name = positional[-1].lower()
        if name in THIN | THICK:
            found.append((name, *map(node, positional[:3])))
        elif name in cells:
            inner = dict(zip(cells[name][0], map(node, positional[:-1])))
            found += devices(cells, name, f"{prefix}.{words[0].lower()}", inner)
    return found


def probed_pairs(deck):
    """{'thin': pairs, 'thick': pairs} that the deck's probe lines cover, each pair a frozenset of nodes."""
    control = logical_lines(deck.split(".control", 1)[1].split(".endc", 1)[0])
    covered = {"thin": set(), "thick": set()}

    def walk(lines, values):
        index, pending = 0, []
        while index < len(lines):
            line = lines[index]
            words = line.split()
            if words[0] in OPENERS:
                depth, body = 1, []
                while depth:
                    index += 1
                    inner = lines[index].split()[0]
                    depth += (inner in OPENERS) - (inner == "end")
                    if depth:
                        body.append(lines[index])
                for item in words[2:] if words[0] == "foreach" else [None]:
                    walk(body, values | {words[1]: item} if item else values)
            else:
                for variable, value in values.items():
                    line = line.replace(f"${variable}", value)
                probe = PROBE.fullmatch(line)
                if probe:
                    pending = [frozenset({probe[1], probe[2] or "0"})]
                kind = re.match(r"let (thin|thick) = \(", line)
                if kind:
                    covered[kind[1]].update(pending)
            index += 1

    walk(control, {})
    return covered


def with_includes(path):
    """A deck's text with each .include replaced by the file that it names, beside the deck."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.I)
        lines.append(with_includes(path.parent / match[1]) if match else line)
    return "\n".join(lines)


@pytest.mark.parametrize("deck", ["compression.sp", "startup.sp"])
def test_bench_probes_every_device(deck):
    assert NETLIST.is_file(), f"no block netlist at {NETLIST}; run make build"
    print(f"reading benches/{deck} with its includes")
    bench = with_includes(ROOT / "benches" / deck)
    cells = subcircuits(NETLIST.read_text())
    dut = next(line.split() for line in logical_lines(bench) if line.lower().startswith("xdut"))
    ports = dict(zip(cells["driver_pair"][0], ["0" if word == "0" else word.lower() for word in dut[1:-1]]))
    found = devices(cells, "driver_pair", "xdut", ports)
    needed = {"thin": set(), "thick": set()}
    for model, drain, gate, source in found:
        if model in THIN:
            needed["thin"] |= {frozenset(pair) for pair in ((gate, source), (drain, source), (gate, drain)) if pair[0] != pair[1]}
        elif gate != source:
            needed["thick"].add(frozenset((gate, source)))
    covered = probed_pairs(bench)
    print(f"{len(found)} devices need {len(needed['thin'])} thin and {len(needed['thick'])} thick probes")
    for kind in ("thin", "thick"):
        missing = sorted(" to ".join(sorted(pair)) for pair in needed[kind] - covered[kind])
        assert not missing, f"{kind}-oxide voltages not probed: {', '.join(missing)}"
        stale = sorted(" to ".join(sorted(pair)) for pair in covered[kind] - needed[kind])
        assert not stale, f"{kind}-oxide probes that match no device: {', '.join(stale)}"
