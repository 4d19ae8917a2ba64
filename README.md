# hv: 3.3 V standard cells on IHP SG13G2

`hv` is a standard-cell library on the thick-oxide devices of IHP SG13G2
(`sg13_hv_nmos`, `sg13_hv_pmos`) for 3.3 V logic. We use it to decide which
full-adder topology a 3.3 V arithmetic path should use: the static mirror adder
or the published pass-transistor adders, compared on extracted layouts and
Monte Carlo runs.

Cells are named `hv_<function>_<drive>`. Each has a hand-written SPICE
schematic, a Magic Tcl layout procedure, a LEF written from the layout, and
a Verilog model whose function is written by hand and whose specify delays
come from the Liberty. doc/template.rst gives the cell template,
doc/cells.rst the compound cells, doc/characterisation.rst the Liberty at
tt and ss, and doc/study.rst the adder study's bench and figures.

| Cell | Function |
| --- | --- |
| hv_inv_1 | Y = !A |
| hv_buf_2 | X = A, second stage twice the first |
| hv_aoi21_1 | Y = !((A1 & A2) \| B1) |
| hv_fa_mirror_1 | S = A ^ B ^ CI, CO = AB + CI(A + B); 28-transistor mirror adder |
| hv_tiehi | HI = 1 |
| hv_tielo | LO = 0 |
| hv_tap | NWell and substrate ties |
| hv_fill_1, hv_fill_2 | filler, one and two sites |

## Set-up

On a machine with the tools below, as root, the first command installs the
Debian packages that the project uses and builds every view, and the second
runs the tests and `signoff`:

    apt-get update -qq && apt-get install -y -qq tcl tcllib make time patch gnuplot-nox && make views
    make check

.ci/run uses the same install line.

## Commands

    make                  # GDS, .mag and LEF of every cell, the raw study cells included, under build/
    make views            # also the extracted netlists, Liberty and Verilog
    make block            # places and routes block/hv_block.v (doc/block.rst)
    make study            # each study bench at tt and ss (the raw cells' at tt, ss and ff) through
                          # `signoff sim`, one folder a run under build/study/sim, then
                          # build/study/report.txt from them (doc/study.rst)
    make lef              # copies the built LEF to lef/
    make committed-views  # copies the built Liberty and Verilog to lib/ and verilog/
    make check            # builds, runs the tests, `signoff run signoff/hv.toml` and
                          # `signoff run signoff/adders.toml` (the raw study cells), then writes
                          # build/study/report.txt from those runs' own study folders
    make char-reference   # every Liberty table again at a 1 ps step, compared entry by entry (outside CI)
    make mc-choose        # the Monte Carlo's period and step for each study cell, written to
                          # study/mc/choice_NAME.txt (outside CI; doc/budget.rst)
    make mc-full          # 500 Monte Carlo samples of each study cell on the 56 transitions at tt, ss,
                          # ff, sf and fs, one part a cell and corner (outside CI; doc/study.rst)
    make mc-full-PART     # one part, as make mc-full-hv_aoi21_1_tt, with its summary in study/mc/
    make mc-full-list     # one command a part
    make search           # the multiplexer adder's network search and ordered core search with real
                          # devices, printouts to study/search/ (outside CI; doc/study.rst)

`make study` never calls `signoff run --only spec`: that would run every
sample of the spec rows and empty build/signoff/hv, the folder of the last
whole run.

The parts of `make mc-full` are days of one machine in all, so each runs
alone in its own folder under build/mc_full. Parts can run side by side with
`make -j`, and `make mc-full-list` prints one command a part, so that the
list can be spread over several machines (for example with GNU parallel's
`--sshloginfile`, or as jobs of a cluster's batch queue), each holding a
built clone. We have run the parts only on one machine here, never spread
over several.

## Tools

- Magic 8.3 with the kit's technology and device generators
- netgen and KLayout (used by `signoff`)
- ngspice 45, timed by GNU time (/usr/bin/time), for the Liberty and the study
- OpenROAD, for the routed block
- Tcl 8.6 with tcllib
- Python with KLayout's `klayout` module, named by PYTHON_EXE (default
  `python3`), for the check of each written GDS against its LEF, the block's
  GDS merge and its picture
- GNU patch, for the planted bugs that tests apply to copies
- gnuplot, for the study report's Monte Carlo histograms
- `signoff`, the project's sign-off command. Only a run whose last line reads
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails
  is listed in signoff/pending.

PDK_ROOT must hold ihp-sg13g2; the Makefile takes /opt/pdk when it is unset. The cell list is kept once, in the `[library]`
table of signoff/hv.toml; the Makefile and the tests read it from there.
