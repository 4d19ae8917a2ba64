CI budget
=========

CI must finish within 60 minutes on a two-core machine. HV adder bake-off:
architecture (Budgets) budgets 55 of them and keeps 5 in reserve. Budgets
are kept in CPU seconds, because core counts and load change from machine to
machine, and the unit budgets hold on the slower machines here.

Run and machine
---------------

Every figure below comes from one fresh clone of commit 13b12bb, made on
2026-12-23 on a machine with 8 cores whose /proc/cpuinfo names "Intel(R)
Xeon(R) Processor @ 2.60GHz". The whole ``.ci/run`` ran first in the bare
environment (``env -i`` with PATH, an empty HOME and PDK_ROOT only), pinned
to two cores with ``taskset -c 0,1``. Then each step ran again in the same
clone and environment, on the same two cores, from an empty build/. Times are
from ``/usr/bin/time`` (user plus system CPU seconds, and wall seconds).

This machine is one of the faster ones. At the fixed 5 ps step, an adder
transient costs 0.54 CPU s at tt here (below) against 1.09 in the run of
262a899 on a slower machine, and the slower machines take 2 to 2.6 times as
long as the faster ones. The estimates against the budget below therefore
scale our figures by 2 to 2.6.

Steps
-----

=====================================  ======  ======  ====================================
Step                                   CPU s   Wall s  Unit
=====================================  ======  ======  ====================================
Layout, GDS and LEF, ``make all``      3.2     3.3     9 cells
Extraction, ``make extract``           2.6     1.7     ``signoff extract``, 9 cells
Liberty, ``make lib``                  223     123     tt and ss, 4 logic cells, with guards
Verilog, ``make verilog``              0.03    0.03    9 cells
Template study, ``make template``      42.2    29.3    2 heights, 4 signoff runs
Block, ``make block``                  3.8     3.8     106 instances, flow, GDS, PNG
Own tests, ``tclsh tests/all.tcl``     70.9    80.9    480 tests
``signoff run signoff/hv.toml``        128     73.6    9 cells, the block, 4 study decks,
                                                       2 faults
Study report                           1.3     1.3     from build/signoff/hv
Whole ``.ci/run``                      469     314     with the apt-get install
=====================================  ======  ======  ====================================

The whole run takes 5.2 minutes on the two cores of this machine, and would
take 10.5 to 13.6 on two of a slower one. The steps run apart add up to 475
CPU s, about the whole run's.

With the Monte Carlo, a fresh clone of commit 4f7673b ran the same way on
the same machine and cores, on 2026-12-23. The whole ``.ci/run`` ran first,
and then the two steps below ran again in its clone. The other steps did
not change.

=====================================  ======  ======  ====================================
Step                                   CPU s   Wall s  Unit
=====================================  ======  ======  ====================================
Own tests, ``tclsh tests/all.tcl``     75.5    86.7    608 tests
``signoff run signoff/hv.toml``        316     169     9 cells, the block, 4 study decks,
                                                       300 Monte Carlo samples, 3 faults
Whole ``.ci/run``                      669     419     with the apt-get install
=====================================  ======  ======  ====================================

The whole run takes 7.0 minutes on two cores of this machine, and would take
14 to 18 on two of a slower one.

Characterisation
----------------

The characteriser writes the CPU time of every ngspice run to
build/char/CORNER/budget.txt. From the whole run:

==============  ======  ==========  ======================  ================  ==============
Cell            Corner  Transients  ngspice CPU s a         Cell total CPU s  Guard point at
                                    transient                                 1 ps, CPU s
==============  ======  ==========  ======================  ================  ==============
hv_inv_1        tt      25          0.020                   0.53              0.08
hv_buf_2        tt      25          0.060                   1.54              0.19
hv_aoi21_1      tt      125         0.051                   6.43              0.17
hv_fa_mirror_1  tt      300         0.289                   87.0              0.72
hv_inv_1        ss      25          0.022                   0.58              0.08
hv_buf_2        ss      25          0.066                   1.71              0.17
hv_aoi21_1      ss      125         0.058                   7.30              0.17
hv_fa_mirror_1  ss      300         0.318                   95.9              0.73
==============  ======  ==========  ======================  ================  ==============

ngspice took 201 CPU s for both corners, the tie cells' leakage included,
and the guards 2.3 more. ``make lib`` took 223 CPU s, so reading the
waveforms in Tcl costs about 20 CPU s, 0.02 a transient.

Per-point step against the fixed step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same clone, after the steps above, ``char.tcl CORNER --cells
hv_fa_mirror_1 --jobs 2`` ran once with ``--step 5`` (every point at the
old fixed 5 ps) and once with the per-point step, one after the other on the
same two cores:

======  ===================  ===================  =====
Corner  Fixed 5 ps, CPU s a  Per-point step, CPU  Ratio
        transient            s a transient
======  ===================  ===================  =====
tt      0.541                0.295                0.545
ss      0.633                0.320                0.505
======  ===================  ===================  =====

The aim was at most 0.55 of the fixed step's cost. The tt figure meets it by
less than 1%, and a second run could land either side.

1 ps comparison
~~~~~~~~~~~~~~~

``make char-reference`` of commit 5f2dd14 (the characteriser as it stands
in 13b12bb) ran in a fresh clone on the same machine, with 8 workers on 8
cores that it shared with other jobs: 1,936 CPU s and 542 s wall for both
corners. It compares every delay and transition entry of build/lib with the
same tables at a fixed 1 ps step; the bound is 1% or 1 ps, whichever is
larger. The columns give the entry nearest its bound, as a difference.

==============  ======  =======  ==============  ===================  =======
Cell            Corner  Entries  Worst delay     Worst transition     Outside
==============  ======  =======  ==============  ===================  =======
hv_inv_1        tt      100      1.08 ps, 0.23%  0.80 ps, 0.48%       0
hv_buf_2        tt      100      1.01 ps, 0.20%  0.43 ps, 1.51%       0
hv_aoi21_1      tt      300      1.76 ps, 0.32%  0.60 ps, 0.27%       0
hv_fa_mirror_1  tt      1500     3.25 ps, 0.56%  0.38 ps, 0.96%       0
hv_inv_1        ss      100      1.02 ps, 0.17%  0.73 ps, 0.40%       0
hv_buf_2        ss      100      0.52 ps, 0.06%  0.27 ps, 0.62%       0
hv_aoi21_1      ss      300      0.56 ps, 0.23%  0.61 ps, 0.23%       0
hv_fa_mirror_1  ss      1500     2.50 ps, 0.19%  0.23 ps, 0.34%       0
==============  ======  =======  ==============  ===================  =======

- Every entry holds. The worst delays are at the largest load (40 ps step),
  the mirror adder's at 0.56% of its 580 ps, and the worst transitions at the
  smallest loads (5 ps step), where 1 ps is the larger bound.
- The 1 ps run of the mirror adder costs 2.29 (tt) and 2.78 (ss) CPU s a
  transient on this machine, which is why it stays outside CI.
- The CI guard reruns one point of each cell and corner at 1 ps: the one
  with the largest step against its least transition, which is always a
  point of the smallest load (ratio 0.09 to 0.25). Its largest difference in
  the whole run was 0.43 ps (hv_buf_2 at tt). It does not reach the 100 fF
  points, where the worst delays lie; only this comparison does.

Study bench
-----------

Every study deck now runs once in CI, as a ``[[bench]]`` of ``signoff run``,
and the report is written from its run folders. Each deck writes its ngspice
CPU time to its study.csv (figure ``cpu``). From the whole run:

==============  ======  ============  ===========================
Cell            Corner  ngspice CPU   Budget, slower machine
                        s, this
                        machine
==============  ======  ============  ===========================
hv_fa_mirror_1  tt      16.3          30 (this deck: 33 to 42)
hv_fa_mirror_1  ss      16.2          30 (this deck: 32 to 42)
hv_aoi21_1      tt      7.9           30 (this deck: 16 to 21)
hv_aoi21_1      ss      7.9           30 (this deck: 16 to 21)
==============  ======  ============  ===========================

Of the study's share of the run, the decks take 48 CPU s, the report 1.3,
and tests/study.test and tests/study_hand.test run inside the own tests. The
fault worst_delay_min runs tests/study.test twice inside signoff's faults
check.

Monte Carlo in CI
-----------------

``signoff run`` runs 50 samples of each Monte Carlo bench at tt and at ss,
one process a sample, and the fault repeated_seed runs the probe's 100
samples again in a copy. Each sample writes the CPU time of its ngspice run
(figure ``cpu`` of its study.csv, or the probe's cpu.txt). From the
whole ``.ci/run`` of 4f7673b above:

=================  ======  ============  ===============  ==============================
Bench              Corner  ngspice CPU   ngspice CPU s,   Budget a sample, slower
                           s a sample    50 samples       machine
=================  ======  ============  ===============  ==============================
mc_hv_fa_mirror_1  tt      1.03          51.7             2.0 (this bench: 2.1 to 2.7)
mc_hv_fa_mirror_1  ss      0.97          48.7             2.0 (this bench: 1.9 to 2.5)
mc_hv_aoi21_1      tt      0.58          29.0             2.0 (this bench: 1.2 to 1.5)
mc_hv_aoi21_1      ss      0.58          29.2             2.0 (this bench: 1.2 to 1.5)
mc_probe           tt      0.11          5.4
mc_probe           ss      0.11          5.3
=================  ======  ============  ===============  ==============================

- The samples' ngspice runs take 169 CPU s together. ``signoff run`` took
  188 CPU s and 95 s wall more than at 13b12bb. Of the 188, the samples'
  ngspice runs take 169 and the probe's 100 samples in the fault copy about
  11.
- The four study decks took 49.0 CPU s in the same run.
- Over the two topologies built, a sample averages 0.79 CPU s of ngspice
  here, 1.6 to 2.1 on a slower machine, against the 2.0 averaged over the
  13 topologies of Release 3. The mirror adder alone is over it on most
  slower machines.

Full Monte Carlo
----------------

``make mc-full`` ran every part of both cells, 500 samples of the 56
transitions at each of tt, ss, ff, sf and fs, at the period and step of the
cell's Monte Carlo bench. The runs are those of doc/study.rst (Full Monte
Carlo), on the same 8-core machine with two to four parts side by side on
cores shared with other work, so only their CPU seconds are budget figures.
The part of the mirror adder took 1,576 to 1,610 CPU s, 3.2 a sample, and
the part of the AOI 1,084 to 1,142, 2.2 a sample. The ten parts took 13,450
CPU s, 3.7 CPU hours, about 0.37 a topology and corner. On a slower machine
that is 0.75 to 1.0 CPU hours a topology and corner.

Monte Carlo step and period
---------------------------

A Monte Carlo sample runs the study bench on the cell's short walk with no
energy window, so its period and maximum step are its own. ``make
mc-choose`` (outside CI) picks both with study/mc/choose.tcl and writes
study/mc/choice_CELL.txt. The ``mc_CELL`` benches of signoff/hv.toml run at
those values, and tests/study_choose.test fails when the two differ.

- The period is the shortest on a 0.1 ns grid that is not below the largest
  settle time of the nominal study run at ss. The settle time runs from the
  input edge to the output's last exit from the band of 1% of VDD about its
  rail. An output that never settles fails the choice.
- Each candidate step runs 50 samples at tt at that period. Seeds 1 to 4 run
  again at a 1 ps reference step, or 2 ps where 1 ps stops with 'Timestep
  too small'. A candidate passes when, in each of the four seeds, every delay
  is within 2% of the reference's and every level at the end of a period is
  within 10 mV of it, and when the spread over the seeds of the worst delay's
  step error is below a tenth of the candidate's delay sigma over its 50
  samples. The pick is the largest candidate that passes.
- Every written deck is checked to have its input edges and stop time off
  the grid of every step tried.

The figures below come from ``make mc-choose`` at commit 4289263, on a
machine with 8 cores whose /proc/cpuinfo names "Intel(R) Xeon(R) Processor @
2.60GHz", with three signoff jobs at a time on cores shared with other work.
Both references ran at 1 ps, and no seed stopped with 'Timestep too small'.
The errors are the worst over the four seeds, and the CPU time is the mean
ngspice time of a sample at tt.

hv_fa_mirror_1, period 1.4 ns, set by S settling 1320.8 ps after the edge
from 001 to 011:

====  =======  ===========  =========  ========  ============  ===================
Step  Edge, %  Level, mV    Spread,    Sigma,    CPU s a       Verdict
                            ps         ps        sample
====  =======  ===========  =========  ========  ============  ===================
5p    0.024    0.00         0.010      2.906     2.54          pass
10p   0.097    0.00         0.030      2.914     1.62          pass
15p   0.212    0.20         0.040      2.932     1.33          pass
20p   0.427    0.20         0.080      2.941     1.17          pass
25p   0.605    0.20         0.080      2.904     1.08          pass
30p   0.707    0.20         0.230      2.810     1.02          pass (picked)
40p   1.926    1.20         0.310      2.907     0.95          fail (spread)
50p   2.339    2.40         0.550      2.889     0.92          fail (edge, spread)
====  =======  ===========  =========  ========  ============  ===================

hv_aoi21_1, period 1.4 ns, set by Y settling 1355.1 ps after the edge from
110 to 100:

====  =======  ===========  =========  ========  ============  ===================
Step  Edge, %  Level, mV    Spread,    Sigma,    CPU s a       Verdict
                            ps         ps        sample
====  =======  ===========  =========  ========  ============  ===================
5p    0.064    0.00         0.010      2.260     1.20          pass
10p   0.261    0.10         0.020      2.263     0.73          pass
15p   0.627    0.20         0.120      2.240     0.57          pass (picked)
20p   0.793    0.20         0.230      2.272     0.50          fail (spread)
25p   1.611    0.40         0.300      2.366     0.45          fail (spread)
30p   2.504    0.30         0.180      2.249     0.43          fail (edge)
40p   3.216    0.30         0.190      2.352     0.40          fail (edge)
50p   3.377    0.70         1.430      2.089     0.39          fail (edge, spread)
====  =======  ===========  =========  ========  ============  ===================

- The adder passes up to 30 ps and the AOI up to 15 ps. Both periods stay at
  the provisional 1.4 ns, the adder's step goes from 20 ps to 30 ps and the
  AOI's from 20 ps to 15 ps.
- The AOI fails at 20 ps by 0.003 ps, a spread of 0.23 ps against a bound of
  0.227 ps. The study CSV rounds each delay to 0.01 ps, so a small change in
  the bench or the extraction can move that candidate either side.
- At the picks, the 50 samples of one bench at tt take about 51 CPU s for
  the adder and 29 for the AOI on this machine. The ss samples were not run
  here.
- The whole target took 907 CPU s and 349 s wall for both cells. That
  includes a few seconds that rebuilt the layouts and the extraction. The
  choice itself took 615 CPU s for the adder and 285 for the AOI.

Against the budget
------------------

HV adder bake-off: architecture (Budgets) gives each line a unit budget on
the slower machine and a count at Release 3.

- Characterisation: 0.6 CPU s an adder transient and 0.3 a small-cell point,
  15 minutes on two cores for 2,400 adder transients and about 1,500 small
  points. With the per-point step and the Tcl, an adder transient costs 0.31
  (tt) and 0.34 (ss) CPU s here, 0.62 to 0.88 on a slower machine, and a
  small-cell point 0.04 to 0.09, 0.08 to 0.23 there. At Release 3 that
  comes to 1,780 to 2,320 CPU s with the guards, 15 to 19 minutes on two
  cores against 15. The adder transient is over its 0.6 on every slower
  machine, and the line is met only at their faster end, so it stays open in
  signoff/pending (release1:budget_char). The next
  remedies are ngspice's own measures in place of the Tcl crossing search
  (the Tcl is 0.02 CPU s a transient here) and adder tables of 4 slews by 5
  loads.
- Characterisation guard: 2.3 CPU s for four cells at two corners here,
  about 6 on a slower machine, far inside its 1.5 minutes.
- Template study: 42.2 CPU s for 2 heights here, 84 to 110 on a slower
  machine, 0.7 to 0.9 minutes on two cores against 1.
- Study benches: 30 CPU s a topology and corner, 7.5 minutes for 26 and ff
  for the 3 raw cells. The mirror adder's deck costs 16.2 CPU s here, 32 to
  42 on a slower machine, over its 30; the AOI's 7.9, 16 to 21 there. Every
  deck now runs once. If every Release 3 topology cost what the mirror
  adder does, 29 decks would take 940 to 1,220 CPU s, 8 to 10 minutes on two
  cores against 7.5. The line stays open in signoff/pending
  (release2:budget_study).
- Monte Carlo in CI: 2.0 CPU s a sample on the slower machine, averaged over
  the topologies, 22 minutes for 1,300 samples and the probe. The two
  topologies built average 0.79 CPU s of ngspice a sample here, 1.6 to 2.1
  on a slower machine, and the mirror adder's 1.0 comes to 1.9 to 2.7
  there. The 300 samples of today add 95 s to the run on two cores here. The
  line holds for the two cells at the faster end of the slower machines
  only, and it stays open in signoff/pending (release2:budget_study).
- Layout, extraction, block: 9.6 CPU s for 9 cells and 106 instances here,
  far inside their 3 minutes.
- ``signoff run`` with its fault copies: 128 CPU s here, 256 to 333 on a
  slower machine, 2.1 to 2.8 minutes against 7.
- Own tests: 70.9 CPU s here, 142 to 184 on a slower machine, 1.2 to 1.5
  minutes against 3.

What is built runs in 7.0 minutes on two cores of this machine (run of
4f7673b). The two open lines are characterisation, up to 4 minutes over at
the slow end, and the study benches with their Monte Carlo, 0.4 to 2.7
minutes over if every topology costs what the mirror adder's deck does, and
about 1 minute more if every Monte Carlo sample costs 2.1 CPU s, the two
cells' average at the slow end, against 2.0.

Searches
--------

The multiplexer adder's two searches run with real devices in ``make
search``, outside CI, and CI runs only their tests (tests/network.test and
tests/core.test, no ngspice). Both ran on the 8-core machine above, with
other work on its cores, so their wall times are no budget figures. CPU
seconds are the sums of the runs' own ngspice time.

=====================  ========  ===========  ==========  ================================
Search                 Run       Runs         CPU s       Slower machine, two cores
=====================  ========  ===========  ==========  ================================
Network, ideal half    cc6cc0d   1,953,125    3.3 (Tcl)   under 10 s
Network, tie-break     cc6cc0d   168, 6 jobs  2,361       39 to 51 minutes
Restored core          36d4a93   87, 5 jobs   1,323       22 to 29 minutes
=====================  ========  ===========  ==========  ================================

- The tie-break runs every tied network at tt, ss and ff on the 56
  transitions, 14 CPU s a run. The core search stops a candidate at its
  first failing corner and ends after 30 devices, so 87 of the 252 runs of
  all candidates at all corners were made.
- Against the 3 minutes on two cores of review R28, both are far over. The
  line stays open in signoff/pending (release2:budget_search); they do not
  count against CI's 60 minutes.

The raw study cell fa_mux10_raw adds three study decks to CI (tt, ss and
ff, kind analog), 13.8 to 13.9 CPU s each on this machine in a one-off run
of its schematic at each corner (the bench of e629413), and one fault copy whose spec row
runs the bench at three corners again. Its Monte Carlo is not built yet.

With fa_mux10_raw and signoff/adders.toml, the fresh-clone ``.ci/run`` of
93f0901 ran the same way on two cores of the same machine: 803 CPU s and
514 s wall, 8.6 minutes, with 720 tests. It would take 17 to 22 minutes on
two cores of a slower machine.
