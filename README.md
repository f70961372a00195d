# Lortile

Lortile is a Magic Tcl library of matched layout primitives for the SKY130 PDK, together with the block that proves it, a reconfigurable differential cascode driver pair for 2.4 GHz transmit experiments.

The library, the Tcl package `lortile`, draws device rows, interdigitated and common-centroid arrays, cascode stacks and mirrors, tap rings, shield strips and passives by painting layers in Magic. Every width, spacing and enclosure comes from one rule table keyed by the SKY130 rule names, and every cell is written with a SPICE subcircuit of exactly the devices that were drawn.

The driver pair has two paths. Each path is a pseudo-differential cascode stage whose sides hold three segments of weight 1, 2 and 4, switched by their own enables, so the two paths together have 64 modes. The library is signed off on one example cell of every primitive, and the block on its own specification.

## Getting started

On a fresh machine, run this from the top of the repository:

```
bash .ci/run
```

It installs the Debian and Python packages that are missing, builds every layout and netlist, runs the tests, prints the list of open items and signs off. This is exactly what CI runs.

While you work, use the Makefile:

| Command | What it does |
| --- | --- |
| `make build` | builds every layout, GDS and netlist into `build/` |
| `make test` | runs the tests and the layout check of rings and shields, which need `make build` first |
| `make signoff` | signs off `signoff/primitives.toml`, compares its bench figures with their hand values, then signs off `signoff/driver_pair.toml` |
| `make` | `make build`, `make test` and `make signoff`, in that order |
| `make characterise` | runs the long forms of the benches (none exists yet) |
| `make clean` | removes `build/` |

The PDK is taken from `/opt/pdk`. If yours is elsewhere, give its folder with `make PDK_ROOT=/path/to/pdk`.

## Sign-off

The `signoff` tool judges what the build has made. It is a tool that the project needs, installed on the machine and on your PATH, but it is not part of this repository. Read `signoff help` before you change a configuration.

Only the last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` also exits 0, but it means that some items still fail and every one of them is listed in `signoff/pending`. That file is the one list of what is not met or not built yet, and CI prints it whole on every run. Rows keyed `driver_pair:CHECK:ITEM` cover failing sign-off items, and rows keyed `plan:KIND:NAME` name the parts of the design that do not exist yet. Remove a row as soon as nothing fails under it.

The specification of the driver pair is locked. Its copy, `signoff/driver_pair.limits.toml`, is made by this command and is never edited:

```
rsync -rl --exclude pending ../shared/lock/ .
```

While you design, you can run one bench on the schematic netlist without a layout:

```
signoff sim signoff/primitives.toml segment_ratio --schematic --corner tt
```

## Repository

| Path | Contents |
| --- | --- |
| `lib/lortile/` | the Tcl package `lortile`, with its rule table `rules.tcl` |
| `layout/build.tcl` | the Magic script that builds every cell into `build/layout/` and `build/gds/` |
| `layout/examples*.tcl` | one example cell of every procedure, signed off in `primitives.toml` |
| `layout/requirements.tcl` | the rings and shields that the layout check asks for |
| `design/params.tcl` | the sizes of both paths and the bias |
| `design/schematic.tcl` | writes the schematic netlist of the segment array from `params.tcl`, apart from the layout code |
| `benches/` | ngspice testbenches |
| `checks/` | the layout check (`layout_check.py`, run with the KLayout Python in `$PYTHON_EXE`) and the hand calculations of the segment, mirror and coupling figures |
| `signoff/` | sign-off configurations, the locked limits copy and `pending` |
| `tests/` | pytest tests, with `cases/` written here and `fixtures/` taken from elsewhere |
| `doc/` | the design review table, the time budget and the note on shielded lines |
| `.ci/run` | the CI script |
| `build/` | everything generated, never committed |

The schematics, the mode decoder, the model and the LEF of the block get their own folders (`schematic/`, `rtl/`, `model/`, `lef/`) when they are added.

## Packages

The project uses the packages below. On this machine the EDA tools (Magic, Netgen, ngspice and KLayout) are preinstalled under `/usr/local/bin`, and CI uses those. Where a package is not served by the Debian or PyPI registry under its own name, the table gives the nearest one.

| Package | Used for | Registry package |
| --- | --- | --- |
| magic | layout build, DRC and extraction | none in Debian, so it must be preinstalled |
| netgen | LVS | Debian `netgen-lvs` (Debian's `netgen` is an unrelated mesh generator) |
| ngspice | testbenches | Debian `ngspice` |
| klayout | DRC deck and layout checks | Debian `klayout` |
| tclsh with tcllib | schematic script | Debian `tcl` and `tcllib` |
| python3 with pytest and numpy | tests and hand calculations | Debian `python3`, PyPI `pytest` and `numpy` |
| make, rsync, git | build, lock copy, sources | Debian `make`, `rsync` and `git` |

`.ci/run` installs the Debian packages that are missing and installs pytest and numpy with pip. When `python3` is the Debian interpreter, which refuses pip installs, it takes Debian's `python3-pytest` and `python3-numpy` instead. It stops with a message when Magic, Netgen, ngspice, KLayout or `signoff` is not on your PATH.
