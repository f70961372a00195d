# Modes bench tests

import math
import re
import time
from pathlib import Path

import pytest
from ngspice_deck import NUMBER, deck_values, errors, run_deck, values

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
BENCH = BENCHES / "modes.sp"
BLOCK = CASES / "modes_block.inc"
DECODER = ROOT / "build" / "rtl" / "mode_decoder.so"
GARBLED_DECODER = CASES / "modes_decoder_garbled.so"

FIGURES = ("min_step_db", "map_errors", "switch_dip_db", "vcg_droop_v")
WEIGHTS_A = (0, 1, 2, 3, 4, 5, 6, 7, 0, 7, 7)
WEIGHTS_B = (0, 1, 2, 3, 4, 5, 6, 7, 7, 0, 7)
WINDOW_NAMES = {("a", 8): "off", ("b", 8): "alone", ("a", 9): "alone", ("b", 9): "off", ("a", 10): "switch",
                ("b", 10): "switch"}

# Mock VCG rail and its dip at the code 4 edge
VCG = 1.85
DIP = 0.04

WINDOW_LINE = re.compile(r"^window (\d+) enables a (\d+) b (\d+)$")
MAP_LINE = re.compile(rf"^map: path ([ab]) in window (\d+) reads weight ({NUMBER}) against ({NUMBER}) of the truth table$")


def db(ratio):
    return 20 * math.log10(ratio)


def timing():
    """Cycle, window, setup and read times of the bench in seconds, and its window count."""
    settings = deck_values(BENCH.read_text())
    cycle = 1 / settings["f0"]
    return {"cycle": cycle, "window": settings["window_cycles"] * cycle, "setup": settings["setup_cycles"] * cycle,
            "read": settings["read_cycles"] * cycle, "windows": int(settings["windows"])}


def mock_settings(**changes):
    """The mock_ parameters of modes_block.inc, good unless changed."""
    times = timing()
    cycle, window, setup = times["cycle"], times["window"], times["setup"]
    settings = {f"weight_a{code}": code for code in range(8)} | {f"weight_b{code}": code for code in range(8)}
    settings |= {"vcg_settled": VCG, "vcg_before": VCG, "vcg_least": VCG - DIP, "vcg_after": VCG, "vcg_switch": VCG,
                 "vcg_follow": 0, "vcg_reference": VCG}

    # Start the dip a cycle after the code 4 edge, as the decoder and its bridges delay the enables.
    # The bench's average over the cycle before the edge takes in one sample past the edge.
    edge = 4 * window + setup
    settings |= {"sag_start": window + setup, "sag_stop": window + setup + 4 * cycle,
                 "dip_start": edge + cycle, "dip_bottom": edge + 3 * cycle, "dip_rise": edge + 7 * cycle,
                 "dip_stop": edge + 9 * cycle,
                 "switch_start": 10 * window + setup + cycle, "switch_stop": 10 * window + setup + 5 * cycle}

    # Keep every VCG change clear of the reads it must not touch
    assert times["windows"] == 11, f"the bench has {times['windows']} windows, not 11"
    assert settings["sag_stop"] < 2 * window - times["read"], "the mock sag runs into the read of window 1"
    assert settings["dip_stop"] < 5 * window - times["read"], "the mock dip runs into the read of window 4"
    assert settings["switch_stop"] < 11 * window - times["read"], "the mock switch step runs into the read of window 10"

    unknown = sorted(set(changes) - set(settings))
    assert not unknown, f"no mock parameter {', '.join(unknown)}"
    return settings | changes


def assemble(folder, decoder=None, **changes):
    """A runnable copy of the bench in folder, on the mock block, with its control section as committed."""
    if decoder is None:
        if not DECODER.is_file():
            pytest.fail(f"no decoder library at {DECODER}; run make build")
        decoder = DECODER
    text = BENCH.read_text()

    # Fill in the paths that the sign-off tool fills in
    assert text.count("$ROOT") == 1, "the bench no longer names the decoder by $ROOT"
    text = text.replace('simulation="$ROOT/build/rtl/mode_decoder.so"', f'simulation="{decoder}"')
    assert "$ROOT" not in text, "the decoder model no longer reads $ROOT/build/rtl/mode_decoder.so"
    bias = ".include ../build/schematic/bias.inc"
    assert text.count(bias) == 1, "the bench no longer includes the bias of make build"
    text = text.replace(bias, ".param iref=100e-6")

    # Point the bench's own includes at benches/
    for name, count in (("load.inc", 1), ("window_reads.inc", 2)):
        text, found = re.subn(rf"(?m)^\.include {re.escape(name)}$", f".include {BENCHES / name}", text)
        assert found == count, f"the bench includes {name} {found} times, not {count}"
    relative = [line for line in text.splitlines() if line.lower().startswith(".include") and not line.split()[1].startswith("/")]
    assert not relative, f"includes left relative: {relative}"

    # Put the supply and the mock block under the title
    settings = " ".join(f"mock_{name}={value!r}" for name, value in mock_settings(**changes).items())
    title, rest = text.split("\n", 1)
    head = [title, ".param vdd=3.3", f".include {BLOCK}", f".param {settings}"]
    path = Path(folder) / "modes.sp"
    path.write_text("\n".join(head) + "\n" + rest)
    return path


def run_modes(folder, decoder=None, **changes):
    """Run the bench on the mock and return its log and its values."""
    path = assemble(folder, decoder, **changes)
    start = time.monotonic()
    log = run_deck(path, folder)
    planted = ", ".join(f"{name}={value:g}" for name, value in changes.items()) or "the good mock"
    print(f"modes ran in {time.monotonic() - start:.2f} s with {planted}" + (f" and decoder {decoder}" if decoder else ""))
    return log, values(log)


def figure(found, name):
    """A figure that the bench printed exactly once."""
    assert len(found.get(name, [])) == 1, f"{name} printed {len(found.get(name, []))} times"
    return found[name][0]


def window_enables(log):
    return [tuple(map(int, match.groups()[1:])) for match in map(WINDOW_LINE.match, log.splitlines()) if match]


def map_lines(log):
    """(path, window, weight read, weight of the table) of each map line."""
    found = []
    for match in map(MAP_LINE.match, log.splitlines()):
        if match:
            found.append((match[1], int(match[2]), float(match[3]), float(match[4])))
    return found


def print_figures(found):
    print(", ".join(f"{name} {found[name][-1]:.6g}" for name in FIGURES if name in found))


# Good block

def test_good_block_reads_every_window(tmp_path):
    log, found = run_modes(tmp_path)
    print_figures(found)
    assert not errors(log)
    assert window_enables(log) == list(zip(WEIGHTS_A, WEIGHTS_B))

    # Check each gain against its weight, with an off path at the floor
    for index in range(11):
        for path, weights in (("a", WEIGHTS_A), ("b", WEIGHTS_B)):
            name = f"gain_{path}_code{index}_db" if index < 8 else f"gain_{path}_{WINDOW_NAMES[path, index]}_db"
            gain = figure(found, name)
            if weights[index]:
                assert gain == pytest.approx(db(weights[index]), abs=1e-3), name
            else:
                assert gain < -140, name

    assert figure(found, "gain_a_code3_db") == pytest.approx(db(3), abs=1e-3)
    assert figure(found, "map_errors") == 0
    assert figure(found, "min_step_db") == pytest.approx(db(7 / 6), abs=1e-3)
    assert figure(found, "switch_dip_db") == pytest.approx(0, abs=1e-4)
    assert figure(found, "vcg_droop_v") == pytest.approx(DIP, abs=1e-6)
    assert found["vcg_sag_v"][-1] == pytest.approx(DIP, abs=1e-6)
    assert found["vcg_settled_v"][-1] == pytest.approx(VCG, abs=1e-6)
    assert found["vcg_before_v"][-1] == pytest.approx(VCG, abs=1e-6)
    assert found["vcg_least_v"][-1] == pytest.approx(VCG - DIP, abs=1e-6)


# Weights that disagree with the truth table

def test_swapped_segments_of_path_a_count_once_a_window(tmp_path):
    # Swap the weights of en_a0 and en_a1, so codes 1, 2, 5 and 6 read 2, 1, 6 and 5.
    # Codes 2 and 6 are also out of order, which must not count twice.
    log, found = run_modes(tmp_path, weight_a1=2, weight_a2=1, weight_a5=6, weight_a6=5)
    print_figures(found)
    print("\n".join(line for line in log.splitlines() if line.startswith("map:")))
    assert window_enables(log) == list(zip(WEIGHTS_A, WEIGHTS_B))
    assert figure(found, "map_errors") == 4
    read = map_lines(log)
    assert [(path, window, table) for path, window, _, table in read] == [("a", 1, 1), ("a", 2, 2), ("a", 5, 5), ("a", 6, 6)]
    assert [weight for *_, weight, _ in read] == pytest.approx([2, 1, 6, 5], abs=1e-3)
    assert figure(found, "min_step_db") == pytest.approx(db(1 / 2), abs=1e-3)


@pytest.mark.parametrize("path, code, offset", [
    ("a", 1, 0.49), ("a", 1, -0.49), ("a", 1, 0.51), ("a", 1, -0.51),
    ("b", 5, 0.49), ("b", 5, -0.49), ("b", 5, 0.51), ("b", 5, -0.51),
])
def test_weight_rounding_threshold(path, code, offset, tmp_path):
    log, found = run_modes(tmp_path, **{f"weight_{path}{code}": code + offset})
    print_figures(found)

    # A weight half a segment or more from the table disagrees
    if abs(offset) < 0.5:
        assert figure(found, "map_errors") == 0
        assert not map_lines(log)
    else:
        assert figure(found, "map_errors") == 1
        [(read_path, window, weight, table)] = map_lines(log)
        assert (read_path, window, table) == (path, code, code)
        assert weight == pytest.approx(code + offset, abs=1e-3)


# Code 1 of path A at weight 2.2 disagrees by weight, and code 2, right by weight
# but not above code 1, disagrees by order alone. Path B is at code 0 in window 0
# with both paths off and in window 9 with path A alone, so a leak shows twice.
@pytest.mark.parametrize("changes, disagreeing, weights", [
    ({"weight_a1": 2.2}, [("a", 1, 1), ("a", 2, 2)], [2.2, 2.0]),
    ({"weight_b0": 0.6}, [("b", 0, 0), ("b", 9, 0)], [0.6, 0.6]),
])
def test_windows_that_disagree_count_once_each(changes, disagreeing, weights, tmp_path):
    log, found = run_modes(tmp_path, **changes)
    print_figures(found)
    assert figure(found, "map_errors") == len(disagreeing)
    read = map_lines(log)
    assert [(path, window, table) for path, window, _, table in read] == disagreeing
    assert [weight for *_, weight, _ in read] == pytest.approx(weights, abs=1e-3)


def test_off_path_that_leaks_less_agrees(tmp_path):
    log, found = run_modes(tmp_path, weight_b0=0.4)
    print_figures(found)
    assert figure(found, "map_errors") == 0
    assert figure(found, "gain_b_code0_db") == pytest.approx(db(0.4), abs=1e-3)
    assert figure(found, "gain_b_off_db") == pytest.approx(db(0.4), abs=1e-3)


# Least step of either path

# A path with codes 2 and 3 at 2.4 and 2.6 has a small step early, one with code 6 at 6.45 or 6.48 a small step late
EARLY = db(2.6 / 2.4)


@pytest.mark.parametrize("early, late, weight, expected", [
    ("a", "b", 6.45, EARLY),
    ("b", "a", 6.45, EARLY),
    ("a", "b", 6.48, db(7 / 6.48)),
    ("b", "a", 6.48, db(7 / 6.48)),
])
def test_least_step_of_either_path(early, late, weight, expected, tmp_path):
    changes = {f"weight_{early}2": 2.4, f"weight_{early}3": 2.6, f"weight_{late}6": weight}
    log, found = run_modes(tmp_path, **changes)
    print_figures(found)
    print(f"expected least step {expected:.4f} dB")
    assert figure(found, "map_errors") == 0
    assert figure(found, "min_step_db") == pytest.approx(expected, abs=1e-3)


# Path A across the switch of path B

@pytest.mark.parametrize("ratio", [0.95, 1.05])
def test_switch_dip_follows_path_a_gain(ratio, tmp_path):
    # Path A's gain follows VCG, which steps by the ratio between the reads of windows 7 and 10
    log, found = run_modes(tmp_path, vcg_follow=1, vcg_switch=VCG * ratio)
    print_figures(found)
    print(f"expected switch dip {abs(db(ratio)):.4f} dB")
    assert figure(found, "switch_dip_db") == pytest.approx(abs(db(ratio)), abs=1e-3)
    assert figure(found, "gain_a_switch_db") - figure(found, "gain_a_code7_db") == pytest.approx(db(ratio), abs=1e-3)
    assert figure(found, "map_errors") == 0

    # Hold the droop to window 4, whatever VCG does later
    assert figure(found, "vcg_droop_v") == pytest.approx(DIP, abs=1e-6)


# VCG droop and sag at the code 4 edge

@pytest.mark.parametrize("rail, droop, sag, least", [
    ({"vcg_least": VCG - 0.07}, 0.07, 0.07, VCG - 0.07),
    ({"vcg_before": VCG - 0.02, "vcg_least": VCG - 0.07, "vcg_after": VCG - 0.02}, 0.05, 0.07, VCG - 0.07),
    ({"vcg_settled": VCG - 0.02, "vcg_least": VCG - 0.05}, 0.05, 0.03, VCG - 0.05),
    ({"vcg_least": VCG - 0.05, "vcg_after": VCG - 0.06}, 0.06, 0.06, VCG - 0.06),
])
def test_vcg_droop_and_sag(rail, droop, sag, least, tmp_path):
    log, found = run_modes(tmp_path, **rail)
    print(f"vcg_droop_v {found['vcg_droop_v'][-1]:.6f}, vcg_sag_v {found['vcg_sag_v'][-1]:.6f}")
    assert figure(found, "vcg_droop_v") == pytest.approx(droop, abs=1e-6)
    assert found["vcg_sag_v"][-1] == pytest.approx(sag, abs=1e-6)
    assert found["vcg_least_v"][-1] == pytest.approx(least, abs=1e-6)
    assert found["vcg_before_v"][-1] == pytest.approx(rail.get("vcg_before", VCG), abs=1e-6)
    assert found["vcg_settled_v"][-1] == pytest.approx(rail.get("vcg_settled", VCG), abs=1e-6)


# Decoder that does not run

@pytest.mark.parametrize("decoder", ["missing", "garbled"])
def test_decoder_that_does_not_load_gives_no_figures(decoder, tmp_path):
    library = tmp_path / "absent" / "mode_decoder.so" if decoder == "missing" else GARBLED_DECODER
    log, found = run_modes(tmp_path, decoder=library)
    print("\n".join(errors(log)))

    # ngspice only warns, exits 0 and runs on with every enable low
    assert f"d_cosim failed to load simulation binary {library}" in log
    assert window_enables(log) == [(0, 0)] * 11
    assert any(line.startswith("Error: no enable rose in any window") for line in errors(log))
    printed = [name for name in FIGURES if name in found]
    assert not printed, f"figures printed without a decoder: {', '.join(printed)}"
