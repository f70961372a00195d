Design review
=============

The plan of the driver pair was read once before any part was built, by three readers who each hunted one kind of failure: ordinary operation (R), limits and mode changes (L), and budgets (B). Each finding was fixed in the plan without easing a requirement or a limit. The table keeps one row per finding, the test or run that must show the fix, and where that stands today. A row is closed only when its test or run has passed in CI.

Unless a row names another run, its figures come from ``signoff run signoff/driver_pair.toml`` on the block's schematic and the hand checks after it, as ``make signoff`` ran them at the milestone "Cascoded bias and native VCG followers" of ``doc/budget.md``. Rows L1, B2, B3, N6 and P9 come from the milestone "Mode decoder and modes bench". Runs marked outside CI were single ``signoff sim`` runs of the same design.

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
     - Open. There is no ``path_a`` or ``path_b`` layout cell and no halved-segment fault entry yet. The block's schematic netlist already keeps ``path_a`` and ``path_b`` as two subcircuits, each written from its own ``params.tcl`` entry by ``design/schematic.tcl``, apart from the layout code.
   * - R2
     - Path current is not measurable
     - A hand calculation of the quiescent current (IREF times the mirror ratio times two sides, plus the bias branches) agrees with the bench within 10 % at tt.
     - Shown on the schematic. Each path's drain feed comes through its own pin (VDDA, VDDB), read through a 0 V source in the ac and compression benches. ``checks/hand_block.py``, run by ``make signoff`` after ``signoff run signoff/driver_pair.toml``, holds the quiescent path current of the compression bench at tt (15.83 mA) to IREF times the mirror ratio times two sides plus half the bias branches (15.71 mA), +0.75 % against the 10 % limit. It stays open until the extracted block passes the same comparison.
   * - R3
     - The library has no PMOS
     - An example PMOS row, N+ ring and enable driver signed off in ``primitives.toml``.
     - Shown. ``device_row`` draws ``pfet_g5v0d10v5`` in its own n-well, ``ntap_ring`` draws the N+ ring, ``cascode_mirror`` sources with a PMOS pair, and ``enable_driver`` puts its pull-up in an n-well tied to VCG. ``ex_pfet_thick_row``, ``ex_ntap_ring``, ``ex_mirror_source`` and ``ex_enable_driver`` pass DRC, LVS and extraction in ``signoff run signoff/primitives.toml``, and ``mirror_ratio`` holds the sourcing ratios at tt, ss and ff and over 20 mismatch samples.
   * - R4
     - The VB replica cannot sit at VX
     - The quiescent current at tt, ss and ff against IREF times the ratio, and a phase-margin run of the bias loop.
     - In part, on the schematic. The replica is cascoded at VCASC and a thick-oxide follower from its drain drives VB. With every PMOS copy cascoded, the quiescent side current is -0.85, -1.95 and +1.34 % from IREF times the mirror ratio at tt, ss and ff, and -2.2 % and 0.0 % at ss, -40 C, 3.0 V and ff, 85 C, 3.0 V. The stability bench probes the VB loop from outside the block and reads a phase margin of 93.5 to 96.0 degrees at tt, ss and ff, and ``checks/loop_cut.py`` cuts the loop in a copy of the netlist and agrees at tt.
   * - R5
     - CI judges nothing that it built
     - ``.ci/run`` green on a clean clone, and its time on 2 cores recorded with each milestone.
     - Shown. ``.ci/run`` runs ``make build``, ``make test``, prints ``signoff/pending`` and runs ``make signoff``. It passed on a clean clone with an empty HOME in 8 min 31 s on 2 cores with the compression, stability, start-up and droop benches, recorded in ``doc/budget.md`` with every earlier milestone.
   * - L1
     - A code change starves the path that did not change
     - The switch_dip row at tt, ss and ff.
     - Met on the schematic, open until the extracted block passes. VCASC drives gates only, and the enable drivers run from the VCG rail, native followers from VDD with a 100 pF reservoir. The modes bench switches path B from code 0 to 7 while path A holds code 7 and reads path A's gain 42 to 46 cycles after the edge against its gain at code 7 with both paths on. switch_dip_db is 0.075, 0.090 and 0.067 dB at tt, ss and ff (row switch_dip, 0.2 dB or less).
   * - L2
     - The halved-segment fault does not reach the extracted netlist
     - As R1.
     - Open, as R1. ``design/sizing.tcl`` writes ``params.tcl``, so the fault build must rebuild from the patched ``params.tcl`` without running the sizing script. There is no fault entry yet.
   * - L3
     - ``fourier`` cannot read the steps of one transient
     - A test with a synthetic stepped sine whose step amplitudes are recovered, and a case that never compresses, which must fail.
     - Shown. ``benches/step_measures.inc`` reads every step of the compression ladder by windowed integrals over its last whole cycles. ``tests/test_steps.py`` recovers the step amplitudes of a synthetic stepped sine, and a case that never compresses fails. The compression bench runs in ``driver_pair.toml`` at tt, ss and ff and reads op1db of 10.95, 8.97 and 9.90 dBm on the schematic.
   * - L4
     - The replica sits at the wrong drain voltage
     - As R4, within a few percent at tt, ss and ff.
     - Shown on the schematic, as R4. The spread is -2.2 % to +1.3 % over the corners and the two crossings.
   * - L5
     - The layout check passes an empty requirements list
     - Test cases for an empty file, a garbled line and a deleted entry, each of which must fail.
     - Shown. ``checks/layout_check.py`` reads ``build/layout/requirements.json``, which the layout build writes after ``params.tcl`` and ``layout/requirements.tcl``, with every ring and shield the library drew. ``tests/test_layout_check.py`` runs an empty file, a garbled line, a truncated file, no required entry and a drawn ring that the list omits (the deleted entry), and each must fail. The check passes on the build in ``make test``. The two fault entries that remove a ring and a shield come with the faults.
   * - B1
     - The time budget was set on 8 cores
     - ``doc/budget.md`` with the timed 2-core run, renewed whenever a bench, fault, corner or sample count is added.
     - Open. ``doc/budget.md`` holds the 75-minute budget, the run-count table and the timed 2-core runs. The last took 27 min 26 s, with compression at 10 points (42 min 29 s for the run before it on another day, with 5). It holds the ac, isolation, compression, stability, start-up and modes benches at 3 corners and the swapped-enable fault, but not the mismatch bench, the other faults or the layout of the block, and the modes bench alone costs about 7 min a run against 3 planned.
   * - B2
     - The modes transient overruns
     - The modes bench time per run in ``doc/budget.md``, and the swapped-enable fault caught by the ten windows.
     - Shown on the schematic, over its estimate. The CI form of the modes bench has eleven windows of 47 carrier cycles (517 cycles at 20 samples a cycle) and takes about 7 min a run on one core, against the 3 min that the budget allowed, because the code edges add about 6,500 time points. The swapped-enable fault (``tests/faults/swapped_enables.patch``) rebuilds the decoder with ``make decoder`` and is caught by spec:decoder_map in ``signoff run``, and the Icarus testbench fails on the same patch in ``tests/test_decoder.py``.
   * - B3
     - VCASC collapses on a code change
     - A transient of a code change from 3 to 4 with both paths on, VCASC droop under 0.1 V at ss.
     - Shown on the schematic. VCASC drives gates only, and the VCG rail takes the CG charge. The modes bench reads the VCG droop of the change from code 3 to 4 with both paths on as 66.9, 66.0 and 68.4 mV at tt, ss and ff (row vcg_droop, 0.1 V or less), and ``checks/droop_hand.py`` holds the tt value to charge sharing between the reservoir and the two weight-4 lines (0.948 of the hand value). ``code_step``, which starts from a settled code 3, read 71.5 to 72.5 mV before it left CI, because in the modes bench the rail has not recovered from the earlier changes and the followers already source more. Extraction will add CG line capacitance.
   * - B4
     - The supply-current row reads the wrong current
     - As R2.
     - As R2.
   * - B5
     - The build and sign-off steps do not fit together
     - As R5.
     - Shown, as R5. ``make`` runs build, test and signoff in order, and ``.ci/run`` calls ``make signoff`` once.

Second round: the built schematic and the bias change
-----------------------------------------------------

The block's schematic was probed in short runs, and the plan's bias, load, operating range and benches were changed. The findings below come from those runs and from one more reading of the changed plan against the requirements alone.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - Id
     - Finding
     - Shown by
     - State today
   * - S1
     - The supply current fails inside the supply range
     - The supply_current rows at tt, ss and ff and at tt with 3.0 V and 3.6 V, and the quiescent hand check within 5 % at tt, ss and ff.
     - Shown on the schematic. Every PMOS copy is cascoded, the row supply_current_range holds tt with 3.0 V and 3.6 V, and the rows of K1 hold tt and ss at -40 C. In ``signoff run signoff/driver_pair.toml`` at the milestone "VCASC stack whose VX falls when cold" of ``doc/budget.md`` the path current at the 1 dB drive is 23.34, 21.42 and 22.40 mA at tt, ss and ff, 23.10 and 23.55 mA at tt with 3.0 V and 3.6 V, and at most 23.83 mA at -40 C, so the design target of 1 mA of margin holds. ``checks/hand_block.py`` holds the quiescent side current of the compression bench within 5 % of IREF times the mirror ratio, and it reads +1.48, +0.35 and +3.91 % at tt, ss and ff.
   * - S2
     - The even mode is undamped
     - The stability row in common mode at tt, ss and ff.
     - Open, and missed on the schematic. The stability bench now takes S parameters from 10 MHz to 20 GHz through ideal baluns, with the 200 ohm load and the package at VSS, VDD, VDDA and VDDB. Common-mode mu at code 7 falls to -0.93, -0.95 and -0.92 at tt, ss and ff, near 5 to 6 GHz, and common-mode |S11| reaches 4.8 near 11 GHz, a negative resistance at the inputs. Without the VSS package it is still 0.968 at 4.2 GHz. Dampers of the planned form (two capacitors to a midpoint and a resistor to VSS) were tried in the bench at tt. At the outputs alone, from 0.25 pF with 100 ohm to 2 pF with 10 ohm, they raised the code 7 figure only to between -0.91 and -0.72, so the even mode is not held by the output tank. At the inputs alone 2 pF with 10 ohm gave 0.17. At both, 4 pF with 10 ohm at the inputs and 2 pF with 10 ohm at the outputs gave 0.998 at 1.3 GHz, where the ports are almost lossless, but cut differential |S21| from 12.1 to 3.2 dB before the tank was retuned. No damper is built into the block yet (runs outside CI, ``signoff sim`` of the stability bench and single ngspice runs of its deck).
   * - S3
     - The schematic has no junction capacitance
     - A test of the schematic's areas against the drawn cell, and the load capacitance test after extraction.
     - Shown on the schematic. ``design/schematic.tcl`` writes ad, as, pd and ps on every MOS device from the inner and end diffusion that the library draws, read from ``lib/lortile/rules.tcl``. ``tests/test_junctions.py`` extracts rows of each device type and the segment array with Magic and holds every finger to the schematic's value within 1e-4. With the areas the unit-finger table was measured again, and the output capacitance rose from 0.0674 pF (overlap only) to 0.1183 pF by the finger estimate and 0.1272 pF measured on the block, which the load now takes. Gain at tt moved from 15.83 to 15.79 dB and phase from 167.3 to 167.3 degrees, and at ss from 15.44 to 15.37 dB and 165.3 to 163.2 degrees (``signoff sim`` of the ac bench on the schematic).
   * - S4
     - The VCG rail's gate feed is in triode
     - The bias_headroom row at tt, ss and ff, and the ss, -40 C, 3.0 V crossing.
     - Shown on the schematic. The VCG followers are native devices, so the follower's gate sits about 0.2 V over VCASC and its cascoded PMOS feed has its headroom. The row bias_headroom reads 0.133, 0.144 and 0.117 V at tt, ss and ff in ``signoff run signoff/driver_pair.toml`` at the milestone "VCASC stack whose VX falls when cold" of ``doc/budget.md``, and one ac run at ss, -40 C, 3.0 V outside CI reads 0.115 V (a mirror finger of the replica copy), against -0.057 V before the native followers.
   * - S5
     - A stacked PMOS cascode has no headroom
     - As S1 and S4 at ss, -40 C, 3.0 V.
     - Shown on the schematic. The PMOS cascodes take their gate from a branch of their own (a diode at 17 times the mirror fingers' density), not from the reference stack. At ss, -40 C and 3.0 V the side current is 7.53 mA, -2.2 % from IREF times the mirror ratio, where a stacked cascode had dropped the path's quiescent current to 10.9 mA.
   * - S6
     - A drain-to-VSS damper costs compression
     - The op1db row at ss after any damper.
     - Open. No damper is built. The trial dampers of S2 were judged by mu and by differential |S21|, and op1db at ss was not run with them.
   * - S7
     - A PMOS pass device overstresses the inputs at start-up
     - The startup bench against the thin-oxide stress row, and the VCG loop's phase-margin row.
     - Shown on the schematic for the design as built. The VCG rail stays a follower (native devices), so no pass device and no VCG loop exist and no phase-margin row is needed. In ``signoff run signoff/driver_pair.toml`` at the milestone "VCASC stack whose VX falls when cold" of ``doc/budget.md`` the startup bench reads 0.937, 0.952 and 0.924 V at tt, ss and ff. It was not run at tt with 3.6 V after the VCASC stack changed (1.039 V before). Before the change, the startup bench ramped VDD to the corner's supply in 1 us with IREF present from the start and with IREF switched on 2 us later, and the row startup_stress holds its vmax_thin_v at every corner: 1.166, 0.997 and 1.436 V at tt, ss and ff, each from the late IREF case. ``checks/startup_check.py`` holds the settled thin-oxide maximum of each case to the operating point's within 1 mV.
   * - S8
     - A crossing row triples its runs
     - The 2-core CI time in ``doc/budget.md``.
     - In part. The row supply_current_range runs the compression bench at tt only, with 3.0 V and 3.6 V, and its reason is written in the row. Its two runs are in the CI time of ``doc/budget.md``. The ladder was not shortened (finding S10).
   * - S9
     - A 2 % capacitance test passes a detuned tank
     - The load capacitance test after extraction.
     - Shown on the schematic, open until the block is extracted. ``checks/output_capacitance.py`` measures Im(Y)/w between OUTP and OUTN of each path at 2.4 GHz, code 7 and tt, and ``tests/test_output_capacitance.py`` holds the committed 0.1272 pF within 10 fF of it. The finger estimate of the sizing (0.1183 pF) was 8.9 fF low, within the limit by only 1.1 fF, so the sizing now takes the measured value (``-output-pf``).

Third round: the bias change and its readers
--------------------------------------------

The bias was changed for S1, S4 and S5 (``doc/bias.md``). Two readers who had no part in the change read it against the requirements alone before it was built. The first read a variant whose VCG rail was a PMOS pass device held by a current-mode amplifier (rows P1 to P10). That variant was dropped after P2, and the second reader read the native-follower design that was built (rows N1 to N10). S10 comes from the ladder runs.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - Id
     - Finding
     - Shown by
     - State today
   * - S10
     - A ladder started 10 dB below the 1 dB step reads op1db high
     - Compression runs of the ladder with its first step 12 dB and 16 dB below ff's 1 dB drive, at tt, ss, ff and tt with 3.6 V.
     - Holds. Started 12 dB below, the first step is already 0.05 to 0.1 dB compressed, and op1db reads 0.13 to 0.32 dB high and the 1 dB current 0.19 to 0.52 mA high. The ladder keeps its 0.07 V start (about 16 dB below) and runs 312 cycles, and the cut is pending (``plan:bench:compression_ladder_cut``). The fixed-drive transient of 300 cycles in ``make characterise`` (``checks/compression_hold.py``) agrees with the ladder at tt after the bias change, 10.731 dBm and 24.101 mA against 10.632 dBm and 24.102 mA (+0.099 dB and -0.001 mA, limits 0.2 dB and 0.3 mA).
   * - P1
     - Two weight-4 lines droop VCG by 0.17 V
     - The code_step bench at tt, ss and ff.
     - Wrong in size. The reservoir is sized for two lines at once, not 20 times one line, and the bench reads 71.5 to 72.5 mV.
   * - P2
     - A current-mode regulator sources at most twice its load
     - Reasoning on the variant.
     - Holds for the variant, which was not built. The native follower sources with its exponential current instead.
   * - P3
     - Four times the density leaves the PMOS mirror at Vds = Vdsat
     - The bias_headroom row.
     - Holds. Nine times was also too little in the first trial (0.07 V), so the VPC diode runs at 17 times, and the least margin is 0.117 V.
   * - P4
     - The replica drain has no headroom at ss, -40 C, 3.0 V
     - bias_headroom at that crossing.
     - Met. The run reads 0.115 V, at a mirror finger of the replica copy.
   * - P5
     - The cascoded NMOS sinks lack headroom where their drains sit low
     - bias_headroom at tt and ss, -40 C.
     - Met. The VB follower's sink has no cascode, and every sink keeps more than 0.115 V.
   * - P6
     - The VB loop has a second pole from the level shift and the VB decap
     - bias_pm_deg at tt, ss and ff.
     - Met, 93.5 to 96.0 degrees. ``checks/loop_cut.py`` agrees at tt.
   * - P7
     - VB overshoots at start-up with IREF late
     - The startup bench.
     - Met. VB peaks at 0.886, 0.859 and 0.884 V against 0.82 V settled at tt, ss and ff, and startup_stress holds.
   * - P8
     - The regulator's offset follows channel-length modulation
     - Reasoning on the variant.
     - Not built (variant dropped).
   * - P9
     - The regulator cannot sink current
     - The modes bench, path B from code 7 to 0.
     - Met for the follower on the schematic. The modes bench turns path A off alone (window 8) and path B off while path A turns on (window 9), and VCG never rises more than 0.1 mV above its settled value at tt, ss and ff (``vcg_rise_v``).
   * - P10
     - The bias's standing current is not budgeted
     - The supply-current rows.
     - Met. The bias draws 6.19 times IREF from VDD, and every supply-current figure stays under 25 mA (S1).
   * - N1
     - A small level shift lets VB reach the thin-oxide limit at start-up
     - The startup bench with IREF late at ff and tt with 3.6 V.
     - Met. The level shift is 3.7 kohm, and startup_stress reads at most 0.95 V at the milestone "VCASC stack whose VX falls when cold" of ``doc/budget.md``.
   * - N2
     - A native diode has almost no Vds margin
     - bias_headroom at ff and ff, 85 C.
     - Shown. The matched follower's drain sits on a resistor above its gate, carried by a sink copy, and keeps 0.120 V at ff, 85 C, 3.0 V.
   * - N3
     - The stack's PMOS copy is the tightest at ss, -40 C
     - bias_headroom at that crossing.
     - Met. Its cascode keeps 0.131 V there in the first full trial, and the least margin of the crossing is 0.115 V at another finger.
   * - N4
     - The wide-swing cascode lacks margin in moderate inversion
     - bias_headroom at ff and at ss, -40 C.
     - Met, as P3.
   * - N5
     - The VCG droop sits at the 0.1 V limit
     - code_step at tt, ss, ff and ss, -40 C, 3.0 V.
     - Met. The reservoir is now 100 pF, sized at the VCG of ss, -40 C, and the droop is 71.5 to 72.5 mV at the corners and 75.7 mV at the crossing.
   * - N6
     - VCG recovers slowly, which threatens switch_dip
     - The modes bench.
     - Met on the schematic. VCG sags up to 104 mV below its settled value across the modes windows (ss) and recovers over about 100 cycles, and path A's gain follows it. In a 63-cycle diagnostic run outside CI, path A's gain dipped 0.14 dB 16 cycles after path B switched on, 0.09 dB after 30 and 0.02 to 0.05 dB after 62. With a CG settling bound of 12 cycles switch_dip read 0.13 to 0.14 dB, so the bound is 24 cycles, which gives 0.067 to 0.090 dB.
   * - N7
     - VCG less VCASC is systematic, not matching
     - The operating point at tt with 3.3 V and 3.6 V.
     - Met. The followers have equal densities and L of 1.5 um, and VCG sits 1.2 and 1.5 mV above VCASC.
   * - N8
     - Native leakage at zero Vgs is far above the note's figure
     - Single-device runs.
     - Holds. The note now gives 0.03 to 34 nA/um at L of 1.5 um. It leaves no stress risk.
   * - N9
     - The native devices' body and geometry are unchecked in layout
     - DRC and LVS of the bias cell.
     - Open. The library draws no native device yet, and the bias cell does not exist.
   * - N10
     - The VB loop margin after the change
     - bias_pm_deg at tt, ss and ff.
     - Met, as P6.

Fourth round: the VCASC stack and its reader
--------------------------------------------

The path current at the 1 dB drive failed cold (K1), and the VCASC stack was changed for it (``doc/bias.md``, VCASC and VX). One reader who had no part in the change read it against the requirements alone before it was built (rows U1 to U5). The reader read a stack diode of 0.5/0.5 um, and the 1.2/1 um diode that was built follows from U1 and U2. Unless a row names another run, its figures come from ``signoff run signoff/driver_pair.toml`` at the milestone "VCASC stack whose VX falls when cold" of ``doc/budget.md``, and the crossings from single compression runs of the block schematic outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - Id
     - Finding
     - Shown by
     - State today
   * - K1
     - The path current at the 1 dB drive passes 25 mA when cold
     - The rows supply_current_cold and supply_current_cold_nominal, tt and ss at -40 C.
     - Met on the schematic. A stack whose VX falls when cold reads 23.83 mA at tt, -40 C, 3.6 V, where the earlier stack read 27.32 mA, and op1db at ss rose from 8.64 to 8.98 dBm.
   * - U1
     - A narrow stack diode does not follow the cascodes over process, so VX and op1db fall at ff
     - Compression at ff, -40 C, 3.6 V.
     - Met. The 1.2/1 um diode holds VX within 18 mV over tt, ss and ff at each temperature and supply, and op1db at ff is 9.60 dBm.
   * - U2
     - The stack diode's mismatch moves VX of both paths together, and no row sees it
     - Mismatch samples of the stack diode.
     - Open, with its figure. The diode's Vgs has a sigma of 8.7 mV over 40 samples at tt (16 to 19 mV for 0.5/0.5 um). At 3 sigma that moves op1db at ss by about 0.25 dB and the path current by about 0.5 mA, by the VX sensitivities of the compression runs. The block has no mismatch bench.
   * - U3
     - Without a thin diode the stack no longer clamps VCASC at start-up
     - The startup bench, IREF early and late.
     - Met on the schematic. startup_stress reads 0.937, 0.952 and 0.924 V at tt, ss and ff.
   * - U4
     - The stack copy's headroom at ss, 85 C, 3.0 V, where VCASC is now highest
     - bias_headroom at ss, and the sizing's margin of the stack copy.
     - Met. bias_headroom reads 0.144 V at ss, and the sizing puts the stack copy's drain 0.18 V under the most that it may reach.
   * - U5
     - The supply-current rows at 3.6 V and hot were not shown after the change
     - Compression at tt, 27 C and 85 C with 3.6 V, and at ff, 85 C, 3.6 V.
     - Met on the schematic. tt reads 23.55 and 23.03 mA, and ff at 85 C and 3.6 V 22.51 mA. Over tt, ss and ff at -40, 27 and 85 C and 3.0, 3.3 and 3.6 V the largest is 24.14 mA, at ff with 27 C and 3.6 V, under the limit but 0.14 mA short of the 1 mA margin (pending).

Cases from a second review of the plan
--------------------------------------

Two cases were raised from a reading of the plan and the specification, before any simulation. Each was run once on the block's schematic in the shortest form that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - Id
     - Case
     - Run
     - Result
   * - C1
     - The VCG follower needs a gate voltage above VDD, so VCG cannot equal VCASC at 3.0 V, and the input devices fall towards triode.
     - An operating point of the block schematic at ss and 3.0 V, at 85 C and at -40 C, with the sign-off model set.
     - Wrong as stated, with one part that holds. VCASC was sized to 1.92 V rather than 2.2 V, so the follower's gate sits at 2.75 V (85 C) and 2.94 V (-40 C) below the 3.0 V supply. VCG is 1.954 V against VCASC 1.962 V at 85 C, and every input device's drain sits at 0.706 V with VB at 0.834 V. The part that holds is finding S4. At -40 C the PMOS that feeds the follower's gate has 0.058 V of Vds against a Vdsat of 0.112 V, and VCG falls 26 mV below VCASC (1.997 V against 2.023 V). It stays open under S4.
   * - C2
     - At start-up the VB loop drives the thin-oxide gates well above 1.95 V, because the follower pulls VB towards VDD less one Vgs until VCASC has risen.
     - The startup bench, IREF switched on 2 us after VDD has ramped, at ff and at tt with 3.6 V (``signoff sim signoff/driver_pair.toml startup --schematic --corner ff``, and ``--corner tt --at vdd=3.6``).
     - Wrong in size. The first part holds: VCASC is at 16 mV when IREF arrives, and the replica's drain rises to the supply. The follower's source reaches 2.18 V at ff, but VB sits behind the level-shift resistor and the VB sink and peaks at 1.436 V at ff and 1.316 V at tt with 3.6 V, 0.51 V and 0.63 V inside the 1.95 V limit. The largest thin-oxide voltage in both runs is that VB against VSS, and the loop settles within about 0.5 us. The case stays covered by the startup_stress row at every corner. A late IREF also draws a drain feed peak of 69.7 mA per path at ff for about 100 ns, which no row limits.
