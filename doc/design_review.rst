Design review
=============

We keep one row for each fault found in the architecture of the library and
the adder study, with the fix we adopted and what covers it. R1 to R11 come
from the first review of the architecture, before any design work. R12 to R14
come from a second review, which read the architecture and the specification
and simulated nothing; we checked each case against the architecture by
reading it. R15 to R17 come from one reviewer of the changed architecture, who
ran two short ngspice probes. R18 to R22 come from one reviewer of the Release
2 additions, who ran ngspice probes and enumerated networks with ideal
switches. R23 and R24 come from a schematic probe of the whole restored
cells, and R25 to R29 from one reviewer of the restored-core change, who
enumerated networks and ran ngspice probes. R44 to R46 are held-out
schematic forecasts of both restored-core searches. Their figures are the
reviewers' own, and we have not run those probes or enumerations; our own
searches (study/search/) stand in the last column where they cover a
finding. R30 comes from
a budget probe of the characteriser and a Monte Carlo deck, and R31 to R35
from one reviewer of its remedies, who ran ngspice probes. R36 comes from a
probe of signoff's Monte Carlo rows, and R39 to R43 from one reviewer of the
changes that followed, who ran signoff and ngspice probes; of these we have
run only what the last column names. R37 and R38 come from our own budget
measurements of the library as built. "Open" names the pending rows that
hold the work.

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
       The restored form adopted then, hv_fa_mux10s_1 (fifth multiplexer an
       inverter on the supply), was superseded by R18. See also R12.
     - study/search/network.tcl and tests/network.test (``network-xor-*``
       on XOR of two inputs, ``network-miss-*``, ``network-parse-*``); its
       printout study/search/mux_network.txt (1,953,125 networks, none right,
       56 tie at one missed vector); the per-vector rows of fa_mux10_raw in
       signoff/adders.limits.toml; the ``mbfa`` fault of signoff/adders.toml
   * - R2
     - The vector period decides the energy ranking. A 0 passed by a PMOS sits
       near 1.0 V after microseconds, and the restoring inverter then draws
       about 30 uA, so doubling the period doubles a pass adder's energy.
     - high
     - One 10 ns period at every corner. Switching energy in a fixed 5 ns
       window after each edge, less the static current of the new state.
       Static power per vector reported apart. Levels read at the end of each
       period, with the DC operating point beside them. R17 later moved the
       subtracted current to the end of the window.
     - tests/study_hand.test: ``study-hand-energy`` (an hv_inv_1 chain on
       100 fF against C V^2 / 2 by hand), ``study-hand-period-adder`` and
       ``study-hand-period-pmos`` (10 ns against 20 ns, within 5%) and
       ``study-hand-static`` (static power against the Liberty's leakage);
       tests/study.test ``study-energy-*``; doc/study.rst
   * - R3
     - At ss a degraded pass level may never cross 50% of the restoring
       inverter, so a delay measure fails, and the architecture did not say
       whether the transition is dropped or voids the deck.
     - high
     - Raw cells are timed at their restoring inverter's output. A transition
       that does not cross within its period is a functional miss, never
       dropped. One deck per topology and sample.
     - tests/study.test (``study-miss-*``, ``study-raw-*``: a crossing past
       its period and an output that never crosses are misses, listed with
       their vector pairs); tests/study_hand.test ``study-hand-never`` (an
       NMOS-passed 1 under 50% in a real run); one folder and process a
       Monte Carlo sample (signoff spec rows of signoff/mc.limits.toml). Raw
       cells and their restoring inverters are open: release2:fa_mux10_raw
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
       recorded in doc/template.rst; ``-distance 16`` since hv_fa_mirror_1
       (13.92 um) found no room between taps 30 sites apart.
     - block/flow.tcl; signoff routed (the kit's DRC with LU.a and LU.b, and
       LVS) on the routed block; doc/block.rst also has a probe with the old
       ``-distance 30`` and no end caps
   * - R6
     - The Monte Carlo and the whole CI did not fit in 60 minutes on two cores.
     - high
     - Budgets in CPU seconds per unit of work, one deck per topology, a short
       sequence in CI and the full one in ``make mc-full``, a stated maximum
       step checked once against a fine step.
     - doc/budget.rst, every step of CI with its run, the Monte Carlo per
       sample included; the study bench's 20 ps step against 2 ps runs in
       doc/study.rst; the Monte Carlo's step against 1 ps runs,
       study/mc/choice_NAME.txt; the short walks study/mc/NAME.txt in CI and
       the 56 transitions in ``make mc-full``; open: release2:budget_study,
       release2:mc_full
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
       any cell); signoff routed LVS of the block, whose wells are tied only by
       hv_tap
   * - R8
     - A zero-spread check over every figure fails clean runs, because flags,
       rail levels and area never vary; a raw adder with one working sample
       has no sigma.
     - medium
     - The check looks at each topology's delay and a probe device's drain
       current. Sigma needs two functional samples, or reads "not computed".
     - The probe's binding sigma row (``mc_probe_sigma``, at least 0.1% of
       the nominal current) and the delay sigma rows of the static cells in
       signoff/mc.limits.toml; flags and rail levels carry no spread row.
       tests/study_mc.test: sigma with one functional sample reads "not
       computed"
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
     - The architecture kept hv_fa_mux10_1, a library cell with the
       supply-free core, in signoff/pending for a logic check it can never
       pass. No release is cut while pending holds a row, so Release 2 and
       every later release would be blocked for good, and hv_fa_mux10s_1
       beside it would not clear the row.
     - high
     - hv_fa_mux10_1 is dropped. The supply-free core exists only as the study
       cell fa_mux10_raw, whose missed vectors are a study finding. The
       restored library cell named then, hv_fa_mux10s_1, was superseded by
       R18, and the library cell is now hv_fa_mux_1.
     - The pending list holds no row for hv_fa_mux10_1; fa_mux10_raw's
       misses and margins are listed by the study report (MISSES, RAW CELLS)
       and gate nothing
   * - R13
     - In a restored pass-transistor cell an input that does not switch can
       still carry the output's charge: in the multiplexer cell (then
       hv_fa_mux10s_1, now hv_fa_mux_1 after R18) with A=0, B=1 and CI
       rising, the carry multiplexer charges its node from pin B. Liberty has
       no term for B's driver, so a block with a weak driver on B is slower
       than its model. The second review estimated 50 ps for 5 kohm and 15 fF;
       we have not simulated it.
     - medium
     - Every restored pass-transistor library cell gets an inverter on every
       input, so that its pins drive gates only; by self-duality its outputs
       are then the true S and CO. The raw study cells stay unbuffered. A
       testbench of hv_fa_mux_1 with that vector and B driven through 5 kohm
       and 15 fF is run against its Liberty arc, and R20 adds hv_fa_tg_1.
     - study/quiet.tcl and tests/quiet.test (``quiet-run-tt`` on
       hv_fa_mirror_1, ``quiet-run-core``: an unbuffered core is slower with
       B driven). Its run on hv_fa_mux_1 is open with the cell:
       release2:hv_fa_mux_1, and for the other restored cells:
       release2:hv_fa_xor_1, release2:hv_fa_tg_1
   * - R14
     - The study's delay named no start node. Measured from the cell's pins it
       hides the load that pass-transistor inputs put on hv_buf_2, and a
       transition that changes two or three inputs has several pin crossings.
     - medium
     - Delay runs from the common 50% point of the ideal ramps ahead of
       hv_buf_2 to the last 50% crossing of each output that must change.
     - tests/study_hand.test: ``study-hand-delay`` (one transition of the
       mirror adder against a hand-written deck's crossings) and
       ``study-hand-slow-edge`` (a 1 ns ramp raises the delay figure);
       tests/study.test ``study-worst-*``; the fault ``worst_delay_min``
   * - R15
     - The characterisation budget assumed about 2,000 table points. An adder
       has 15 to 18 non-unate arcs, one for each side state, so counted as
       table values it needs 750 to 900 a corner. The reviewer put the
       library at tt and ss at 27 to 48 minutes on two cores, against the 9
       minutes budgeted, and the total then passes 60 minutes.
     - high
     - We count transients, not table values. One transient that switches
       one input under one side state gives both edges of S and CO at one
       slew and load, so an adder needs 3 inputs x 4 side states x 25 points
       = 300 transients a corner. One ngspice process runs each table, with
       ``alter`` between points. The reviewer measured 0.35 CPU s per adder
       transient at a 10 ps step and 0.03 CPU s per small-cell point, about 7
       minutes on two cores for the four adders at tt and ss.
     - doc/budget.rst counts the transients from the real arc list.
       Open: release1:budget_char, and hv_fa_mux_1's count with its cell
       (release2:hv_fa_mux_1)
   * - R16
     - fa_mux10_raw misses a vector in every sample by design, so no sample
       has a delay. A zero-spread check on every topology's delay either
       cannot run or compares identical placeholders, and it then fails every
       clean CI run and the clean copy of the repeated-seed fault.
     - high
     - The check runs on the probe device's drain current in every deck, and
       on a topology's delay only where two or more samples have one. The
       report names each topology whose delay spread was not checked, and
       why.
     - The probe's sigma row runs on every CI run; the delay sigma rows
       bind only for the static cells, whose samples all time a delay. The
       report gives "not computed" with its reason below two functional
       samples (tests/study_mc.test). The raw cells, whose delay spread goes
       unchecked, are open: release2:mc_mux
   * - R17
     - The fix of R2 subtracts a current read at the end of the period, while
       a degraded level is still creeping. In the reviewer's tt probe, a PMOS
       passing a 0 into hv_inv_1 read 1.30 V at 2 ns, 1.18 V at 10 ns and
       1.16 V at 20 ns, and the switching energy came to 0.41 pJ with a 10 ns
       period and 0.46 pJ with 20 ns. They are 12% apart, so the two-period
       check fails for pass-transistor cells.
     - medium
     - The subtracted current is read at the end of the 5 ns window itself.
       Both terms then come from the same window, and the period drops out.
       The creep left at the end of the window is reported apart.
     - tests/study_hand.test ``study-hand-period-pmos``: a PMOS passing a 0
       into hv_inv_1 gives the same switching energy at 10 ns and 20 ns
       within 5%, while adding its creep moves the figure by more than 5%;
       tests/study.test ``study-energy-2``
   * - R18
     - The restored multiplexer cell of R12, hv_fa_mux10s_1 (an inverter on C
       and two-transistor multiplexers), fails the logic check. With the carry
       multiplexer selected by X, vector 010 entered from 011 or 110 leaves CO
       at 2.07 V (tt), 1.92 V (ss) and 2.14 V (ff), which the restoring
       inverter reads as 1, because the 0 on X arrives through a PMOS at
       1.15 V. Pass devices four times wider did not help. Selected by XN,
       vector 101 reads 1.62 V at tt and is wrong at ss. These are the
       reviewer's figures.
     - high
     - A restored cell's core is the nearest form of the raw core that is
       right on all 56 transitions at tt, ss and ff, found by the study's
       search and confirmed with real devices before the cell enters the
       library. For the multiplexer adder this is hv_fa_mux_1: an inverter on
       C, two-transistor multiplexers for X, XN and SUM, and a
       transmission-gate carry multiplexer selected by X and XN (12 core
       devices), plus the input and output inverters. Its documentation
       states that it breaks the paper's claims of ten transistors and no
       supply connection. This replaces the library cell of R12. The
       12-device core named here was then found to fail too (R23), so the
       library core is the ordered search's pick.
     - study/search/core.tcl, printout study/search/mux_core.txt: R18's core
       is core_19 (22 devices) and fails at tt. signoff logic on
       hv_fa_mux_1 is open: release2:hv_fa_mux_1
   * - R19
     - The planned hv_fa_xor8_1 could never pass the logic check. The
       reviewer enumerated all 625 carry modules of two NMOS pass
       transistors, with gates and sources among A, B, CI, the first XOR node
       and S, and with ideal switches none drives CO on all eight vectors (the
       best leave it floating on two). With real devices the first XOR node
       sits at 1.1 to 1.2 V for its 0 at A=B=0, so the module passes CI=1
       only to about 0.4 V and CO can keep a 1 left from vector 011.
     - high
     - The library cell is hv_fa_xor_1: the two 3-transistor XOR gates with a
       full-swing carry select (an inverter on the first XOR node driving a
       transmission-gate carry multiplexer), as the study's search confirms,
       with input and output inverters. fa_xor8_raw keeps the paper's
       double-NMOS module, and the study lists its misses.
     - Release 2, open: release2:xor_search, release2:fa_xor8_raw,
       release2:hv_fa_xor_1 (signoff logic)
   * - R20
     - The restored transmission-gate cell was allowed to take the
       complements of A and CI from its input inverters. One polarity of each
       then comes from the pins into transmission-gate data inputs, and with
       pins A=0 and CI=1 a rising B charges the sum node from pin CI. This is
       the quiet-pin case of R13.
     - medium
     - hv_fa_tg_1 keeps the core's own inverters behind its input inverters
       (30 devices), and the quiet-pin testbench of R13 also runs on its B to
       S arc.
     - Release 2, open: release2:hv_fa_tg_1
   * - R21
     - The paper check had no rule for a match. The quoted 71.06% recomputes
       to 71.087% against the 10T row (71.09 rounded, 71.08 truncated), so an
       exact match would call that claim unreproduced. Table 2 truncates its
       power-delay products (1.77187 is printed 1.771), and a 2% tolerance
       would accept 16.5% for the hybrid row's 16.72%. The 8T text gives three
       levels, and a single comparison hides the other.
     - medium
     - Values are recomputed at full precision, and each claim is printed
       with the nearest row and column and the difference. A percentage
       reproduces within 0.05 percentage points or one unit of its last
       printed digit, whichever is larger. A power-delay product reproduces
       within one unit of its last printed digit. Both 8T comparisons are
       printed.
     - Release 2, open: release2:paper_check (tests just inside and just
       outside each limit)
   * - R22
     - In signoff's help, an analog cell defaults to a block that ties its
       own wells. The raw adders in signoff/adders.toml are tapless, so drc
       would report LU.a and LU.b on them in every run.
     - medium
     - Each raw cell in adders.toml is a row cell (``row = true``) with
       ``tap = "hv_tap"``.
     - signoff drc on fa_mux10_raw in signoff/adders.toml
   * - R23
     - A schematic probe of the whole restored cells at tt, ss and ff found
       that R18's 12-device core holds CO but not S. Its two-transistor SUM
       multiplexer passes a PMOS-degraded 0 from XN, so at vector 100 the
       node ahead of the S inverter sits high, S reads about 1.0 V at tt
       (0.57 V at ss) depending on the entry, and the cell draws up to
       639 uA. R18's probe had read CO only.
     - high
     - The library core is whatever the study's ordered search picks: the
       candidate with the fewest devices that meets the three restored-core
       criteria (S and CO right, every gate-driving core node within 10% of
       its rail, static current under 1 uA) at tt, ss and ff on all 56
       transitions. R18's core is one candidate.
     - study/search/mux_core.txt: core_19 fails at tt in period 1 on node x
       (2.417 V, an NMOS-passed 1) before S is judged; tests/core.test
       ``core-list-2``. Open: release2:hv_fa_mux_1 (signoff logic)
   * - R24
     - The same probe on R19's form (two 3-transistor XOR gates, an inverter
       on the first XOR node driving a transmission-gate carry select) holds
       CO but misses S at 010, 011 and 101 from every entry at tt. The first
       XOR's fight at inputs (1, 0) carries through the second XOR, and a
       6.4 um pass PMOS still misses 011 and 101 at every corner.
     - high
     - As R23, hv_fa_xor_1's core is the ordered search's pick, with a
       regenerating inverter after each 3-transistor XOR and a
       transmission-gate XOR among the restoring changes.
     - Release 2, open: release2:xor_search, release2:hv_fa_xor_1
   * - R25
     - The first candidate list of the restored multiplexer core (each
       multiplexer two-transistor or transmission-gate, XN a multiplexer or
       an inverter on X) kept the supply-free X network in every candidate.
       A transmission gate has the same switch logic, so every candidate kept
       the raw missed vector or gave SUM = 0 at 111, and no core could ever
       be picked.
     - high
     - The candidates start from R18's core, with its inverter on C; the
       supply-free network is no candidate.
     - tests/core.test ``core-list-2`` (R18's core at 22 devices, and
       candidates right with ideal switches) and ``core-ideal-*``
   * - R26
     - With ideal switches about a hundred raw networks tie at one missed
       vector, and with real devices most lose more. Per-vector rows written
       for the seven vectors of the ideal-switch run would fail on the clean
       fa_mux10_raw in every CI run.
     - high
     - The tie is broken by real-device runs on the 56 transitions at tt, ss
       and ff (the fewest missed vectors at any corner, then the best
       worst-case level), and every vector that the pick misses at any corner
       gets a stretch row.
     - study/search/mux_network.txt (56 ties; the pick misses five vectors
       at every corner, two of them by level, 010 and 011);
       tests/network.test ``network-rank-*``; the stretch rows
       fa_mux10_raw_v010 and fa_mux10_raw_v011 of signoff/adders.limits.toml
   * - R27
     - At 10 ns an NMOS-passed 1 ends at 2.40, 2.12 and 2.72 V (tt, ss, ff)
       and a PMOS-passed 0 at 1.23, 1.15 and 1.26 V, so the 10% rail
       criterion rules out every two-transistor multiplexer left in a
       candidate, and a regenerating inverter reading 1.23 V draws 53 uA.
     - medium
     - A keeper on a node that a regenerating inverter reads is a restoring
       change, and a pick equal to another cell's network is stated.
     - study/search/mux_core.txt (keeper candidates, weak at w=0.3u
       l=1.0u, all failing; the two-transistor multiplexers fail on 2.37 to
       2.45 V and 1.19 to 1.23 V at tt); tests/core.test ``core-netlist-2``;
       doc/study.rst (Multiplexer adder) on the pick's network
   * - R28
     - The real-device search was not in the budget: 42 candidates at three
       corners over 56 transitions at about 13 CPU s a run is 1,600 to 2,500
       CPU s.
     - medium
     - Candidates run in order of device count, each stops at its first
       failing corner, and the search ends after the first count that
       passes. It runs in ``make search``, outside CI, on a budget line of
       its own.
     - doc/budget.rst (Searches). Open: release2:budget_search
   * - R29
     - The pick rule was written two ways, the first passing candidate in the
       cell table and the fewest devices then the smaller delay in the text,
       and in list order the first passing candidate had 32 devices where the
       fewest had 30.
     - low
     - One rule everywhere: the fewest devices, then the smaller worst delay
       at tt.
     - tests/core.test ``core-pick-1`` and ``core-pick-2`` (unequal counts
       and unequal delays, each in both orders)
   * - R30
     - A budget probe on a schematic netlist of the mirror adder: 450
       characterisation transients a corner at 0.59 (tt) and 0.73 (ss) CPU s,
       and a Monte Carlo sample on a 13-transition sequence at 7.1 CPU s at a
       10 ps step, so 1,300 samples at Release 3 would take 77 minutes on two
       cores. A repeated ``.option seed`` gave identical waveforms.
     - high
     - S and CO share transients; the Monte Carlo gets a period and step of
       its own. Superseded in part by R31 to R33 and R39.
     - doc/budget.rst, the characterisation and Monte Carlo lines with their
       runs; study/mc/choice_NAME.txt, the Monte Carlo's comparison with a
       1 ps run
   * - R31
     - The characterisation line counted S and CO sharing twice and left out
       the Tcl crossing search, so the total was 56 minutes, not 51.
     - high
     - One characterisation line with sharing counted once, and the remedies
       in order: ngspice's measures, a smaller template study, adder tables of
       4 slews by 5 loads.
     - doc/budget.rst, the characterisation line; Release 1, open:
       release1:budget_char
   * - R32
     - Samples that share an ngspice process, with ``reset`` or
       ``mc_source``, repeat the first draw, so a zero-spread test over one
       process passes a repeated seed, and one aborted transient spoils the
       other samples.
     - high
     - One process a sample. signoff's spec rows with ``samples`` give each
       sample a folder and process of its own (R36).
     - signoff spec rows of signoff/mc.limits.toml, one folder a sample under
       build/signoff/hv/spec/mc_NAME; tests/study.test ``study-seed-3``
   * - R33
     - A 2% rule on one sample's worst delay passed a 100 ps step for the raw
       multiplexer adder at ss with one CO edge 12.8% long, and failed the
       mirror adder at tt. The 2% band is about ten times the mirror adder's
       delay sigma.
     - high
     - The Monte Carlo step is chosen at tt for each topology: every edge
       within 2% of a 1 ps run, every end-of-period level within 10 mV, and
       the spread of the step error over four seeds below a tenth of the
       delay sigma. A full-swing topology runs the shortest period in which
       its nominal outputs settle within 1% of the rail at ss.
     - study/mc/choose.tcl and its printouts study/mc/choice_NAME.txt (run in
       doc/budget.rst); tests/study_choose.test, candidates just inside and
       past each bound; tests/study.test ``study-settle-*``
   * - R34
     - The 1 ps reference runs stopped with 'Timestep too small' at an input
       edge that lay on the step grid.
     - medium
     - Every input edge and the stop time lie 0.4 ps off the 1 ps grid, and
       an aborted run fails.
     - tests/study.test ``study-deck-2``; tests/study_choose.test (edges and
       stop off the grid of every candidate); char::run_log, tests/char.test
       ``char-guard-run-abort``
   * - R35
     - ``make mc-full`` was stated as 20 CPU hours where its own figures gave
       181 for nine topologies.
     - medium
     - Restated from the chosen periods and steps, and measured by the parts
       that have run.
     - The part summaries study/mc/full_NAME_CORNER.txt and the mc-full line
       of doc/budget.rst
   * - R36
     - signoff's spec rows with ``samples`` already run a bench once a sample,
       each in a folder and process of its own, after a header that selects
       the kit's mismatch section and a fixed seed. An own Monte Carlo runner
       with its own seeds and spread check would write a check that signoff
       makes.
     - high
     - The Monte Carlo is a set of signoff spec rows with ``samples = 50`` at
       tt and ss in signoff/mc.limits.toml. The benches ``mc_NAME`` and
       ``mc_probe`` read signoff's header and write the section and its
       ``*_mm`` variables into each sample's folder. We write no sampler,
       seed or statistic of our own for what the rows check.
     - signoff spec on signoff/mc.limits.toml in every CI run;
       tests/study.test ``study-mc-*`` (header with and without a mismatch
       section or variables, mos_ss_mismatch named)
   * - R37
     - An adder transient of the characteriser cost 1.09 (tt) and 1.49 (ss)
       CPU s at the fixed 5 ps step, on two cores of the slower machine, and
       Release 2 would spend about 29 minutes on characterisation against 18.
       A coarser fixed step is no way out: with only the step changed, delays
       stayed within 0.7% of a 1 ps run at 20 ps, but transitions came out
       15.4% (adder) and 21.9% (hv_buf_2) long, 3.7% and 6.5% at 10 ps,
       which signoff's arcs check would refuse.
     - high
     - Each point gets a maximum step of its own, a tenth of the fastest
       output edge expected from its load and, for a one-stage cell, its
       input slew, in whole ps and never below 5 ps. In CI, the point of
       each cell and corner with the largest step against the transition
       that it times runs again at 1 ps and must agree within 1% or 1 ps, or
       no Liberty is written. ``make char-reference`` compares whole tables
       with a 1 ps run.
     - tests/char.test (step rule, guard bounds and pick, spoiled guard
       runs), tests/char_hand.test hand-2 (the adder at its largest step
       against a hand-written 1 ps deck), the 1 ps comparison of every logic
       cell in doc/budget.rst
   * - R38
     - CI ran every study deck twice, once in ``make study`` and once in
       signoff's spec check on its own extraction: 310 CPU s of a whole run
       with two study cells, and 10 to 12 minutes on two cores at the
       topologies and corners of Release 2 against 4.
     - medium
     - Every study deck runs once, as a ``[[bench]]`` inside ``signoff run``.
       The bench writes its figures into its run folder, and the report is
       written after the run from those files, only from a whole run that
       matches the current build. ``make study`` runs each bench through
       ``signoff sim`` into folders of its own.
     - tests/study.test (report on sign-off and sim folders, missing, cut
       short, foreign and stale folders), tests/make.test (make check and
       make study recipes), the study line of doc/budget.rst
   * - R39
     - The study deck on a 12-transition short sequence cost 4.06 (mirror
       adder) and 1.88 (AOI) CPU s a sample at 10 ns and 20 ps on the faster
       machine, because the 5 ns energy window held the period up; 13
       topologies would average about 3.5 CPU s a sample on the slower
       machine against 1.4, and the 1 ps guard and the raw cells' third
       corner were not budgeted.
     - high
     - The Monte Carlo bench has no energy window, so its period follows
       the settling rule, and its short sequence is a walk through the eight
       vectors that holds the four worst transitions of the nominal run. Its
       line is 2.0 CPU s a sample on the slower machine.
     - doc/budget.rst, the Monte Carlo line per cell and the probe, with
       their run; tests/study.test ``study-mc-1`` (no energy measure in the
       deck), ``study-walk-*``
   * - R40
     - With one sample of four exiting 1, signoff marked the yield, sigma and
       misses rows "not measured" and the spec check still passed, with a
       note. A row with a statistic lists only its result, so nothing was
       left to read for the cells that miss.
     - high
     - A binding ``transitions`` row on every Monte Carlo bench, its minimum
       and maximum the walk's length, so that a voided sample fails CI.
       ``misses`` rows carry no statistic. The report reads each sample's own
       files and fails on any Monte Carlo row marked "not measured".
     - signoff/mc.limits.toml; tests/study.test ``study-walk-5`` (rows equal
       the walks' lengths); tests/study_mc.test (a row marked "not
       measured", a sample folder missing or cut short). The first whole run
       of the Monte Carlo lost 6 of 100 mirror-adder samples to our own log
       check, on gmin stepping that source stepping then completed, and its
       spec check failed as it should (tests/char.test ``char-log-*``)
   * - R41
     - ngspice 45 keeps the first ``.option seed`` that it reads, so a
       fault that writes its seed after signoff's header changes nothing.
     - high
     - tests/faults/repeated_seed.patch puts one fixed seed ahead of
       signoff's header in the deck writer, which every Monte Carlo deck and
       the probe share.
     - The ``[[fault]]`` repeated_seed with ``fails =
       "spec:mc_probe_sigma"``. signoff 1.6c reports the row as an error
       under the patch (all samples alike) and its faults check counts only
       a pass turned to a fail, so the fault is open as a tool row of
       signoff/pending; tests/study.test ``study-seed-1`` to
       ``study-seed-3`` stand in (two seeds give two probe currents, one
       under the patch)
   * - R42
     - ``make study`` through ``signoff run --only spec`` runs every Monte
       Carlo sample as well and empties the folder of the last whole run.
     - medium
     - ``make study`` uses ``signoff sim --out build/study/sim/...``. The
       report takes its folder as an argument, says whether it read a
       ``signoff sim`` or a sign-off run, and takes the Monte Carlo table
       only from a whole run whose inputs match the build.
     - tests/make.test (make study's recipe); tests/study.test
       ``study-report-*``; tests/study_mc.test (no Monte Carlo table from a
       sim folder)
   * - R43
     - Two ``signoff sim`` runs of one bench at two corners collided, and one
       after the other the second deleted the first's samples. A short-walk
       bench cannot run the 56 transitions under the same name, and mc-full
       was stated at half its cost.
     - medium
     - ``mcfull_NAME`` benches of their own in signoff/mc_full.toml, each
       part with its own ``--out``, one summary a part under study/mc/ with
       its run, machine and CPU time.
     - The committed part summaries study/mc/full_NAME_CORNER.txt, doc/study.rst
   * - R44
     - A held-out schematic forecast of the multiplexer core's search, with
       keepers also allowed on the SUM and CARRY nodes, found 28-device
       candidates that pass all three criteria with keepers fighting every
       output transition, the fastest at 2,554 ps worst delay at tt, three
       times the best passing candidate two devices larger. The
       fewest-devices rule would have picked it.
     - high
     - A regenerating inverter is one that replaces a complement
       multiplexer. The input and output inverters are none, so the nodes
       ahead of the output inverters get no keeper.
     - tests/core.test ``core-list-4`` and ``core-parse-4``
   * - R45
     - Read at one time point, the cell's static current swings by about
       16 uA from step to step under the trapezoidal rule while its mean is
       about 0.1 uA, and every passing candidate read 1.57 to 1.75 uA at ff.
     - high
     - The static-current criterion reads the mean over the last 0.5 ns of
       each vector, as the study bench reads supply currents.
     - tests/core.test ``core-judge-7`` (a ringing current whose mean is
       under 1 uA passes though its peak is over) and ``core-judge-6``
   * - R46
     - The held-out forecasts put every multiplexer candidate from 20 to 28
       devices out at tt on a node ahead of an output inverter, with the
       passing 30-device candidates transmission-gate multiplexer networks,
       the transmission-gate adder's kind. For the 8T core, every candidate
       that keeps a 3-transistor XOR is wrong even with ideal switches.
     - medium
     - Both transmission-gate XOR forms are restoring changes of the 8T
       core, and a pick equal to another cell's network up to a swap of
       inputs is stated.
     - study/search/mux_core.txt: no candidate of 20 to 28 devices passes
       tt, and the two that pass are 30-device transmission-gate networks;
       doc/study.rst (Multiplexer adder). Open for the 8T core:
       release2:xor_search
