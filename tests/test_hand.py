# Hand check and schematic writer tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import load_check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "design" / "schematic.tcl"
PORTS = "GP GN CG1 CG2 CG4 OUTP OUTN VSS"
PARAMS = CASES / "hand_params.tcl"

# One input finger of the case params at tt as simulated, and segment 1's 8 fingers
FINGER_UA = 137.414
VX_V = 0.7202
HAND_MA = 1.099312

hand = load_check("hand")


def write_schematic(output, *options):
    print(f"running schematic.tcl {' '.join(map(str, options))}")
    return subprocess.run(["tclsh", str(SCHEMATIC), *map(str, options), str(output)], capture_output=True, text=True)


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# Bench output reader

def test_reader_takes_the_figures():
    figures = hand.read_figures(CASES / "bench_good.txt", hand.BENCH_FIGURES)
    assert figures == {"id_p1_ma": pytest.approx(1.0993353288), "id_n1_ma": pytest.approx(1.0993353288)}


def test_reader_fails_on_missing_output(tmp_path):
    with pytest.raises(hand.CheckError, match="no bench output"):
        hand.read_figures(tmp_path / "run.log", hand.BENCH_FIGURES)


def test_reader_fails_on_missing_figure():
    with pytest.raises(hand.CheckError, match="has no id_n1_ma"):
        hand.read_figures(CASES / "bench_missing_figure.txt", hand.BENCH_FIGURES)


@pytest.mark.parametrize("case", ["bench_garbled_number.txt", "bench_garbled_form.txt"])
def test_reader_fails_on_garbled_line(case):
    with pytest.raises(hand.CheckError, match="garbled line"):
        hand.read_figures(CASES / case, hand.BENCH_FIGURES)


@pytest.mark.parametrize("case", ["bench_missing_figure.txt", "bench_garbled_number.txt", "missing.log"])
def test_command_exits_non_zero_on_bad_output(case, capsys):
    assert hand.main([str(CASES / case)]) == 1
    assert "FAIL" in capsys.readouterr().out


# Comparison

@pytest.mark.parametrize("measured, agrees", [
    (1.1001, False),
    (1.0999, True),
    (0.9001, True),
    (0.8999, False),
    (2.0, False),
    (0.5, False),
    (-1.0, False),
])
def test_comparison_edges(measured, agrees):
    assert hand.agrees(measured, 1.0) is agrees


# Params reader

def test_params_reader_takes_path_a():
    sizes = hand.read_sizes(ROOT / "design" / "params.tcl", "path_a")
    assert sizes["fingers"] > 0 and sizes["fingers"] % 2 == 0
    assert all(sizes[name] > 0 for name in ("w_input", "l_input", "w_cascode", "l_cascode", "vb", "vcasc"))


def test_params_reader_skips_top_level_comments_alone():
    case = CASES / "hand_params_comments.tcl"
    text, where = hand.read_params(case), str(case)
    plain = hand.read_params(PARAMS)
    for key in ("path_a", "path_b", "bias"):
        print(f"{case.name}: {key} against {PARAMS.name}")
        assert hand.entry(text, (key,), where) == hand.entry(plain, (key,), str(PARAMS))
    assert hand.entry(text, ("note",), where).strip() == "# inside braces a hash starts a word, not a comment"
    assert hand.read_sizes(case, "path_b")["fingers"] == 4


@pytest.mark.parametrize("case, message", [
    ("params_missing_key.tcl", "no path_a/input/l"),
    ("params_bad_size.tcl", "not a positive number"),
    ("params_unbalanced.tcl", "unbalanced braces"),
    ("params_absent.tcl", "no params file"),
])
def test_params_reader_fails_on_garbled_file(case, message):
    with pytest.raises(hand.CheckError, match=message):
        hand.read_sizes(CASES / case, "path_a")


# Hand value against the kit models

@pytest.fixture(scope="module")
def finger():
    sizes = hand.read_sizes(PARAMS, "path_a")
    finger_ua, vx_v = hand.finger_current(sizes)
    print(f"one finger {finger_ua:.5g} uA at {vx_v:.4g} V")
    return sizes, finger_ua, vx_v


def test_finger_current_is_plausible(finger):
    sizes, finger_ua, vx_v = finger
    assert 1.0 < finger_ua < 1000.0
    assert 0.2 < vx_v < sizes["vcasc"]


def test_finger_current_holds_its_value(finger):
    sizes, finger_ua, vx_v = finger
    assert sizes["fingers"] == 8
    assert finger_ua == pytest.approx(FINGER_UA, abs=0.001)
    assert vx_v == pytest.approx(VX_V, abs=0.0001)


def run(capsys, log, *options):
    arguments = [str(log), "--params", str(PARAMS), *options]
    print(f"running hand.py {' '.join(arguments)}")
    status = hand.main(arguments)
    output = capsys.readouterr().out
    print(output)
    return status, output


def disagreeing(output):
    return sorted(line.split()[1] for line in output.splitlines() if line.endswith("disagrees"))


# Both figures sit just inside or just past 10 % of 1.099312 mA, above and below
@pytest.mark.parametrize("case, agrees", [
    ("hand_inside_high.txt", True),
    ("hand_past_high.txt", False),
    ("hand_inside_low.txt", True),
    ("hand_past_low.txt", False),
])
def test_command_at_the_tolerance(capsys, monkeypatch, case, agrees):
    monkeypatch.setattr(hand, "finger_current", lambda sizes: (FINGER_UA, VX_V))
    status, output = run(capsys, CASES / case)
    assert f"= {HAND_MA:.6g} mA" in output
    assert status == (0 if agrees else 1)
    assert output.rstrip().endswith("hand: PASS" if agrees else "hand: FAIL")
    assert disagreeing(output) == ([] if agrees else ["id_n1_ma", "id_p1_ma"])


@pytest.mark.parametrize("case, agrees", [
    ("bench_good.txt", True),
    ("hand_inside_high.txt", True),
    ("hand_past_high.txt", False),
    ("hand_inside_low.txt", True),
    ("hand_past_low.txt", False),
])
def test_command_with_the_kit_models(capsys, case, agrees):
    status, output = run(capsys, CASES / case)
    assert status == (0 if agrees else 1)
    assert output.rstrip().endswith("hand: PASS" if agrees else "hand: FAIL")


def test_command_reads_the_chosen_path(capsys, monkeypatch):
    monkeypatch.setattr(hand, "finger_current", lambda sizes: (FINGER_UA, VX_V))
    status, output = run(capsys, CASES / "bench_good.txt", "--path", "path_b")
    assert "hand value of id_p1_ma and id_n1_ma is 4 x 137.41 uA = 0.549656 mA" in output
    assert status == 1
    assert disagreeing(output) == ["id_n1_ma", "id_p1_ma"]


@pytest.mark.parametrize("factor, code", [(1.05, 0), (0.95, 0), (2.0, 1), (0.5, 1)])
def test_command_judges_bench_current(finger, factor, code, tmp_path, monkeypatch):
    sizes, finger_ua, vx_v = finger
    expected = finger_ua * sizes["fingers"] / 1000
    log = tmp_path / "run.log"
    log.write_text(f"id_p1_ma = {expected * factor:.10e}\nid_n1_ma = {expected:.10e}\n")
    monkeypatch.setattr(hand, "finger_current", lambda sizes: (finger_ua, vx_v))
    assert hand.main([str(log), "--params", str(PARAMS)]) == code


def test_missing_finger_deck_fails_without_a_traceback(tmp_path):
    # Run a copy of the check from a tree that lacks the finger deck
    checks = tmp_path / "checks"
    checks.mkdir()
    for name in ("hand.py", "bench_log.py"):
        shutil.copy(ROOT / "checks" / name, checks / name)
    command = [sys.executable, str(checks / "hand.py"), str(CASES / "bench_good.txt"), "--params", str(PARAMS)]
    print(f"running {' '.join(command)}")
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    assert f"hand: FAIL: no finger deck at {checks / 'hand_finger.sp'}" in done.stdout.splitlines()


def test_ngspice_failure_fails(monkeypatch):
    monkeypatch.setattr(hand, "FINGER_DECK", CASES / "finger_broken.sp")
    sizes = hand.read_sizes(ROOT / "design" / "params.tcl", "path_a")
    with pytest.raises(hand.CheckError, match="ngspice failed"):
        hand.finger_current(sizes)


def test_missing_models_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    sizes = hand.read_sizes(ROOT / "design" / "params.tcl", "path_a")
    with pytest.raises(hand.CheckError, match="no kit models"):
        hand.finger_current(sizes)


# Schematic writer

@pytest.mark.parametrize("case, message", [
    ("params_missing_key.tcl", "path_a/input has no l"),
    ("params_bad_size.tcl", "not a positive number"),
    ("params_unbalanced.tcl", "does not parse"),
    ("params_absent.tcl", "cannot read"),
])
def test_schematic_fails_on_garbled_params(case, message, tmp_path):
    output = tmp_path / "segment_array.spice"
    done = write_schematic(output, "-params", CASES / case)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_schematic_rejects_unknown_path(tmp_path):
    done = write_schematic(tmp_path / "out.spice", "-path", "path_c")
    assert done.returncode != 0 and "path_a or path_b" in done.stderr


def test_schematic_places_each_size(tmp_path):
    output = tmp_path / "segment_array.spice"
    done = write_schematic(output, "-params", CASES / "params_small.tcl")
    assert done.returncode == 0, done.stderr
    assert "12 device lines" in done.stdout
    fingers = {"1": 2, "2": 6, "4": 10}

    # The cascode row breaks between the sides' drains, so the array's pitch is
    # 0.28 + 2 * (0.285 + 0.6) + 0.3 = 2.35 um. Each input source then spans
    # 2.35 - 0.28 - 2 * 0.18 = 1.71 um, and each cascode unit has half of a
    # 0.87 um drain and a 0.285 um end.
    input_sizes = "w=2.5 l=0.18 ad=0.35 as=2.1375 pd=2.78 ps=4.21"
    cascode_sizes = "w=3 l=0.6 ad=1.08 as=0.42 pd=5.22 ps=3.28"
    expected = []
    for side in "PN":
        for weight, count in fingers.items():
            expected.append(f"XI{side}{weight} X{side}{weight} G{side} VSS VSS sky130_fd_pr__nfet_01v8 {input_sizes} m={count}".split())
            expected.append(f"XC{side}{weight} OUT{side} CG{weight} X{side}{weight} VSS sky130_fd_pr__nfet_g5v0d10v5 {cascode_sizes} m={count}".split())
    assert device_lines(output.read_text()) == expected


def test_schematic_of_path_a(tmp_path):
    output = tmp_path / "segment_array.spice"
    done = write_schematic(output)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert re.search(rf"(?m)^\.subckt segment_array {PORTS}$", text)
    assert re.search(r"(?m)^\.ends segment_array$", text)

    # Count fingers per device kind, side and segment against params.tcl
    params = hand.read_params(ROOT / "design" / "params.tcl")
    lines = device_lines(text)
    assert len(lines) == 12
    assert len({line[0] for line in lines}) == 12
    for line in lines:
        name, drain, gate, source, bulk, model, *sizes = line
        values = dict(word.split("=") for word in sizes)
        assert set(values) == {"w", "l", "ad", "as", "pd", "ps", "m"}
        side, weight = name[2], name[3]
        role = "input" if name[1] == "I" else "cascode"
        units = int(hand.entry(params, ("path_a", "segments", weight), "params.tcl"))
        assert int(values["m"]) == 2 * units
        assert float(values["w"]) == float(hand.entry(params, ("path_a", role, "w"), "params.tcl"))
        assert float(values["l"]) == float(hand.entry(params, ("path_a", role, "l"), "params.tcl"))
        assert model == "sky130_fd_pr__" + hand.entry(params, ("path_a", role, "device"), "params.tcl").strip()
        assert bulk == "VSS"
        if role == "input":
            assert (drain, gate, source) == (f"X{side}{weight}", f"G{side}", "VSS")
        else:
            assert (drain, gate, source) == (f"OUT{side}", f"CG{weight}", f"X{side}{weight}")
