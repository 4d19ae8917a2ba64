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
wall seconds): commits 9a47847, 0ed00fc and 8db468f, all on 2026-12-22. The
run of 8db468f was made in the bare environment of .ci/run (``env -i`` with
PATH, an empty HOME and PDK_ROOT only). In each
clone the whole ``.ci/run`` was timed first, then steps again in the same
clone. The Run column names the clone.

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
=====================================  ======  ======  =======  ==============================

The whole run on two cores takes under 5 minutes of the 55. The signoff run
simulates logic and arcs at tt and ss, and runs the kit's DRC and Magic's
LVS on the routed block; there is no fault yet.

Characterisation
----------------

The characteriser writes the CPU time of every ngspice run to
build/char/CORNER/budget.txt. From the run above:

=========  ======  ============  ===========================  ================
Cell       Corner  Table points  ngspice CPU s a table point  Cell total CPU s
=========  ======  ============  ===========================  ================
hv_inv_1   tt      25            0.081                        2.09
hv_buf_2   tt      25            0.197                        5.02
hv_tiehi   tt      0             (one leakage state)          0.05
hv_tielo   tt      0             (one leakage state)          0.06
hv_inv_1   ss      25            0.100                        2.59
hv_buf_2   ss      25            0.248                        6.28
hv_tiehi   ss      0             (one leakage state)          0.06
hv_tielo   ss      0             (one leakage state)          0.05
=========  ======  ============  ===========================  ================

``make lib`` took 24.9 CPU s in all, of which 16.2 s were ngspice. The other
8.7 s are the Tcl that reads the waveforms and finds the crossings, about
0.09 CPU s a point, so a point costs 0.17 to 0.34 CPU s in all.

HV adder bake-off: architecture (Budgets) gives characterisation at tt and
ss 18 minutes on two cores, with unit budgets of 0.3 CPU s a small-cell
point and 0.66 CPU s an adder transient. Our small-cell points cost 0.17 to
0.34 CPU s, so hv_buf_2 at ss is just over its unit budget. Three things make
a point dearer than the architecture's early probe (0.03 CPU s):

- The maximum step is 5 ps, not 10 ps. At 10 ps the fastest hv_buf_2 slews
  (about 28 ps) came out 6% long against a 2 ps run, and at 5 ps within 1%.
  The step costs a factor of 1.8 on hv_buf_2 (3.42 against 6.18 CPU s for
  its tt table, in work-tree runs of the same netlist before the window was
  scaled by drive).
- Each point carries both input edges, and its window grows with the ramp and
  the load per unit of drive, so that every output settles within 1% of its
  rail before the next edge.
- The crossings are found in Tcl from ``wrdata`` output, 0.09 CPU s a point,
  where the probe used ngspice's own measures.

Release 2 estimate
~~~~~~~~~~~~~~~~~~

No adder is built, so the adder figures below are estimates. The adder cost
is the architecture's probe (0.35 CPU s a transient at 10 ps) scaled by 1.8
for the 5 ps step, plus 0.09 s of Tcl, about 0.72 CPU s a transient.

================================================  ===========  ======================
Count                                             CPU s        Minutes on two cores
================================================  ===========  ======================
2,000 points at the small-cell cost (0.34 s)      680          5.7
2,000 points at the adder cost (0.72 s)           1,440        12
2,400 adder transients and 1,000 small points     2,070        17
================================================  ===========  ======================

The last row is the architecture's own count, against its 18 minutes. It
assumes one transient for both S and CO of an adder. The characteriser runs
one deck for each output's arc, so that sharing is not built yet, and without
it the adder count doubles. Both stay open in signoff/pending
(release1:budget_char) until an adder is characterised and measured.

Against the budget
------------------

- Layout: 0.63 CPU s a cell against 1 minute for about 20 cells.
- The template study costs 220 CPU s, 2.5 minutes on two cores, against 1
  minute. It stays in CI, because tests/template_study.test holds
  doc/template.rst to it; the architecture's remedy is a study of only the
  chosen height and the next one down.
- Characterisation of the Release 1 small cells costs 25 CPU s for both
  corners. The Release 2 estimate above is 5.7 to 17 minutes against 18.
- Block place and route and GDS: 1.5 CPU s for 107 instances (13 logic
  cells, 11 taps, 83 fill) against 1 minute. Its DRC and LVS in signoff's
  ``routed`` check cost 19.3 CPU s more. The OpenROAD flow alone took 0.73 s
  wall and 0.73 CPU s (build/block/flow_time.txt). doc/block.rst has the
  block's area, utilisation and wire length.
- The study benches and the Monte Carlo, and the fault copies in ``signoff
  run``, are not built, so nothing is measured for them yet. They are open in
  signoff/pending (release2:budget_study).

The 55 minute budget holds for what is built. Whether it holds for Release 2
depends on the unmeasured steps: characterisation, the study benches, the
searches and the Monte Carlo hold 40 of the 55 budgeted minutes, and the
whole signoff run with its fault copies another 8.
