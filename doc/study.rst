Adder study
===========

The study measures every full-adder topology on its extracted netlist in one
bench, under the same conditions, so that the topologies of Release 2 and the
gates of Release 3 are judged by the same code as the static cells of Release
1. This note gives the bench and the figures as built, and the first table:
hv_fa_mirror_1 and hv_aoi21_1 at tt and ss.

Bench
-----

study/bench.tcl writes one ngspice deck for one cell and corner.

=================  ==========================================================
Part               As built
=================  ==========================================================
Sequence           tests/cases/study/sequence.txt, written by
                   tests/cases/study/sequence.tcl: 57 vectors from 000, every
                   vector entered once from each of the other seven (56
                   transitions); first input first in port order (A B CI,
                   A1 A2 B1)
Drivers            one extracted hv_buf_2 on each input, fed from an ideal
                   ramp of 0 to 100% in 0.1 ns
Loads              four extracted hv_inv_1 on each output
Supplies           VDRV for the drivers, VCELL for the cell, VLOAD for the
                   loads
Period             10 ns at every corner; edge k starts at k x 10 ns + 0.4 ps,
                   and the run stops 0.1 ns after the last period
Maximum step       20 ps, in ``tran 1p STOP 0 20p``
Netlists           build/extracted, written by ``signoff extract
                   signoff/hv.toml``, each no older than its cell's GDS in
                   build/gds; under ``signoff run`` the cell comes from
                   signoff's own extraction ($SIGNOFF_NETLIST)
Run folder         one a deck, with the kit's .spiceinit ending in
                   ``set num_threads=1``, and ``PDK=ihp-sg13g2`` set for
                   ngspice
=================  ==========================================================

The bench checks what it is given before it writes a deck, and each check
stands for a run that once exited 0 with a wrong figure:

- Every port of the cell's subcircuit must be an input, output, VDD or VSS
  of its function, every such pin must be a port, and no port may be named
  twice, as in the characteriser. An NWell pin of its own was left floating
  and gave a delay 4% fast with no miss.
- The ramp must be longer than zero and no shorter than the maximum step.
  A ramp of 0 ns put the PWL time points out of order and gave a switching
  energy of -1065 fJ and a static power 600 times too high.
- A driver or load netlist of build/extracted must be no older than its
  cell's GDS (build/gds/NAME.gds), and a netlist without a GDS is refused.
  A stale hv_inv_1 there moved the AOI's delay from 343.2 to 518.5 ps.

Every input edge and the stop time lie 0.4 ps off the 1 ps grid. A first
form of the deck printed edge times with six significant digits, which put
every edge from 100 ns on back onto the grid; its 1 ps and 2 ps reference runs
stopped with 'Timestep too small' at edges on the grid (260 ns and 560 ns),
and ``study-deck-2`` now checks every ramp corner and the stop time. With the offset kept, the 1 ps run of the
mirror adder at tt still stopped at the input edge at 290.0004 ns, so the step
was chosen against 2 ps runs.

We chose 20 ps with one-off runs of ``tclsh study/run.tcl CELL CORNER
--max-step 2p`` and ``--max-step 20p`` on the work tree of this change (not
in CI, and not committed):

==============  ======  ======================  ===================  ======================
Cell            Corner  Largest edge error      Worst delay (ps)     Mean switching energy
                        against 2 ps            2 ps / 20 ps         (fJ) 2 ps / 20 ps
==============  ======  ======================  ===================  ======================
hv_fa_mirror_1  tt      2.14 ps (0.39%)         603.09 / 604.72      577.6 / 578.8
hv_fa_mirror_1  ss      1.30 ps (0.28%)         907.86 / 908.79      460.3 / 461.2
hv_aoi21_1      tt      1.45 ps (0.84%)         342.06 / 343.20      262.8 / 266.0
hv_aoi21_1      ss      1.05 ps (0.47%)         506.86 / 507.31      208.4 / 209.5
==============  ======  ======================  ===================  ======================

Every level at the end of a period agreed to the 0.1 mV that the CSV
prints. At tt the mirror adder's largest edge error against 2 ps was
0.44 ps at a 10 ps step and 3.0 ps at 25 ps. The Monte Carlo will choose its
own step against a 1 ps run, and the abort above bears on it.

Figures
-------

study/measure.tcl reads the run's own output: ngspice's measures and operating
points in its log, and the outputs' waveform, which it reads once and deletes.
A run that stopped early, a missing or failed measure, a garbled value or a
waveform that ends before the last period fails with a message and writes no
figure. So do ngspice's warning of non-increasing PWL time points, a
``wrdata`` that could not open outputs.dat (ngspice prints the system's error,
such as ``outputs.dat: Is a directory``, and runs on) and a transition whose
switching energy is below zero. Supply currents are read as their mean over
the last 0.5 ns before the time named, because the trapezoidal rule leaves
them ringing by step: read as single points, the static power of hv_aoi21_1
came out negative.

=====================  =====================================================
Figure                 As built
=====================  =====================================================
High and low level     each output at the end of every period (the next
                       edge's start); the lowest high and the highest low,
                       with the period that set them; beside them each
                       vector's DC operating point, from ``op`` with the
                       ramps' DC values set to the vector
Right                  an output within 10% of its rail at the end of the
                       period
Functional miss        a transition in which an output is not right at the
                       end of its period, or an output that must change has
                       no last 50% crossing in its own direction within the
                       period; listed with its vector pair and reasons, never
                       dropped
Delay                  from the common 50% point of the ramps (edge start +
                       0.05 ns) to the last 50% crossing of each output that
                       must change; the figure is the largest over all
                       transitions and outputs, with the transition and
                       output that set it
Switching energy       for each edge, VDD times the charge that VCELL and VDRV
                       deliver in the 5 ns after the edge's start, less their
                       current at the window's end times 5 ns; the mean over
                       the 56 transitions. VLOAD's is reported apart
Creep                  what subtracting the current at the period's end in
                       place of the window's would add; its mean and largest
Static power           VDD times the current of VCELL and VDRV at the end of
                       every period; each vector's mean over its periods, and
                       the mean of the eight
Average power          switching energy times the transition rate (one
                       transition a 10 ns period, 100 MHz) plus the mean
                       static power
Power-delay product    average power times the delay figure
Area                   width times height from lef/NAME.lef, beside the
                       device count of cells/NAME/NAME.spice
Settle time            for each transition and output, the time from the
                       input edge to the output's last exit from the band of
                       1% of VDD about its rail (``never`` if it ends outside
                       it); it sets the Monte Carlo's period
=====================  =====================================================

Each run writes every figure it computes to a CSV, one figure a row (every
level, operating point, delay, miss, energy and static power, and the
summary). Rows at its head name the cell, corner, VDD, temperature, period,
energy window, ramp, maximum step, sequence file and the folder that the run
wrote, and give the function's value at each vector.

``make study`` runs each study cell at tt and ss with ``signoff sim
signoff/hv.toml study_NAME --corner C --out build/study/sim/NAME_C``, one
folder a run, so that runs side by side (``make -j``) never share a folder.
It then writes build/study/report.txt from those folders. It never runs
``signoff run --only spec``, which would run every sample and empty
build/signoff/hv, the folder of the last whole run. A one-off run,
``tclsh study/run.tcl NAME CORNER`` with ``--period``, ``--ramp``,
``--max-step`` or ``--sequence``, writes build/study/oneoff/NAME_CORNER.csv
unless ``--out`` names another folder, so that it never stands beside the
report.

Sign-off
--------

``signoff run signoff/hv.toml`` runs each cell's bench at tt and ss as a
``[[bench]]`` command, ``tclsh study/run.tcl NAME --signoff``, on its own
extraction of the cell, with hv_buf_2 drivers and hv_inv_1 loads from
build/extracted. The bench runs ngspice in $SIGNOFF_DIR/study, writes its CSV
to $SIGNOFF_DIR/study.csv and prints the figures that signoff reads as ``name
= value`` lines. A corner on the command line that is not $SIGNOFF_CORNER
fails the run. signoff/study.limits.toml holds the binding rows for each cell:
no miss over the 56 transitions, and the lowest high and highest low within
10% of the rails, printed in percent of VDD so that one bound serves both
corners. Delay, switching energy, load energy, static power, average power and
power-delay product are recorded as stretch rows with no bound and as
``[[goal]]`` figures; signoff records the tt value of each. The fault
``worst_delay_min`` (tests/faults/worst_delay_min.patch) makes the delay
reduction take the least delay; tests/study.test fails on it.

Every study deck runs once in CI. ``make check`` runs the tests and
``signoff run signoff/hv.toml``, then writes build/study/report.txt with
``tclsh study/report.tcl build/signoff/hv --out build/study/report.txt``, and
fails when the report fails.

Report
------

study/report.tcl takes the folder of the run that it reads. A folder with
report.json is a sign-off run, whose benches lie in spec/study_NAME/CORNER. A
folder without one holds the ``signoff sim`` runs of ``make study``, one
NAME_CORNER folder each. The first line of the report says which it read,
and the report holds the first table, the misses and each vector's worst
level beside its DC operating point. It reads every cell and corner listed
in study/study.tcl, and it fails and leaves no report on any of these:

- a report.json that does not parse, whose verdict is PARTIAL, that holds no
  spec check or lists no inputs, or an input whose SHA-256 has changed or
  that is gone, so that the run is not of the current build
- a missing run or bench folder, a missing CSV, a CSV with a figure missing,
  a garbled row, an unknown figure, or fewer or more rows than its
  transitions call for
- a CSV whose own cell or corner is not its folder's, or that names another
  folder as the one that it was written in
- a figure that differs from the value that spec/values.csv records for its
  row and corner by more than the rounding of the CSV and of the printed
  line (0.01 ps for the delay), or a row that values.csv lacks
- a worst delay that is not the largest of the CSV's delays, or benches that
  ran with different settings
- a CSV older than any of study/*.tcl, char/*.tcl and the sequence

report.json's inputs are the built GDS, LEF, Liberty, Verilog and block,
and the committed schematics, LEF, Liberty, Verilog and fault patches. They
do not include the bench's own code, so the hashes alone would not catch a
run older than a change to it; the age check above stands in. It does not
cover signoff/*.toml, whose spec rows values.csv holds to the CSVs.

Tests
-----

tests/study.test checks the sequence, the deck and the measurement on made-up
runs: a crossing 1 ps past the end of its period (a miss) and 1 ps inside (a
delay), levels 1 mV past and inside 10% of each rail, unequal values in both
orders wherever a largest or least is taken (delays over transitions and over
outputs, levels over periods and outputs, creep), an output that never
crosses, ngspice output that is missing, stops early, holds a failed measure,
a garbled value, the PWL warning or a failed ``wrdata``, and a switching
energy a hair below zero. It checks the ports both ways, ramps of zero, less
and just under the step, and drivers and loads a second older than their GDS
or without one. Bench runs under ``--signoff`` on a stand-in ngspice with
known delays and charges write the CSVs, and from them the test builds
sign-off and ``signoff sim`` run folders and spoils one thing in each for
every failure of the report listed above, with values 0.011 ps past and 0.009
ps inside the rounding, and the lowest high, highest low and worst delay in
both orders. tests/make.test runs ``make study`` and ``make check`` on a
stand-in signoff and report. tests/study_hand.test holds the hand checks, each
a real run at tt in CI, and prints its figures:

======================  =================================================  ========================
Test                    Check                                              Run of c63d04d
======================  =================================================  ========================
study-hand-energy       two hv_inv_1 on 100 fF, less the same chain        545.7 fJ against
                        without it, against C V^2 / 2 by hand, within 3%   544.5 fJ
study-hand-period-      the mirror adder on the first 12 transitions at    533.3 and 533.3 fJ
adder                   10 ns and 20 ns, within 5%
study-hand-period-      tests/cases/study/pmos_pass.spice (a PMOS passes   257.2 and 256.7 fJ;
pmos                    a 0 into hv_inv_1) at 10 ns and 20 ns, within 5%;  creep 44.8 and 74.6 fJ
                        with its creep added, more than 5% apart
study-hand-delay        001 to 011 (S falls) against the crossings of      601.8 and 600.3 ps
                        tests/cases/study/hand_delay_tt.sp (``.meas``,
                        5 ps step), within 3 ps
study-hand-slow-edge    the same transition with a 1 ns ramp in place      601.8 ps, then 679.0 ps
                        of 0.1 ns, more than 20 ps slower
study-hand-static       static power at the end of period 0, which         7.745 and 7.733 pW
                        starts at the DC point of 000, against the         (work tree, before
                        Liberty's leakage of the adder and three           commit)
                        hv_buf_2, within 5%
study-hand-never        tests/cases/study/nmos_pass.spice (a 1 passed by   four misses, no delay
                        an NMOS whose gate sits at 1.8 V): every
                        transition a miss, none dropped
======================  =================================================  ========================

The hand deck starts from the DC point of 001, as the study's two-vector run
of 001 and 011 does; on the 57-vector sequence the same transition reads
604.7 ps, because the mirror adder's inner nodes keep charge from the
vectors before.

First table
-----------

From build/study/report.txt of the clean-clone run of 13b12bb (``.ci/run``
in the bare environment on two cores of an 8-core Intel Xeon Processor @
2.60GHz, 2026-12-23), which wrote the report from its own sign-off run,
build/signoff/hv. The clean-clone run of c63d04d, which still ran every deck
twice, gave the same figures. Energies are a transition, averaged over the
56; power is at 100 MHz of transitions; the delay includes the hv_buf_2
driver.

==============  ======  ======  ========  =======  ==========  =========  ===========  ==========  ===========  ==========  ========  ==========  =======
Cell            Corner  Misses  High (V)  Low (V)  Delay (ps)  Set by     Energy (fJ)  Loads (fJ)  Static (uW)  Power (uW)  PDP (fJ)  Area (um2)  Devices
==============  ======  ======  ========  =======  ==========  =========  ===========  ==========  ===========  ==========  ========  ==========  =======
hv_fa_mirror_1  tt      0       3.300     0.000    604.7       001-011 S  578.8        133.5       0.0153       57.90       35.01     70.1568     28
hv_fa_mirror_1  ss      0       3.000     0.000    908.8       001-011 S  461.2        96.6        0.0217       46.14       41.93     70.1568     28
hv_aoi21_1      tt      0       3.300     0.000    343.2       110-100 Y  266.0        64.3        0.0051       26.61       9.13      16.9344     6
hv_aoi21_1      ss      0       3.000     0.000    507.3       110-100 Y  209.5        47.3        0.0060       20.96       10.63     16.9344     6
==============  ======  ======  ========  =======  ==========  =========  ===========  ==========  ===========  ==========  ========  ==========  =======

- Both cells are right on all 56 transitions at both corners, with every
  level at the end of a period within 1 mV of its rail and equal to its DC
  operating point to the millivolt.
- The mirror adder's worst transition is 001 to 011 at both corners: B
  rises under A=0 and CI=1, and S falls through the carry stage and the S
  stage in series. Its creep is 0.11 fJ at tt and 0.15 fJ at ss, so its
  switching energy does not depend on where the current is read.
- Static power, read at the end of each 10 ns period, is not leakage. The
  mirror adder and its drivers draw 15 nW on average at tt (-5 to 37 nW by
  period) while inner nodes still settle. In a probe on the first eight
  transitions at tt (not in CI), the current at the period's end halved each
  time the period doubled (10, 20 and 40 ns). The DC point of 000 draws
  7.7 pW, the Liberty's leakage of the cell and its three drivers
  (``study-hand-static``).
- Static power is under 0.1% of the average power of either cell, which is
  switching energy at 100 MHz.
- The raw and restored rival adders and the 1.2 V reference cells are not
  built yet (signoff/pending).

Monte Carlo
-----------

The Monte Carlo runs as signoff spec rows with samples. signoff runs the
bench ``mc_NAME`` of each study cell once a sample, 50 samples at tt and at
ss, each in a folder and process of its own
(build/signoff/hv/spec/mc_NAME/CORNER_sample_K), after a header that selects
``mos_CORNER_mismatch`` of cornerMOShv.lib and sets ``.option seed=K``. We
write no sampler, seed or statistic for what the rows check.

``mc_NAME`` is the study bench (``tclsh study/run.tcl NAME --signoff --mc``)
with three changes:

- It runs a short walk, study/mc/NAME.txt, the shortest walk through the
  eight vectors that holds the four worst transitions of the nominal run at
  tt. study/mc/walk.tcl writes it from that run's study.csv; the mirror
  adder's walk has 9 transitions and the AOI's 10. The report fails, naming
  the file, when the nominal run that it reads has a worst transition that
  the walk lacks, and the generator then writes the walk again.
- It has no energy window, so no charge is measured.
- Its period and maximum step are its own, 1.4 ns for both cells and 30 ps
  (mirror adder) or 15 ps (AOI), as ``make mc-choose`` chose them
  (doc/budget.rst, Monte Carlo step and period).

The benches are commands, as the study benches are, and not decks with a
``post`` script, for which signoff would supply the drivers and loads from
its own extraction too. A deck bench's header is written by signoff, and
the repeated-seed fault below needs our deck writer to put its seed ahead
of it. Drivers and loads therefore come from build/extracted, refused when
older than their GDS, as in the study bench.

Each sample prints the transitions that it simulated, its functional misses,
1 when it is right at every transition and output, and its worst delay over
the walk. It also reads signoff's header, finds the section that it selects
in cornerMOShv.lib, follows the section and its includes, and writes the
section, the files read and every ``*_mm`` variable with its value to
mismatch.txt in its folder. Both cells read mos_tt_mismatch or
mos_ss_mismatch and its ten variables (sg13g2_hv_nmos_delvto_mm = 0.007 and
sg13g2_hv_pmos_delvto_mm = 0.0045 among them). A sample whose header selects
no mismatch section, or whose section defines no ``*_mm`` variable, fails.

The rows, in signoff/mc.limits.toml, each at tt and ss over 50 samples:

==============================  ===========  ============================  ========
Row                             Statistic    Bound                         Gates
==============================  ===========  ============================  ========
mc_NAME_transitions             per sample   the walk's length, 9 or 10    yes
mc_NAME_misses                  per sample   0                             yes
mc_NAME_yield                   mean         1                             no
mc_NAME_delay_sigma             sigma        at least 0.1 ps               yes
mc_probe_sigma                  sigma        at least 0.39 uA              yes
==============================  ===========  ============================  ========

- A sample that crashes or stops early gives no transitions figure, so the
  transitions row fails the run.
- ``mc_probe`` holds the NMOS of an extracted hv_inv_1 with gate and VDD at
  VDD and its drain held at VDD/2, and prints its drain current. Its nominal
  current is 391.2 uA at tt and 245.8 uA at ss, and 0.39 uA is 0.1% of the
  tt figure. The deck comes from the same deck writer as the study decks.
- The fault repeated_seed (tests/faults/repeated_seed.patch) makes the deck
  writer put one fixed ``.option seed`` ahead of signoff's header, because
  ngspice 45 keeps the first seed that it reads. Under it every probe
  sample gives the same current, and signoff 1.6c reports the probe's row as
  an error ("all 50 samples at tt gave the same"). Its faults check counts
  only an item that turns from pass to fail, so it does not count the fault
  as caught, and signoff/pending holds it as a tool row. tests/study.test
  ``study-seed-3`` runs two seeds through the clean and the patched deck
  writer and stands in.
- The first whole run lost 6 of 100 mirror-adder samples to our own log
  check, which failed any line with "failed" in it. Those samples had found
  their operating point by source stepping after dynamic and true gmin
  stepping failed. The check now accepts a failed gmin stepping when a later
  method completes the same operating point (tests/char.test
  ``char-log-*``).

The report writes the Monte Carlo table only from a whole sign-off run whose
inputs match the build. It reads values.csv and each sample's study.csv and
mismatch.txt, and fails on a row that report.json marks "not measured", on a
sample folder that is missing or cut short, and on a sigma that differs from
signoff's where every sample is functional. Delay mean and sigma (n - 1) are
over the functional samples, and read "not computed" below two of them. It
also draws each cell's histogram of worst delays at tt and ss with gnuplot,
as build/study/mc_NAME.png. ``make study`` reads ``signoff sim`` folders and
writes no Monte Carlo table.

From build/study/report.txt of the clean-clone run of 4f7673b (``.ci/run``
in the bare environment on two cores of an 8-core Intel Xeon Processor @
2.60GHz, 2026-12-23), 50 samples at each corner. Every sample is
functional, so signoff's sigma rows agree with the table's.

==============  ======  =======  ====  ===========  ========  ===============  ==========  ======  ===============  =========
Topology        Corner  Samples  Step  Period (ns)  Yield     Delay mean (ps)  Sigma (ps)  Misses  Section          Variables
==============  ======  =======  ====  ===========  ========  ===============  ==========  ======  ===============  =========
hv_fa_mirror_1  tt      50       30p   1.4          50 of 50  600.54           2.81        none    mos_tt_mismatch  10
hv_fa_mirror_1  ss      50       30p   1.4          50 of 50  901.99           4.09        none    mos_ss_mismatch  10
hv_aoi21_1      tt      50       15p   1.4          50 of 50  341.99           2.24        none    mos_tt_mismatch  10
hv_aoi21_1      ss      50       15p   1.4          50 of 50  506.10           3.43        none    mos_ss_mismatch  10
==============  ======  =======  ====  ===========  ========  ===============  ==========  ======  ===============  =========

- Both static cells keep a yield of 1 at both corners. The delay sigma is
  0.5% (mirror adder) and 0.7% (AOI) of the mean at tt, well above the rows'
  0.1 ps. The probe's drain current has a sigma of 4.17 uA at tt and
  3.19 uA at ss (values.csv of the same run), 1.1% and 1.3% of its nominal
  current, 8 to 11 times its row's 0.39 uA.
- The section and its variables are the same in every sample of a corner.

Full Monte Carlo
----------------

``make mc-full`` runs the benches ``mcfull_NAME`` of signoff/mc_full.toml,
which includes signoff/hv.toml and adds ff (3.6 V, -40 C), sf and fs (3.3 V,
25 C). They are the Monte Carlo benches on the 56 transitions of the full
sequence, at the same period and step. Each part is one cell at one corner,
``signoff sim signoff/mc_full.toml mcfull_NAME --corner C --samples 500
--out build/mc_full/NAME_C``, and writes study/mc/full_NAME_C.txt with
study/mc/summary.tcl. CI never runs it. The table below is
``tclsh study/mc/full_table.tcl`` on the committed summaries. Every part ran
on one machine with 8 cores whose /proc/cpuinfo names "Intel(R) Xeon(R)
Processor @ 2.60GHz", two to four parts at a time on cores shared with other
work, so the wall times in the summaries are not budget figures. ngspice CPU
is the sum over the samples, and part CPU that of the whole ``signoff sim``.

==============  ======  =======  ==========  ===============  ==========  ======  ===============  ============  =======
Topology        Corner  Samples  Yield       Delay mean (ps)  Sigma (ps)  Misses  ngspice CPU (s)  Part CPU (s)  Run
==============  ======  =======  ==========  ===============  ==========  ======  ===============  ============  =======
hv_aoi21_1      ff      500      500 of 500  248.77           1.36        none    1050.2           1086.4        126c5af
hv_aoi21_1      fs      500      500 of 500  373.49           2.15        none    1049.0           1084.3        9ab91ed
hv_aoi21_1      sf      500      500 of 500  315.63           1.85        none    1053.6           1088.8        9ab91ed
hv_aoi21_1      ss      500      500 of 500  506.00           2.96        none    1105.4           1141.7        266e993
hv_aoi21_1      tt      500      500 of 500  341.92           1.93        none    1071.3           1107.7        266e993
hv_fa_mirror_1  ff      500      500 of 500  447.74           1.87        none    1573.3           1609.5        126c5af
hv_fa_mirror_1  fs      500      500 of 500  622.18           2.72        none    1542.4           1578.5        126c5af
hv_fa_mirror_1  sf      500      500 of 500  602.43           2.85        none    1563.7           1599.8        126c5af
hv_fa_mirror_1  ss      500      500 of 500  909.05           4.74        none    1541.0           1576.2        266e993
hv_fa_mirror_1  tt      500      500 of 500  605.26           2.95        none    1541.6           1576.7        266e993
==============  ======  =======  ==========  ===============  ==========  ======  ===============  ============  =======

Run 126c5af was made on 8 cores, Intel(R) Xeon(R) Processor @ 2.60GHz.
Run 9ab91ed was made on 8 cores, Intel(R) Xeon(R) Processor @ 2.60GHz.
Run 266e993 was made on 8 cores, Intel(R) Xeon(R) Processor @ 2.60GHz.

- Every sample of both cells is right on all 56 transitions at all five
  corners.
- The AOI's mean worst delay over the 56 transitions agrees with its walk's
  in CI within 0.1 ps at tt and ss. The mirror adder's is 4.7 ps (tt) and
  7.1 ps (ss) above its walk's, more than one sigma. Its worst transition,
  001 to 011, is entered from other vectors in the full sequence than in the
  walk, and the adder's inner nodes keep charge from the vectors before (a
  difference of 3 ps in the nominal run, see the hand checks above). The
  walk's sigma is within 5% of the full sequence's at tt and 14% below it
  at ss.

Multiplexer adder
-----------------

The multiplexer-based adder of "Power optimized multiplexer based 1-bit full
adder" is rebuilt from its equations, SUM = (A xor C)B' + (A xor C)'B and
CARRY = (A xor C)B + (A xor C)'A, because its figures did not survive in our
copy. SUM = B ? XN : X and CARRY = X ? B : A are fixed by the equations, and
two searches find the rest. Both printouts are committed under study/search/
and are written again by ``make search``, outside CI. Their runs were made at
cc6cc0d (network) and 36d4a93 (core) on one machine with 8 cores, "Intel(R)
Xeon(R) Processor @ 2.60GHz".

Network search (study/search/network.tcl, printout mux_network.txt):

- Every network of three two-transistor multiplexers X, XN and M whose
  selects and data are A, B, CI or the other two nodes, 1,953,125 in all,
  is judged with ideal switches on the eight vectors. None is right on all
  eight. 56 tie at one missed vector.
- The tie is broken on fa_mux10_raw of each tied network, with the study
  bench at tt, ss and ff on the 56 transitions and no energy window, read 5%
  of VDD past the restoring hv_inv_1's threshold. The pick is
  ``X=A?M:CI XN=A?CI:B M=CI?B:A``. It misses five vectors at every corner
  (001, 010, 011, 100 and 111). Two of them, 010 and 011, are wrong by level;
  the other three are entered from a wrong vector by transitions whose
  output then has nothing to cross. Its least margin over the vectors right
  at every corner is 9.52% of VDD.
- Five of the 56 networks are not ranked, because in one or two of their
  runs ngspice's source stepping failed and its transient operating point
  then succeeded, which the run log check refuses (signoff/pending).

Ordered search for the restored core (study/search/core.tcl, printout
mux_core.txt):

- 84 candidates from R18's core (an inverter on C, two-transistor
  multiplexers for X, XN and SUM, a transmission-gate carry) by the restoring
  changes: a transmission gate for a multiplexer, a regenerating inverter
  for a complement multiplexer, and weak keepers (w=0.3u l=1.0u) on the node
  that such an inverter reads. Each has an inverter on every input and
  output. All 84 are right with ideal switches.
- With real devices, counted in order from 20 devices, no candidate of 20
  to 28 devices passes tt. Most stop on an NMOS-passed 1 at 2.37 to 2.45 V
  or a PMOS-passed 0 at 1.19 to 1.23 V. R18's core (core_19, 22 devices)
  stops at tt in period 1 on node x at 2.417 V. Of the six 30-device
  candidates, two pass at tt, ss and ff; the 32-device candidate is not run.
- The pick is core_78, 30 devices, 612.5 ps worst delay at tt: an inverter
  on each of a, b and c for the complements, XN from a transmission-gate
  multiplexer selected by a, X = not XN, and transmission-gate
  multiplexers for SUM (selected by b) and CARRY (selected by X and XN). The
  other passing candidate, with X from the multiplexer and XN = not X, takes
  627.6 ps.
- Making the paper's adder full swing on sg13_hv at 3.3 V therefore costs 20
  devices over its 10, every multiplexer a transmission gate, and a supply
  connection. The network is the transmission-gate adder's kind.

Raw multiplexer cell
~~~~~~~~~~~~~~~~~~~~

fa_mux10_raw is the network search's pick, drawn as a row cell of
signoff/adders.toml (kind analog, tt, ss and ff). Its study bench is the
library's with a restoring hv_inv_1 on S and CO, timed at the inverters'
outputs, and a raw output counts as right 5% of VDD past that inverter's
threshold, which the deck finds by a DC sweep of a second hv_inv_1. The
figures below come from the sign-off runs of the fresh-clone CI of 3dfb411,
on two cores of the 8-core "Intel(R) Xeon(R) Processor @ 2.60GHz" machine.

============  ======  ======  ========  =======  ==========  ===========  ===========  ==========  ==========
Cell          Corner  Misses  High (V)  Low (V)  Delay (ps)  Energy (fJ)  Static (uW)  Power (uW)  Area (um2)
============  ======  ======  ========  =======  ==========  ===========  ===========  ==========  ==========
fa_mux10_raw  tt      14      2.373     3.617    1444.4      453.4        58.53        103.86      36.288
fa_mux10_raw  ss      14      2.007     3.251    2017.0      353.4        30.77        66.11       36.288
fa_mux10_raw  ff      14      2.691     3.934    929.1       576.3        111.76       169.39      36.288
============  ======  ======  ========  =======  ==========  ===========  ===========  ==========  ==========

Least margin of each vector past the threshold, over every entry, in % of
VDD (the threshold under the corner):

======  ============  ============  ============
Vector  tt (1.546 V)  ss (1.451 V)  ff (1.668 V)
======  ============  ============  ============
000     9.55 (S)      9.50 (S)      11.50 (S)
001     46.84 (CO)    48.36 (CO)    46.33 (CO)
010     -16.52 (CO)   -16.38 (CO)   -13.65 (CO)
011     -62.76 (S)    -60.00 (S)    -62.93 (S)
100     25.08 (S)     20.83 (S)     28.45 (S)
101     10.97 (S)     11.41 (S)     12.63 (S)
110     27.55 (CO)    18.54 (CO)    33.27 (CO)
111     25.19 (S)     21.30 (S)     28.41 (S)
======  ============  ============  ============

- Study findings: vectors 010 and 011 are missed by design at tt, ss and
  ff. At 010 CO stays near 2.09 V (tt), because x's 0 arrives through a
  PMOS and the carry multiplexer then passes B's 1 as well; at 011 S sits
  high, where the ideal-switch network already misses. Their rows in
  signoff/adders.limits.toml are stretch rows. The other six rows bind and
  hold at every corner.
- The 14 missed transitions at each corner are those into 010 and 011 and
  those out of them into 001, 100 and 111, whose output has nothing left
  to cross. "High" is the lowest raw 1 (S at 100, an NMOS-passed 1 that ends near
  VDD less the body-affected threshold) and "Low" the highest raw 0, which
  at 011 is the wrong level above VDD that a floating S keeps.
- The restoring inverters and the drivers draw 31 to 112 uW of static
  power, against 0.02 uW for the mirror adder; the cell's switching energy
  counts them. Some transitions give a negative switching energy, because
  the inverter's current rises through the window while a degraded level
  creeps towards its threshold; the bench keeps the figure for a raw cell.
- The fault ``mbfa`` (tests/faults/mbfa.patch, XN1 deleted) fails the row of
  vector 101, and signoff's faults check passed on it in the same run.
- Its Monte Carlo is not built yet (signoff/pending, release2:mc_mux), and
  neither is hv_fa_mux_1, the library cell on the ordered search's pick
  (release2:hv_fa_mux_1).
