CI budget
=========

CI must finish within 60 minutes on a two-core machine. HV adder bake-off:
architecture (Budgets) budgets 55 of them and keeps 5 in reserve. Budgets
are kept in CPU seconds, because core counts and load change from machine to
machine.

Measured steps
--------------

Figures are from fresh clones run with an empty HOME under ``taskset -c 0,1``
(two cores), timed with ``/usr/bin/time`` (user plus system CPU seconds, and
wall seconds), on 2026-12-22 and, for c63d04d, 2026-12-23. The runs of
8db468f, 5002446, 262a899 and c63d04d were made in the bare environment of
.ci/run (``env -i`` with PATH, an empty HOME and PDK_ROOT only). In each
clone the whole ``.ci/run`` was timed first, then steps again in the same
clone. The Run column names the clone. 5002446 added hv_aoi21_1 and
hv_fa_mirror_1, 262a899 lets S and CO share their transients, and c63d04d
adds the study bench. The run of 5002446 shared the machine with other jobs
on its six other cores; the runs of 262a899 and c63d04d had it to
themselves.

=====================================  ======  ======  =======  ==============================
Step                                   CPU s   Wall s  Run      Unit
=====================================  ======  ======  =======  ==============================
Installs (apt-get update and install)  3.1     3.2     9a47847  once
Layout, GDS and LEF, ``make all``      4.4     4.4     9a47847  7 cells
Extraction, ``make extract``           4.6     3.0     9a47847  ``signoff extract``, 7 cells
Liberty, ``make lib``                  24.9    19.9    9a47847  tt and ss, 4 logic cells
Verilog, ``make verilog``              0.05    0.05    9a47847  7 cells
Template study, ``make template``      220     149     9a47847  5 heights, 10 signoff runs
Block, ``make block``                  1.5     1.5     0ed00fc  107 instances, flow, GDS, PNG
Own tests, ``tclsh tests/all.tcl``     30.2    32.2    0ed00fc  277 tests
``signoff run signoff/hv.toml``        57.5    29.7    0ed00fc  7 cells and the routed block
of which ``--only routed``             19.3    13.3    0ed00fc  DRC and LVS of the block
Whole ``.ci/run``                      303     214     0ed00fc
Own tests, ``tclsh tests/all.tcl``     39.1    49.4    8db468f  327 tests
Whole ``.ci/run``                      375     274     8db468f
Whole ``.ci/run``                      2,177   1,273   5002446  S and CO in decks of their own
Block, ``make block``                  11.1    11.2    262a899  106 instances, flow, GDS, PNG
Own tests, ``tclsh tests/all.tcl``     78.1    89.4    262a899  339 tests
``signoff run signoff/hv.toml``        196     104     262a899  9 cells, the routed block, one fault
of which ``--only routed``             33.5    22.5    262a899  DRC and LVS of the block
Whole ``.ci/run``                      1,538   944     262a899
Study, ``make study``                  149     75.8    c63d04d  2 cells at tt and ss
Own tests of the study                 50.4    49.7    c63d04d  54 tests, 6 of them real runs
``signoff run --only spec``            110     56.1    c63d04d  the 4 study benches again
Whole ``.ci/run``                      1,775   1,068   c63d04d
=====================================  ======  ======  =======  ==============================

The whole run on two cores takes 18 minutes of the 55. ``make lib`` was not
timed apart in the last two clones; its ngspice time is in the next section.

Characterisation
----------------

The characteriser writes the CPU time of every ngspice run to
build/char/CORNER/budget.txt. From the run of 262a899:

==============  ======  ==========  ================================  ================
Cell            Corner  Transients  ngspice CPU s a transient         Cell total CPU s
==============  ======  ==========  ================================  ================
hv_inv_1        tt      25          0.115                             2.95
hv_buf_2        tt      25          0.232                             5.88
hv_aoi21_1      tt      125         0.256                             32.2
hv_fa_mirror_1  tt      300         1.094                             329
hv_tiehi        tt      0           (one leakage state)               0.06
hv_tielo        tt      0           (one leakage state)               0.09
hv_inv_1        ss      25          0.118                             3.05
hv_buf_2        ss      25          0.313                             7.91
hv_aoi21_1      ss      125         0.376                             47.2
hv_fa_mirror_1  ss      300         1.489                             448
hv_tiehi        ss      0           (one leakage state)               0.12
hv_tielo        ss      0           (one leakage state)               0.11
==============  ======  ==========  ================================  ================

ngspice took 876 CPU s for both corners, 777 of them on the adder. In the
run of 5002446, before S and CO shared their transients, the adder took 450
transients a corner, 641 CPU s at tt (1.42 a transient) and 728 at ss
(1.61). Sharing cut the adder's transients by a third; the cost of a
transient also differs between the two runs with the load on the machine.
The Tcl that reads the waveforms adds about 0.09 CPU s a transient
(measured on the small cells of 9a47847).

HV adder bake-off: architecture (Budgets) gives characterisation at tt and
ss 18 minutes on two cores, with unit budgets of 0.3 CPU s a small-cell
point and 0.66 CPU s an adder transient.

- With the Tcl time, hv_inv_1 stays within 0.3 CPU s a point, and
  hv_buf_2 and hv_aoi21_1 come to 0.32 to 0.47.
- The adder transient costs 1.09 CPU s at tt and 1.49 at ss, 1.7 and 2.3
  times its budget, on the extracted netlist (28 devices and 117 wiring
  capacitors). The architecture's 0.59 CPU s at tt came from a schematic
  netlist.
- The maximum step stays at 5 ps (finding R31): at 10 ps the fastest
  hv_buf_2 slews came out 6% long against a 2 ps run.

Release 2 estimate
~~~~~~~~~~~~~~~~~~

At the measured cost, each adder costs 777 CPU s for both corners. Four
adder cells come to 3,110 CPU s, and about 1,000 small-cell points at
0.35 CPU s with the Tcl to 350 more: 3,460 CPU s, 29 minutes on two cores
against the 18 budgeted. Adder tables of 4 slews by 5 loads, the
architecture's next remedy, bring the adders to 2,490 CPU s and the total to
24 minutes, still over. Crossings read by ngspice's own measures save only
the Tcl time. The overrun stays open in signoff/pending
(release1:budget_char).

Study bench
-----------

Every study deck writes the CPU time of its ngspice run to its CSV
(build/study/NAME_CORNER.csv, figure ``cpu``). A deck covers 57 periods of
10 ns at a 20 ps step, about 29,000 time points.

==============  ======  ===================  ==================
Cell            Corner  ngspice CPU s,       ngspice CPU s,
                        whole run c63d04d    ``make study`` again
==============  ======  ===================  ==================
hv_fa_mirror_1  tt      37.1                 45.9
hv_fa_mirror_1  ss      35.8                 46.5
hv_aoi21_1      tt      17.1                 27.6
hv_aoi21_1      ss      16.5                 26.8
==============  ======  ===================  ==================

The two runs were made one after the other in the same clone, on the same
two cores, and differ by a quarter; we have no cause for it beyond the
machine. Reading the log and the waveform takes about 0.35 CPU s a deck (one
run of the mirror adder at tt, timed in the work tree).

HV adder bake-off: architecture (Budgets) gives the study benches 28 CPU s a
topology and corner, 4 minutes on two cores for 16.

- hv_aoi21_1 keeps within 28 CPU s. hv_fa_mirror_1 takes 36 to 46, 1.3 to
  1.6 times its budget, on the extracted netlist. The architecture's 28 CPU s
  came from a schematic deck at a 10 ps step (finding R30).
- CI runs each deck twice: once in ``make study`` and once in signoff's
  ``spec`` check, which simulates its own extraction. The study's share of a
  whole run of c63d04d is about 310 CPU s, 2.6 minutes on two cores: 149 for
  ``make study``, 110 for the spec check and 50 for the tests.
- At the mirror adder's cost, 16 topologies and corners come to 580 to 740
  CPU s a pass, and 1,160 to 1,480 CPU s with the second pass, 10 to 12
  minutes on two cores against 4. The overrun stays open in signoff/pending
  (release2:budget_study).

Against the budget
------------------

- Layout: 0.63 CPU s a cell against 1 minute for about 20 cells.
- The template study costs 220 CPU s, 2.5 minutes on two cores, against 1
  minute. It stays in CI, because tests/template_study.test holds
  doc/template.rst to it; the architecture's remedy is a study of only the
  chosen height and the next one down.
- Characterisation of Release 1 costs 876 CPU s of ngspice for both
  corners, 7.3 minutes on two cores. The Release 2 estimate above is 29
  minutes against 18.
- Block place and route and GDS: 11.1 CPU s for 106 instances (17 logic
  cells, 14 taps, 75 fill) against 1 minute. Its DRC and LVS in signoff's
  ``routed`` check cost 33.5 CPU s more. The OpenROAD flow alone took 9.9 s
  wall and 9.9 CPU s (build/block/flow_time.txt). doc/block.rst has the
  block's area, utilisation and wire length.
- ``signoff run`` with its one fault copy costs 196 CPU s, 1.6 minutes on
  two cores, against 8.
- The study benches cost 17 to 46 CPU s a topology and corner, with the
  mirror adder over its 28; see the section above. The Monte Carlo is not
  built, so nothing is measured for it yet. Both are open in signoff/pending
  (release2:budget_study).

The 55 minute budget holds for what is built. Whether it holds for Release 2
depends on the adder characterisation, now estimated at 11 minutes over its
line, on the study benches, estimated at 6 to 8 minutes over theirs, and on
the unmeasured steps: the searches and the Monte Carlo hold 18 of the 55
budgeted minutes.
