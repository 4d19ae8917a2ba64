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
- Inputs ``p[2:0]``, ``q[2:0]`` and ``ci``: a three-bit ripple chain of
  hv_fa_mirror_1 to ``s[2:0]`` and ``co``.
- hv_aoi21_1 on ``a``'s inverter, ``b``'s first inverter and the second carry,
  to ``ya``.
- hv_tiehi to ``hi`` and hv_tielo to ``lo``.
- hv_tap (taps and end caps) and hv_fill_1, hv_fill_2 come from the flow.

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
       ``hv_site``, 80 sites by 4 rows (38.40 x 20.16 um core), with 10 sites
       and one row of margin to the die
   * -
     - ``make_tracks`` from the template: every layer at 0.42 um across the
       rows and 0.48 um (offset 0.24) along them
   * -
     - ``tapcell -distance 16 -tapcell_master hv_tap -endcap_master hv_tap``
       (finding R5); at 15 the taps of every other row left 12.96 um between
       them, and detailed placement found no room for the third adder
       (13.92 um)
   * -
     - power grid: Metal1 rails on the row edges (0.48 um), Metal4 straps
       0.44 um wide every 9.6 um, via stacks between them; the straps are the
       VDD and VSS pins. They are on Metal4 because hv_fa_mirror_1 has Metal2
       inside the cell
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

From build/block/flow_report.txt and the signoff report of a work-tree run of
``make check`` on 2026-12-22, on the sources of commit 5002446. The
clean-clone run of 262a899 (doc/budget.rst) gave the same figures.

==============================  =====================================
Figure                          Value
==============================  =====================================
Die                             48.00 x 30.24 um (1,452 um2)
Core                            38.40 x 20.16 um (774.1 um2)
Instances                       106: 17 logic cells, 14 hv_tap, 75 fill
Cell area (logic and taps)      443 um2, 57% of the core
Wire length (detailed route)    Metal2 239.70 um, Metal3 154.20 um,
                                Metal4 57.96 um; 451.9 um
Router violations               0
signoff routed                  pass: 9 cells as now drawn, DRC no
                                violation, LVS 124 devices match
==============================  =====================================

tests/block.test computes the cell area, the utilisation and the wire length
a second time from the DEF and the LEF sizes, and holds the report to them
(area within 0.5 um2, utilisation within 0.5 points, wire length within 5%
and on the same layers).

Taps and latch-up
-----------------

- Rows 0 and 3 have hv_tap at 4.80, 20.64, 36.48 and 41.76 um, row 1 at
  4.80, 36.48 and 41.76 um, and row 2 at 4.80, 20.64 and 41.76 um. The
  longest run between two taps of one row is 30.24 um (row 1, from 6.24 to
  36.48 um); its middle, at 21.36 um, lies within the x span of the taps at
  20.64 um in rows 0 and 2, next to it.
- The kit's DRC in signoff's ``routed`` check ran both rules on the block
  in that run: LU.a (20 um to an NWell tie) with the extra rules, whose log
  reads ``Rule LU.a: 0 error(s)``, and LU.b (20 um to a substrate tie) with
  the front-end rules. Neither marker database (build/signoff/hv/routed/
  extra.lyrdb and front.lyrdb) holds an item.
- Probe, run once on 2026-12-22 in a clone of commit 0ed00fc and not in CI:
  the flow with ``tapcell -distance 30 -tapcell_master hv_tap`` and no end
  cap, as before finding R5, then ``signoff run signoff/hv.toml --only
  routed``. OpenROAD placed no tap in the 28.8 um rows; the same check
  then reported 13 LU.a and 13 LU.b markers, and LVS found 15 NMOS
  bodies on ``untied_substrate`` and 15 PMOS bodies on a well of their own,
  neither on its supply.
- At ``-distance 15`` the taps of rows 0 and 3 stood 14.40 um apart and
  left 12.96 um between them; detailed placement then failed on the third
  hv_fa_mirror_1 (DPL-0036), so the flow uses ``-distance 16``.

Not done
--------

- No timing, antenna or density check of the block; signoff's ``routed``
  check leaves them out, and the block is there for DRC and LVS.
- The block has no DigiBnd, because no cell has it (doc/template.rst).
