Routed block
============

block/hv_block.v is a small structural block on the hv row cells, placed and
routed by OpenROAD and merged with the cells' GDS by KLayout. It is the input
of signoff's ``routed`` check: the block must use every row cell as now drawn,
and its GDS must pass the kit's DRC and LVS.

Design
------

- Input ``a``: hv_inv_1, hv_buf_2, then four hv_inv_1 to ``y[3:0]``.
- Input ``b``: hv_buf_2, then a chain of four hv_inv_1 to ``yb``.
- hv_tiehi to ``hi`` and hv_tielo to ``lo``.
- hv_tap (taps and end caps) and hv_fill_1, hv_fill_2 come from the flow.
- Later issues add their cells (hv_aoi21_1, the adders in a short ripple
  chain).

Flow
----

``make block`` runs these steps, each with a check of its own output:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - What it does
   * - block/flow.tcl (OpenROAD)
     - reads the kit's technology LEF for the layers, tech/hv_site.lef and
       lef/ for the site and cells, and the tt Liberty; floorplan on
       ``hv_site``, 60 sites by 4 rows (28.80 x 20.16 um core), with 10 sites
       and one row of margin to the die
   * -
     - ``make_tracks`` from the template: every layer at 0.42 um across the
       rows and 0.48 um (offset 0.24) along them
   * -
     - ``tapcell -distance 15 -tapcell_master hv_tap -endcap_master hv_tap``
       (finding R5)
   * -
     - power grid: Metal1 rails on the row edges (0.48 um), Metal2 straps
       0.44 um wide every 9.6 um, Via1 between them; the straps are the VDD
       and VSS pins
   * -
     - pins on Metal2 and Metal3, global and detailed placement,
       ``check_placement``, global and detailed routing on Metal2 to Metal4
       (at most 20 router iterations; any violation left stops the flow),
       ``filler_placement`` with hv_fill_2 and hv_fill_1, ``check_placement``
       again, ``write_db``, ``write_def`` and build/block/flow_report.txt
   * - block/merge.py (KLayout)
     - reads the DEF with the kit's layer map (sg13g2.map) and takes every
       placed cell from build/gds, never from its LEF; checks that the top
       cell is the DEF's design, that the instance count of every master
       equals the DEF's, and that each merged cell equals its GDS on every
       layer; then writes build/block/hv_block.gds
   * - block/picture.py (KLayout)
     - build/block/hv_block.png with the kit's layer colours; not committed

Figures
-------

From a fresh clone of commit 0ed00fc on 2026-12-22 (the run of doc/budget.rst),
from build/block/flow_report.txt and the signoff report:

==============================  =====================================
Figure                          Value
==============================  =====================================
Die                             38.40 x 30.24 um (1,161 um2)
Core                            28.80 x 20.16 um (580.6 um2)
Instances                       107: 13 logic cells, 11 hv_tap, 83 fill
Cell area (logic and taps)      194 um2, 33% of the core
Wire length (detailed route)    Metal2 82.94 um, Metal3 66.18 um; 149.1 um
Router violations               0
signoff routed                  pass: 7 cells as now drawn, DRC no
                                violation, LVS 34 devices match
==============================  =====================================

tests/block.test computes the cell area, the utilisation and the wire length
a second time from the DEF and the LEF sizes, and holds the report to them
(area within 0.5 um2, utilisation within 0.5 points, wire length within 5%;
the DEF's segments give 150.0 um).

Taps and latch-up
-----------------

- Every row has hv_tap at both ends, and rows 0, 2 and 3 one more in the
  middle. Row 1 has only its end caps, whose ties are 26.9 um apart, so no
  point of a row is more than 13.5 um from the nearest tie along it.
- The kit's DRC in signoff's ``routed`` check ran both rules on the block
  in that run: LU.a (20 um to an NWell tie) with the extra rules, whose log
  reads ``Rule LU.a: 0 error(s)``, and LU.b (20 um to a substrate tie) with
  the front-end rules. Both are categories with no item in the marker
  databases (build/signoff/hv/routed/extra.lyrdb and front.lyrdb).
- Probe, run once on 2026-12-22 in a clone of commit 0ed00fc and not in CI:
  the flow with ``tapcell -distance 30 -tapcell_master hv_tap`` and no end
  cap, as before finding R5, then ``signoff run signoff/hv.toml --only
  routed``. OpenROAD placed no tap in the 28.8 um rows; the same check
  then reported 13 LU.a and 13 LU.b markers, and LVS found 15 NMOS
  bodies on ``untied_substrate`` and 15 PMOS bodies on a well of their own,
  neither on its supply.

Not done
--------

- No timing, antenna or density check of the block; signoff's ``routed``
  check leaves them out, and the block is there for DRC and LVS.
- The block has no DigiBnd, because no cell has it (doc/template.rst).
