# Lortile

Lortile is a Magic Tcl library of matched layout primitives for the SKY130 PDK, together with the block that proves it, a reconfigurable differential cascode driver pair for 2.4 GHz transmit experiments.

The library, the Tcl package `lortile`, draws device rows, interdigitated and common-centroid arrays, cascode stacks and mirrors, tap rings, shield strips and passives by painting layers in Magic. Every width, spacing and enclosure comes from one rule table keyed by the SKY130 rule names, and every cell is written with a SPICE subcircuit of exactly the devices that were drawn.

The driver pair has two paths. Each path is a pseudo-differential cascode stage whose sides hold three segments of weight 1, 2 and 4, switched by their own enables, so the two paths together have 64 modes. The enables EN_A0 to EN_B2 are 3.3 V CMOS inputs, active high, that swing from VSS to VDD. A lower high level, such as that of 1.8 V logic, leaves the enable drivers conducting and adds to the supply current. The library is signed off on one example cell of every primitive, and the block on its own specification.

## Getting started

On a fresh machine, two commands from the top of the repository set everything up. The first installs the Debian and Python packages that are missing, builds every layout and netlist, runs the tests, prints the list of open items and signs off. It is exactly what CI runs, and it passes the tests:

```
bash .ci/run
```

The second runs the main job again once the packages are there, which is the build, the tests and the sign-off with its hand checks:

```
make
```

While you work, use the Makefile:

| Command | What it does |
| --- | --- |
| `make build` | builds the mode decoder's library for ngspice (`make decoder`), then every layout, GDS and netlist into `build/`, with one line for each cell drawn, and stops with one line when the loaded technology is not sky130A |
| `make decoder` | compiles `rtl/mode_decoder.v` with Verilator through ngspice's `vlnggen` into `build/rtl/mode_decoder.so` and runs `rtl/cosim_smoke.sp` on it, and stops with a line that names `vlnggen` or `d_cosim` when either is missing |
| `make test` | runs the decoder's Icarus testbench, the tests and the layout check of rings and shields, which need `make build` first |
| `make signoff` | signs off `signoff/primitives.toml` and `signoff/driver_pair.toml`, each followed by the hand checks of its bench figures |
| `make` | `make build`, `make test` and `make signoff`, in that order |
| `make characterise` | runs the long forms of the benches: today the fixed-drive transient of 300 cycles at tt, compared with the compression ladder by `checks/compression_hold.py`, and `code_step` at tt with its droop hand check |
| `make clean` | removes `build/` |

The PDK is taken from `/opt/pdk`. If yours is elsewhere, give its folder with `make PDK_ROOT=/path/to/pdk`.

The layout build writes into `build/` from `design/params.tcl`. A test that needs another folder or another params file sets `LORTILE_BUILD` or `LORTILE_PARAMS` for `layout/build.tcl`.

## Sign-off

The `signoff` tool judges what the build has made. It is a tool that the project needs, installed on the machine and on your PATH, but it is not part of this repository. Read `signoff help` before you change a configuration.

Only the last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` also exits 0, but it means that some items still fail and every one of them is listed in `signoff/pending`. That file is the one list of what is not met or not built yet, and CI prints it whole on every run. Rows keyed `driver_pair:CHECK:ITEM` cover failing sign-off items, and rows keyed `plan:KIND:NAME` name the parts of the design that do not exist yet. Remove a row as soon as nothing fails under it.

The specification of the driver pair is locked. The locked files are kept outside this repository, in the folder `../shared/lock/` beside it, and the project holds a copy of them, `signoff/driver_pair.limits.toml`. The copy is made by this command and is never edited:

```
rsync -rl --exclude pending ../shared/lock/ .
```

`signoff run` compares the copy with the locked files itself, so a changed limit fails the sign-off.

While you design, you can run one bench on the schematic netlist without a layout:

```
signoff sim signoff/primitives.toml segment_ratio --schematic --corner tt
```

Two runs of one configuration cannot share an output folder, so give a second one its own with `--out build/signoff/NAME`.

## Driver pair benches

Until the block's layout exists, every bench of `signoff/driver_pair.toml` runs on the schematic netlist at tt, ss and ff. Each bench loads each path with the parallel RLC of `benches/load.inc` and feeds each path's drains through its own pin (VDDA, VDDB), so the drain current is read apart from the bias current in VDD.

The load's capacitance is the tank's less the driver output capacitance of one path at code 7 and tt. It is measured on the block by `checks/output_capacitance.py` (Im(Y)/w between OUTP and OUTN at 2.4 GHz) and given to the sizing as `tclsh design/sizing.tcl -output-pf 0.1272`, and `tests/test_output_capacitance.py` holds the committed value within 10 fF of a fresh measurement.

Each bench takes its reference current from `build/schematic/bias.inc`, which `design/schematic.tcl` writes from the `bias/iref` entry of `params.tcl`. Run `make build` before `signoff sim`, or the bench stops at the missing include.

| Bench | What it runs | Figures | Hand check after sign-off |
| --- | --- | --- | --- |
| `ac` | AC at 2.4 GHz, code 7, 200 ohm | gain and phase of each path, quiescent current, `bias_headroom_v` (least Vds less Vdsat of the bias devices, probed by `build/schematic/headroom.inc`) | `checks/hand_block.py`, which also holds the side current at tt, ss and ff within 5 % of IREF times the mirror ratio |
| `isolation` | AC with one path at code 0 and the other at code 7 | `off_isolation_db` | none yet |
| `compression` | one transient ladder of 0.5 dB steps into 100 ohm, each step read by windowed integrals (`step_measures.inc`) | `op1db_dbm`, `idd_ma`, `drain_eff_pct`, `vmax_thin_v`, `vgs_max_thick_v` | `checks/hand_block.py` |
| `stability` | closed-loop impedances of the VB loop, from which `loop_probe.inc` takes the return ratio, then S parameters from 10 MHz to 20 GHz through the ideal baluns of `balun.inc`, differential and common mode, at codes 7 and 1 on each path, with a package of 1 nH and 0.1 ohm at VSS, VDD, VDDA and VDDB | `bias_pm_deg`, `bias_ugf_mhz`, `bias_loop_gain_db`, `mu_min` and the least mu of each mode, code and path with its frequency (`mu_factor.inc`) | `checks/loop_cut.py`, which cuts the loop in a copy of the netlist; `tests/test_stability.py` holds `mu_factor.inc` to hand values on a matched pad, a negative resistance and other two-ports |
| `startup` | VDD ramped in 1 us, with IREF from the start and 2 us later | `vmax_thin_v` over power-up, `vb_peak_v`, `feed_peak_ma` | `checks/startup_check.py` |
| `modes` | one transient with the mode decoder under `d_cosim`, a 10 mV drive and eleven windows of 47 carrier cycles: codes 0 to 7 with both paths on, path B alone and path A alone at code 7, then both at code 7, so that path B switches on while path A holds | the gain of each path at each code (`gain_a_code3_db` and so on), `min_step_db`, `map_errors`, `switch_dip_db`, `vcg_droop_v` | `checks/hand_block.py`, which holds the gain of each path at code 3 to the gm of its enabled fingers and the load, and `checks/droop_hand.py`, which holds `vcg_droop_v` to charge sharing between the reservoir and the weight 4 lines |
| `code_step` | both paths switched from code 3 to 4 and held 480 cycles, run by `make characterise` only, because no row reads it | `vcg_droop_v`, `vcasc_droop_v`, `vcg_recovery_cycles` | `checks/droop_hand.py` |

The stress probes of `compression` and `startup` come from one include, `benches/stress_probes.inc`, which names every thin-oxide and thick-oxide node pair of the schematic. A test holds it to the devices of the netlist.

## Repository

| Path | Contents |
| --- | --- |
| `lib/lortile/` | the Tcl package `lortile`, with its rule table `rules.tcl` |
| `rtl/` | the mode decoder `mode_decoder.v`, its Icarus testbench, the script that builds it for `d_cosim` and the smoke deck of that build |
| `layout/build.tcl` | the Magic script that builds every cell into `build/layout/` and `build/gds/` |
| `layout/examples*.tcl` | one example cell of every procedure, signed off in `primitives.toml` |
| `layout/segment_array.tcl` | the segment array of one path, drawn from its `params.tcl` entry |
| `layout/requirements.tcl` | the rings and shields that the layout check asks for |
| `design/unit_finger.sp`, `design/unit_finger.tsv` | the unit-finger deck and the table it measured at tt, ss and ff |
| `design/sizing.tcl` | derives the sizes from the unit-finger table and writes `design/params.tcl` and `benches/load.inc`; with `-output-pf` it takes the driver output capacitance measured on the block in place of its finger estimate |
| `design/params.tcl` | the sizes of both paths and the bias, written by `tclsh design/sizing.tcl` |
| `design/schematic.tcl` | writes the schematic netlists of the block and of the segment array from `params.tcl`, apart from the layout code, and the benches' `bias.inc`; every MOS device carries the drain and source areas and perimeters of the diffusion that the library draws, computed from the rule table `lib/lortile/rules.tcl` |
| `schematic/driver_pair.sym` | the xschem symbol of the block |
| `benches/` | ngspice testbenches, with `load.inc` written by the sizing script |
| `checks/` | the layout check (`layout_check.py`, run with the KLayout Python in `$PYTHON_EXE`) and the hand checks of the bench figures, which `make signoff` runs after each configuration (`hand.py`, `mirror_hand.py`, `coupling_hand.py`, `hand_block.py`, `droop_hand.py`, `loop_cut.py`, `startup_check.py`), and the output capacitance measurement `output_capacitance.py`, which `make test` runs through its test |
| `signoff/` | sign-off configurations, the locked limits copy and `pending` |
| `tests/` | pytest tests, with their inputs in `cases/` and the shared loader of the check modules in `conftest.py` |
| `doc/` | the bias design (`bias.md`), the design review table, the time budget and the note on shielded lines |
| `.ci/run` | the CI script |
| `build/` | everything generated, never committed |

The model and the LEF of the block get their own folders (`model/`, `lef/`) when they are added.

## Packages

The project uses the packages below. On this machine the EDA tools (Magic, Netgen, ngspice, KLayout, Icarus Verilog and Verilator) are preinstalled under `/usr/local/bin`, and CI uses those. Older Debian builds of Icarus Verilog and Verilator also sit in `/usr/bin`, behind them on PATH. Where a package is not served by the Debian or PyPI registry under its own name, the table gives the nearest one.

| Package | Used for | Registry package |
| --- | --- | --- |
| magic | layout build, DRC and extraction | none in Debian, so it must be preinstalled |
| netgen | LVS | Debian `netgen-lvs` (Debian's `netgen` is an unrelated mesh generator) |
| ngspice | testbenches, and `vlnggen` and the `d_cosim` code model for the decoder | Debian `ngspice` |
| iverilog, vvp | decoder testbench | Debian `iverilog` |
| verilator, g++ | decoder library for `d_cosim` | Debian `verilator` and `g++` |
| klayout | DRC deck and layout checks | Debian `klayout` |
| tclsh with tcllib | schematic script | Debian `tcl` and `tcllib` |
| python3 with pytest and numpy | tests and hand calculations | Debian `python3`, PyPI `pytest` and `numpy` |
| make, rsync, git | build, lock copy, sources | Debian `make`, `rsync` and `git` |

`.ci/run` installs the Debian packages that are missing and installs pytest and numpy with pip. When `python3` is the Debian interpreter, which refuses pip installs, it takes Debian's `python3-pytest` and `python3-numpy` instead. It stops with a message when Magic, Netgen, ngspice, KLayout or `signoff` is not on your PATH.
