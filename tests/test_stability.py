# Stability bench and mu factor tests

import math
import re
from pathlib import Path

import pytest
from ngspice_deck import bench_on_stand_in, deck_values, errors, run_deck, values

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "stability.sp"

FIXTURE = ("mu_min", "mu_least_mhz", "mu_s21_peak_db", "mu_s21_peak_mhz")
TWO_PORTS = [f"{mode}_{path}_code{code}" for code in (7, 1) for path in "ab" for mode in ("diff", "common")]


# Hand values

def sweep(points_per_decade=10, start=1e7, stop=2e10):
    """The frequencies of an ngspice decade sweep, which ends at its last point not above stop."""
    points = []
    while start * 10 ** (len(points) / points_per_decade) <= stop * (1 + 1e-12):
        points.append(start * 10 ** (len(points) / points_per_decade))
    return points


def cascade(*matrices):
    a, b, c, d = 1, 0, 0, 1
    for a2, b2, c2, d2 in matrices:
        a, b, c, d = a * a2 + b * c2, a * b2 + b * d2, c * a2 + d * c2, c * b2 + d * d2
    return a, b, c, d


def series(impedance):
    return 1, impedance, 0, 1


def shunt(admittance):
    return 1, 0, admittance, 1


def s_parameters(abcd, z_one=50.0, z_two=50.0):
    """S11, S12, S21 and S22 of an ABCD matrix, in power waves of real reference impedances."""
    a, b, c, d = abcd
    denominator = a * z_two + b + c * z_one * z_two + d * z_one
    root = 2 * math.sqrt(z_one * z_two)
    return ((a * z_two + b - c * z_one * z_two - d * z_one) / denominator, root * (a * d - b * c) / denominator,
            root / denominator, (-a * z_two + b - c * z_one * z_two + d * z_one) / denominator)


def mu_factor(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


def mu_without_conjugate(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11) + abs(s12 * s21))


def least_and_peak(two_port):
    """The least mu and the peak |S21| in dB over the fixtures' sweep, each with its frequency in MHz."""
    rows = [(hertz, two_port(hertz)) for hertz in sweep()]
    least_hz, least = min(rows, key=lambda row: mu_factor(*row[1]))
    peak_hz, peak = max(rows, key=lambda row: abs(row[1][2]))
    return {"mu_min": mu_factor(*least), "mu_least_mhz": least_hz / 1e6,
            "mu_s21_peak_db": 20 * math.log10(abs(peak[2])), "mu_s21_peak_mhz": peak_hz / 1e6}


def omega(hertz):
    return 2 * math.pi * hertz


# Fixtures that include benches/mu_factor.inc

def run_fixture(case, folder):
    log = run_deck(CASES / case, folder)
    for line in log.splitlines():
        if " mu least " in line or line.lower().startswith("error"):
            print(line.strip())
    found = values(log)
    return {name: found[name][0] for name in FIXTURE if name in found}


def params(case):
    return deck_values((CASES / case).read_text())


def assert_matches(found, hand, frequencies=True):
    print(f"hand values: {hand}")
    assert found["mu_min"] == pytest.approx(hand["mu_min"], rel=1e-6, abs=1e-9)
    assert found["mu_s21_peak_db"] == pytest.approx(hand["mu_s21_peak_db"], abs=1e-6)
    if frequencies:
        assert found["mu_least_mhz"] == pytest.approx(hand["mu_least_mhz"], rel=1e-9)
        assert found["mu_s21_peak_mhz"] == pytest.approx(hand["mu_s21_peak_mhz"], rel=1e-9)


def test_matched_pad_is_stable_by_its_hand_value(tmp_path):
    pad = params("stability_pad.sp")

    # Take mu = 1 / |S21 S12| of a matched attenuator, and the same from its resistors
    hand_mu = pad["loss"] ** 2
    hand = least_and_peak(lambda hertz: s_parameters(cascade(
        shunt(1 / pad["rshunt"]), series(pad["rseries"]), shunt(1 / pad["rshunt"]))))
    assert hand["mu_min"] == pytest.approx(hand_mu, rel=1e-9)

    found = run_fixture("stability_pad.sp", tmp_path)
    assert_matches(found, hand, frequencies=False)
    assert found["mu_min"] == pytest.approx(3.98107, rel=1e-5)
    assert found["mu_min"] > 1


def test_negative_resistance_is_unstable_by_its_hand_value(tmp_path):
    case = params("stability_negative.sp")

    def two_port(hertz):
        resonator = case["rshunt"] + 1j * omega(hertz) * case["lshunt"] + 1 / (1j * omega(hertz) * case["cshunt"])
        return s_parameters(cascade(series(-case["rnegative"]), shunt(1 / resonator)))

    hand = least_and_peak(two_port)
    assert abs(two_port(hand["mu_least_mhz"] * 1e6)[0]) > 1
    found = run_fixture("stability_negative.sp", tmp_path)
    assert_matches(found, hand)
    assert found["mu_min"] == pytest.approx(-3.0, rel=1e-6)
    assert found["mu_least_mhz"] == pytest.approx(1000, rel=1e-9)
    assert found["mu_min"] < 1


def test_lossless_line_has_a_mu_of_one(tmp_path):
    line = params("stability_line.sp")

    def two_port(hertz):
        angle = omega(hertz) * line["delay"]
        return s_parameters((math.cos(angle), 1j * line["zline"] * math.sin(angle),
                             1j * math.sin(angle) / line["zline"], math.cos(angle)))

    # Show that the case tells a missing conjugate from the right formula
    assert min(mu_without_conjugate(*two_port(hertz)) for hertz in sweep()) < 0.9

    found = run_fixture("stability_line.sp", tmp_path)
    assert found["mu_min"] == pytest.approx(1.0, abs=1e-6)
    assert found["mu_s21_peak_db"] == pytest.approx(least_and_peak(two_port)["mu_s21_peak_db"], abs=1e-6)


@pytest.mark.parametrize("case, coupled, least_at, peak_at", [
    ("stability_unilateral_low.sp", True, 0, -1),
    ("stability_unilateral_high.sp", False, -1, 0),
])
def test_unilateral_stage_by_its_hand_value(tmp_path, case, coupled, least_at, peak_at):
    stage = params(case)

    # Take mu = 1 / |S22| of a stage with no reverse path
    def two_port(hertz):
        capacitor = 1 / (1j * omega(hertz) * stage["cin"])
        z_in = stage["rin"] + capacitor if coupled else 1 / (1 / stage["rin"] + 1 / capacitor)
        gate = stage["rin"] / z_in if coupled else 1
        output = 1 / (1j * omega(hertz) * stage["cout"])
        z_out = stage["rout"] + output if coupled else 1 / (1 / stage["rout"] + 1 / output)
        s21 = -2 * stage["gm"] * gate * z_in / (z_in + 50) * z_out * 50 / (z_out + 50)
        return (z_in - 50) / (z_in + 50), 0j, s21, (z_out - 50) / (z_out + 50)

    hand = least_and_peak(two_port)
    assert hand["mu_min"] == pytest.approx(1 / abs(two_port(hand["mu_least_mhz"] * 1e6)[3]), rel=1e-7)
    assert hand["mu_least_mhz"] == pytest.approx(sweep()[least_at] / 1e6)
    assert hand["mu_s21_peak_mhz"] == pytest.approx(sweep()[peak_at] / 1e6)

    # Show that S11 is complex enough for the case to catch a missing conjugate
    least = two_port(hand["mu_least_mhz"] * 1e6)
    assert abs(mu_without_conjugate(*least) / mu_factor(*least) - 1) > 1e-3

    found = run_fixture(case, tmp_path)
    assert_matches(found, hand)
    assert found["mu_min"] > 1


def test_balun_modes_by_their_half_circuits(tmp_path):
    network = params("stability_balun.sp")

    # Read each mode as its half circuit, 50 ohm at the input and 100 ohm at the output
    def half(hertz, mode):
        admittance = 1 / network["rground"]
        if mode == "diff":
            admittance += 2 / network["rcross"] + 2j * omega(hertz) * network["ccross"]
        return s_parameters(cascade(series(network["rseries"]), shunt(admittance)), 50, 100)

    log = run_deck(CASES / "stability_balun.sp", tmp_path)
    found = {name: numbers[0] for name, numbers in values(log).items()}
    assert not errors(log)
    for mode in ("diff", "common"):
        hand = least_and_peak(lambda hertz: half(hertz, mode))
        print(f"{mode} hand values: {hand}")
        assert found[f"{mode}_mu"] == pytest.approx(hand["mu_min"], rel=1e-6)
        assert found[f"{mode}_s21_db"] == pytest.approx(hand["mu_s21_peak_db"], abs=1e-6)
        if mode == "diff":
            assert found["diff_mu_mhz"] == pytest.approx(hand["mu_least_mhz"], rel=1e-9)
            assert found["diff_s21_mhz"] == pytest.approx(hand["mu_s21_peak_mhz"], rel=1e-9)
    assert found["diff_mu"] < found["common_mu"]
    assert found["conversion"] < 1e-9


@pytest.mark.parametrize("case, message", [
    ("stability_no_sp.sp", "has no S parameters in plot op1"),
    ("stability_after_op.sp", "has no S parameters in plot op1"),
    ("stability_missing_port.sp", "has no S parameters in plot sp1"),
    ("stability_matched_output.sp", "has a zero denominator"),
])
def test_two_port_without_mu(tmp_path, case, message):
    found = run_fixture(case, tmp_path)
    log = (tmp_path / f"{Path(case).stem}.log").read_text()
    assert not found
    assert any(message in line for line in errors(log))


# The bench on a stand-in block with known paths

def stand_in_log(folder, bench_text=None, **conductances):
    """The bench's log on the stand-in block, with the named output conductances of its paths."""
    cells = (CASES / "stability_cells.spice").read_text()
    for name, value in conductances.items():
        cells, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", cells, count=1)
        assert count == 1, f"the stand-in has no parameter {name}"
    log = run_deck(bench_on_stand_in(BENCH, cells, folder, bench_text), folder)
    for line in log.splitlines():
        if " mu least " in line or line.lower().startswith("error"):
            print(line.strip())
    return log


@pytest.mark.parametrize("conductances, least, second", [
    ({"a_cross7": "-7.5m", "b_side1": "-2m"}, "diff_a_code7", "common_b_code1"),
    ({"a_cross7": "-6m", "b_side1": "-5m"}, "common_b_code1", "diff_a_code7"),
])
def test_bench_keeps_the_least_mu_in_either_order(tmp_path, conductances, least, second):
    log = stand_in_log(tmp_path, **conductances)
    found = values(log)
    assert not errors(log)
    for two_port in TWO_PORTS:
        for name in (f"mu_{two_port}", f"mu_{two_port}_mhz", f"s21_{two_port}_db", f"s21_{two_port}_mhz"):
            assert len(found.get(name, [])) == 1, f"{name} is not printed once"
    ordered = sorted(TWO_PORTS, key=lambda two_port: found[f"mu_{two_port}"][0])
    assert ordered[:2] == [least, second]
    assert found[f"mu_{second}"][0] < 1
    assert found["mu_min"] == [pytest.approx(found[f"mu_{least}"][0], rel=1e-9)]
    assert found["mu_min_mhz"] == [pytest.approx(found[f"mu_{least}_mhz"][0], rel=1e-9)]


def test_bench_without_sp_gives_no_mu_min(tmp_path):
    text = BENCH.read_text()
    garbled, count = re.subn(r"(?m)^\s*sp dec .*\n", "", text)
    assert count == 1
    log = stand_in_log(tmp_path, bench_text=garbled)
    found = values(log)
    assert "mu_min" not in found and "mu_min_mhz" not in found
    assert any("made no plot of its own" in line for line in errors(log))
    assert any("there is no mu_min" in line for line in errors(log))


# The bench's deck

def elements(text):
    """Each element line of a deck, continuation lines joined, as its lowercased words by name."""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.lower().split()
        if words and words[0][0] in "rlvx":
            found[words[0]] = words
    return found


def test_bench_packages_every_supply_pin():
    parts = elements(BENCH.read_text())
    pins = parts["xdut"][1:5]
    assert "0" not in pins
    for pin in pins:
        resistors = [words for words in parts.values() if words[0][0] == "r" and pin in words[1:3]
                     and words[3] == "0.1"]
        assert len(resistors) == 1, f"no 0.1 ohm package resistor at {pin}"
        bond = next(node for node in resistors[0][1:3] if node != pin)
        inductors = [words for words in parts.values() if words[0][0] == "l" and bond in words[1:3]]
        assert len(inductors) == 1 and inductors[0][3] == "1n", f"no 1 nH package inductor after {pin}"


def test_bench_ports_and_sweep():
    text = BENCH.read_text()
    ports = {int(match[1]): float(match[2]) for match in re.finditer(r"(?im)^VPORT\d\s.*portnum (\d) z0 (\S+)", text)}
    assert ports == {1: 100, 2: 200, 3: 25, 4: 50}
    sweep_line = re.search(r"(?m)^\s*sp dec (\d+) (\d+)meg (\d+)g\s*$", text)
    assert sweep_line, "no sp sweep of the form 'sp dec N STARTmeg STOPg'"
    points = int(sweep_line[1])
    frequencies = sweep(points, float(sweep_line[2]) * 1e6, float(sweep_line[3]) * 1e9)

    # Ask for 10 MHz first and a last point within half a step below 20 GHz
    assert frequencies[0] == pytest.approx(10e6)
    assert frequencies[-1] <= 20e9 < frequencies[-1] * 10 ** (0.5 / points)
    assert re.search(r"(?m)^\s*\.include\s+mu_factor\.inc\s*$", text)
    assert re.search(r"(?m)^\.include\s+balun\.inc\s*$", text)
