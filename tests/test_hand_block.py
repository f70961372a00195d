# Driver pair hand check tests

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
AC_GOOD = CASES / "hand_block_ac_good.txt"
COMPRESSION_GOOD = CASES / "hand_block_compression_good.txt"
PARAMS = CASES / "hand_block_params.tcl"

specification = importlib.util.spec_from_file_location("hand_block", ROOT / "checks" / "hand_block.py")
hand_block = importlib.util.module_from_spec(specification)
specification.loader.exec_module(hand_block)

# Hand values that the comparison tests hold the figures against
HAND = {"gm_ms": 55.0, "gain_db": 14.9, "op1db_dbm": 7.4, "drive_1db_v": 0.42}
HAND_CURRENT_MA = 13.33
EPSILON = 1e-6


def run(capsys, ac=AC_GOOD, compression=COMPRESSION_GOOD, params=PARAMS):
    arguments = ["--ac", str(ac), "--compression", str(compression), "--params", str(params)]
    print(f"running hand_block.py {' '.join(arguments)}")
    status = hand_block.main(arguments)
    output = capsys.readouterr().out
    print(output)
    return status, output


def write_logs(tmp_path, ac=None, compression=None):
    """Bench logs that agree with HAND, with some figures replaced."""
    ac_values = {"gain_a_db": HAND["gain_db"], "gain_b_db": HAND["gain_db"], "phase_a_deg": -178.0, "phase_b_deg": 179.0,
                 "feed_a_ma": 13.0, "feed_b_ma": 13.0} | (ac or {})
    compression_values = {"op1db_a_dbm": HAND["op1db_dbm"], "op1db_b_dbm": HAND["op1db_dbm"], "feed_q_a_ma": 13.0,
                          "feed_q_b_ma": 13.0, "idd_q_a_ma": HAND_CURRENT_MA, "idd_q_b_ma": HAND_CURRENT_MA} | (compression or {})
    ac_log, compression_log = tmp_path / "ac.log", tmp_path / "compression.log"
    ac_log.write_text("".join(f"{name} = {value:.10e}\n" for name, value in ac_values.items()))
    compression_log.write_text("".join(f"{name} = {value:.10e}\n" for name, value in compression_values.items()))
    return ac_log, compression_log


@pytest.fixture
def fixed_hand(monkeypatch):
    """Hand values that need no simulator, and a params file whose current is HAND_CURRENT_MA."""
    monkeypatch.setattr(hand_block, "finger_curve", lambda sizes: ([0.0, 1.0], [0.0, 1.0]))
    monkeypatch.setattr(hand_block, "hand_path", lambda curve, fingers, feed_ma, feed_q_ma: dict(HAND))
    monkeypatch.setattr(hand_block, "hand_current_ma", lambda bias, fingers: HAND_CURRENT_MA)


# Bench output readers

def test_reader_takes_both_benches():
    ac = hand_block.read_bench(AC_GOOD, [name for path in "ab" for name in hand_block.ac_names(path)])
    compression = hand_block.read_bench(COMPRESSION_GOOD, [name for path in "ab" for name in hand_block.compression_names(path)])
    assert ac["gain_a_db"] == pytest.approx(15.938717713)
    assert ac["phase_b_deg"] == pytest.approx(167.37437452)
    assert compression["op1db_b_dbm"] == pytest.approx(10.954670154)
    assert compression["idd_q_a_ma"] == pytest.approx(15.829825867)


@pytest.mark.parametrize("ac, compression, message", [
    ("hand_block_ac_missing.txt", "hand_block_compression_good.txt", "has no gain_b_db"),
    ("hand_block_ac_garbled.txt", "hand_block_compression_good.txt", "garbled line"),
    ("hand_block_ac_good.txt", "hand_block_compression_error.txt", "the simulator reported 'Error: no step of path b"),
    ("absent.log", "hand_block_compression_good.txt", "no bench output"),
    ("hand_block_ac_good.txt", "absent.log", "no bench output"),
])
def test_command_fails_on_bad_output(capsys, fixed_hand, ac, compression, message):
    status, output = run(capsys, CASES / ac, CASES / compression)
    assert status == 1
    assert "FAIL" in output and message in output


@pytest.mark.parametrize("case, message", [
    ("hand_block_params_no_source.tcl", "no bias/source"),
    ("params_unbalanced.tcl", "unbalanced braces"),
    ("params_absent.tcl", "no params file"),
])
def test_command_fails_on_bad_params(capsys, fixed_hand, case, message):
    status, output = run(capsys, params=CASES / case)
    assert status == 1
    assert "FAIL" in output and message in output


# Comparison edges

@pytest.mark.parametrize("offset, agrees", [
    (hand_block.GAIN_ABOVE_DB - EPSILON, True),
    (hand_block.GAIN_ABOVE_DB + EPSILON, False),
    (-hand_block.GAIN_BELOW_DB + EPSILON, True),
    (-hand_block.GAIN_BELOW_DB - EPSILON, False),
    (6.02, False),
    (-6.02, False),
])
def test_gain_edges(capsys, tmp_path, fixed_hand, offset, agrees):
    ac, compression = write_logs(tmp_path, ac={"gain_b_db": HAND["gain_db"] + offset})
    status, output = run(capsys, ac, compression)
    assert status == (0 if agrees else 1)
    assert any("gain_b_db" in line and line.endswith("disagrees") for line in output.splitlines()) is not agrees


@pytest.mark.parametrize("phase, agrees", [
    (180 - hand_block.PHASE_TOLERANCE_DEG + EPSILON, True),
    (180 - hand_block.PHASE_TOLERANCE_DEG - EPSILON, False),
    (-180 + hand_block.PHASE_TOLERANCE_DEG - EPSILON, True),
    (-180 + hand_block.PHASE_TOLERANCE_DEG + EPSILON, False),
    (0.0, False),
    (5.0, False),
])
def test_phase_edges(capsys, tmp_path, fixed_hand, phase, agrees):
    ac, compression = write_logs(tmp_path, ac={"phase_a_deg": phase})
    status, output = run(capsys, ac, compression)
    assert status == (0 if agrees else 1)


@pytest.mark.parametrize("offset, agrees", [
    (hand_block.COMPRESSION_TOLERANCE_DB - EPSILON, True),
    (hand_block.COMPRESSION_TOLERANCE_DB + EPSILON, False),
    (-hand_block.COMPRESSION_TOLERANCE_DB + EPSILON, True),
    (-hand_block.COMPRESSION_TOLERANCE_DB - EPSILON, False),
    (3.01, False),
    (-3.01, False),
])
def test_compression_edges(capsys, tmp_path, fixed_hand, offset, agrees):
    ac, compression = write_logs(tmp_path, compression={"op1db_a_dbm": HAND["op1db_dbm"] + offset})
    status, output = run(capsys, ac, compression)
    assert status == (0 if agrees else 1)


@pytest.mark.parametrize("factor, agrees", [
    (1 + hand_block.CURRENT_TOLERANCE - EPSILON, True),
    (1 + hand_block.CURRENT_TOLERANCE + EPSILON, False),
    (1 - hand_block.CURRENT_TOLERANCE + EPSILON, True),
    (1 - hand_block.CURRENT_TOLERANCE - EPSILON, False),
    (2.0, False),
    (0.5, False),
    (-1.0, False),
])
def test_current_edges(capsys, tmp_path, fixed_hand, factor, agrees):
    ac, compression = write_logs(tmp_path, compression={"idd_q_b_ma": HAND_CURRENT_MA * factor})
    status, output = run(capsys, ac, compression)
    assert status == (0 if agrees else 1)


def test_phase_offset_wraps():
    assert hand_block.phase_offset(180.0) == pytest.approx(0.0)
    assert hand_block.phase_offset(-180.0) == pytest.approx(0.0)
    assert hand_block.phase_offset(-170.0) == pytest.approx(10.0)
    assert hand_block.phase_offset(170.0) == pytest.approx(-10.0)
    assert abs(hand_block.phase_offset(0.0)) == pytest.approx(180.0)


def test_current_by_hand():
    # The sink feeds IREF to the source, whose replica branch is 165 / 60 of it, and a side has
    # 56 input fingers against the replica's 2. VDD feeds the source's three branches and the two followers.
    bias = hand_block.read_bias(PARAMS)
    assert hand_block.mirror_ratio(bias, 56) == pytest.approx(165 / 60 * 56 / 2)
    assert hand_block.bias_branches(bias) == pytest.approx((60 + 165 + 30) / 60 + (4 + 4) / 4)
    assert hand_block.hand_current_ma(bias, 56) == pytest.approx(0.1 * (2 * 77 + 6.25 / 2))


# Hand values against the kit models

@pytest.fixture(scope="module")
def curve():
    sizes = hand_block.read_sizes(PARAMS, "a")
    print(f"sweeping one finger of {sizes}")
    return sizes, hand_block.finger_curve(sizes)


def test_finger_curve_rises(curve):
    sizes, (gates, currents) = curve
    assert gates[0] == 0 and gates[-1] == pytest.approx(hand_block.SWEEP_TOP)
    assert currents[-1] > 100 * currents[len(currents) // 4] > 0
    assert all(later >= earlier for earlier, later in zip(currents, currents[1:]))


def test_hand_values_of_the_case(curve):
    sizes, finger = curve
    values = hand_block.hand_path(finger, sizes["fingers"], 15.52, 15.52)
    print(values)
    assert 50 < values["gm_ms"] < 100
    assert 14 < values["gain_db"] < 20
    assert 8 < values["op1db_dbm"] < 15
    assert 0.3 < values["drive_1db_v"] < 0.9


def test_hand_values_follow_the_current(curve):
    sizes, finger = curve
    low = hand_block.hand_path(finger, sizes["fingers"], 6.0, 6.0)
    high = hand_block.hand_path(finger, sizes["fingers"], 12.0, 12.0)
    assert high["gm_ms"] > low["gm_ms"]
    assert high["gain_db"] > low["gain_db"]


def test_linear_finger_clips_like_class_a():
    # A finger of 1 mS above 0.5 V: each side clips at zero current, and a sine clipped
    # at its bias falls 1 dB at 1.4962 times the bias, with a fundamental of 1.3335 times it
    gates = [index / 1000 for index in range(1801)]
    finger = (gates, [max(0.0, 1e-3 * (gate - 0.5)) for gate in gates])
    values = hand_block.hand_path(finger, 56, 12.0, 12.0)
    assert values["gm_ms"] == pytest.approx(56.0, rel=1e-6)
    assert values["gain_db"] == pytest.approx(20 * math.log10(0.056 * 200 / 2), abs=1e-6)
    side_ma = 1.3335 * 6.0
    assert values["op1db_dbm"] == pytest.approx(10 * math.log10((side_ma / 1000) ** 2 * 100 / 2 / 1e-3), abs=0.02)
    assert values["drive_1db_v"] == pytest.approx(2 * 1.4962 * 6e-3 / 0.056, rel=2e-3)


def test_command_passes_on_the_case_logs(capsys, curve, monkeypatch):
    monkeypatch.setattr(hand_block, "finger_curve", lambda sizes: curve[1])
    status, output = run(capsys)
    assert status == 0
    assert output.rstrip().endswith("hand_block: PASS")


@pytest.mark.parametrize("ac, compression", [
    ({"gain_a_db": 15.939 + 6.02}, {}),
    ({"gain_b_db": 15.939 - 6.02}, {}),
    ({"phase_a_deg": -12.63}, {}),
    ({}, {"op1db_b_dbm": 10.955 - 3.01}),
    ({}, {"idd_q_a_ma": 2 * 15.83}),
])
def test_command_catches_a_factor_of_two(capsys, tmp_path, curve, monkeypatch, ac, compression):
    monkeypatch.setattr(hand_block, "finger_curve", lambda sizes: curve[1])
    bench = {"gain_a_db": 15.939, "gain_b_db": 15.939, "phase_a_deg": 167.37, "phase_b_deg": 167.37,
             "feed_a_ma": 15.52, "feed_b_ma": 15.52} | ac
    ladder = {"op1db_a_dbm": 10.955, "op1db_b_dbm": 10.955, "feed_q_a_ma": 15.52, "feed_q_b_ma": 15.52,
              "idd_q_a_ma": 15.83, "idd_q_b_ma": 15.83} | compression
    ac_log, compression_log = tmp_path / "ac.log", tmp_path / "compression.log"
    ac_log.write_text("".join(f"{name} = {value:.10e}\n" for name, value in bench.items()))
    compression_log.write_text("".join(f"{name} = {value:.10e}\n" for name, value in ladder.items()))
    status, output = run(capsys, ac_log, compression_log)
    assert status == 1
    assert output.count("disagrees") == 1


def test_ngspice_failure_fails(monkeypatch):
    monkeypatch.setattr(hand_block, "FINGER_DECK", hand_block.FINGER_DECK.replace("nfet_01v8", "nfet_no_such_device"))
    with pytest.raises(hand_block.CheckError, match="ngspice failed"):
        hand_block.finger_curve(hand_block.read_sizes(PARAMS, "a"))


def test_missing_models_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(hand_block.CheckError, match="no kit models"):
        hand_block.finger_curve(hand_block.read_sizes(PARAMS, "a"))
