Design review
=============

The plan of the driver pair was read once before any part was built, by three readers who each hunted one kind of failure: ordinary operation (R), limits and mode changes (L), and budgets (B). Each finding was fixed in the plan without easing a requirement or a limit. The table keeps one row per finding, the test or run that must show the fix, and where that stands today. A row is closed only when its test or run has passed in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - Id
     - Finding
     - Shown by
     - State today
   * - R1
     - Path B cannot change alone
     - The halved-segment fault fails spec:gain_imbalance and spec:phase_imbalance while LVS passes on the patched copy.
     - Open. There is no ``path_a`` or ``path_b`` cell and no halved-segment fault entry yet. The segment array's schematic netlist is written from ``params.tcl`` by ``design/schematic.tcl``, apart from the layout code.
   * - R2
     - Path current is not measurable
     - A hand calculation of the quiescent current (IREF times the mirror ratio times two sides, plus the bias branches) agrees with the bench within 10 % at tt.
     - Open. The block, its drain feed pins, the compression bench and the hand calculation of the quiescent current do not exist yet.
   * - R3
     - The library has no PMOS
     - An example PMOS row, N+ ring and enable driver signed off in ``primitives.toml``.
     - Shown. ``device_row`` draws ``pfet_g5v0d10v5`` in its own n-well, ``ntap_ring`` draws the N+ ring, ``cascode_mirror`` sources with a PMOS pair, and ``enable_driver`` puts its pull-up in an n-well tied to VCG. ``ex_pfet_thick_row``, ``ex_ntap_ring``, ``ex_mirror_source`` and ``ex_enable_driver`` pass DRC, LVS and extraction in ``signoff run signoff/primitives.toml``, and ``mirror_ratio`` holds the sourcing ratios at tt, ss and ff and over 20 mismatch samples.
   * - R4
     - The VB replica cannot sit at VX
     - The quiescent current at tt, ss and ff against IREF times the ratio, and a phase-margin run of the bias loop.
     - Open. There is no bias cell and no stability bench. The bias_loop row is in ``driver_pair.toml`` and pending.
   * - R5
     - CI judges nothing that it built
     - ``.ci/run`` green on a clean clone, and its time on 2 cores recorded with each milestone.
     - Shown. ``.ci/run`` runs ``make build``, ``make test``, prints ``signoff/pending`` and runs ``make signoff``. It passed on a clean clone with an empty HOME in 47 s on 2 cores, recorded in ``doc/budget.md``.
   * - L1
     - A code change starves the path that did not change
     - The switch_dip row at tt, ss and ff.
     - Open. The switch_dip row is in ``driver_pair.toml`` and pending. There is no modes bench, no mode decoder and no VCG follower.
   * - L2
     - The halved-segment fault does not reach the extracted netlist
     - As R1.
     - Open, as R1. There is no fault entry, and no sizing script that a fault build could rerun by mistake.
   * - L3
     - ``fourier`` cannot read the steps of one transient
     - A test with a synthetic stepped sine whose step amplitudes are recovered, and a case that never compresses, which must fail.
     - Open. There is no compression bench and no stepped-sine test.
   * - L4
     - The replica sits at the wrong drain voltage
     - As R4, within a few percent at tt, ss and ff.
     - Open, as R4.
   * - L5
     - The layout check passes an empty requirements list
     - Test cases for an empty file, a garbled line and a deleted entry, each of which must fail.
     - Shown. ``checks/layout_check.py`` reads ``build/layout/requirements.json``, which the layout build writes after ``params.tcl`` and ``layout/requirements.tcl``, with every ring and shield the library drew. ``tests/test_layout_check.py`` runs an empty file, a garbled line, a truncated file, no required entry and a drawn ring that the list omits (the deleted entry), and each must fail. The check passes on the build in ``make test``. The two fault entries that remove a ring and a shield come with the faults.
   * - B1
     - The time budget was set on 8 cores
     - ``doc/budget.md`` with the timed 2-core run, renewed whenever a bench, fault, corner or sample count is added.
     - Open until the large items exist. ``doc/budget.md`` holds the 50-minute budget, the run-count table and the timed 2-core runs (81 s with the whole library), which hold none of the driver pair benches yet.
   * - B2
     - The modes transient overruns
     - The modes bench time per run in ``doc/budget.md``, and the swapped-enable fault caught by the ten windows.
     - Open. There is no modes bench, no mode decoder and no swapped-enable fault entry.
   * - B3
     - VCASC collapses on a code change
     - A transient of a code change from 3 to 4 with both paths on, VCASC droop under 0.1 V at ss.
     - Open. There is no bias cell, no enable driver and no droop transient.
   * - B4
     - The supply-current row reads the wrong current
     - As R2.
     - Open, as R2. The supply_current row is pending.
   * - B5
     - The build and sign-off steps do not fit together
     - As R5.
     - Shown, as R5. ``make`` runs build, test and signoff in order, and ``.ci/run`` calls ``make signoff`` once.
