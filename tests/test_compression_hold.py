# Compression hold tests

import re
import shutil
from pathlib import Path

import pytest
from ngspice_deck import deck_params as params, errors, run_deck, values

from conftest import load_check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LADDER_BENCH = ROOT / "benches" / "compression.sp"
HOLD_BENCH = ROOT / "benches" / "compression_hold.sp"

compression_hold = load_check("compression_hold")


def ladder_folder(tmp_path, case="compression_hold_ladder.txt"):
    folder = tmp_path / "ladder"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "run.log")
    return folder


def run(capsys, ladder, hold=None):
    arguments = ["--ladder", str(ladder)] + (["--hold-log", str(hold)] if hold else [])
    print(f"running compression_hold.py {' '.join(arguments)}")
    status = compression_hold.main(arguments)
    output = capsys.readouterr().out
    print(output)
    return status, output


def passes(capsys, ladder, hold):
    status, output = run(capsys, ladder, hold)
    assert status == 0, output
    assert output.rstrip().endswith("compression_hold: PASS")
    return output


def fails(capsys, ladder, hold, reason):
    status, output = run(capsys, ladder, hold)
    assert status == 1, output
    assert "FAIL" in output.rstrip().splitlines()[-1], output
    assert reason in output, f"no '{reason}' in:\n{output}"
    return output


# Agreement within the limits

def test_good_hold_passes(capsys, tmp_path):
    output = passes(capsys, ladder_folder(tmp_path), CASES / "compression_hold_good.txt")
    assert "path a: 1 dB drive 0.61410 V at the source, 0.56749 V at the pins" in output
    assert "path a: held output 11.060 dBm against op1db 10.950 dBm, +0.110 dB, limit 0.2 dB: PASS" in output
    assert "path b: held current 24.840 mA against 24.810 mA at the 1 dB step, +0.030 mA, limit 0.3 mA: PASS" in output


def test_hold_just_inside_both_limits_passes(capsys, tmp_path):
    # Path a is 0.19 dB up and 0.29 mA down, path b 0.19 dB down and 0.29 mA up
    output = passes(capsys, ladder_folder(tmp_path), CASES / "compression_hold_inside.txt")
    assert "path a: held output 11.140 dBm against op1db 10.950 dBm, +0.190 dB" in output
    assert "path b: held output 10.760 dBm against op1db 10.950 dBm, -0.190 dB" in output
    assert "path a: held current 24.520 mA against 24.810 mA at the 1 dB step, -0.290 mA" in output
    assert "path b: held current 25.100 mA against 24.810 mA at the 1 dB step, +0.290 mA" in output


# Disagreement just past the limits, on each side

@pytest.mark.parametrize("case, reason", [
    ("compression_hold_power_high_a.txt", "path a: held output 11.160 dBm against op1db 10.950 dBm, +0.210 dB, limit 0.2 dB: FAIL"),
    ("compression_hold_power_low_b.txt", "path b: held output 10.740 dBm against op1db 10.950 dBm, -0.210 dB, limit 0.2 dB: FAIL"),
    ("compression_hold_current_high_b.txt",
     "path b: held current 25.120 mA against 24.810 mA at the 1 dB step, +0.310 mA, limit 0.3 mA: FAIL"),
    ("compression_hold_current_low_a.txt",
     "path a: held current 24.500 mA against 24.810 mA at the 1 dB step, -0.310 mA, limit 0.3 mA: FAIL"),
])
def test_hold_past_a_limit_fails(capsys, tmp_path, case, reason):
    output = fails(capsys, ladder_folder(tmp_path), CASES / case, reason)
    assert output.count(": FAIL\n") == 1 and output.count(": PASS\n") == 3, output
    assert "its holds must be lengthened" in output


# Missing or broken input

def test_missing_hold_log_fails(capsys, tmp_path):
    fails(capsys, ladder_folder(tmp_path), tmp_path / "run.log", "no hold log at")


def test_missing_ladder_log_fails(capsys, tmp_path):
    fails(capsys, tmp_path, CASES / "compression_hold_good.txt", "no compression ladder log at")


def test_empty_hold_log_fails(capsys, tmp_path):
    path = tmp_path / "run.log"
    path.write_text("")
    fails(capsys, ladder_folder(tmp_path), path, "is empty")


def test_garbled_hold_line_fails(capsys, tmp_path):
    fails(capsys, ladder_folder(tmp_path), CASES / "compression_hold_garbled.txt",
          "garbled line 'idd_hold_a_ma = 2.48400O0000e+01'")


def test_hold_with_an_error_line_fails(capsys, tmp_path):
    fails(capsys, ladder_folder(tmp_path), CASES / "compression_hold_error.txt",
          "the simulator reported 'Error: measure  supply_hold  : interval not in range'")


def test_ladder_with_an_error_line_fails(capsys, tmp_path):
    fails(capsys, ladder_folder(tmp_path, "compression_hold_ladder_error.txt"), CASES / "compression_hold_good.txt",
          "the simulator reported 'Error: no step of path b falls 1 dB below the gain of its first step'")


def test_missing_hold_figure_fails(capsys, tmp_path):
    fails(capsys, ladder_folder(tmp_path), CASES / "compression_hold_missing_figure.txt", "has no idd_hold_b_ma")


def test_ladder_without_its_drive_fails(capsys, tmp_path):
    fails(capsys, ladder_folder(tmp_path, "compression_hold_ladder_no_drive.txt"), CASES / "compression_hold_good.txt",
          "has no drive_1db_b_v")


# Hold deck under the ladder's header

def test_deck_takes_the_header_and_the_drives(tmp_path):
    run_text = (CASES / "compression_hold_run.sp").read_text()
    deck = compression_hold.hold_deck(run_text, HOLD_BENCH.read_text(), HOLD_BENCH.parent, {"a": 0.6141, "b": 0.6142})
    header = run_text[:run_text.index(".include cells.spice") + len(".include cells.spice")]
    print(f"deck of {len(deck.splitlines())} lines")
    assert deck.startswith(header + "\n")
    assert "\n.param drive_1db_a=0.6141 drive_1db_b=0.6142\n" in deck
    assert HOLD_BENCH.read_text().splitlines()[0] not in deck
    assert len(re.findall(r"(?m)^\.control\s*$", deck)) == 1
    assert deck.rstrip().endswith(".end")

    # Every include of the bench now names a file from any folder
    targets = re.findall(r"(?m)^\s*\.include\s+(\S+)\s*$", deck[len(header):])
    assert len(targets) == 3
    for target in targets:
        assert Path(target).is_absolute() and Path(target).name in {"bias.inc", "load.inc", "step_measures.inc"}
    assert (ROOT / "benches" / "step_measures.inc").resolve() == Path(targets[-1])


def test_header_without_cells_fails(capsys, tmp_path):
    folder = ladder_folder(tmp_path)
    shutil.copy(CASES / "compression_hold_run_no_cells.sp", folder / "run.sp")
    (folder / "cells.spice").write_text("* no cells\n")
    fails(capsys, folder, None, "does not include cells.spice")


def test_ladder_run_without_its_deck_fails(capsys, tmp_path):
    fails(capsys, ladder_folder(tmp_path), None, "no run.sp in")


# One held step read by the shared step reader

def test_reader_reads_a_held_drive(tmp_path):
    log = run_deck(CASES / "compression_hold_tank.sp", tmp_path)
    found = values(log)
    print("\n".join(errors(log)) or "no error printed")
    assert not errors(log)
    assert "gain_small_db" not in found and "op1db_dbm" not in found

    # 0.5 V into 40 mS and a 100 ohm tank gives 2 V, 13.01 dBm into the 100 ohm load
    print(f"held drive read {found['amp_in'][0]:.5f} V in, {found['amp_out'][0]:.5f} V out, {found['pout_dbm'][0]:.3f} dBm")
    assert found["amp_in"] == [pytest.approx(0.5, rel=5e-3)]
    assert found["amp_out"][0] / found["amp_in"][0] == pytest.approx(4.0, rel=2e-3)
    assert found["pout_dbm"] == [pytest.approx(13.01, abs=0.05)]

    # The window is the last 20 cycles, and the tank's mean power over it matches the read amplitude
    assert found["window_cycles"] == [pytest.approx(20, rel=1e-6)]
    assert found["power_hold"] == [pytest.approx(found["amp_out"][0] ** 2 / 200, rel=1e-2)]


# The hold bench against the ladder bench

def test_hold_bench_matches_the_ladder():
    ladder, hold = LADDER_BENCH.read_text(), HOLD_BENCH.read_text()
    ladder_params, hold_params = params(ladder), params(hold)
    print(f"hold of {hold_params['hold_cycles']} cycles read over {hold_params['read_cycles']}")
    assert re.search(r"(?m)^\s*\.include\s+step_measures\.inc\s*$", hold)
    assert int(hold_params["hold_cycles"]) >= 300
    assert int(hold_params["read_cycles"]) == 20
    assert int(hold_params["lead_cycles"]) == 0 and int(hold_params["steps"]) == 1
    for name in ("f0", "samples_per_cycle", "load_ohm"):
        assert hold_params[name] == ladder_params[name], f"{name} differs"

    # Same path current, and the same block, supply, loads, enables and source resistors
    supply = re.search(r"(?m)^\s*let supply = .*$", ladder)[0].strip()
    assert supply in [line.strip() for line in hold.splitlines()]
    cards = ladder.replace("\n+", " ").split(".control", 1)[0].splitlines()
    shared = [line for line in cards if re.match(r"(XDUT|V|IREF|XLOAD|RS|\.include)", line)]
    assert len(shared) >= 20
    hold_cards = hold.replace("\n+", " ").splitlines()
    missing = [line for line in shared if line not in hold_cards]
    assert not missing, f"cards of the ladder missing from the hold: {missing}"
