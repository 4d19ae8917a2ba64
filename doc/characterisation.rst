Characterisation
================

The timing views of ``hv`` come from our own ngspice runs on the netlists
that ``signoff extract signoff/hv.toml`` writes to build/extracted. That is
the netlist that signoff's arcs check simulates again, so no second
extraction enters the Liberty. The characteriser is Tcl, under char/.

Views
-----

=====================================  =====================================
File                                   Contents
=====================================  =====================================
lib/hv_tt_3p30V_25C.lib                tt models, 3.3 V, 25 C
lib/hv_ss_3p00V_125C.lib               ss models, 3.0 V, 125 C
verilog/CELL.v                         function from cells/CELL/CELL.v, with a specify block
=====================================  =====================================

The committed files are copies of build/lib and build/verilog, refreshed
with ``make committed-views``. Their first line names the generator.
signoff's rebuilt check holds them to the files that CI builds.

Each Liberty recipe of the Makefile takes its corner from its own file
name, deletes the file, runs ``tclsh char/char.tcl CORNER --lib FILE`` and
then ``tclsh char/check_lib.tcl CORNER FILE``. The check refuses a file that
is missing, does not parse, is another corner's library (name, nominal
voltage or temperature), or does not hold exactly the cells of the list in
signoff/hv.toml, each logic cell with the pins of its description. The
Liberty depends on cornerMOShv.lib, the kit's hv model and OSDI files and its
.spiceinit, so a changed kit makes it again.

A run of chosen cells (``--cells``) must name its own ``--lib`` and
``--out``, so that it never stands in build/lib for the whole library. A cell
named twice, a ``--lib`` with the other corner's file name, and an extracted
netlist whose ports differ from the pins of the cell's description
(char/library.tcl) are refused.

Runs
----

- One deck for each input and side state, shared by the outputs that it
  switches, and one for the leakage states of a cell. Every point of a table
  runs in one ngspice process, with ``alterparam`` and ``reset`` ahead of
  each point's transient, so the models load once a table.
- Each deck runs in its own folder under build/char/CORNER/CELL, with the
  kit's .spiceinit and ``set num_threads=1`` appended to it, and with
  ``PDK=ihp-sg13g2``. A pool of as many workers as ``nproc`` reports shares
  the cores (``--jobs N`` sets another count).
- One transient a point: the input rises at 100.25 ps and falls half a
  window later, so both output edges come from one run. The input is a
  straight ramp whose 20% to 80% time is the index slew. Each point has a
  maximum step of its own (below).
- ngspice writes each point's waveforms with ``wrdata``. The characteriser
  finds the crossings by linear interpolation between samples.

Maximum step
------------

The maximum step of a point is a tenth of the fastest 20% to 80% output
edge that we expect there, in whole ps, and never below 5 ps. The expected
edge is 4.0 ps/fF times the load at drive 1, and for a cell whose output
stage is driven by its input pins (``stages 1`` in char/library.tcl:
hv_inv_1 and hv_aoi21_1) at least 0.12 times the input slew. A cell with
inner stages (hv_buf_2, hv_fa_mirror_1) gets no slew term, because its
output edge does not follow the input's.

=================  =====  =====  =====  =====  ======
Load at drive 1    2 fF   6 fF   18 fF  45 fF  100 fF
=================  =====  =====  =====  =====  ======
Expected edge      8 ps   24 ps  72 ps  180 ps 400 ps
Maximum step       5 ps   5 ps   7 ps   18 ps  40 ps
=================  =====  =====  =====  =====  ======

A one-stage cell at the 1.2 ns slew runs at 14 ps up to 18 fF. Both terms
lie under every transition of the Liberty of 37fada9 at tt (the least are
19.7, 40.9, 98.2, 212 and 445 ps over the five loads), and ss edges are
slower. Delays hold at coarse steps and transitions do not, because the 20%
and 80% crossings are interpolated between samples; the error grows with the
step against the edge that it times.

Every input edge lies at least 0.25 ps off the whole-ps grid that all steps
share, and the stop time 0.5 ps. With the stop time 0.25 ps short of the
grid, each of the 38 logic-cell decks of a 1 ps run at tt and ss held points
that aborted at their stop time with 'Timestep too small' (6 of the 25
points of hv_inv_1 at ss); with the stop 0.5 ps off, all 950 points of the
same decks ran. Such a run is refused: the log check fails on 'Timestep too
small' and on 'aborted', which ngspice prints without an error line. A
warning that dynamic or true gmin stepping failed stands only when a later
method (true gmin or source stepping) completes the same operating point,
because ngspice warns before each fallback.

Guard
-----

After the tables, the point of each cell whose step is largest against the
least transition that it times runs again at 1 ps. Every delay and transition
of that point must agree within 1% or 1 ps, whichever is larger, or
char/char.tcl fails and writes no Liberty. build/char/CORNER/budget.txt names
each cell's guard point and its largest difference. Because of the 5 ps
floor, the guard point is a point of the smallest load (ratio 0.09 to 0.25),
while the largest differences against a whole 1 ps run are delays at the
largest load (below). The guard therefore does not see the worst entry;
``make char-reference`` does.

1 ps reference
--------------

``make char-reference``, outside CI, runs every table of the library at a
fixed 1 ps step (``char.tcl CORNER --step 1``) into build/char_reference and
compares each delay and transition entry with the Liberty of build/lib
(char/compare.tcl). An entry more than 1% and 1 ps off fails the target, and
the comparison is then left as its .part file. doc/budget.rst holds the
comparison of every logic cell with its run.

Definitions
-----------

================  ==========================================================
Figure            Definition
================  ==========================================================
Delay             input 50% to the last output 50% crossing in the window
Slew              output 20% to 80% around that crossing
Internal energy   supply energy over the window, less the mean supply current
                  of the window's last tenth times its length, less C V^2 of
                  the load on a rising output
Pin capacitance   input charge over the swing, at the third slew and the
                  smallest load, each edge apart
Leakage           VDD current times VDD at the DC operating point of each
                  input state
================  ==========================================================

Leakage below zero is written as 0. The operating point solves the supply
current to ngspice's absolute tolerance of 1 pA. The tie cells' single
states read 1e-18 to 3e-17 A of either sign in our leakage runs at tt and
ss, and came out at -2e-06 and -8e-05 pW at ss before this floor. A state below -1 pA times VDD is an error, because a cell cannot
feed its supply.

A single sample of the supply current is no static figure, because the
trapezoidal rule leaves it ringing by step, by up to 0.2 uA on hv_inv_1.
Hence the mean over the window's last tenth.

A run fails, and no Liberty is written, when ngspice exits with an error, its
log holds an error line or lacks a point's marker, a waveform file is missing,
garbled or ends short of its stop time, an output does not cross a threshold
in its window, or an output ends its window more than 1% from its rail. The
leakage run also checks each output against the cell's function.

Attributes
----------

- ``area`` is the LEF's width times height, written to the last digit
  (hv_buf_2: 3.36 x 5.04 = 16.9344 um2).
- Every input pin has ``max_transition`` at the largest index slew (1.2 ns),
  and every output ``max_transition`` and ``max_capacitance`` at the largest
  slew and load.
- Tap and fill cells are ``dont_use`` and ``dont_touch``, and fill cells are
  ``is_filler_cell``.

Index
-----

- Input slews of 0.02, 0.06, 0.18, 0.5 and 1.2 ns, from the fastest
  hv_buf_2 edge to a heavily loaded hv_inv_1.
- Loads of 2, 6, 18, 45 and 100 fF at drive 1, scaled by the drive
  (hv_buf_2 runs to 200 fF). 2 fF is half an hv_inv_1 input, 100 fF about
  twenty inputs with their wire.

A unate arc with several side states holds, point by point, the slowest of
them. An arc whose sense depends on the side state becomes one arc a side
state, with its ``when``.

==============  ==================================  =====  ==========
Cell            Arcs                                Decks  Transients
==============  ==================================  =====  ==========
hv_aoi21_1      A1 and A2 to Y one side state       5      125
                each, B1 to Y three
hv_fa_mirror_1  12 S arcs (3 inputs, 4 side         12     300
                states, each with its ``when``);
                3 CO arcs of two side states
==============  ==================================  =====  ==========

One deck serves an input and a side state, and every output that the input
switches under it carries the same load and is read from the same
waveforms. An adder's CO switches under two of the four side states of each
input, so those six decks give S and CO together, and an adder corner takes
300 transients instead of 450. The internal energy of a window, less the
load of every output that rises in it, goes to each output's arc, so the
energy of a shared transient stands in both S's and CO's tables.

Verilog delays
--------------

The specify block of each model takes, for every arc, ``cell_rise`` and
``cell_fall`` at the middle of the tt tables (0.18 ns slew, 18 fF times
drive). char/verilog.tcl refuses a Liberty of any corner but tt (name,
nominal voltage and temperature, as the library check reads them), a timing
group with no ``related_pin``, a
related pin that is no input pin of the cell, a path through a pin that the
hand-written model lacks, and a middle entry of zero or below. signoff's
liberty check requires each such delay to lie within the tables' range at
every corner.

Checks
------

- tests/char.test runs the whole characteriser on a stand-in ngspice
  (tests/cases/ngspice_standin.tcl) whose waveforms have a known delay, slew,
  charge and input capacitance, and finds them in the Liberty. The same
  stand-in spoils one point with a missing, truncated or stuck waveform, an
  error line or a failed exit, and each must fail with no Liberty left. It
  also spoils the guard run (missing, aborted, garbled, a failed exit, or a
  delay 2 ps long), and each must fail with no Liberty left.
- tests/char.test holds the step rule to the table above, every deck edge
  and stop time 0.25 ps or more off the grid, the guard's bounds just inside
  and just past 1 ps and 1%, the pick of the larger step against transition
  in either order, and the comparison's bounds, worst entries and refusals.
- tests/char_hand.test runs tests/cases/hand_inv_tt.sp, a deck written apart
  with ``.meas``, Gear integration and a 5 ps step, on hv_inv_1 at tt, and
  compares its rise delay within 2% and rise energy within 5% with the
  Liberty's middle entries. In the run of commit 9a47847 they were 0.1548 ns
  by hand against 0.15483 ns, and 0.04404 pJ against 0.044068 pJ. It also
  runs tests/cases/hand_adder_tt.sp, the adder's S from A under B = CI = 0 at
  a 1 ps step, at the third slew and the largest load, where the per-point
  step is 40 ps, and compares both delays and both transitions within 1% or
  1 ps. S's rise and fall transitions there differ by 13%.
- tests/make.test runs ``make`` on the reference target with a stand-in
  characteriser: an equal reference writes the comparison, a reference whose
  first entry is 10% long fails and leaves only the .part file.
- signoff's logic, liberty and arcs checks simulate the cells again at both
  corners.
