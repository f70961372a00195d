# Driver pair hand check tests

import math
import shutil
from pathlib import Path

import pytest

from conftest import load_check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
AC_GOOD = CASES / "hand_block_ac_good.txt"
COMPRESSION_GOOD = CASES / "hand_block_compression_good.txt"
PARAMS = CASES / "hand_block_params.tcl"
CORNERS_GOOD = CASES / "hand_block_quiescent_good_{corner}.txt"
MODES_GOOD = CASES / "hand_block_modes_good.txt"

hand_block = load_check("hand_block")

# Hand values that the comparison tests hold the figures against. The current,
# the bias share and the thin-oxide peak follow from the case params.
HAND = {"gm_ms": 55.0, "gain_db": 14.9, "op1db_dbm": 7.4, "drive_1db_v": 0.42, "feed_1db_ma": 20.0, "drain_eff_pct": 16.0}
HAND_CURRENT_MA = 15.7125
BIAS_SHARE_MA = 0.3125
HAND_IDD_1DB_MA = 20.3125
HAND_THIN_V = 1.114633

# The fixed finger carries 1.25 mA/V above 0.5 V, so the 24 fingers of code 3 have
# a gm of 30 mS and a gain of 20 log10(3) into 200 ohm differential
FIXED_SLOPE = 1.25e-3
HAND_CODE3_DB = 9.542425

# Hand values of the case params against the kit models at the case logs' feed of 15.52 mA
KIT_CODE3_DB = 9.68077
KIT_HAND = {"gm_ms": 71.124, "gain_db": 17.0403, "op1db_dbm": 11.8167, "drive_1db_v": 0.54999, "feed_1db_ma": 25.5815,
            "drain_eff_pct": 17.998}

FIGURES = sorted(f"{kind}_{path}_{unit}" for path in "ab" for kind, unit in (
    ("gain", "db"), ("phase", "deg"), ("op1db", "dbm"), ("idd_q", "ma"), ("idd_1db", "ma"), ("drain_eff", "pct"))) + [
    "vgs_max_thick_v", "vmax_thin_v"]


def disagreeing(output):
    return sorted(line.split()[1] for line in output.splitlines() if line.endswith("disagrees"))


def run(capsys, ac=AC_GOOD, compression=COMPRESSION_GOOD, params=PARAMS, corners=CORNERS_GOOD, modes=MODES_GOOD):
    arguments = ["--ac", str(ac), "--compression", str(compression), "--params", str(params), "--ac-corners", str(corners),
                 "--modes", str(modes)]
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
                          "feed_q_b_ma": 13.0, "idd_q_a_ma": HAND_CURRENT_MA, "idd_q_b_ma": HAND_CURRENT_MA,
                          "idd_1db_a_ma": HAND_IDD_1DB_MA, "idd_1db_b_ma": HAND_IDD_1DB_MA,
                          "drain_eff_a_pct": HAND["drain_eff_pct"], "drain_eff_b_pct": HAND["drain_eff_pct"],
                          "vmax_thin_v": HAND_THIN_V, "vgs_max_thick_v": 3.3} | (compression or {})
    ac_log, compression_log = tmp_path / "ac.log", tmp_path / "compression.log"
    ac_log.write_text("".join(f"{name} = {value:.10e}\n" for name, value in ac_values.items()))
    compression_log.write_text("".join(f"{name} = {value:.10e}\n" for name, value in compression_values.items()))
    return ac_log, compression_log


def write_modes(tmp_path, modes=None):
    """A modes bench log that agrees with the code 3 hand value of the fixed finger, with some figures replaced."""
    values = {"gain_a_code3_db": HAND_CODE3_DB, "gain_b_code3_db": HAND_CODE3_DB} | (modes or {})
    log = tmp_path / "modes.log"
    log.write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))
    return log


def linear_finger(slope, threshold=0.5):
    """A finger swept like the finger deck that carries slope times the gate voltage above threshold."""
    gates = [index / 1000 for index in range(1801)]
    return gates, [max(0.0, slope * (gate - threshold)) for gate in gates]


@pytest.fixture
def fixed_hand(monkeypatch):
    """Hand values of the finger that need no simulator."""
    monkeypatch.setattr(hand_block, "finger_curve", lambda sizes: linear_finger(FIXED_SLOPE))
    monkeypatch.setattr(hand_block, "hand_path", lambda curve, fingers, feed_ma, feed_q_ma: dict(HAND))


# Bench output readers

def test_reader_takes_both_benches():
    ac = hand_block.read_bench(AC_GOOD, [name for path in "ab" for name in hand_block.ac_names(path)])
    compression = hand_block.read_bench(COMPRESSION_GOOD, [name for path in "ab" for name in hand_block.compression_names(path)])
    assert ac["gain_a_db"] == pytest.approx(15.938717713)
    assert ac["phase_b_deg"] == pytest.approx(167.37437452)
    assert compression["op1db_b_dbm"] == pytest.approx(10.954670154)
    assert compression["idd_q_a_ma"] == pytest.approx(15.829825867)
    stress = hand_block.read_bench(COMPRESSION_GOOD, list(hand_block.STRESS_NAMES))
    assert stress["vmax_thin_v"] == pytest.approx(1.180946)
    assert stress["vgs_max_thick_v"] == pytest.approx(3.3)


@pytest.mark.parametrize("line", ["vmax_thin_v = 1.18 at= later", "vmax_thin_v = 1.18 from= 1e-09", "vmax_thin_v = 1.18 at="])
def test_reader_refuses_a_garbled_measure(tmp_path, line):
    log = tmp_path / "compression.log"
    log.write_text(line + "\n")
    with pytest.raises(hand_block.CheckError, match="garbled line"):
        hand_block.read_bench(log, ["vmax_thin_v"])


def test_command_names_the_line_of_a_simulator_error(capsys, fixed_hand):
    case = CASES / "hand_block_compression_error.txt"
    status, output = run(capsys, compression=case)
    assert status == 1
    assert f"hand_block: FAIL: {case}:135: the simulator reported 'Error: no step of path b" in output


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

# Every figure of a case sits just inside or just past its limit on the same side, on
# both paths: gain +0.5 and -2.5 dB, phase 45 degrees, 1 dB point 1.5 dB, quiescent
# current and current at 1 dB 10 %, efficiency 30 %, thin oxide 0.2 V, thick oxide 0.05 V
@pytest.mark.parametrize("case, agrees", [
    ("inside_high", True),
    ("past_high", False),
    ("inside_low", True),
    ("past_low", False),
])
def test_command_at_the_tolerance(capsys, fixed_hand, case, agrees):
    status, output = run(capsys, CASES / f"hand_block_ac_{case}.txt", CASES / f"hand_block_compression_{case}.txt")
    assert "15.71 mA quiescent by hand" in output
    assert status == (0 if agrees else 1)
    assert output.rstrip().endswith("hand_block: PASS" if agrees else "hand_block: FAIL")
    assert disagreeing(output) == ([] if agrees else FIGURES)


@pytest.mark.parametrize("ac, compression, name", [
    ({"gain_a_db": 14.9 + 6.02}, {}, "gain_a_db"),
    ({"gain_b_db": 14.9 - 6.02}, {}, "gain_b_db"),
    ({"phase_a_deg": 90.0}, {}, "phase_a_deg"),
    ({"phase_b_deg": -90.0}, {}, "phase_b_deg"),
    ({"phase_a_deg": 0.0}, {}, "phase_a_deg"),
    ({"phase_b_deg": 5.0}, {}, "phase_b_deg"),
    ({}, {"op1db_a_dbm": 7.4 + 3.01}, "op1db_a_dbm"),
    ({}, {"op1db_b_dbm": 7.4 - 3.01}, "op1db_b_dbm"),
    ({}, {"idd_q_a_ma": 31.425}, "idd_q_a_ma"),
    ({}, {"idd_q_b_ma": 7.85625}, "idd_q_b_ma"),
    ({}, {"idd_q_a_ma": -15.7125}, "idd_q_a_ma"),
    ({}, {"idd_1db_b_ma": 40.625}, "idd_1db_b_ma"),
    ({}, {"drain_eff_a_pct": 8.0}, "drain_eff_a_pct"),
    ({}, {"drain_eff_b_pct": 32.0}, "drain_eff_b_pct"),
    ({}, {"vmax_thin_v": 2.229266}, "vmax_thin_v"),
    ({}, {"vgs_max_thick_v": 1.65}, "vgs_max_thick_v"),
])
def test_command_catches_a_gross_error(capsys, tmp_path, fixed_hand, ac, compression, name):
    ac_log, compression_log = write_logs(tmp_path, ac, compression)
    status, output = run(capsys, ac_log, compression_log)
    assert status == 1
    assert disagreeing(output) == [name]


def test_command_passes_at_the_hand_values(capsys, tmp_path, fixed_hand):
    ac_log, compression_log = write_logs(tmp_path, {"phase_a_deg": 180.0, "phase_b_deg": -180.0})
    status, output = run(capsys, ac_log, compression_log)
    assert status == 0
    assert disagreeing(output) == []


def test_stress_by_hand():
    # VB of the case params is 0.818 V, and the ladder is read 3 dB past a 1 dB drive of 0.42 V
    bias = hand_block.read_bias(PARAMS)
    stress = hand_block.hand_stress(bias, [0.42])
    assert stress["vmax_thin_v"] == pytest.approx(HAND_THIN_V, abs=1e-6)
    assert stress["vgs_max_thick_v"] == pytest.approx(3.3)
    assert hand_block.bias_share_ma(bias) == pytest.approx(BIAS_SHARE_MA)


@pytest.mark.parametrize("drives", [[0.42, 0.3], [0.3, 0.42]])
def test_stress_takes_the_later_path(drives):
    stress = hand_block.hand_stress(hand_block.read_bias(PARAMS), drives)
    assert stress["vmax_thin_v"] == pytest.approx(0.818 + 0.2966, abs=1e-3)


def test_class_b_current_and_efficiency():
    # A finger that conducts only above 0.5 V, biased at 0.5 V, is class B: each side's
    # current is a half sine, so the feed carries 2 / pi of the peak and the efficiency at
    # full swing is pi / 4 of the supply over the swing
    gates = [index / 1000 for index in range(1801)]
    finger = (gates, [max(0.0, 1e-3 * (gate - 0.5)) for gate in gates])
    drive = 0.4
    peak = 56 * 1e-3 * drive / 2
    assert hand_block.drain_current(finger, 56, 0.5, drive) == pytest.approx(2 / math.pi * peak, rel=1e-3)
    assert hand_block.output_amplitude(finger, 56, 0.5, drive) == pytest.approx(peak * 100 / 2, rel=1e-3)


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
    assert hand_block.hand_current_ma(bias, 56) == pytest.approx(HAND_CURRENT_MA)


@pytest.mark.parametrize("finger_a, gate", [
    (0.0, 0.4),
    (1e-4, 0.5),
    (2e-4, 0.55),
    (4.5e-4, 0.65),
    (6e-4, 0.7),
])
def test_quiescent_gate_interpolates(finger_a, gate):
    # Each step of this sweep has its own slope, so a neighbouring gate gives another
    # answer. Zero current lands at 0.4 V, where the flat start ends.
    finger = ([0.0, 0.4, 0.5, 0.6, 0.7], [0.0, 0.0, 1e-4, 3e-4, 6e-4])
    assert hand_block.quiescent_gate(finger, finger_a) == pytest.approx(gate, abs=1e-12)


@pytest.mark.parametrize("finger_a", [6.01e-4, -1e-9])
def test_quiescent_gate_outside_the_sweep_fails(finger_a):
    finger = ([0.0, 0.4, 0.5, 0.6, 0.7], [0.0, 0.0, 1e-4, 3e-4, 6e-4])
    with pytest.raises(hand_block.CheckError, match="outside the finger's sweep"):
        hand_block.quiescent_gate(finger, finger_a)


# Quiescent side current at three corners

def side_disagreeing(output):
    """Figure and corner of each side current line that disagrees."""
    return sorted((line.split()[1], line.split()[3]) for line in output.splitlines()
                  if line.startswith("hand_block: side_q_") and line.endswith("disagrees"))


def corner_logs(tmp_path, **cases):
    """ac outputs of the good corners, with the named corners' logs replaced by cases (None leaves a log out)."""
    for corner in ("tt", "ss", "ff"):
        case = cases.get(corner, f"hand_block_quiescent_good_{corner}.txt")
        if case is not None:
            shutil.copy(CASES / case, tmp_path / f"ac_{corner}.log")
    return tmp_path / "ac_{corner}.log"


def run_corners(capsys, tmp_path, **cases):
    ac_log, compression_log = write_logs(tmp_path)
    return run(capsys, ac_log, compression_log, corners=corner_logs(tmp_path, **cases))


def test_side_current_by_hand():
    # IREF 100 uA times 165 / 60 times 56 input fingers over the replica's 2
    assert hand_block.hand_side_ma(hand_block.read_bias(PARAMS), 56) == pytest.approx(7.7)


def test_side_current_of_the_good_corners(capsys, tmp_path, fixed_hand):
    status, output = run_corners(capsys, tmp_path)
    assert status == 0
    assert "hand_block: side_q_a_ma at ss 7.375 mA is -4.22 % from 7.7 mA by hand, limit 5 %: agrees" in output
    assert "hand_block: the quiescent side current is furthest from the hand value at ss on path a, -4.22 %" in output
    assert len([line for line in output.splitlines() if line.startswith("hand_block: side_q_")]) == 6


# A side of 7.7 mA by hand: 8.08 and 7.32 mA lie 4.94 % off, 8.09 and 7.31 mA 5.06 %
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("case, agrees, offset", [
    ("inside_high", True, "+4.94"),
    ("past_high", False, "+5.06"),
    ("inside_low", True, "-4.94"),
    ("past_low", False, "-5.06"),
])
def test_side_current_at_the_tolerance(capsys, tmp_path, fixed_hand, corner, case, agrees, offset):
    status, output = run_corners(capsys, tmp_path, **{corner: f"hand_block_quiescent_{case}.txt"})
    assert status == (0 if agrees else 1)
    assert side_disagreeing(output) == ([] if agrees else [("side_q_a_ma", corner), ("side_q_b_ma", corner)])
    assert disagreeing(output) == ([] if agrees else ["side_q_a_ma", "side_q_b_ma"])
    assert f"furthest from the hand value at {corner} on path a, {offset} %" in output


@pytest.mark.parametrize("cases, corner, offset", [
    ({"ss": "hand_block_quiescent_past_low.txt", "ff": "hand_block_quiescent_inside_high.txt"}, "ss", "-5.06"),
    ({"ss": "hand_block_quiescent_inside_low.txt", "ff": "hand_block_quiescent_past_high.txt"}, "ff", "+5.06"),
])
def test_side_current_takes_the_furthest_corner(capsys, tmp_path, fixed_hand, cases, corner, offset):
    status, output = run_corners(capsys, tmp_path, **cases)
    assert status == 1
    assert side_disagreeing(output) == [("side_q_a_ma", corner), ("side_q_b_ma", corner)]
    assert f"furthest from the hand value at {corner} on path a, {offset} %" in output


# Path a at 8.05 mA and path b at 7.45 mA, then the other way round
@pytest.mark.parametrize("case, path, offset", [
    ("hand_block_quiescent_a_further.txt", "a", "+4.55"),
    ("hand_block_quiescent_b_further.txt", "b", "+4.55"),
])
def test_side_current_takes_the_furthest_path(capsys, tmp_path, fixed_hand, case, path, offset):
    status, output = run_corners(capsys, tmp_path, ff=case)
    assert status == 0
    assert f"furthest from the hand value at ff on path {path}, {offset} %" in output


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("case, message", [
    (None, "no bench output at"),
    ("hand_block_quiescent_garbled.txt", "garbled line 'feed_b_ma = 1.55200x00000e+01'"),
    ("hand_block_quiescent_missing.txt", "has no feed_b_ma"),
])
def test_side_current_fails_on_a_bad_corner_log(capsys, tmp_path, fixed_hand, corner, case, message):
    status, output = run_corners(capsys, tmp_path, **{corner: case})
    assert status == 1
    failure = output.rstrip().splitlines()[-1]
    assert failure.startswith("hand_block: FAIL: ")
    assert message in failure and f"ac_{corner}.log" in failure


def test_side_current_needs_a_corner_in_the_path(capsys, fixed_hand):
    status, output = run(capsys, corners=CASES / "hand_block_quiescent_good_tt.txt")
    assert status == 1
    assert "holds no {corner}, so every corner would read one log" in output


# Gain at code 3

def test_reader_takes_the_code3_gains():
    modes = hand_block.read_bench(MODES_GOOD, [name for path in "ab" for name in hand_block.mode_names(path)])
    assert modes == {"gain_a_code3_db": pytest.approx(8.5812), "gain_b_code3_db": pytest.approx(8.5771)}


def test_code3_fingers_of_the_case_params():
    # Weight 1 holds 4 units and weight 2 holds 8, of 2 fingers each, out of 28 units
    sizes = hand_block.read_sizes(PARAMS, "b")
    assert sizes["units"] == {"1": 4, "2": 8, "4": 16}
    assert sizes["fingers"] == 56
    assert hand_block.enabled_weights(3) == ["1", "2"]
    assert hand_block.code_fingers(sizes["units"], 3) == 24
    assert hand_block.code_fingers(sizes["units"], 6) == 48
    assert hand_block.code_fingers(sizes["units"], 7) == 56


def test_code3_fingers_follow_the_weights():
    # Unequal units in each weight, so a weight read in the wrong bit gives another count
    units = {"1": 3, "2": 5, "4": 11}
    assert [hand_block.code_fingers(units, code) for code in range(8)] == [0, 6, 10, 16, 22, 28, 32, 38]


def test_code3_hand_gain_on_a_linear_finger():
    # 24 fingers of 1.25 mS are 30 mS, and 30 mS into 100 ohm a side is 3, 9.5424 dB.
    # The reversed bit order's 48 fingers give 6.02 dB more.
    finger = linear_finger(FIXED_SLOPE)
    values = hand_block.hand_code(finger, 56, 24, 13.0)
    assert values["gm_ms"] == pytest.approx(30.0, rel=1e-9)
    assert values["gain_db"] == pytest.approx(HAND_CODE3_DB, abs=1e-6)
    assert hand_block.hand_code(finger, 56, 48, 13.0)["gain_db"] == pytest.approx(HAND_CODE3_DB + 6.0206, abs=1e-4)


def test_code3_hand_gain_takes_the_finger_current_of_code_7():
    # A square-law finger of 2.5 mA/V2 at 0.1 mA, the share of 11.2 mA over two sides of
    # 56 fingers, has a gm of 1 mS. Sharing the feed over 24 fingers would give 1.53 mS.
    gates = [index / 1000 for index in range(1801)]
    finger = (gates, [2.5e-3 * max(0.0, gate - 0.5) ** 2 for gate in gates])
    values = hand_block.hand_code(finger, 56, 24, 11.2)
    assert values["gm_ms"] == pytest.approx(24.0, rel=1e-3)
    assert values["gain_db"] == pytest.approx(20 * math.log10(2.4), abs=0.01)


def test_command_reports_the_code3_fingers(capsys, tmp_path, fixed_hand):
    ac_log, compression_log = write_logs(tmp_path)
    status, output = run(capsys, ac_log, compression_log)
    assert status == 0
    for path in "ab":
        assert f"hand_block: path {path}: code 3 enables weights 1 and 2, 24 of 56 input fingers per side, gm 30 mS" in output
    assert "hand_block: gain_a_code3_db 8.581 dB is -0.961 dB from 9.542 dB by hand, limits -2.5 and +0.5 dB: agrees" in output
    assert "hand_block: gain_b_code3_db 8.577 dB is -0.965 dB from 9.542 dB by hand, limits -2.5 and +0.5 dB: agrees" in output


def test_command_takes_the_code3_current_from_the_ac_feed(capsys, tmp_path, monkeypatch):
    # The square-law finger above, at an ac feed of 11.2 mA, puts code 3 at 7.604 dB by hand
    gates = [index / 1000 for index in range(1801)]
    monkeypatch.setattr(hand_block, "finger_curve", lambda sizes: (gates, [2.5e-3 * max(0.0, gate - 0.5) ** 2 for gate in gates]))
    monkeypatch.setattr(hand_block, "hand_path", lambda curve, fingers, feed_ma, feed_q_ma: dict(HAND))
    ac_log, compression_log = write_logs(tmp_path, {"feed_a_ma": 11.2, "feed_b_ma": 11.2})
    modes_log = write_modes(tmp_path, {"gain_a_code3_db": 7.0, "gain_b_code3_db": 8.0})
    status, output = run(capsys, ac_log, compression_log, modes=modes_log)
    assert "hand_block: gain_a_code3_db 7.000 dB is -0.604 dB from 7.604 dB by hand" in output
    assert "hand_block: gain_b_code3_db 8.000 dB is +0.396 dB from 7.604 dB by hand" in output
    assert "gm 24 mS" in output
    assert "gain_a_code3_db" not in disagreeing(output) and "gain_b_code3_db" not in disagreeing(output)


# Code 3 at 9.542 dB by hand: +0.499 and -2.499 dB lie inside, +0.501 and -2.501 dB past
@pytest.mark.parametrize("case, agrees, line", [
    ("inside_high", True, "gain_a_code3_db 10.041 dB is +0.499 dB from 9.542 dB by hand, limits -2.5 and +0.5 dB: agrees"),
    ("past_high", False, "gain_a_code3_db 10.043 dB is +0.501 dB from 9.542 dB by hand, limits -2.5 and +0.5 dB: disagrees"),
    ("inside_low", True, "gain_a_code3_db 7.043 dB is -2.499 dB from 9.542 dB by hand, limits -2.5 and +0.5 dB: agrees"),
    ("past_low", False, "gain_a_code3_db 7.041 dB is -2.501 dB from 9.542 dB by hand, limits -2.5 and +0.5 dB: disagrees"),
])
def test_code3_gain_at_the_tolerance(capsys, fixed_hand, case, agrees, line):
    ac_log, compression_log = CASES / "hand_block_ac_inside_high.txt", CASES / "hand_block_compression_inside_high.txt"
    status, output = run(capsys, ac_log, compression_log, modes=CASES / f"hand_block_modes_{case}.txt")
    assert status == (0 if agrees else 1)
    assert f"hand_block: {line}" in output
    assert disagreeing(output) == ([] if agrees else ["gain_a_code3_db", "gain_b_code3_db"])


# The reversed bit order enables twice the fingers, +6.02 dB, and a lost factor of 2 is -6.02 dB
@pytest.mark.parametrize("modes, name", [
    ({"gain_a_code3_db": HAND_CODE3_DB + 6.02}, "gain_a_code3_db"),
    ({"gain_b_code3_db": HAND_CODE3_DB + 6.02}, "gain_b_code3_db"),
    ({"gain_a_code3_db": HAND_CODE3_DB - 6.02}, "gain_a_code3_db"),
    ({"gain_b_code3_db": HAND_CODE3_DB - 6.02}, "gain_b_code3_db"),
])
def test_code3_gain_catches_a_gross_error(capsys, tmp_path, fixed_hand, modes, name):
    ac_log, compression_log = write_logs(tmp_path)
    status, output = run(capsys, ac_log, compression_log, modes=write_modes(tmp_path, modes))
    assert status == 1
    assert disagreeing(output) == [name]


def test_code3_gain_passes_at_the_hand_value(capsys, tmp_path, fixed_hand):
    ac_log, compression_log = write_logs(tmp_path, {"phase_a_deg": 180.0, "phase_b_deg": -180.0})
    status, output = run(capsys, ac_log, compression_log, modes=write_modes(tmp_path))
    assert status == 0
    assert disagreeing(output) == []


@pytest.mark.parametrize("case, message", [
    ("hand_block_modes_missing.txt", "has no gain_b_code3_db"),
    ("hand_block_modes_garbled.txt", ":41: garbled line 'gain_a_code3_db = 8.58x12e+00'"),
    ("hand_block_modes_error.txt", ":60: the simulator reported 'Error: path b in window 3 reads weight 5.9963"),
    ("absent.log", "no bench output at"),
])
def test_code3_gain_fails_on_bad_output(capsys, fixed_hand, case, message):
    status, output = run(capsys, modes=CASES / case)
    assert status == 1
    failure = output.rstrip().splitlines()[-1]
    assert failure.startswith("hand_block: FAIL: ")
    assert message in failure and str(CASES / case) in failure


# The first segments line of the case params is path a's, the second path b's
@pytest.mark.parametrize("path, segments, message", [
    ("a", "{1 4 2 8}", "path_a segments hold the weights 1 2, not exactly 1 2 4"),
    ("b", "{2 8 4 16}", "path_b segments hold the weights 2 4, not exactly 1 2 4"),
    ("a", "{1 4 2 8 4 16 8 32}", "path_a segments hold the weights 1 2 4 8, not exactly 1 2 4"),
    ("b", "{1 4 2 8 4 16 1 4}", "path_b segments hold the weights 1 2 4 1, not exactly 1 2 4"),
    ("a", "{1 4 2 8 3 16}", "path_a segments hold the weights 1 2 3, not exactly 1 2 4"),
    ("b", "{}", "path_b segments hold the weights none, not exactly 1 2 4"),
    ("a", "{1 4 2 8 4}", "params path_a/segments is not a dict"),
])
def test_segments_must_hold_the_three_weights(capsys, tmp_path, fixed_hand, path, segments, message):
    lines = PARAMS.read_text().splitlines(keepends=True)
    rows = [index for index, line in enumerate(lines) if line.strip().startswith("segments ")]
    assert len(rows) == 2
    row = rows["ab".index(path)]
    lines[row] = lines[row].replace("{1 4 2 8 4 16}", segments)
    params = tmp_path / "params.tcl"
    params.write_text("".join(lines))
    with pytest.raises(hand_block.CheckError, match=message):
        hand_block.read_sizes(params, path)
    status, output = run(capsys, params=params)
    assert status == 1
    assert f"hand_block: FAIL: {params}: {message}" in output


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


def test_hand_values_hold_their_values(curve):
    sizes, finger = curve
    values = hand_block.hand_path(finger, sizes["fingers"], 15.52, 15.52)
    print(values)
    assert sizes["fingers"] == 56
    assert values["gm_ms"] == pytest.approx(KIT_HAND["gm_ms"], abs=0.005)
    assert values["gain_db"] == pytest.approx(KIT_HAND["gain_db"], abs=0.0005)
    assert values["op1db_dbm"] == pytest.approx(KIT_HAND["op1db_dbm"], abs=0.0005)
    assert values["drive_1db_v"] == pytest.approx(KIT_HAND["drive_1db_v"], abs=0.00005)
    assert values["feed_1db_ma"] == pytest.approx(KIT_HAND["feed_1db_ma"], abs=0.001)
    assert values["drain_eff_pct"] == pytest.approx(KIT_HAND["drain_eff_pct"], abs=0.002)


def test_hand_values_follow_the_current(curve):
    sizes, finger = curve
    low = hand_block.hand_path(finger, sizes["fingers"], 6.0, 6.0)
    high = hand_block.hand_path(finger, sizes["fingers"], 12.0, 12.0)
    assert high["gm_ms"] > low["gm_ms"]
    assert high["gain_db"] > low["gain_db"]


def test_code3_hand_value_of_the_case(curve):
    sizes, finger = curve
    values = hand_block.hand_code(finger, sizes["fingers"], hand_block.code_fingers(sizes["units"], 3), 15.52)
    print(values)
    assert values["gain_db"] == pytest.approx(KIT_CODE3_DB, abs=0.0005)
    full = hand_block.hand_path(finger, sizes["fingers"], 15.52, 15.52)
    assert values["gain_db"] - full["gain_db"] == pytest.approx(20 * math.log10(24 / 56), abs=1e-9)


@pytest.mark.parametrize("modes, name", [
    ({"gain_a_code3_db": 8.5812 + 6.02}, "gain_a_code3_db"),
    ({"gain_b_code3_db": 8.5771 - 6.02}, "gain_b_code3_db"),
])
def test_command_catches_a_code3_factor_of_two(capsys, tmp_path, curve, monkeypatch, modes, name):
    monkeypatch.setattr(hand_block, "finger_curve", lambda sizes: curve[1])
    values = {"gain_a_code3_db": 8.5812, "gain_b_code3_db": 8.5771} | modes
    log = tmp_path / "modes.log"
    log.write_text("".join(f"{figure} = {value:.10e}\n" for figure, value in values.items()))
    status, output = run(capsys, modes=log)
    assert status == 1
    assert disagreeing(output) == [name]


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
    ({}, {"idd_1db_b_ma": 24.814 / 2}),
    ({}, {"drain_eff_a_pct": 2 * 15.407}),
    ({}, {"vmax_thin_v": 2 * 1.1809}),
    ({}, {"vgs_max_thick_v": 3.3 / 2}),
])
def test_command_catches_a_factor_of_two(capsys, tmp_path, curve, monkeypatch, ac, compression):
    monkeypatch.setattr(hand_block, "finger_curve", lambda sizes: curve[1])
    bench = {"gain_a_db": 15.939, "gain_b_db": 15.939, "phase_a_deg": 167.37, "phase_b_deg": 167.37,
             "feed_a_ma": 15.52, "feed_b_ma": 15.52} | ac
    ladder = {"op1db_a_dbm": 10.955, "op1db_b_dbm": 10.955, "feed_q_a_ma": 15.52, "feed_q_b_ma": 15.52,
              "idd_q_a_ma": 15.83, "idd_q_b_ma": 15.83, "idd_1db_a_ma": 24.814, "idd_1db_b_ma": 24.814,
              "drain_eff_a_pct": 15.407, "drain_eff_b_pct": 15.407, "vmax_thin_v": 1.1809, "vgs_max_thick_v": 3.3} | compression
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


@pytest.mark.parametrize("case, message", [
    ("hand_block_sweep_garbled.txt", "curve.txt:3: garbled line '2.0000000000e-03  7.77444x5522e-12' in the finger sweep"),
    ("hand_block_sweep_short_row.txt", "curve.txt:3: garbled line '2.0000000000e-03' in the finger sweep"),
    ("hand_block_sweep_not_finite.txt", "curve.txt:3: garbled line '2.0000000000e-03  nan' in the finger sweep"),
    ("hand_block_sweep_short.txt", "the finger sweep has 4 points, not 1801"),
    ("absent.txt", "the finger deck wrote no curve.txt"),
])
def test_command_fails_on_a_bad_sweep(capsys, monkeypatch, case, message):
    def sweep(folder, deck, what, files=None):
        if (CASES / case).is_file():
            shutil.copy(CASES / case, Path(folder, "curve.txt"))
        return ""

    monkeypatch.setattr(hand_block.bench_log, "run_ngspice", sweep)
    status, output = run(capsys)
    assert status == 1
    assert f"hand_block: FAIL: {message}" in output.splitlines()
