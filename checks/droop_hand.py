#!/usr/bin/env python3
# Hand check of the VCG droop

import argparse
import os
import re
import sys
from pathlib import Path

# Find the shared readers beside this script, also when a test loads the script by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import hand
import hand_block
from bench_log import NUMBER, CheckError

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "design" / "params.tcl"
BENCH = ROOT / "build" / "signoff" / "driver_pair" / "spec" / "modes" / "tt" / "run.log"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "continuous")
MIM_MODEL = "models_capacitors.spice"
MIM_PARAMETERS = "parameters_cap_nom.spice"
MIM_CELL = "sky130_fd_pr__cap_mim_m3_1"

PATHS = ("a", "b")
SWITCHED_WEIGHT = "4"
SIDES = 2
CASCODE_DEVICE = "nfet_g5v0d10v5"

# Gate capacitance of the thick oxide, from the kit's toxe of 11.6 nm for nfet_g5v0d10v5
OXIDE_FF_PER_UM2 = 3.9 * 8.854e-3 / 11.6e-3

# The hand value leaves out the charge that the follower sources during the edge,
# which lowers the bench's droop, and the enable drivers' gate coupling and crowbar
# current, which raise it. Each is under a tenth of the line charge, so 30 % either
# way holds them, while a factor of 2 fails.
RATIO_LOW = 0.7
RATIO_HIGH = 1.3


def report(message):
    print(f"droop_hand: {message}", flush=True)


def read_mim(kit):
    """Capacitance per area in fF/um2 and the edge growth in um of the kit's MIM model.

    The model is C = ca (w + dw) (l + dw), so the perimeter adds ca dw / 2 per um.
    """
    model, parameters = Path(kit, MIM_MODEL), Path(kit, MIM_PARAMETERS)
    for path in (model, parameters):
        if not path.is_file():
            raise CheckError(f"no kit model file at {path} (set PDK_ROOT)")

    # Check the form of the model's capacitance
    text = model.read_text(errors="replace")
    body = re.search(rf"(?ims)^\.subckt\s+{MIM_CELL}\b(.*?)^\.ends\b", text)
    if not body:
        raise CheckError(f"{model} has no subcircuit {MIM_CELL}")
    packed = re.sub(r"\s+", "", body[1])
    for form in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc"):
        if form not in packed:
            raise CheckError(f"{model}: {MIM_CELL} no longer computes '{form}', so the hand formula does not hold")

    # Read the tt values, with the corner factor of 1 that signoff sets
    text = parameters.read_text(errors="replace")
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*\{{\s*({NUMBER.pattern})\s*\+\s*corner_factor\s*\*\s*({NUMBER.pattern})\s*\}}",
                           text)
        if len(found) != 1:
            raise CheckError(f"{parameters}: no single readable line for {name}")
        base, _, _, delta, _, _ = found[0]
        values[name] = float(base) + float(delta)
    area_ff = values["sw_cap_mim_ca"] * 1e15
    growth_um = values["sw_cap_mim_dw"] * 1e6
    if not 0.5 < area_ff < 5 or not 0 <= growth_um < 1:
        raise CheckError(f"{parameters}: MIM {area_ff:g} fF/um2 and {growth_um:g} um of growth are not a MIM capacitor's")
    return area_ff, growth_um


def mim_pf(text, keys, where, mim):
    """Capacitance in pF of count plates of w by l um, from the params entry at keys."""
    area_ff, growth_um = mim
    w = hand.positive(text, (*keys, "w"), where)
    l = hand.positive(text, (*keys, "l"), where)
    count = hand_block.whole(text, (*keys, "count"), where)
    plate_ff = area_ff * w * l + area_ff * growth_um / 2 * 2 * (w + l) + area_ff * growth_um ** 2
    return count * plate_ff / 1000, f"{count} x {w:g}x{l:g} um"


def read_design(params_path, mim):
    """Reservoir, the two switched lines and the rail voltages from params.tcl."""
    text, where = hand.read_params(params_path), str(params_path)
    reservoir_pf, reservoir_text = mim_pf(text, ("bias", "reservoir"), where, mim)
    design = {"reservoir_pf": reservoir_pf, "reservoir_text": reservoir_text,
              "vcg": hand.positive(text, ("bias", "vcg"), where),
              "vx": hand.positive(text, ("bias", "vx"), where), "lines": {}}
    for path in PATHS:
        entry = f"path_{path}"
        device = hand.entry(text, (entry, "cascode", "device"), where).strip()
        if device != CASCODE_DEVICE:
            raise CheckError(f"{where}: {entry} cascode device is '{device}', the oxide estimate holds for {CASCODE_DEVICE}")
        decap_pf, decap_text = mim_pf(text, (entry, "cg_decap", SWITCHED_WEIGHT), where, mim)
        w = hand.positive(text, (entry, "cascode", "w"), where)
        l = hand.positive(text, (entry, "cascode", "l"), where)
        fingers = SIDES * hand_block.FINGERS_PER_UNIT * hand_block.whole(text, (entry, "segments", SWITCHED_WEIGHT), where)
        design["lines"][path] = {"decap_pf": decap_pf, "decap_text": decap_text, "fingers": fingers, "w": w, "l": l,
                                 "gates_pf": fingers * OXIDE_FF_PER_UM2 * w * l / 1000}
    if design["vx"] >= design["vcg"]:
        raise CheckError(f"{where}: bias/vx {design['vx']:g} V is not below bias/vcg {design['vcg']:g} V")
    return design


def hand_droop(design):
    """VCG's droop in V when the reservoir alone charges both switched lines.

    A cascode gate takes the channel charge Cox W L (VCG - VX) once its segment is on.
    Its overlap and depletion charge are left out, and so is the shortening of the
    channel, which roughly cancel. The weight 1 and 2 lines leave VCG as the weight 4
    lines join it, so they lend it nothing.
    """
    decaps = sum(line["decap_pf"] for line in design["lines"].values())
    gates = sum(line["gates_pf"] for line in design["lines"].values())
    reservoir, before = design["reservoir_pf"], design["vcg"]
    after = (reservoir * before + gates * design["vx"]) / (reservoir + decaps + gates)
    return before - after


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the VCG droop of a code change from 3 to 4 with charge sharing by hand.")
    parser.add_argument("bench_output", nargs="?", default=str(BENCH), help="tt output of benches/modes.sp or benches/code_step.sp")
    parser.add_argument("--params", default=str(PARAMS), help="params file (default design/params.tcl)")
    parser.add_argument("--kit", default=str(KIT), help="folder of the kit's combined continuous models")
    options = parser.parse_args(argv)

    try:
        # Read the bench first, so a missing run fails before any arithmetic
        droop = hand_block.read_bench(options.bench_output, ("vcg_droop_v",))["vcg_droop_v"]
        report(f"bench gives vcg_droop_v {droop:.5g} V at tt ({options.bench_output})")

        mim = read_mim(options.kit)
        report(f"MIM at tt: {mim[0]:.4g} fF/um2 of area and {mim[0] * mim[1] / 2:.4g} fF/um of perimeter "
               f"({MIM_CELL} in {options.kit})")
        design = read_design(options.params, mim)
        report(f"reservoir {design['reservoir_text']} = {design['reservoir_pf']:.4g} pF")
        for path, line in design["lines"].items():
            report(f"path {path}: CG line {SWITCHED_WEIGHT} decap {line['decap_text']} = {line['decap_pf']:.4g} pF, "
                   f"{line['fingers']} cascode gates of {line['w']:g}/{line['l']:g} um = {line['gates_pf']:.4g} pF "
                   f"at {OXIDE_FF_PER_UM2:.3g} fF/um2")
        expected = hand_droop(design)
        report(f"VCG {design['vcg']:g} V and VX {design['vx']:g} V from the params: charge sharing droops VCG by {expected:.5g} V")
    except CheckError as error:
        report(f"FAIL: {error}")
        return 1

    ratio = droop / expected
    passed = RATIO_LOW <= ratio <= RATIO_HIGH
    report(f"vcg_droop_v {droop:.5g} V is {ratio:.3f} times the hand value {expected:.5g} V, "
           f"limits {RATIO_LOW:g} and {RATIO_HIGH:g}: " + ("agrees" if passed else "disagrees"))
    report("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
