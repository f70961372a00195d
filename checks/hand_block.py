#!/usr/bin/env python3
# Hand check of the driver pair

import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

# Find the shared readers beside this script, also when a test loads the script by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_log
import hand
from bench_log import NUMBER, CheckError

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "design" / "params.tcl"
SIGNOFF = ROOT / "build" / "signoff" / "driver_pair" / "spec"

PATHS = ("a", "b")
CORNERS = ("tt", "ss", "ff")

# Segment weights in bit order. Bit 0 of a decoder code enables weight 1, bit 1
# weight 2 and bit 2 weight 4.
WEIGHTS = ("1", "2", "4")
ALL_ON_CODE = 7

# Code 3 enables weights 1 and 2. A reversed bit order would enable weights 4 and 2,
# twice the fingers and 6 dB more gain, which the gain band below catches.
MODE_CODE = 3
FINGERS_PER_UNIT = 2
VDD_TT = 3.3
GAIN_LOAD_OHM = 200.0
COMPRESSION_LOAD_OHM = 100.0

# The hand gain leaves out the coupling capacitor's divider (about 1 dB by design),
# the cascode pole and the tank's detuning, which can only lower the gain. So the
# bench may fall further below the hand value than above it. A factor of 2 is 6 dB.
GAIN_BELOW_DB = 2.5
GAIN_ABOVE_DB = 0.5

# A cascode stage at its tank's resonance inverts. Detuning and the cascode pole
# move the phase by tens of degrees at most, while a swapped output moves it by 180.
PHASE_TOLERANCE_DEG = 45.0

# The quasi-static estimate leaves out the output swing and the memory of the bias
# network. The coupling loss moves the drive but not the output power at 1 dB.
# A factor of 2 in output power is 3 dB.
COMPRESSION_TOLERANCE_DB = 1.5

# The quiescent current must follow the mirror within 10 % at tt
CURRENT_TOLERANCE = 0.10

# The quiescent side current must follow the mirror within 5 % at every corner
SIDE_TOLERANCE = 0.05

# The quasi-static current at the 1 dB drive leaves out the coupling divider, which
# lowers the gate swing and so the rectified current by a few percent.
COMPRESSION_CURRENT_TOLERANCE = 0.10

# The hand efficiency takes the hand's op1db, which runs about 1 dB above the bench
# (a fifth more power) for the reasons above. A factor of 2 is 50 % or 100 %.
EFFICIENCY_TOLERANCE = 0.30

# The largest thin-oxide voltage is an input gate at VB plus half the differential
# drive 3 dB past the 1 dB point. The coupling divider takes about a tenth of the
# swing, and a factor of 2 in the figure is more than 0.6 V away.
THIN_TOLERANCE_V = 0.2
LADDER_PAST_DB = 3.0

# The largest thick-oxide |Vgs| is the first stage of an enable driver, whose gate
# sees the whole enable level against VSS.
THICK_TOLERANCE_V = 0.05

# Reference drive for the small-signal gain of the estimate, V peak differential
REFERENCE_DRIVE = 0.01

ERROR_LINE = bench_log.ERROR_LINE

# The input finger under its cascode finger, swept in gate voltage, with the drain at the supply
FINGER_DECK = """\
* Input finger under its cascode finger at tt
.lib {models} tt
XIN x g 0 0 sky130_fd_pr__nfet_01v8 w={w_input:g} l={l_input:g}
XCAS d cg x 0 sky130_fd_pr__nfet_g5v0d10v5 w={w_cascode:g} l={l_cascode:g}
VD d 0 {vdd:g}
VCG cg 0 {vcg:g}
VG g 0 0
.control
set num_threads=1
dc vg 0 {sweep_top:g} {sweep_step:g}
let finger_a = -i(vd)
wrdata curve.txt finger_a
.endc
.end
"""
SWEEP_TOP = 1.8
SWEEP_STEP = 0.001


def report(message):
    print(f"hand_block: {message}", flush=True)


def read_bench(path, names):
    values = bench_log.read_named(path, names)
    text = Path(path).read_text(errors="replace")
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.search(line):
            raise CheckError(f"{path}:{number}: the simulator reported '{line.strip()}'")
    return values


def mode_names(path):
    return (f"gain_{path}_code{MODE_CODE}_db",)


def ac_names(path):
    return (f"gain_{path}_db", f"phase_{path}_deg", f"feed_{path}_ma")


def compression_names(path):
    return (f"op1db_{path}_dbm", f"feed_q_{path}_ma", f"idd_q_{path}_ma", f"idd_1db_{path}_ma", f"drain_eff_{path}_pct")


STRESS_NAMES = ("vmax_thin_v", "vgs_max_thick_v")


def read_sizes(params_path, path):
    """Finger sizes and counts of one path, and the cascode gate voltage, from params.tcl."""
    text, where = hand.read_params(params_path), str(params_path)
    entry = f"path_{path}"
    for role, device in (("input", "nfet_01v8"), ("cascode", "nfet_g5v0d10v5")):
        named = hand.entry(text, (entry, role, "device"), where).strip()
        if named != device:
            raise CheckError(f"{where}: {entry} {role} device is '{named}', the finger deck models {device}")
    units = read_units(text, entry, where)
    return {
        "w_input": hand.positive(text, (entry, "input", "w"), where),
        "l_input": hand.positive(text, (entry, "input", "l"), where),
        "w_cascode": hand.positive(text, (entry, "cascode", "w"), where),
        "l_cascode": hand.positive(text, (entry, "cascode", "l"), where),
        "vcg": hand.positive(text, ("bias", "vcg"), where),
        "units": units,
        "fingers": code_fingers(units, ALL_ON_CODE),
    }


def read_units(text, entry, where):
    """Units per side of each segment weight of a path, which must hold exactly the weights 1, 2 and 4."""
    words = hand.tcl_words(hand.entry(text, (entry, "segments"), where), where)
    if len(words) % 2:
        raise CheckError(f"{where}: params {entry}/segments is not a dict")
    weights = words[::2]
    if sorted(weights) != sorted(WEIGHTS):
        raise CheckError(f"{where}: {entry} segments hold the weights {' '.join(weights) or 'none'}, "
                         f"not exactly {' '.join(WEIGHTS)}")
    return {weight: whole(text, (entry, "segments", weight), where) for weight in WEIGHTS}


def enabled_weights(code):
    return [weight for bit, weight in enumerate(WEIGHTS) if code >> bit & 1]


def code_fingers(units, code):
    """Input fingers per side that a decoder code enables."""
    return FINGERS_PER_UNIT * sum(units[weight] for weight in enabled_weights(code))


def whole(text, keys, where):
    value = hand.entry(text, keys, where).strip()
    if not re.fullmatch(r"[1-9]\d*", value):
        raise CheckError(f"{where}: params {'/'.join(keys)} is '{value}', not a positive whole number")
    return int(value)


def read_bias(params_path):
    """IREF in A, VB in V and the finger counts of the mirrors that copy it."""
    text, where = hand.read_params(params_path), str(params_path)
    bias = {"iref": hand.positive(text, ("bias", "iref"), where),
            "vb": hand.positive(text, ("bias", "vb"), where),
            "replica": whole(text, ("bias", "replica", "fingers"), where)}
    for mirror, branches in (("sink", ("reference", "feed", "vcg", "vb")), ("source", ("reference", "replica", "stack"))):
        for branch in branches:
            bias[f"{mirror}_{branch}"] = whole(text, ("bias", mirror, branch), where)
    return bias


def mirror_ratio(bias, fingers):
    """Quiescent current of one side over IREF.

    The sink copies IREF into the source's reference, the source copies that into
    the VB replica, and the input fingers of a side copy the replica's fingers.
    """
    feed = bias["sink_feed"] / bias["sink_reference"]
    return feed * bias["source_replica"] / bias["source_reference"] * fingers / bias["replica"]


def bias_branches(bias):
    """Current that the bias draws from VDD, over IREF: the source's three branches and the two followers."""
    feed = bias["sink_feed"] / bias["sink_reference"]
    source = (bias["source_reference"] + bias["source_replica"] + bias["source_stack"]) / bias["source_reference"]
    followers = (bias["sink_vb"] + bias["sink_vcg"]) / bias["sink_reference"]
    return feed * source + followers


def hand_side_ma(bias, fingers):
    """IREF times the mirror ratio: the quiescent current of one side."""
    return 1000 * bias["iref"] * mirror_ratio(bias, fingers)


def hand_current_ma(bias, fingers):
    """IREF times the mirror ratio times two sides, plus half of the bias branches."""
    return 1000 * bias["iref"] * (2 * mirror_ratio(bias, fingers) + bias_branches(bias) / 2)


def bias_share_ma(bias):
    """Half of the current that the bias draws from VDD, which each path's figure carries."""
    return 1000 * bias["iref"] * bias_branches(bias) / 2


def read_corners(pattern):
    """Drain feeds of both paths in the ac output of each corner, whose path holds {corner}."""
    if "{corner}" not in pattern:
        raise CheckError(f"the ac output path '{pattern}' holds no {{corner}}, so every corner would read one log")
    return {corner: read_bench(pattern.replace("{corner}", corner), [f"feed_{path}_ma" for path in PATHS])
            for corner in CORNERS}


def compare_sides(feeds, sides_ma):
    """Each corner's quiescent side current against IREF times the mirror ratio, as (text, agrees), and the furthest."""
    results, offsets = [], []
    for corner in CORNERS:
        for path in PATHS:
            # A path's drain feed carries its P and N sides and nothing of the bias
            side, expected = feeds[corner][f"feed_{path}_ma"] / 2, sides_ma[path]
            offset = side / expected - 1
            offsets.append((offset, corner, path))
            results.append((f"side_q_{path}_ma at {corner} {side:.4g} mA is {100 * offset:+.2f} % from {expected:.4g} mA "
                            f"by hand, limit {100 * SIDE_TOLERANCE:g} %", within_ratio(side, expected, SIDE_TOLERANCE)))
    offset, corner, path = max(offsets, key=lambda entry: abs(entry[0]))
    return results, f"the quiescent side current is furthest from the hand value at {corner} on path {path}, {100 * offset:+.2f} %"


def finger_curve(sizes):
    """Drain current of one input finger under its cascode against gate voltage, as two lists."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not models.is_file():
        raise CheckError(f"no kit models at {models} (set PDK_ROOT)")
    deck = FINGER_DECK.format(models=models, vdd=VDD_TT, sweep_top=SWEEP_TOP, sweep_step=SWEEP_STEP,
                              **{name: sizes[name] for name in ("w_input", "l_input", "w_cascode", "l_cascode", "vcg")})

    # Run the finger deck in a folder of its own
    with tempfile.TemporaryDirectory(prefix="hand_block_") as folder:
        bench_log.run_ngspice(folder, deck, "finger deck")
        gates, currents = read_curve(Path(folder, "curve.txt"))

    expected = round(SWEEP_TOP / SWEEP_STEP) + 1
    if len(gates) != expected:
        raise CheckError(f"the finger sweep has {len(gates)} points, not {expected}")
    return gates, currents


def read_curve(path):
    """Gate voltages and finger currents of the sweep that the finger deck writes, as two lists."""
    if not path.is_file():
        raise CheckError(f"the finger deck wrote no {path.name}")
    gates, currents = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise CheckError(f"{path.name}:{number}: garbled line '{line.strip()}' in the finger sweep")
        gates.append(float(fields[0]))
        currents.append(float(fields[1]))
    return gates, currents


def current_at(curve, gate):
    """Finger current at a gate voltage, interpolated, and held at the sweep's ends."""
    gates, currents = curve
    if gate <= gates[0]:
        return currents[0]
    if gate >= gates[-1]:
        return currents[-1]
    index = min(int((gate - gates[0]) / (gates[1] - gates[0])), len(gates) - 2)
    fraction = (gate - gates[index]) / (gates[index + 1] - gates[index])
    return currents[index] + fraction * (currents[index + 1] - currents[index])


def quiescent_gate(curve, finger_a):
    """Gate voltage at which one finger carries finger_a."""
    gates, currents = curve

    # Pass over flat steps, where the gate is undefined and the fraction would divide by zero
    for index in range(1, len(gates)):
        if currents[index - 1] <= finger_a <= currents[index] and currents[index - 1] < currents[index]:
            fraction = (finger_a - currents[index - 1]) / (currents[index] - currents[index - 1])
            return gates[index - 1] + fraction * (gates[index] - gates[index - 1])
    raise CheckError(f"a finger current of {1e6 * finger_a:.4g} uA lies outside the finger's sweep "
                     f"({1e6 * currents[0]:.4g} to {1e6 * currents[-1]:.4g} uA)")


def output_amplitude(curve, fingers, gate, drive, points=256):
    """Differential output fundamental, V peak, into the compression load for a differential drive in V peak.

    Each side's current follows the finger's DC curve, so a side that is driven below
    its threshold carries nothing, which is the class-AB current limit.
    """
    total = 0.0
    for index in range(points):
        angle = 2 * math.pi * index / points
        swing = drive / 2 * math.sin(angle)
        difference = fingers * (current_at(curve, gate + swing) - current_at(curve, gate - swing))
        total += difference * math.sin(angle)
    return 2 * total / points * COMPRESSION_LOAD_OHM / 2


def drain_current(curve, fingers, gate, drive, points=256):
    """Average current of both sides, A, over a cycle of a differential drive in V peak."""
    total = 0.0
    for index in range(points):
        swing = drive / 2 * math.sin(2 * math.pi * index / points)
        total += fingers * (current_at(curve, gate + swing) + current_at(curve, gate - swing))
    return total / points


def finger_gm(curve, fingers, finger_a):
    """Transconductance, S, of fingers that each carry finger_a, from the finger curve's slope at their gate."""
    gate = quiescent_gate(curve, finger_a)
    step = 0.005
    return fingers * (current_at(curve, gate + step) - current_at(curve, gate - step)) / (2 * step)


def load_gain_db(gm):
    """Differential gain of a pair of transconductance gm into the gain load."""
    return 20 * math.log10(gm * GAIN_LOAD_OHM / 2)


def hand_code(curve, fingers, enabled, feed_ma):
    """Hand gm and gain of the fingers that a code enables, out of fingers that share the ac bench's feed.

    The input fingers all take VB from the replica, so an enabled finger carries the
    same current at any code and a disabled one carries none.
    """
    gm = finger_gm(curve, enabled, feed_ma / 1000 / 2 / fingers)
    return {"gm_ms": 1000 * gm, "gain_db": load_gain_db(gm)}


def hand_path(curve, fingers, feed_ma, feed_q_ma):
    """Hand gain from gm at the ac bench's current, and the 1 dB point at the compression bench's current."""
    # Find gm of the enabled fingers at the ac bench's drain current
    gm = finger_gm(curve, fingers, feed_ma / 1000 / 2 / fingers)
    gain_db = load_gain_db(gm)

    # Raise the drive in 0.25 dB steps until the gain falls 1 dB, then bisect
    gate = quiescent_gate(curve, feed_q_ma / 1000 / 2 / fingers)
    reference = output_amplitude(curve, fingers, gate, REFERENCE_DRIVE) / REFERENCE_DRIVE

    def drop(drive):
        return 20 * math.log10(reference * drive / output_amplitude(curve, fingers, gate, drive))

    low = REFERENCE_DRIVE
    while drop(high := low * 10 ** (0.25 / 20)) < 1:
        low = high
        if gate + high / 2 > SWEEP_TOP:
            raise CheckError(f"the estimate does not compress by 1 dB within the finger's sweep of {SWEEP_TOP:g} V")
    for _ in range(30):
        middle = (low + high) / 2
        low, high = (middle, high) if drop(middle) < 1 else (low, middle)
    amplitude = output_amplitude(curve, fingers, gate, low)
    op1db_dbm = 10 * math.log10(amplitude ** 2 / (2 * COMPRESSION_LOAD_OHM) / 1e-3)

    # Take the drain feed's current and efficiency at the 1 dB drive
    feed_1db = drain_current(curve, fingers, gate, low)
    efficiency_pct = 100 * amplitude ** 2 / (2 * COMPRESSION_LOAD_OHM) / (VDD_TT * feed_1db)
    return {"gm_ms": 1000 * gm, "gain_db": gain_db, "op1db_dbm": op1db_dbm, "drive_1db_v": low,
            "feed_1db_ma": 1000 * feed_1db, "drain_eff_pct": efficiency_pct}


def hand_stress(bias, drives_1db_v):
    """Largest thin-oxide voltage and thick-oxide |Vgs| of the ladder, V, by hand.

    Both paths share the drive, and the ladder is read until 3 dB past the later 1 dB point.
    """
    thin = bias["vb"] + max(drives_1db_v) * 10 ** (LADDER_PAST_DB / 20) / 2
    return {"vmax_thin_v": thin, "vgs_max_thick_v": VDD_TT}


def phase_offset(phase_deg):
    """Distance of a phase from 180 degrees, wrapped into -180 to 180."""
    return (phase_deg - 180 + 180) % 360 - 180


def within_db(measured, expected, tolerance):
    return abs(measured - expected) <= tolerance


def within_ratio(measured, expected, tolerance=CURRENT_TOLERANCE):
    return abs(measured - expected) <= tolerance * abs(expected)


def compare_gain(name, value, expected):
    """A bench gain against its hand value, as (text, agrees)."""
    return (f"{name} {value:.3f} dB is {value - expected:+.3f} dB from {expected:.3f} dB by hand, "
            f"limits -{GAIN_BELOW_DB:g} and +{GAIN_ABOVE_DB:g} dB", -GAIN_BELOW_DB <= value - expected <= GAIN_ABOVE_DB)


def compare(ac, compression, modes, hands, stress):
    """Each comparison as (text, agrees)."""
    results = []
    for path in PATHS:
        results.append(compare_gain(f"gain_{path}_db", ac[f"gain_{path}_db"], hands[path]["gain_db"]))
        name = f"gain_{path}_code{MODE_CODE}_db"
        results.append(compare_gain(name, modes[name], hands[path]["mode_gain_db"]))
        offset = phase_offset(ac[f"phase_{path}_deg"])
        results.append((f"phase_{path}_deg {ac[f'phase_{path}_deg']:.2f} deg is {offset:+.2f} deg from an inverting stage, "
                        f"limit {PHASE_TOLERANCE_DEG:g} deg", abs(offset) <= PHASE_TOLERANCE_DEG))
        value, expected = compression[f"op1db_{path}_dbm"], hands[path]["op1db_dbm"]
        results.append((f"op1db_{path}_dbm {value:.3f} dBm is {value - expected:+.3f} dB from {expected:.3f} dBm by hand, "
                        f"limit {COMPRESSION_TOLERANCE_DB:g} dB", within_db(value, expected, COMPRESSION_TOLERANCE_DB)))
        value, current_ma = compression[f"idd_q_{path}_ma"], hands[path]["current_ma"]
        offset = 100 * (value / current_ma - 1)
        results.append((f"idd_q_{path}_ma {value:.4g} mA is {offset:+.2f} % from {current_ma:.4g} mA by hand, "
                        f"limit {100 * CURRENT_TOLERANCE:g} %", within_ratio(value, current_ma)))
        value, expected = compression[f"idd_1db_{path}_ma"], hands[path]["idd_1db_ma"]
        results.append((f"idd_1db_{path}_ma {value:.4g} mA is {100 * (value / expected - 1):+.2f} % from {expected:.4g} mA "
                        f"by hand, limit {100 * COMPRESSION_CURRENT_TOLERANCE:g} %",
                        within_ratio(value, expected, COMPRESSION_CURRENT_TOLERANCE)))
        value, expected = compression[f"drain_eff_{path}_pct"], hands[path]["drain_eff_pct"]
        results.append((f"drain_eff_{path}_pct {value:.4g} % is {100 * (value / expected - 1):+.2f} % from {expected:.4g} % "
                        f"by hand, limit {100 * EFFICIENCY_TOLERANCE:g} %", within_ratio(value, expected, EFFICIENCY_TOLERANCE)))
    for name, tolerance in (("vmax_thin_v", THIN_TOLERANCE_V), ("vgs_max_thick_v", THICK_TOLERANCE_V)):
        value, expected = compression[name], stress[name]
        results.append((f"{name} {value:.4g} V is {value - expected:+.3f} V from {expected:.4g} V by hand, "
                        f"limit {tolerance:g} V", within_db(value, expected, tolerance)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the driver pair's gain, compression and current with hand values.")
    parser.add_argument("--ac", default=str(SIGNOFF / "ac" / "tt" / "run.log"), help="tt output of benches/ac.sp")
    parser.add_argument("--compression", default=str(SIGNOFF / "compression" / "tt" / "run.log"),
                        help="tt output of benches/compression.sp")
    parser.add_argument("--modes", default=str(SIGNOFF / "modes" / "tt" / "run.log"), help="tt output of benches/modes.sp")
    parser.add_argument("--params", default=str(PARAMS), help="params file (default design/params.tcl)")
    parser.add_argument("--ac-corners", default=str(SIGNOFF / "ac" / "{corner}" / "run.log"),
                        help="output of benches/ac.sp at each corner, with {corner} in the path")
    options = parser.parse_args(argv)

    try:
        ac = read_bench(options.ac, [name for path in PATHS for name in ac_names(path)])
        compression = read_bench(options.compression,
                                 [name for path in PATHS for name in compression_names(path)] + list(STRESS_NAMES))
        modes = read_bench(options.modes, [name for path in PATHS for name in mode_names(path)])
        feeds = read_corners(options.ac_corners)
        bias = read_bias(options.params)
        report(f"IREF {1e6 * bias['iref']:g} uA, bias branches draw {bias_branches(bias):.4g} times IREF from VDD")

        hands, curves = {}, {}
        for path in PATHS:
            sizes = read_sizes(options.params, path)
            report(f"path {path}: {sizes['fingers']} input fingers per side of w {sizes['w_input']:g} um l {sizes['l_input']:g} um, "
                   f"cascode w {sizes['w_cascode']:g} um l {sizes['l_cascode']:g} um at {sizes['vcg']:g} V")

            # Sweep each distinct finger once
            shape = tuple(sizes[name] for name in ("w_input", "l_input", "w_cascode", "l_cascode", "vcg"))
            if shape not in curves:
                curves[shape] = finger_curve(sizes)
            hands[path] = hand_path(curves[shape], sizes["fingers"], ac[f"feed_{path}_ma"], compression[f"feed_q_{path}_ma"])
            enabled = code_fingers(sizes["units"], MODE_CODE)
            mode = hand_code(curves[shape], sizes["fingers"], enabled, ac[f"feed_{path}_ma"])
            hands[path]["mode_gain_db"] = mode["gain_db"]
            hands[path]["current_ma"] = hand_current_ma(bias, sizes["fingers"])
            hands[path]["side_ma"] = hand_side_ma(bias, sizes["fingers"])
            hands[path]["idd_1db_ma"] = hands[path]["feed_1db_ma"] + bias_share_ma(bias)
            report(f"path {path}: mirror ratio {mirror_ratio(bias, sizes['fingers']):.4g} per side, "
                   f"{hands[path]['side_ma']:.4g} mA a side and {hands[path]['current_ma']:.4g} mA quiescent by hand")
            report(f"path {path}: gm {hands[path]['gm_ms']:.4g} mS per side at {ac[f'feed_{path}_ma'] / 2:.4g} mA, "
                   f"1 dB at {hands[path]['drive_1db_v']:.4g} V peak differential drive")
            report(f"path {path}: code {MODE_CODE} enables weights {' and '.join(enabled_weights(MODE_CODE))}, "
                   f"{enabled} of {sizes['fingers']} input fingers per side, gm {mode['gm_ms']:.4g} mS")
        stress = hand_stress(bias, [hands[path]["drive_1db_v"] for path in PATHS])
        report(f"stress: VB {bias['vb']:g} V, so an input gate peaks at {stress['vmax_thin_v']:.4g} V "
               f"{LADDER_PAST_DB:g} dB past the 1 dB drive")
    except CheckError as error:
        report(f"FAIL: {error}")
        return 1

    sides, furthest = compare_sides(feeds, {path: hands[path]["side_ma"] for path in PATHS})
    return bench_log.verdict(report, compare(ac, compression, modes, hands, stress) + sides, furthest)


if __name__ == "__main__":
    sys.exit(main())
