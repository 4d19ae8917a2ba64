Design review
=============

We keep one row for each fault found in the architecture of the library and
the adder study, with the fix we adopted and what covers it. R1 to R11 come
from the first review of the architecture, before any design work. R12 to R14
come from a second review, which read the architecture and the specification
and simulated nothing; we checked each case against the architecture by
reading it, and none of the parts it concerns is built yet. "Open" names the pending row that holds the
work.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 10-transistor multiplexer adder with no supply connection can get the 0
       of vector 101 and the 1 of vector 010 only from B. An exhaustive search
       over three-multiplexer networks for the XOR and XNOR nodes, with ideal
       switches, finds none that is right on all eight vectors; the best miss
       one (for example A=0, B=1, C=1). The restored cell could never pass the
       logic check.
     - high
     - fa_mux10_raw is built from the best network and the study lists the
       vectors it misses. The study repeats the search in a script of its own.
       The working 10-transistor form, hv_fa_mux10s_1, makes the fifth
       multiplexer an inverter on the supply and says so. See also R12.
     - Release 2, open: release2:mux_search, release2:fa_mux10_raw,
       release2:fault_mbfa (per-vector rows)
   * - R2
     - The vector period decides the energy ranking. A 0 passed by a PMOS sits
       near 1.0 V after microseconds, and the restoring inverter then draws
       about 30 uA, so doubling the period doubles a pass adder's energy.
     - high
     - One 10 ns period at every corner. Switching energy in a fixed 5 ns
       window after each edge, less the static current of the new state.
       Static power per vector reported apart. Levels read at the end of each
       period, with the DC operating point beside them.
     - Release 2, open: release2:study_energy (C V^2 hand check, two-period
       check)
   * - R3
     - At ss a degraded pass level may never cross 50% of the restoring
       inverter, so a delay measure fails, and the architecture did not say whether the
       transition is dropped or voids the deck.
     - high
     - Raw cells are timed at their restoring inverter's output. A transition
       that does not cross within its period is a functional miss, never
       dropped. One deck per topology and sample.
     - Release 2, open: release2:study_delay, release2:monte_carlo
   * - R4
     - ngspice 45 starts two OpenMP threads whatever OMP_NUM_THREADS says; two
       workers on two cores ran 90 times slower per arc point.
     - high
     - ``set num_threads=1`` ends the .spiceinit copied into every run folder.
     - Release 1, open: release1:characteriser (a test reads the run folder's
       .spiceinit)
   * - R5
     - ``tapcell -distance 30`` put the first tap 29.8 um into each row, and a
       core 24.8 um wide got none; LU.a allows 20 um.
     - high
     - ``tapcell -distance 15 -tapcell_master hv_tap -endcap_master hv_tap``,
       recorded in doc/template.rst.
     - Release 1, open: release1:block and hv:routed (DRC and LVS of the
       block)
   * - R6
     - The Monte Carlo and the whole CI did not fit in 60 minutes on two cores.
     - high
     - Budgets in CPU seconds per unit of work, one deck per topology, a short
       sequence in CI and the full one in ``make mc-full``, a stated maximum
       step checked once against a fine step.
     - doc/budget.rst for the steps built so far; Release 2, open:
       release2:budget_study, release2:monte_carlo
   * - R7
     - A pSD hint over the whole P half turns hv_tap's NWell tie P+, because
       Magic adds hints after cutting pSD from N-type ties; Magic's ``hvntap``
       also writes nBuLay (NBL.a).
     - medium
     - hv_tap's pSD hint is four rectangles that leave 0.18 um clear around
       its NWell tie, which is drawn as ``hvnsd``. No cell draws ``hvntap``.
       The proposed tap with pSD over its substrate tie only fails abutment
       (pSD.b across the VDD rail), so the rest of its P half keeps pSD; see
       doc/template.rst.
     - signoff drc and abutment on hv_tap and its pairs (pass);
       tests/layout.test (``tap-1``: the tie has no pSD; ``nbulay-*``: no nBuLay in
       any cell); routed LVS open with hv:routed
   * - R8
     - A zero-spread check over every figure fails clean runs, because flags,
       rail levels and area never vary; a raw adder with one working sample
       has no sigma.
     - medium
     - The check looks at each topology's delay and a probe device's drain
       current. Sigma needs two functional samples, or reads "not computed".
     - Release 2, open: release2:zero_spread, release2:fault_repeated_seed
   * - R9
     - cornerMOSlv.lib has no thick-oxide model, so the 1.2 V reference bench
       cannot use hv drivers.
     - medium
     - A 1.2 V copy of the bench with the kit's sg13g2_buf_2 drivers and
       sg13g2_inv_1 loads.
     - Release 2, open: release2:reference_1v2
   * - R10
     - The height stack-up left out the rail clearance of 0.40 um a side.
     - low
     - Stack-up corrected. The height study draws the inverter, the tap and
       probes with two and three contact rows at 4.20, 4.62 and 5.04 um.
     - ``make template``, doc/template.rst, tests/template_study.test (pass)
   * - R11
     - Mask hints read back empty and vanish when a .mag is saved and loaded,
       and signoff judged a .mag through a GDS written from it.
     - high
     - layout/build.tcl writes the GDS, .mag and LEF in the session that draws
       the cell, and signoff reads the GDS.
     - tests/layout.test (``oxide-*``: ThickGateOx over every outline; ``psd-*``: pSD
       over the P half); signoff drc and abutment (pass)
   * - R12
     - The architecture kept hv_fa_mux10_1, a library cell with the supply-free core,
       in signoff/pending for a logic check it can never pass. No release is
       cut while pending holds a row, so Release 2 and every later release
       would be blocked for good, and hv_fa_mux10s_1 beside it would not clear
       the row.
     - high
     - hv_fa_mux10_1 is dropped. The supply-free core exists only as the study
       cell fa_mux10_raw, whose missed vectors are a study finding. The
       restored library cell is hv_fa_mux10s_1.
     - Release 2, open: release2:fa_mux10_raw, release2:hv_fa_mux10s_1; the
       pending list holds no row for hv_fa_mux10_1
   * - R13
     - In a restored pass-transistor cell an input that does not switch can
       still carry the output's charge: in hv_fa_mux10s_1 with A=0, B=1 and CI
       rising, the carry multiplexer charges its node from pin B. Liberty has
       no term for B's driver, so a block with a weak driver on B is slower
       than its model. The second review estimated 50 ps for 5 kohm and 15 fF;
       we have not simulated it.
     - medium
     - Every restored pass-transistor library cell gets an inverter on every
       input, so that its pins drive gates only; by self-duality its outputs
       are then the true S and CO. The raw study cells stay unbuffered.
     - Release 2, open: release2:hv_fa_mux10s_1, release2:hv_fa_xor8_1,
       release2:hv_fa_tg_1
   * - R14
     - The study's delay named no start node. Measured from the cell's pins it
       hides the load that pass-transistor inputs put on hv_buf_2, and a
       transition that changes two or three inputs has several pin crossings.
     - medium
     - Delay runs from the common 50% point of the ideal ramps ahead of
       hv_buf_2 to the last 50% crossing of each output that must change.
     - Release 2, open: release2:study_delay
