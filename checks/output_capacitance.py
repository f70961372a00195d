#!/usr/bin/env python3
# Driver output capacitance

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

# Find the shared readers beside this script, also when a test loads the script by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_log
import hand
from bench_log import CheckError

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "design" / "params.tcl"
NETLIST = ROOT / "build" / "schematic" / "driver_pair.spice"
BIAS = ROOT / "build" / "schematic" / "bias.inc"

PATHS = ("a", "b")
FREQUENCY = 2.4e9
VDD_TT = 3.3
TEMPERATURE = 27

# An error of 10 fF in the 2.65 pF tank of load200 moves its resonance by 0.2 %
TOLERANCE_PF = 0.010

# Block pins by name and the deck node each one meets. The drain feeds of both
# paths sit on the supply, as the bench loads return them there.
PORT_NODES = {
    "VDD": "vdd", "VDDA": "vdd", "VDDB": "vdd", "VSS": "0", "IREF": "iref",
    "INP_A": "inp_a", "INN_A": "inn_a", "INP_B": "inp_b", "INN_B": "inn_b",
    "OUTP_A": "outp_a", "OUTN_A": "outn_a", "OUTP_B": "outp_b", "OUTN_B": "outn_b",
    "EN_A0": "en_a0", "EN_A1": "en_a1", "EN_A2": "en_a2", "EN_B0": "en_b0", "EN_B1": "en_b1", "EN_B2": "en_b2",
}
FIGURES = tuple(f"output_{path}_pf" for path in PATHS) + tuple(f"feed_{path}_ma" for path in PATHS)

# Each drain is fed through 1 H, whose susceptance at the carrier reads as about
# -2e-21 F across the outputs, so it carries the DC without loading the measurement.
DECK = """\
Driver pair output capacitance of {netlist}
.lib "{models}" tt
.include "{netlist}"
.include "{bias}"
.temp {temperature:g}

* Block at code 7
{instance}

* Supply, reference and enables
VDD vdd 0 {vdd:g}
IREF vdd iref {{iref}}
VENA0 en_a0 0 {vdd:g}
VENA1 en_a1 0 {vdd:g}
VENA2 en_a2 0 {vdd:g}
VENB0 en_b0 0 {vdd:g}
VENB1 en_b1 0 {vdd:g}
VENB2 en_b2 0 {vdd:g}

* Inputs terminated 50 ohm per side
RINPA inp_a 0 50
RINNA inn_a 0 50
RINPB inp_b 0 50
RINNB inn_b 0 50

* Drain feeds of each path, read through 0 V sources
VFEEDA vdd feed_a 0
VFEEDB vdd feed_b 0
LFPA feed_a outp_a 1
LFNA feed_a outn_a 1
LFPB feed_b outp_b 1
LFNB feed_b outn_b 1

* Current drives from OUTN into OUTP, one path at a time
IDRIVEA outn_a outp_a dc 0 ac 1
IDRIVEB outn_b outp_b dc 0 ac 0

.control
set num_threads=1

* Read the quiescent feeds
op
let feed_a_ma = 1000 * i(vfeeda)
let feed_b_ma = 1000 * i(vfeedb)
print feed_a_ma feed_b_ma

* Take Im(Y)/omega across path A
ac lin 1 {frequency:g} {frequency:g}
let output_a_pf = real(1e12 * imag(1 / (v(outp_a) - v(outn_a))) / (2 * pi * {frequency:g}))
print output_a_pf

* Take Im(Y)/omega across path B
alter @idrivea[acmag] = 0
alter @idriveb[acmag] = 1
ac lin 1 {frequency:g} {frequency:g}
let output_b_pf = real(1e12 * imag(1 / (v(outp_b) - v(outn_b))) / (2 * pi * {frequency:g}))
print output_b_pf
.endc
.end
"""


def report(message):
    print(f"output_capacitance: {message}", flush=True)


def block_ports(netlist):
    """Pins of the driver_pair subcircuit of a netlist, in their order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"no block netlist at {netlist}")
    text = re.sub(r"\n[ \t]*\+", " ", netlist.read_text(errors="replace"))
    headers = [line.split()[2:] for line in text.splitlines()
               if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == "driver_pair"]
    if len(headers) != 1:
        raise CheckError(f"{netlist} defines driver_pair {len(headers)} times, not once")
    ports = [word.upper() for word in headers[0] if "=" not in word]
    missing = [port for port in PORT_NODES if port not in ports]
    extra = [port for port in ports if port not in PORT_NODES]
    if missing or extra or len(set(ports)) != len(ports):
        raise CheckError(f"{netlist}: driver_pair has the pins {' '.join(ports)}, "
                         f"not each of {' '.join(PORT_NODES)} once")
    return ports


def write_deck(netlist, bias):
    """The measurement deck of a block netlist, its pins connected by name."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not models.is_file():
        raise CheckError(f"no kit models at {models} (set PDK_ROOT)")
    if not Path(bias).is_file():
        raise CheckError(f"no IREF include at {bias} (run make build)")
    ports = block_ports(netlist)
    instance = f"XDUT {' '.join(PORT_NODES[port] for port in ports)} driver_pair"
    return DECK.format(models=models, netlist=Path(netlist).resolve(), bias=Path(bias).resolve(), instance=instance,
                       temperature=TEMPERATURE, vdd=VDD_TT, frequency=FREQUENCY)


def measure(netlist, bias, folder=None):
    """Differential output capacitance of each path in pF and its quiescent drain feed in mA."""
    deck = write_deck(netlist, bias)

    # Run the deck in the given folder, or in a temporary one
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="output_capacitance_") as scratch:
            return run_deck(scratch, deck)
    Path(folder).mkdir(parents=True, exist_ok=True)
    return run_deck(folder, deck)


def run_deck(folder, deck):
    bench_log.run_ngspice(folder, deck, "output capacitance deck")
    values = bench_log.read_named(Path(folder) / "run.log", FIGURES)
    for path in PATHS:
        if values[f"output_{path}_pf"] <= 0:
            raise CheckError(f"path {path} reads {values[f'output_{path}_pf']:.4g} pF across its outputs, not a capacitance")
    return values


def committed_pf(params):
    """The driver output capacitance that sizing took out of the bench loads, pF."""
    text = hand.read_params(params)
    return hand.positive(text, ("load", "output_pf"), str(params))


def compare(measured, committed):
    """Each path's measurement against the committed value, as (text, agrees), and the furthest path."""
    results, offsets = [], []
    for path in PATHS:
        offset = measured[path] - committed
        offsets.append((abs(offset), path))
        results.append((f"path {path} output capacitance {measured[path]:.4f} pF is {1000 * offset:+.2f} fF from the "
                        f"{committed:.4f} pF of params load/output_pf, limit {1000 * TOLERANCE_PF:g} fF",
                        abs(offset) <= TOLERANCE_PF))
    distance, path = max(offsets, key=lambda entry: entry[0])
    return results, f"path {path} is furthest from params load/output_pf, {1000 * distance:.2f} fF"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the driver pair's output capacitance at code 7, tt, "
                                                 "and hold params load/output_pf to it.")
    parser.add_argument("--netlist", default=str(NETLIST), help="block netlist (default build/schematic/driver_pair.spice)")
    parser.add_argument("--bias", default=str(BIAS), help="IREF include (default build/schematic/bias.inc)")
    parser.add_argument("--params", default=str(PARAMS), help="params file (default design/params.tcl)")
    parser.add_argument("--run", help="folder to keep the deck and its log in (default a temporary folder)")
    options = parser.parse_args(argv)

    try:
        committed = committed_pf(options.params)
        report(f"params load/output_pf is {committed:.4f} pF")
        report(f"measuring {Path(options.netlist).resolve()} at tt, {VDD_TT:g} V, code 7, "
               f"{FREQUENCY / 1e9:g} GHz")
        values = measure(options.netlist, options.bias, options.run)
        for path in PATHS:
            report(f"path {path} draws {values[f'feed_{path}_ma']:.4g} mA through its drain feeds")
    except CheckError as error:
        report(f"FAIL: {error}")
        return 1

    results, furthest = compare({path: values[f"output_{path}_pf"] for path in PATHS}, committed)
    return bench_log.verdict(report, results, furthest)


if __name__ == "__main__":
    sys.exit(main())
