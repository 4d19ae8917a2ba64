Logic cells
===========

hv_aoi21_1 and hv_fa_mirror_1 are the compound cells of Release 1. Both are
drawn on the 5.04 um template of doc/template.rst, with every gate's NMOS and
PMOS on one vertical poly line and the inputs on the three poly-contact
tracks of the N to P gap (1.68, 2.10 and 2.52 um).

hv_aoi21_1
----------

Y = !((A1 & A2) | B1), six devices, 3.36 x 5.04 um.

=========  ====================  ===========
Device     Terminals             W / L (um)
=========  ====================  ===========
NMOS A1    Y to n1               1.00 / 0.45
NMOS A2    n1 to VSS             1.00 / 0.45
NMOS B1    Y to VSS              1.00 / 0.45
PMOS A1    VDD to p              1.60 / 0.40
PMOS A2    VDD to p              1.60 / 0.40
PMOS B1    p to Y                1.60 / 0.40
=========  ====================  ===========

- Gates A1, A2 and B1 from the left, on one diffusion each for NMOS
  (Y, n1, VSS, Y) and PMOS (p, VDD, p, Y).
- The NMOS Y at the left reaches the output column over the 1.68 um track,
  and the two p columns are joined over the 2.52 um track. The three input
  pads sit on the 2.10 um track, each stretched to a Metal2 track.
- Metal1 only.
- The planted fault of this release (tests/faults/aoi21_swap.patch) puts pin
  A1 on the B1 gate and B1 on the A1 gate of a copy; signoff's faults check
  expects lvs to fail on it.

hv_fa_mirror_1
--------------

S = A ^ B ^ CI and CO = AB + CI(A + B), 28 devices, 13.92 x 5.04 um. The
core is the 24-device mirror adder. Its carry stage is the compound AOI that
gives con = !CO, and its sum stage gives sn = !S from A, B, CI and con. One
inverter on each of con and sn drives the pins.

.. list-table::
   :header-rows: 1
   :widths: 22 10 44 24

   * - Stage
     - Devices
     - Network
     - W / L (um)
   * - carry, pull-up
     - 5
     - A or B, then CI; A then B
     - 1.60 / 0.45
   * - carry, pull-down
     - 5
     - mirror of the pull-up
     - 1.00 / 0.45
   * - sum, pull-up
     - 7
     - A or B or CI, then con; A then B then CI
     - 1.60 / 0.45
   * - sum, pull-down
     - 7
     - mirror of the pull-up
     - 1.00 / 0.45
   * - CO inverter
     - 2
     - con to CO
     - N 0.60 / 0.45, P 1.20 / 0.40
   * - S inverter
     - 2
     - sn to S
     - N 0.60 / 0.45, P 1.60 / 0.40

Layout
~~~~~~

From the left: the CO inverter, the carry strip, the sum strip and the S
inverter. Each strip is one diffusion, and its PMOS and NMOS rows carry the
same gate order:

=====  =========================================================
Strip  PMOS diffusions and gates (NMOS the same with VSS)
=====  =========================================================
carry  VDD -A- w -B- con -CI- x -A- VDD -B- x
sum    sn -CI- v -B- u -A- VDD -A- z -B- VDD -CI- z -con- sn
=====  =========================================================

- The core uses L = 0.45 um for both device kinds, so that the NMOS and
  PMOS gate pitches agree (0.83 um) along the twelve gates of the strips.
  The two inverters keep the library's PMOS length of 0.40 um.
- A, B and CI run as Metal1 lines on the 1.68, 2.10 and 2.52 um tracks
  across both strips. Their pins are the first pad of each line, stretched
  to a Metal2 track (x = 2.16, 2.64 and 4.08 um).
- con leaves the carry strip's PMOS column over the 2.52 um track to the CO
  inverter, and on Metal2 to the NMOS column and to the con gate at the end
  of the sum strip. The sum's last column sn crosses the gap and feeds the
  S inverter.
- Metal2 straps join the two x columns, the two z columns and the two sn
  columns, over the PMOS and NMOS rows. They appear as Metal2 obstructions in
  the LEF, so the block's supply straps are on Metal4 (doc/block.rst).
- The cell uses all three poly-contact tracks of the gap for its inputs,
  which settles the template height at 5.04 um (doc/template.rst).

Sizing
~~~~~~

The slowest path of the mirror adder is a carry that turns S over: con rises
through the carry's PMOS stack and then pulls sn down through the con gate.
With all output inverters alike, the worst rising output was about 10%
slower than the worst falling one. We sized at tt, with the worst rising and
the worst falling output delay into four hv_inv_1 loads as the figures:

- The core PMOS is 1.60 um, the template's limit. The core NMOS is 1.00 um,
  the widest to 0.05 um whose contact columns keep M1.b from the pads on the
  1.68 um track; it was faster than 0.80 um on the rising outputs.
- The output inverters set the balance. Their NMOS came down to 0.60 um,
  which loads con and sn less, and the CO inverter's PMOS to 1.20 um.

The sweep was a one-off probe on 2026-12-22, not committed and not in CI:
the schematic with the kit's models (pre_layout=1) at tt, ideal 0.1 ns
ramps, four schematic hv_inv_1 loads on each output, the 24 single-input
transitions in one transient at a 5 ps step.

========================  ================  =================  =========  =========
Core N / P (um)           S inverter N / P  CO inverter N / P  Rise (ps)  Fall (ps)
========================  ================  =================  =========  =========
0.80 / 1.60               0.80 / 1.60       0.80 / 1.60        500        440
0.80 / 1.60               0.60 / 1.60       0.60 / 1.20        475        458
1.00 / 1.60               0.80 / 1.60       0.80 / 1.60        485        434
1.00 / 1.60               0.80 / 1.60       0.60 / 1.60        479        434
1.00 / 1.60               0.60 / 1.60       0.60 / 1.20        463        463
========================  ================  =================  =========  =========

The extracted cell holds the balance. We read the table entries at an input
slew of 0.06 ns and a load of 0.018 pF (four hv_inv_1 inputs of 4.47 fF) of
every S and CO arc in lib/hv_tt_3p30V_25C.lib and lib/hv_ss_3p00V_125C.lib
of commit 262a899, which ``make committed-views`` wrote and signoff's rebuilt
check held to the clean-clone build of that commit. The worst rising output delay is 450 ps and the worst falling one
471 ps, 4.7% apart, both on B to S with ``!A&CI``. At ss they are 698 and
717 ps.

Area
~~~~

The kit's 1.2 V cells are 3.78 um high and ours 5.04 um. The kit has no
full adder, so we set the mirror adder against the kit cells that a
synthesis tool would use for one bit (two sg13g2_xor2_1 for S, and
sg13g2_a22oi_1 with sg13g2_inv_1 for CO), and the AOI against
sg13g2_a21oi_1. Sizes are from the LEFs.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Cells
     - Width (um)
     - Height (um)
     - Area (um2)
   * - hv_fa_mirror_1
     - 13.92
     - 5.04
     - 70.16
   * - two sg13g2_xor2_1, sg13g2_a22oi_1, sg13g2_inv_1
     - 12.00
     - 3.78
     - 45.36
   * - hv_aoi21_1
     - 3.36
     - 5.04
     - 16.93
   * - sg13g2_a21oi_1
     - 2.40
     - 3.78
     - 9.07

The mirror adder is 16% wider than the kit's one-bit set and 55% larger in
area, most of it from the height. The AOI is 40% wider and 87% larger.

fa_mux10_raw
------------

fa_mux10_raw is the 10-transistor multiplexer adder of the paper "Power
optimized multiplexer based 1-bit full adder", with the network that the
study's network search picked. It is a study cell, not a library cell. It is
listed in signoff/adders.toml only, as a row cell between hv_tap ties, and
the study bench reads it through a restoring hv_inv_1 on each output.

Each node is a two-transistor multiplexer ``OUT = SEL ? D1 : D0``: an NMOS
gated by SEL passes D1 and a PMOS gated by SEL passes D0.

======  ======  ========  ========  ===========
Output  SEL     D1        D0        Devices
======  ======  ========  ========  ===========
x       A       m         CI        XN1, XP1
xn      A       CI        B         XN2, XP2
m       CI      B         A         XN3, XP3
S       B       xn        x         XN4, XP4
CO      x       B         A         XN5, XP5
======  ======  ========  ========  ===========

- Every NMOS is 1.00 / 0.45 um and every PMOS 1.60 / 0.40 um, one finger
  each, the sizes that the search ran.
- No source or drain reaches a supply. The VDD and VSS rails carry no device
  connection, and the ports only bias the wells (PMOS bulks on VDD, NMOS
  bulks on VSS) through the row's hv_tap cells.
- The network misses vectors by design, and its misses are a study finding.
  Even with ideal switches S is wrong at 011. With real devices the search
  printout (study/search/mux_network.txt) lists 001, 010, 011, 100 and 111 as
  missed at tt, ss and ff, and a least margin of 9.52% of VDD past the
  restoring inverter's threshold over the vectors that are right at every
  corner.

Layout
~~~~~~

The cell is 7.20 x 5.04 um (15 sites, 36.29 um2) on the template of the Cell
template notes, with rails, NWell, pSD and ThickGateOx hints as every row
cell has them. Each multiplexer is one NMOS and PMOS pair on a joined gate,
its output on one column of each. From the left the pairs are those of S,
xn, m, x and CO:

=====  =====================================================
Row    Diffusions from the left (a bar separates pairs)
=====  =====================================================
PMOS   S -B- x | xn -A- B | A -CI- m | CI -A- x | A -x- CO
NMOS   S -B- xn | xn -A- CI | B -CI- m | m -A- x | B -x- CO
=====  =====================================================

- CI, B and A run as Metal1 lines on the 1.68, 2.10 and 2.52 um tracks of
  the gap. x takes the 1.68 um track from its own multiplexer to the CO
  gate.
- A data column reaches its line through a Metal2 riser. The outputs xn, m
  and x join their NMOS and PMOS columns on Metal2 as well, so that the lines
  pass. S and CO, at the two ends, are joined on Metal1 and are the pins.
- The NMOS columns of xn and of m meet their neighbours' in the NMOS row. A
  Metal2 strap at y = 0.715 um brings B to the CO multiplexer, and one at
  y = 4.30 um brings x to the PMOS of S.
- The PMOS of the x multiplexer and its wiring are drawn last, as one block,
  and the NMOS gate reaches its A pad without the PMOS.
- tests/faults/mbfa.patch deletes XN1, the NMOS of the x multiplexer, from a
  copy and keeps its two contact columns as bare Metal1. x then floats while
  A is 1, and the rows of vectors 100 and 101 fall 40 to 63% of VDD short of
  the swing at every corner (``--only drc,lvs,spec`` on a patched copy of
  90a38fd). Deleting XP1 instead left x floating at A=0, and the bench then
  refused its tt and ff runs, because ngspice reached the operating point
  only by its transient fallback after source stepping failed.

We checked the cell with ``signoff run signoff/adders.toml --only
drc,lvs,pex,lef`` at commit 8c5f4c8 on the 8-core Intel(R) Xeon(R) Processor
@ 2.60GHz. drc, pex and lef pass, and lvs matches the cell's 10 devices and 7
ports. The lvs verdict of that configuration still fails, on hv_tap alone
("the schematic holds no device"), because signoff fails a cell with no
devices in a configuration of kind analog (a tool row of signoff/pending). signoff/adders.toml has no
abutment check, so we ran ``--only abutment`` of signoff/hv.toml in a copy
of the same commit with fa_mux10_raw added to its cell list. It passed on
210 side-by-side junctions in 19 rows, against 171 in 16 rows without the
cell.
