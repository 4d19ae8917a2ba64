CI budget
=========

CI must finish within 60 minutes on a two-core machine; we plan for 50 and
keep 10 in reserve. Budgets are kept in CPU seconds, because core counts and
load change from machine to machine.

Measured steps
--------------

All figures are from a fresh clone of commit 7371512 on 2026-12-22, on a
machine where ``nproc`` gives 8, timed with ``/usr/bin/time`` (user plus
system CPU seconds, and wall seconds). The installs were timed apart, on the
same machine and day.

=====================================  ===========  ==========  ==============================
Step                                   CPU s        Wall s      Unit
=====================================  ===========  ==========  ==============================
Installs (apt-get update and install)  3.1          3.1         once
Layout, GDS and LEF, ``make all``      3.1          3.1         6 cells, 0.52 CPU s a cell
Template study, ``make template``      165          74          5 heights, 10 signoff runs
Own tests, ``tclsh tests/all.tcl``     13           14          195 tests
``signoff run signoff/hv.toml``        39           8.8         6 cells, no Liberty yet
Whole ``.ci/run``, 8 cores             218          100
Whole ``.ci/run``, 2 cores             218          153         ``taskset -c 0,1``
=====================================  ===========  ==========  ==============================

The whole run on two cores takes under 3 minutes of the 50. Against commit
3286b31 the layout step doubled, because every GDS is now read back with
KLayout and compared with its LEF, and the tests grew from 3.4 to 13 CPU s,
because make.test runs make on fresh copies of the layout sources and
layout.test draws every guard's case in Magic. The signoff run above judges
drc, abutment, lvs, pex, lef, original and rebuilt (lock had no lock folder
to compare with beside that clone); logic, liberty and arcs
stop at once for want of Liberty, and there is no block and no fault yet, so
its figure will grow.

Against the budget
------------------

- Layout: 0.52 CPU s a cell against a budget of 2 minutes for about 20 cells.
- The template study was not in the budget. It costs 165 CPU s, under 1.5
  minutes on two cores, and stays in CI, because tests/template_study.test
  holds doc/template.rst to it.
- Characterisation, the block, the study benches and the Monte Carlo, and the
  fault copies in ``signoff run``, are not built, so nothing is measured for
  them yet. They are open in signoff/pending (release1:budget_char,
  release1:budget_block, release2:budget_study).

The 50 minute budget holds for what is built. Whether it holds for Release 2
depends on the unmeasured steps: characterisation, the block, the study and
the Monte Carlo were given 30 of the 49 budgeted minutes, and the whole signoff
run with its fault copies another 12.
