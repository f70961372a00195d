# Loop-gain probe tests

import math
import re
from pathlib import Path

import pytest
from ngspice_deck import bench_on_stand_in, errors, run_deck, values

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "stability.sp"
PROBE = ROOT / "benches" / "loop_probe.inc"

FIGURES = ("loop_gain_db", "loop_ugf_mhz", "loop_pm_deg", "loop_crossings")


def figures(log):
    found = values(log)
    for line in log.splitlines():
        if "crosses 0 dB" in line:
            print(line.strip())
    return {name: found[name][0] for name in FIGURES if name in found}


# Loops of known return ratio
# Expected values come from T(s) of each case, solved on a fine grid outside ngspice.

def test_stable_loop(tmp_path):
    found = figures(run_deck(CASES / "loop_probe_stable.sp", tmp_path))
    assert found["loop_gain_db"] == pytest.approx(59.9996, abs=0.01)
    assert found["loop_ugf_mhz"] == pytest.approx(9.1018, rel=0.002)
    assert found["loop_pm_deg"] == pytest.approx(65.593, abs=0.1)
    assert found["loop_crossings"] == 1


def test_unstable_loop_prints_a_negative_margin(tmp_path):
    log = run_deck(CASES / "loop_probe_unstable.sp", tmp_path)
    found = figures(log)
    assert not errors(log)
    assert found["loop_ugf_mhz"] == pytest.approx(3.0320, rel=0.002)
    assert found["loop_pm_deg"] == pytest.approx(-22.990, abs=0.1)


def test_least_margin_at_the_last_crossing(tmp_path):
    found = figures(run_deck(CASES / "loop_probe_resonant.sp", tmp_path))
    assert found["loop_crossings"] == 3
    assert found["loop_ugf_mhz"] == pytest.approx(34.42, rel=0.01)
    assert found["loop_pm_deg"] == pytest.approx(21.49, abs=1.0)


def test_least_margin_at_the_first_crossing(tmp_path):
    found = figures(run_deck(CASES / "loop_probe_notch.sp", tmp_path))
    assert found["loop_crossings"] == 3
    assert found["loop_ugf_mhz"] == pytest.approx(0.2797, rel=0.01)
    assert found["loop_pm_deg"] == pytest.approx(3.06, abs=0.5)


# Margins against hand values worked out here from each fixture's parameters

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def fixture_params(case):
    """The numbers of a fixture's .param line, with SPICE scale suffixes."""
    found = {}
    for name, number, scale in re.findall(r"(\w+)=([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\b",
                                          (CASES / case).read_text().lower()):
        found[name] = float(number) * SCALES.get(scale, 1.0)
    return found


def hand_margin(params):
    """Unity-gain frequency in MHz and phase margin of T = gm r1 g2 r2 / ((1 + jf/f1)(1 + jf/f2)(1 + jf/f3))."""
    assert params["kres"] == 0, "the hand value leaves out the resonance"
    poles = [params["f1"], params["f2"], params["f3"]]
    gain = params["gm"] * params["r1"] * params["g2"] * params["r2"]

    # Halve the range around |T| = 1, which falls with frequency when T has real poles alone
    low, high = 1e2, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.prod(math.hypot(1, middle / pole) for pole in poles)
        low, high = (middle, high) if size > 1 else (low, middle)
    return middle / 1e6, 180 - sum(math.degrees(math.atan(middle / pole)) for pole in poles)


@pytest.mark.parametrize("case, stable", [("loop_probe_single_pole.sp", True), ("loop_probe_unstable.sp", False)])
def test_margin_against_its_hand_value(tmp_path, case, stable):
    ugf_mhz, margin_deg = hand_margin(fixture_params(case))
    print(f"hand value: {ugf_mhz:.4f} MHz with {margin_deg:.3f} deg of margin")
    found = figures(run_deck(CASES / case, tmp_path))
    assert found["loop_ugf_mhz"] == pytest.approx(ugf_mhz, rel=0.002)
    assert found["loop_pm_deg"] == pytest.approx(margin_deg, abs=0.1)
    assert (found["loop_pm_deg"] >= 45) == stable


# Loops that must give no figure

@pytest.mark.parametrize("case, message", [
    ("loop_probe_wrong_sign.sp", "feeds back with the wrong sign"),
    ("loop_probe_low_gain.sp", "never crosses 0 dB"),
    ("loop_probe_beyond.sp", "still above 0 dB at the end of the sweep"),
])
def test_loop_without_figure(tmp_path, case, message):
    log = run_deck(CASES / case, tmp_path)
    print("\n".join(errors(log)))
    assert not set(FIGURES) & set(values(log))
    assert any(message in line for line in errors(log))


# The bench on a stand-in block whose VB loop is the stable case

def test_bench_reads_the_stand_in_loop(tmp_path):
    log = run_deck(bench_on_stand_in(BENCH, (CASES / "stability_cells.spice").read_text(), tmp_path), tmp_path)
    found = values(log)
    assert not errors(log)
    assert found["bias_loop_gain_db"] == [pytest.approx(59.9996, abs=0.01)]
    assert found["bias_ugf_mhz"] == [pytest.approx(9.1018, rel=0.002)]
    assert found["bias_pm_deg"] == [pytest.approx(65.593, abs=0.1)]


def test_bench_shares_the_probe():
    bench = BENCH.read_text()
    assert PROBE.is_file()
    assert re.search(r"(?m)^\.include\s+loop_probe\.inc\s*$", bench)
    for name in ("iprobevb", "iprobexrep"):
        assert re.search(rf"(?im)^{name}\s+0\s+\S+\s+dc 0 ac 0\s*$", bench), f"no idle probe source {name}"
