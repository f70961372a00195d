# Driver output capacitance tests

import re
import shutil
from pathlib import Path

import pytest

from conftest import load_check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BETWEEN = CASES / "output_capacitance_between.spice"
SIDES = CASES / "output_capacitance_sides.spice"
BIAS = CASES / "output_capacitance_bias.inc"
PARAMS_INSIDE = CASES / "output_capacitance_params_inside.tcl"
PARAMS_PAST = CASES / "output_capacitance_params_past.tcl"

output_capacitance = load_check("output_capacitance")

# Hand values of the stand-ins, pF across each path's outputs. The sides case puts
# 0.25 pF and 0.18 pF on each output, two in series across the path.
BETWEEN_PF = {"a": 0.1183, "b": 0.1000}
SIDES_PF = {"a": 0.1250, "b": 0.0900}
READ_BACK_PF = 0.001

FIGURE = re.compile(r"path ([ab]) output capacitance (\S+) pF is (\S+) fF from the (\S+) pF of params load/output_pf")


def run(capsys, *arguments):
    print(f"running output_capacitance.py {' '.join(map(str, arguments))}")
    status = output_capacitance.main([str(argument) for argument in arguments])
    output = capsys.readouterr().out
    print(output)
    return status, output


def figures(output):
    """Measured and committed pF of each path, as printed."""
    found = {match[1]: (float(match[2]), float(match[4])) for match in map(FIGURE.search, output.splitlines()) if match}
    assert sorted(found) == ["a", "b"], f"the output does not print both paths:\n{output}"
    return found


def disagreeing(output):
    return sorted(line.split()[2] for line in output.splitlines() if line.endswith("disagrees"))


# Schematic against params

def test_schematic_holds_the_committed_output_capacitance(capsys):
    netlist = output_capacitance.NETLIST
    assert netlist.is_file() and output_capacitance.BIAS.is_file(), f"no {netlist} or bias.inc; run make build"
    status, output = run(capsys, "--netlist", netlist)
    for path, (measured, committed) in figures(output).items():
        print(f"path {path}: {measured:.4f} pF measured on the schematic, {committed:.4f} pF in params")
    assert f"measuring {netlist.resolve()} at tt" in output
    assert status == 0, "params load/output_pf is more than 10 fF from the schematic"
    assert output.splitlines()[-1] == "output_capacitance: PASS"


# Stand-in blocks read back

def test_capacitance_between_the_outputs_reads_back(capsys):
    status, output = run(capsys, "--netlist", BETWEEN, "--bias", BIAS, "--params", PARAMS_INSIDE)
    for path, (measured, committed) in figures(output).items():
        assert measured == pytest.approx(BETWEEN_PF[path], abs=READ_BACK_PF)
        assert committed == 0.1090
    assert status == 0
    assert disagreeing(output) == []


def test_capacitance_on_each_side_reads_back_with_the_pins_in_another_order(tmp_path):
    print(f"measuring {SIDES.name}")
    values = output_capacitance.measure(SIDES, BIAS, tmp_path)
    print(values)
    for path in output_capacitance.PATHS:
        assert values[f"output_{path}_pf"] == pytest.approx(SIDES_PF[path], abs=READ_BACK_PF)
    assert (tmp_path / "run.log").is_file()
    assert f"Driver pair output capacitance of {SIDES.resolve()}" in (tmp_path / "run.sp").read_text()


def test_stand_in_past_the_limit_fails(capsys):
    status, output = run(capsys, "--netlist", BETWEEN, "--bias", BIAS, "--params", PARAMS_PAST)
    assert status == 1
    assert disagreeing(output) == ["a"]
    assert "output_capacitance: path a is furthest from params load/output_pf, 10.30 fF" in output.splitlines()
    assert output.splitlines()[-1] == "output_capacitance: FAIL"


# Comparison at its limit

@pytest.mark.parametrize("offset_ff, agrees", [(9.9, True), (-9.9, True), (10.1, False), (-10.1, False), (0.0, True)])
def test_comparison_limit(offset_ff, agrees):
    results, furthest = output_capacitance.compare({"a": 0.1183 + offset_ff / 1000, "b": 0.1183}, 0.1183)
    print(results, furthest)
    assert [agreed for text, agreed in results] == [agrees, True]
    assert f"{offset_ff:+.2f} fF" in results[0][0]


@pytest.mark.parametrize("measured, furthest_path, verdicts", [
    ({"a": 0.1290, "b": 0.1250}, "a", [False, True]),
    ({"a": 0.1250, "b": 0.1290}, "b", [True, False]),
    ({"a": 0.1080, "b": 0.1270}, "a", [False, True]),
    ({"a": 0.1270, "b": 0.1080}, "b", [True, False]),
])
def test_furthest_path_in_both_orders(measured, furthest_path, verdicts):
    results, furthest = output_capacitance.compare(measured, 0.1183)
    print(results, furthest)
    assert [agreed for text, agreed in results] == verdicts
    assert furthest.startswith(f"path {furthest_path} is furthest")


# Missing and garbled inputs

def test_missing_netlist_fails(capsys, tmp_path):
    status, output = run(capsys, "--netlist", tmp_path / "driver_pair.spice", "--bias", BIAS)
    assert status == 1
    assert f"output_capacitance: FAIL: no block netlist at {tmp_path / 'driver_pair.spice'}" in output.splitlines()


def test_missing_bias_include_fails(capsys, tmp_path):
    status, output = run(capsys, "--netlist", BETWEEN, "--bias", tmp_path / "bias.inc")
    assert status == 1
    assert f"output_capacitance: FAIL: no IREF include at {tmp_path / 'bias.inc'} (run make build)" in output.splitlines()


def test_missing_params_entry_fails(capsys):
    params = CASES / "output_capacitance_params_no_output.tcl"
    status, output = run(capsys, "--netlist", BETWEEN, "--bias", BIAS, "--params", params)
    assert status == 1
    assert f"output_capacitance: FAIL: {params}: params has no load/output_pf" in output.splitlines()


def test_missing_params_file_fails(capsys, tmp_path):
    status, output = run(capsys, "--netlist", BETWEEN, "--bias", BIAS, "--params", tmp_path / "params.tcl")
    assert status == 1
    assert f"output_capacitance: FAIL: no params file at {tmp_path / 'params.tcl'}" in output.splitlines()


def test_missing_models_fail(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    status, output = run(capsys, "--netlist", BETWEEN, "--bias", BIAS)
    assert status == 1
    assert "output_capacitance: FAIL: no kit models at" in output


@pytest.mark.parametrize("case, message", [
    ("output_capacitance_no_vdda.spice", "driver_pair has the pins VDD VDDB VSS"),
    ("output_capacitance_twice.spice", "defines driver_pair 2 times, not once"),
    ("output_capacitance_bias.inc", "defines driver_pair 0 times, not once"),
])
def test_wrong_block_fails(capsys, case, message):
    status, output = run(capsys, "--netlist", CASES / case, "--bias", BIAS)
    assert status == 1
    assert message in output


def test_simulator_failure_fails(capsys):
    status, output = run(capsys, "--netlist", BETWEEN, "--bias", CASES / "output_capacitance_bias_no_iref.inc")
    assert status == 1
    assert "output_capacitance: FAIL: ngspice failed on the output capacitance deck" in output


@pytest.mark.parametrize("case, message", [
    ("output_capacitance_log_garbled.txt", "run.log:3: garbled line 'output_a_pf = 1.27229x7911e-01'"),
    ("output_capacitance_log_complex.txt", "run.log:3: garbled line 'output_a_pf = 1.2722917911e-01, 0.0000000000e+00'"),
    ("output_capacitance_log_missing.txt", "run.log has no output_b_pf"),
    ("output_capacitance_log_negative.txt", "path b reads -0.042 pF across its outputs, not a capacitance"),
    ("output_capacitance_log_empty.txt", "run.log is empty"),
])
def test_bad_simulator_output_fails(capsys, monkeypatch, case, message):
    def simulate(folder, deck, what, files=None):
        shutil.copy(CASES / case, Path(folder, "run.log"))
        return (CASES / case).read_text()

    monkeypatch.setattr(output_capacitance.bench_log, "run_ngspice", simulate)
    status, output = run(capsys, "--netlist", BETWEEN, "--bias", BIAS)
    assert status == 1
    assert "output_capacitance: FAIL: " in output and message in output


def test_good_simulator_output_passes(capsys, monkeypatch):
    def simulate(folder, deck, what, files=None):
        shutil.copy(CASES / "output_capacitance_log_good.txt", Path(folder, "run.log"))
        return ""

    monkeypatch.setattr(output_capacitance.bench_log, "run_ngspice", simulate)
    status, output = run(capsys, "--netlist", BETWEEN, "--bias", BIAS, "--params", PARAMS_INSIDE)
    assert status == 0
    assert {path: measured for path, (measured, committed) in figures(output).items()} == {"a": 0.1150, "b": 0.1030}
