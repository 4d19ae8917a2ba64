Cell template
=============

Every hv cell is 5.04 um high, a whole number of 0.48 um sites wide, and has
its VSS rail on the bottom edge and its VDD rail on the top edge. Rows are
flipped and share rails. The stack from the VSS rail up is rail clearance,
NMOS active, the N to P gap, PMOS active and rail clearance. Row cells carry no
ties; hv_tap ties both wells.

Template
--------

.. list-table::
   :header-rows: 1
   :widths: 18 45 37

   * - Item
     - Value
     - Set by
   * - Cell height
     - 5.04 um, 12 Metal1 tracks
     - three poly-contact rows in the N to P gap (height study below)
   * - Site
     - ``hv_site``, 0.48 x 5.04 um, CLASS CORE, SYMMETRY Y (tech/hv_site.lef)
     - Metal2 pitch of 0.48 um in the kit's technology LEF
   * - Rails
     - Metal1, 0.48 um wide, centred on the bottom (VSS) and top (VDD) edges, full cell width
     - rows flipped and sharing rails
   * - Rail clearance
     - NMOS active from y = 0.40, PMOS active up to y = 4.64
     - rail half 0.24 + M1.b 0.18 + M1.c1 0.05 - Cnt.c 0.07
   * - Metal1 pin tracks
     - horizontal at y = 0.42 k; the 9 inner tracks from 0.84 to 4.20 um
     - tracks 0.42 and 4.62 lie 0.10 um from a rail (M1.b)
   * - Metal2 tracks
     - vertical at x = 0.24 + 0.48 k
     - site width
   * - Pin access
     - every signal pin holds a Via1 landing at one Metal1 and Metal2 crossing
     - V1.a 0.19, V1.c 0.01, V1.c1 0.05
   * - Poly-contact rows
     - 0.30 um pads centred on tracks 1.68, 2.10 and 2.52
     - Cnt.e 0.14 to both active areas, with Wn 0.80 and Wp 1.60
   * - NWell edge
     - y = 2.42 in every cell; NWell up to y = 5.35
     - NW.c1 0.62 below a 1.60 um PMOS; 0.31 past the top edge (half of NW.b) merges with the flipped row's well
   * - Device widths
     - NMOS at most 1.40 um and PMOS at most 1.60 um a finger
     - NW.d1 and NW.c1, 0.62 um each from the NWell edge
   * - Device lengths
     - sg13_hv_nmos L >= 0.45 um, sg13_hv_pmos L >= 0.40 um
     - the kit's minimum lengths
   * - pSD edge
     - y = 2.42; ``MASKHINTS_PSD`` over the whole P half (x = 0 to W, y = 2.42 to 5.04), fill cells included
     - pSD.d 0.18 and pSD.j1 0.40 to the NMOS; pSD.a and pSD.b across abutted cells
   * - ThickGateOx
     - ``MASKHINTS_THKOX`` over the outline and 0.27 um past both sides
     - TGO.e and TGO.f between abutted cells; 0.27 um is the oxide that Magic grows around an hv diffusion
   * - Taps
     - row cells are tapless; hv_tap (1.44 um) holds a substrate tie (``hvpsd``, its own pSD) at y = 0.40 to 1.00 and an NWell tie (``hvnsd``, no nBuLay) at y = 3.80 to 4.40; its pSD hint leaves 0.18 um clear around the NWell tie, and its NWell runs 0.11 um past both sides
     - NW.f1 0.62, NW.e1 0.62, pSD.d 0.18; finding R7 of the design review
   * - Tap distance
     - ``tapcell -distance 16 -tapcell_master hv_tap -endcap_master hv_tap``, a tap at both ends of every row, and taps 15.84 um (33 sites) apart in every other row, leaving 14.40 um between them
     - LU.a and LU.b, 20 um to a tie; hv_fa_mirror_1 (13.92 um) must fit between two taps, which the 12.96 um left at ``-distance 15`` did not allow

The library's cells are listed once, in signoff/hv.toml, and each cell's width
is in its LEF under lef/. The kit's 1.2 V cells are 3.78 um high, so hv_inv_1
takes 1.44 x 5.04 = 7.26 um2 against 1.44 x 3.78 = 5.44 um2 for
sg13g2_inv_1.

Layout notes
------------

- Devices come from the kit's generators (``sg13g2::sg13_hv_nmos``,
  ``sg13g2::sg13_hv_pmos``) with their Via1 stubs turned off. The drawing is
  flattened before it is written, so that no generator subcell name can clash
  between cells in a block.
- Mask hints are lost when a .mag is saved and loaded again (finding R11), so
  layout/build.tcl writes the GDS, the .mag and the LEF in the session that
  draws the cell, and signoff reads the GDS.
- Each build removes the cell's old GDS, LEF and .mag before Magic starts,
  and then checks that the new GDS holds one top cell of the cell's name with
  the prBoundary that its LEF gives (layout/check_gds.py). layout/build.tcl
  refuses a technology other than ihp-sg13g2, a source that begins another
  cell, an unknown layer and any ``HV_`` variable but ``HV_CELL``, so that the
  template study's settings cannot reach the library.
- The pSD hint of hv_tap is four rectangles around its NWell tie. Magic adds
  hints after it cuts pSD away from N-type ties, so a hint over the tie would
  turn it P+ (finding R7). tests/layout.test checks each GDS for this, for
  ThickGateOx over the whole outline, for pSD over the P half and for nBuLay.
- This departs from a tap with pSD over its substrate tie only, which is what
  R7 proposed. We drew that tap too (hint removed, all else equal): drc passed,
  and abutment failed with 7 pSD.b notches where the neighbours' pSD meets the
  flipped row's across the VDD rail next to the tap (``signoff run --only
  drc,abutment``, 2026-12-22, sources of commit 3286b31 with the hint removed).
  The pSD around the hole keeps the band continuous at the tap's edges.
- hv_buf_2 draws its three pairs on shared diffusion (``hv::chain``). The
  first stage is mirrored, so its rail column is also that of the second
  stage's first finger, and the two fingers of the second stage share the
  output column. Each NMOS pitch is 0.05 um longer than the PMOS pitch, so the
  gates step apart by 0.05 um a pair and the poly join narrows to 0.30 um at
  the third pair.
- No cell has DigiBnd.

Height study
------------

``make template`` (study/template/template_study.tcl) draws three probe cells
and hv_tap at a given height and has ``signoff run --only drc,lvs`` judge
them, then ``--only abutment`` on the cells that passed drc. The probes are
inverters with Wn = 0.80 um and Wp = 1.60 um: probe_inv, and probe_rows_2 and
probe_rows_3, which put their input contacts on two and three adjacent tracks
of the gap. A cell entry is pass, or the rules that failed.

Now that the height is fixed, ``make template``, and so CI, runs only the
chosen height and the next one down (5.04 and 4.62 um, no DigiBnd).
tests/template_study.test compares every entry of the 5.04 and 4.62 rows,
rule names and abutment cell sets included, with the report of each run. It
fails on an entry that either side lacks, and on a reported height that these
rows do not hold. Other heights can still be asked for on the command line
(``tclsh study/template/template_study.tcl 4.20 4.20:digibnd``).

The tables below are the record of the height decision. They are the
``make template`` step of a clean-clone ``.ci/run`` of commit 7371512 on
2026-12-22, which ran all five variants. The 4.20 um rows and the DigiBnd
table are no longer re-run. The 5.04 and 4.62 rows are also what
``make template`` of commit bdbcedf gave on a machine with 8 cores (Intel Xeon
Processor @ 2.60GHz).

=============  =====  =============  ==============  ===================  ======  ======================================
Height         Check  probe_inv      probe_rows_2    probe_rows_3         hv_tap  Abutment
=============  =====  =============  ==============  ===================  ======  ======================================
5.04           drc    pass           pass            pass                 pass    pass (probe_inv, probe_rows_2,
                                                                                  probe_rows_3, hv_tap)
5.04           lvs    pass           pass            pass                 pass
4.62           drc    pass           pass            Cnt.e, M1.b          pass    pass (probe_inv, probe_rows_2, hv_tap)
4.62           lvs    pass           pass            pass                 pass
4.20           drc    NW.d1, pSD.j1  NW.d1, pSD.j1,  NW.d1, pSD.j1,       NW.f1   not run
                                     Cnt.e, M1.b     Cnt.j, Cnt.e, M1.b
4.20           lvs    pass           pass            port_order           pass
=============  =====  =============  ==============  ===================  ======  ======================================

At 4.20 um probe_rows_3 also fails lvs, because its third input pin runs into
the PMOS source strap and shorts A2 to VDD; signoff reports the short and the
port order that follows from it. Every other cell that passed drc passed lvs.
The smallest height that holds the inverter, the tap, the rails, two
poly-contact rows and the pin tracks is therefore 4.62 um. At 4.62 um the gap
holds two contact rows and Wn + Wp is at most 2.58 um a finger.

We keep 5.04 um. hv_fa_mirror_1 (doc/cells.rst) runs A, B and CI across both
of its strips on all three poly-contact rows, with Wn = 1.00 and Wp = 1.60 um
(2.60 um) in the core. At 4.62 um one of the three inputs would have to move
to Metal2, where the cell already carries five straps, and its core would
lose width.

DigiBnd
-------

Inside DigiBnd the kit relaxes NW.c1 and NW.d1 to 0.31 um. We drew the same
probes with DigiBnd over the outline and the PMOS generator's well surround set
to 0.31 um (``sub_surround``); the NWell edge then moves down and the pSD edge
follows the 0.40 um of pSD that Magic grows around the PMOS. The table is
from the same run of commit 7371512, and CI no longer runs it.

=============  =====  =============  ==============  ===================  ======  ======================================
Height         Check  probe_inv      probe_rows_2    probe_rows_3         hv_tap  Abutment
=============  =====  =============  ==============  ===================  ======  ======================================
4.62 DigiBnd   drc    pass           pass            Cnt.e, M1.b          pass    pass (probe_inv, probe_rows_2, hv_tap)
4.62 DigiBnd   lvs    pass           pass            pass                 pass
4.20 DigiBnd   drc    pass           Cnt.e, M1.b     Cnt.j, Cnt.e, M1.b   pass    pass (probe_inv, hv_tap)
4.20 DigiBnd   lvs    pass           pass            port_order           pass
=============  =====  =============  ==============  ===================  ======  ======================================

- DigiBnd shortens the N to P gap from 1.24 to 0.62 um. On the 0.42 um grid
  that saves one track (4.62 to 4.20 um, 9%) for cells with one poly-contact
  row, and nothing for cells with two, because the contact rows then set the
  gap.
- Magic's extraction treats the DigiBnd region as a substrate of its own.
  Extracted with ``signoff extract``, hv_tap without DigiBnd joins the substrate
  to VSS; with DigiBnd its tie joins only the DigiBnd region to VSS, and the
  wiring capacitance goes to a separate substrate node that nothing ties
  (signoff names it ``untied_substrate``).
- Every probe that passes drc with DigiBnd also passes lvs, because signoff
  gives a tapless cell's bodies to its supplies. The routed block
  (doc/block.rst) has no DigiBnd, because no hv cell has it, so LVS of a
  routed block with DigiBnd is still not run; it stays open in
  signoff/pending.
- We do not use DigiBnd in Release 1. The saving is one track for one-row
  cells, and the extraction splits the substrate.
