CI budget
=========

CI must finish within 60 minutes on a two-core machine; we plan for 50 and
keep 10 in reserve. Budgets are kept in CPU seconds, because core counts and
load change from machine to machine.

Measured steps
--------------

All figures are from a fresh clone of commit 3286b31 on 2026-12-22, on a
machine where ``nproc`` gives 8, timed with ``/usr/bin/time`` (user plus
system CPU seconds, and wall seconds).

=====================================  ===========  ==========  ==============================
Step                                   CPU s        Wall s      Unit
=====================================  ===========  ==========  ==============================
Installs (apt-get update and install)  1.9          2.0         once
Layout, GDS and LEF, ``make all``      1.4          1.4         6 cells, 0.24 CPU s a cell
Template study, ``make template``      114          51          5 heights, 10 signoff runs
Own tests, ``tclsh tests/all.tcl``     3.4          3.4         86 tests
``signoff run signoff/hv.toml``        24           5.4         6 cells, no Liberty yet
Whole ``.ci/run``, 8 cores             145          63
Whole ``.ci/run``, 2 cores             148          101         ``taskset -c 0,1``
=====================================  ===========  ==========  ==============================

The whole run on two cores takes under 2 minutes of the 50. The signoff run
above judges drc, abutment, lvs, pex, lef, original, lock and rebuilt; logic,
liberty and arcs stop at once for want of Liberty, and there is no block and no
fault yet, so its figure will grow.

Against the budget
------------------

- Layout: 0.24 CPU s a cell against a budget of 2 minutes for about 20 cells.
- The template study was not in the budget. It costs about a minute
  on two cores and stays in CI, because tests/template_study.test holds
  doc/template.rst to it.
- Characterisation, the block, the study benches and the Monte Carlo, and the
  fault copies in ``signoff run``, are not built, so nothing is measured for
  them yet. They are open in signoff/pending (release1:budget_char,
  release1:budget_block, release2:budget_study).

The 50 minute budget holds for what is built. Whether it holds for Release 2
depends on the unmeasured steps: characterisation, the block, the study and
the Monte Carlo were given 30 of the 49 budgeted minutes, and the whole signoff
run with its fault copies another 12.
