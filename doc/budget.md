# Time budget

CI must end within 120 minutes, and a developer machine may have only 2 cores. Two machines of the same kind have timed the same tree 1.5 times apart, so the budget is 75 minutes of wall time for this command on a clean clone:

```
taskset -c 0,1 bash .ci/run
```

Time it and record it in the table at the end each time a bench, fault, corner or sample count is added. Every ngspice run uses one thread, every worker has its own run folder, and every random draw has a fixed seed. An item that outgrows its estimate must be made cheaper, never dropped.

## Planned runs

| Item | ngspice runs or tool passes per CI | Estimate on one core | Exists today |
| --- | --- | --- | --- |
| ac, isolation, stability | 3 corners each, 9 runs | 2 min | all three; stability with the VB loop probe and 8 S-parameter sweeps of 4 ports takes 42 to 46 s a run (a sweep with 8 ports took about 3 times as long) |
| compression | 3 runs, 2 more at tt for 3.0 V and 3.6 V, and 5 at -40 C (tt at 3.0, 3.3 and 3.6 V, ss at 3.0 and 3.6 V) | 25 min | all 10 (rows supply_current_range, supply_current_cold and supply_current_cold_nominal), 312 cycles and 1.7 to 2.5 min each on the schematic; the cut to about 216 cycles misreads op1db (pending) |
| startup | 3 runs, each with IREF early and late | 4 min | yes, 1.2 to 1.4 min a run on the schematic |
| code change from 3 to 4 (`code_step`) | 3 runs | 2 min | yes, 0.5 to 0.7 min a run on the schematic; the vcg_droop row now reads the modes bench, and `code_step` stays as its second simulation |
| modes | 3 runs | 9 min | yes, and over its estimate: eleven windows of 47 cycles (517 cycles at 20 samples a cycle), about 7 min a run on one core (7 min 6 s at tt, 16,834 time points of which 3,051 were rejected at the code edges) |
| mismatch | 40 samples at 3 corners, 120 runs of one operating point and one AC point | 10 min | no |
| halved-segment faults | rebuild of `path_b` and the block, then 240 mismatch runs | 22 min | no |
| swapped-enable fault | decoder rebuild, 3 modes runs | 9 min | yes, about 21 min on one core with the modes runs above |
| layout faults | 2 rebuilds with DRC or LVS, 2 layout checks | 8 min | no |
| DRC, LVS, extraction of the block | 1 pass each | 6 min | no |
| primitives configuration | every example cell, mirror and shield benches | 8 min | yes: 16 example cells and the segment array, with `segment_ratio`, `mirror_ratio` (and 20 mismatch samples) and `shield_coupling` |
| build and tests | `make build`, `make test` | 6 min | yes |

The estimates sum to about 111 CPU minutes, or 56 minutes on 2 cores when the runs spread over both. The one-core times of the benches above were read from single `signoff sim` runs on the schematic, several at once on an 8-core machine.

## Measured

Each row is one timed run of `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME. The script prints its own wall time on its last line.

| Milestone | Wall time on 2 cores | What ran |
| --- | --- | --- |
| Library core and segment array | 47 s | build of 8 cells, 91 tests, DRC, LVS and extraction of 7 cells, `segment_ratio` at 3 corners, hand check, `driver_pair` open |
| Rest of the library and its benches | 81 s | build of 24 cells, 414 tests, layout check of 42 entries, DRC, LVS and extraction of 17 cells, `segment_ratio`, `mirror_ratio` and `shield_coupling` at 3 corners, 20 mismatch samples of `mirror_ratio` at tt, three hand checks, `driver_pair` open |
| Sizing and block schematic | 102 s | as above with the sized segment array (56 input fingers a side), 434 tests including the sizing tests; no driver pair bench runs yet |
| First driver pair benches | 127 s | as above, 490 tests, and `ac` and `isolation` on the block schematic at 3 corners; `compression` (about 4 min a corner on the schematic, measured on 8 cores) is not in CI yet |
| Compression, stability, start-up and droop benches | 8 min 31 s | as above with 614 tests, and `compression`, `stability`, `startup` and `code_step` added to `driver_pair.toml` at 3 corners (the `driver_pair` spec check took 415 s), then the hand checks of the block, the droop, the VB loop and the start-up |
| Cascoded bias and native VCG followers | 12 min 42 s | as above with 800 tests (the build, schematic, sizing and hand-check cases of the repairs), the `bias_headroom` figure in `ac`, and `compression` at 5 points (tt, ss, ff and tt with 3.0 V and 3.6 V for row supply_current_range) with a 312-cycle ladder; the `driver_pair` spec check took 594 s |
| Mode decoder and modes bench | 57 min 22 s | as above with 867 tests (the decoder testbench, its cosimulation build and the modes bench on a stand-in block among them, 9 min in all), the `modes` bench at 3 corners in place of `code_step` (the `driver_pair` spec check took 2102 s) and the swapped-enable fault, 3 more `modes` runs (684 s). Other simulations ran on cores 2 to 7 of the same machine for the whole run, and every step took longer than on an idle machine: the tests took 9 min against 5.6 min alone. The run is over the 50-minute budget |
| Junction areas, measured output capacitance and S parameters in stability | 42 min 29 s | as above with 955 tests (5.4 min, the junction, output capacitance and stability tests among them), the stability bench with 8 S-parameter sweeps a corner, the `driver_pair` spec check in 1560 s and the swapped-enable fault in 586 s, on a machine with nothing else running |
| VCASC stack whose VX falls when cold | 27 min 26 s | as above with 969 tests (3.3 min), the thick-diode VCASC stack, and `compression` at 10 points, 5 of them at -40 C for rows supply_current_cold and supply_current_cold_nominal; the `driver_pair` spec check took 1114 s and the swapped-enable fault 280 s, on a machine with nothing else running on the two cores of the run |
