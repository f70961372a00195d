# VB loop cut tests

import cmath
import re
from pathlib import Path

import pytest
from conftest import load_check
from ngspice_deck import run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "stability.sp"

loop_cut = load_check("loop_cut")


# Cut figures that the comparison tests hold the bench against
CUT = {"vb_v": 0.818, "bias_loop_gain_db": 36.6, "bias_ugf_mhz": 13.4, "bias_pm_deg": 94.3}


def two_pole(points_per_decade=200, gain=1000.0, first_hz=1e4, second_hz=2e7, sign=1.0):
    """Samples of T = gain / ((1 + s / w1) (1 + s / w2)) from 100 Hz to 10 GHz."""
    points = []
    for index in range(8 * points_per_decade + 1):
        hertz = 100 * 10 ** (index / points_per_decade)
        points.append((hertz, sign * gain / ((1 + 1j * hertz / first_hz) * (1 + 1j * hertz / second_hz))))
    return points


def run(capsys, arguments):
    print(f"running loop_cut.py {' '.join(arguments)}")
    status = loop_cut.main(arguments)
    output = capsys.readouterr().out
    print(output)
    return status, output


# Bench output reader

def test_reader_takes_the_figures():
    bench = loop_cut.read_bench(CASES / "loop_cut_bench_good.txt")
    assert bench == {"vb_v": pytest.approx(0.81797189592), "bias_loop_gain_db": pytest.approx(36.601528998),
                     "bias_ugf_mhz": pytest.approx(13.374514563), "bias_pm_deg": pytest.approx(94.285102096)}


@pytest.mark.parametrize("case, message", [
    ("loop_cut_bench_missing.txt", "has no bias_pm_deg"),
    ("loop_cut_bench_garbled.txt", "garbled line"),
    ("loop_cut_bench_error.txt", "the simulator reported"),
    ("absent.txt", "no bench output"),
])
def test_reader_fails_on_bad_output(case, message):
    with pytest.raises(loop_cut.CheckError, match=message):
        loop_cut.read_bench(CASES / case)


def test_command_fails_on_missing_run(capsys, tmp_path):
    status, output = run(capsys, ["--run", str(tmp_path)])
    assert status == 1 and "FAIL" in output


# Cut of the netlist

def test_cut_moves_every_replica_gate():
    cells, fingers = loop_cut.cut_cells((CASES / "loop_cut_cells.spice").read_text(), "case")
    assert fingers == 2
    assert "XRI_1 XREP VBCUT VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15" in cells
    assert "XRI_2 XREP VBCUT VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15" in cells
    assert "RVB VB VSS 10k" in cells


@pytest.mark.parametrize("case, message", [
    ("loop_cut_cells_no_replica.spice", "no replica input finger"),
    ("loop_cut_cells_gate_elsewhere.spice", "has no gate on VB"),
])
def test_cut_fails_on_other_cells(case, message):
    with pytest.raises(loop_cut.CheckError, match=message):
        loop_cut.cut_cells((CASES / case).read_text(), case)


def test_cut_replaces_the_control_section():
    title, body = BENCH.read_text().split("\n", 1)
    deck = loop_cut.cut_deck(f"{title}\n.include cells.spice\n{body}", "bench")
    assert deck.count(".control") == 1 and deck.count(".endc") == 1
    assert "VLOOPCUT xdut.xbias.vbcut xdut.vb dc 0 ac 0" in deck
    assert "loop_probe.inc" not in deck
    assert deck.rstrip().endswith(".end")


def test_cut_needs_the_cells_of_the_run():
    with pytest.raises(loop_cut.CheckError, match="does not include cells.spice"):
        loop_cut.cut_deck(BENCH.read_text(), "bench")


@pytest.mark.parametrize("case, message", [
    ("loop_cut_deck_no_control.sp", "exactly one .control"),
    ("loop_cut_deck_two_controls.sp", "exactly one .control"),
    ("loop_cut_deck_no_dut.sp", "no instance XDUT"),
])
def test_cut_fails_on_other_decks(case, message):
    with pytest.raises(loop_cut.CheckError, match=message):
        loop_cut.cut_deck((CASES / case).read_text(), case)


# Margins of a sampled loop

def test_margins_of_a_two_pole_loop():
    found = loop_cut.margins(two_pole())
    assert found["bias_loop_gain_db"] == pytest.approx(59.9996, abs=0.001)
    assert found["bias_ugf_mhz"] == pytest.approx(9.1018, rel=1e-3)
    assert found["bias_pm_deg"] == pytest.approx(65.593, abs=0.02)


def test_margins_refuse_the_wrong_sign():
    with pytest.raises(loop_cut.CheckError, match="wrong sign"):
        loop_cut.margins(two_pole(sign=-1.0))


def test_margins_refuse_a_loop_that_never_crosses():
    with pytest.raises(loop_cut.CheckError, match="never crosses"):
        loop_cut.margins(two_pole(gain=0.5))


def test_margins_refuse_a_loop_above_0_db_at_the_end():
    with pytest.raises(loop_cut.CheckError, match="never crosses"):
        loop_cut.margins(two_pole(first_hz=1e12, second_hz=1e13))
    points = two_pole() + [(2e10, 2.0), (3e10, 3.0)]
    with pytest.raises(loop_cut.CheckError, match="still above 0 dB"):
        loop_cut.margins(points)


@pytest.mark.parametrize("later_phase, margin, hertz", [(-170.0, 10.0, 2e6), (-60.0, 30.0, 2e5)])
def test_margins_keep_the_least_in_either_order(later_phase, margin, hertz):
    # Down at 200 kHz with 30 degrees, back up at 1 MHz, down again at 2 MHz
    decibels = {1e2: 20.0, 1e5: 20.0, 2e5: 0.0, 5e5: -10.0, 1e6: 0.0, 1.5e6: 10.0, 2e6: 0.0, 1e7: -20.0}
    phases = {1e2: 0.0, 1e5: -150.0, 2e5: -150.0, 5e5: -120.0, 1e6: -100.0, 1.5e6: later_phase, 2e6: later_phase,
              1e7: later_phase}
    points = [(hz, 10 ** (decibels[hz] / 20) * cmath.exp(1j * cmath.pi * phases[hz] / 180)) for hz in decibels]
    # Nudge the exact zeros off 0 dB, so each crossing lies between two points
    points = [(hz, value * (1.0001 if index % 2 else 0.9999)) for index, (hz, value) in enumerate(points)]
    found = loop_cut.margins(points)
    assert found["crossings"] == 3
    assert found["bias_pm_deg"] == pytest.approx(margin, abs=1.0)
    assert found["bias_ugf_mhz"] == pytest.approx(hertz / 1e6, rel=0.05)


def test_loop_reader_fails_on_garbled_line():
    with pytest.raises(loop_cut.CheckError, match="garbled line"):
        loop_cut.read_loop(CASES / "loop_cut_loop_garbled.txt")


# Comparison, with bench logs just inside and just past each limit

FIGURES = ("vb_v", "bias_loop_gain_db", "bias_ugf_mhz", "bias_pm_deg")


def verdicts(bench):
    results = loop_cut.compare(bench, CUT)
    for text, verdict in results:
        print(f"{text}: {verdict}")
    return {name: verdict for name in FIGURES for text, verdict in results if text.startswith(name)}


@pytest.mark.parametrize("case", ["loop_cut_bench_inside_high.txt", "loop_cut_bench_inside_low.txt"])
def test_bench_just_inside_every_limit_agrees(case):
    assert verdicts(loop_cut.read_bench(CASES / case)) == dict.fromkeys(FIGURES, True)


@pytest.mark.parametrize("case, name", [
    ("loop_cut_bench_vb_past_high.txt", "vb_v"),
    ("loop_cut_bench_vb_past_low.txt", "vb_v"),
    ("loop_cut_bench_gain_past_high.txt", "bias_loop_gain_db"),
    ("loop_cut_bench_gain_past_low.txt", "bias_loop_gain_db"),
    ("loop_cut_bench_ugf_past_high.txt", "bias_ugf_mhz"),
    ("loop_cut_bench_ugf_past_low.txt", "bias_ugf_mhz"),
    ("loop_cut_bench_pm_past_high.txt", "bias_pm_deg"),
    ("loop_cut_bench_pm_past_low.txt", "bias_pm_deg"),
])
def test_bench_just_past_one_limit_disagrees(case, name):
    assert verdicts(loop_cut.read_bench(CASES / case)) == dict(dict.fromkeys(FIGURES, True), **{name: False})


def test_limits_are_printed():
    texts = [text for text, verdict in loop_cut.compare(CUT, CUT)]
    assert texts[0].endswith("limit 1 mV")
    assert texts[1].endswith("limit 0.5 dB")
    assert texts[2].endswith("limit 5 %")
    assert texts[3].endswith("limit 3 deg")


@pytest.mark.parametrize("name, value", [("bias_ugf_mhz", 26.8), ("bias_ugf_mhz", 6.7), ("bias_pm_deg", 94.3 - 180)])
def test_gross_errors_disagree(name, value):
    assert verdicts(dict(CUT, **{name: value})) == dict(dict.fromkeys(FIGURES, True), **{name: False})


# The whole check on a stand-in block whose VB loop is known

def stand_in_run(folder):
    """A run folder as sign-off leaves it, with the bench's figures from ngspice."""
    title, body = BENCH.read_text().split("\n", 1)

    # Inline the bench's own includes, which sign-off resolves from benches/
    def inline(match):
        path = ROOT / "benches" / match[1]
        if not path.is_file():
            pytest.fail(f"the stability bench includes {match[1]}, which is not at {path} (run make build)")
        return path.read_text()

    body = re.sub(r"(?m)^[ \t]*\.include\s+(\S+)\s*$", inline, body)
    (folder / "run.sp").write_text(f"{title}\n.param vdd=3.3\n.include cells.spice\n{body}")
    (folder / "cells.spice").write_text((CASES / "stability_cells.spice").read_text())
    run_deck(folder / "run.sp", folder)
    return folder


def test_cut_of_the_stand_in_loop(tmp_path):
    found = loop_cut.run_cut(stand_in_run(tmp_path))
    assert found["bias_loop_gain_db"] == pytest.approx(59.9996, abs=0.01)
    assert found["bias_ugf_mhz"] == pytest.approx(9.1018, rel=0.002)
    assert found["bias_pm_deg"] == pytest.approx(65.593, abs=0.1)


def test_command_passes_on_the_stand_in(capsys, tmp_path):
    status, output = run(capsys, ["--run", str(stand_in_run(tmp_path))])
    assert status == 0 and output.rstrip().endswith("PASS")


def test_command_catches_a_doubled_crossing(capsys, tmp_path):
    folder = stand_in_run(tmp_path)
    log = folder / "run.log"
    lines = [line for line in log.read_text().splitlines() if not line.startswith("bias_ugf_mhz")]
    log.write_text("\n".join(lines + ["bias_ugf_mhz = 1.8203e+01"]) + "\n")
    status, output = run(capsys, ["--run", str(folder)])
    assert status == 1 and "bias_ugf_mhz" in output and "disagrees" in output


def test_ngspice_failure_fails(tmp_path):
    folder = stand_in_run(tmp_path)
    (folder / "cells.spice").write_text((CASES / "stability_cells.spice").read_text().replace("GCHANNEL d s g s 0.5m",
                                                                                             "GCHANNEL d s g"))
    with pytest.raises(loop_cut.CheckError, match="ngspice failed"):
        loop_cut.run_cut(folder)
