# Tuvex

Tuvex is a SKY130 standard-cell library built only from thick-oxide devices
(sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, 0.5 um
minimum L) for 3.3 V logic, and a study of which flip-flop costs the least
clock. Every layout is drawn by Python scripts on klayout.db that read one
rule table, `rules/sky130_hv.toml`, with no PCells. Cells stand on a 4.07 um
row of 0.48 um sites (`tuvex_site`) with a 0.37 um met1 pitch, and
OpenROAD-flow-scripts places and routes a test block of them with the
project's own platform.

## 1. Cells

The cells built so far are listed in the following table. Each has a
drawing script in `tuvex/layout/cells.py` or `tuvex/layout/flops.py`, a CDL
schematic in `netlists/` kept as source, a Verilog model in `verilog/` and a
LEF abstract in `lef/` written from the drawn GDS. All of them are
characterised into the Liberty files `lib/tuvex__tt_025C_3v30.lib` and
`lib/tuvex__ss_100C_3v00.lib`, the flip-flops with CLK to Q, setup, hold and
pulse width tables, and their Verilog models are written from the typical
one with specify delays and, for the flip-flops, setup and hold checks.

| cell | function | sites | transistors |
|---|---|---|---|
| tuvex__inv_1 | Y = !A | 3 | 2 |
| tuvex__buf_1 | X = A | 5 | 4 |
| tuvex__clkbuf_1 | X = A, rise and fall delay equal | 5 | 4 |
| tuvex__tap_1 | ties the N-well to VPWR and the substrate to VGND | 3 | 0 |
| tuvex__tie_1 | HI = 1, LO = 0, each through a device channel | 3 | 2 |
| tuvex__fill_1, _2, _4, _8 | fill, rails and wells only | 1, 2, 4, 8 | 0 |
| tuvex__dff_tg_1 | Q = D at CLK rise, transmission gates | 27 | 26 |
| tuvex__dff_c2mos_1 | Q = D at CLK rise, clocked inverters | 27 | 28 |
| tuvex__dff_tspc_1 | Q = D at CLK rise, true single-phase clock with keepers | 36 | 28 |

What the first release still lacks (the study report and its baseline) is
listed in `signoff/pending`. The datasheet is in
`doc/datasheet.rst`. The transmission-gate flip-flop's device widths were chosen with the
ngspice decks in `benches/sizing/` on its extracted netlist
(`bash benches/sizing/run.sh`), which are not part of CI.
`make review` reruns the schematic-level cases of the design review from the
decks in `benches/review/`, and it is not part of `make test` because those
decks are schematic-level records of the plan's review, while the cells' own
benches on extracted netlists are what `signoff` judges.
Each flip-flop's CLK to Q, CLK pin capacitance, clock energy and leakage,
which the specification limits, are measured by the benches `flop_tg`,
`flop_c2mos` and `flop_tspc` (`python3 -m tuvex.study.flop CELL`), which `signoff` runs at
both corners on the extracted netlist. The bench `flop_hold`
(`benches/hold/hold.sp`, written by `python -m tuvex.study.hold --deck`)
stops the clock high and low for 1 ms with each bit stored and holds every
flip-flop to 10 % of the supply and to the leakage limit. The benches
`clocked_hold_tg`, `clocked_hold_c2mos` and `clocked_hold_tspc`
(`python -m tuvex.study.clocked_hold CELL`) simulate the middle hold entry
of each D edge again after a clocked history and compare it with the
Liberty file (datasheet section 4.2). What the TSPC
flip-flop's keepers cost is measured by `python -m tuvex.study.keepers`
(datasheet section 2.8).
The tie cell's power-up and its recovery from the wrong state are judged by
the bench `benches/tie/startup.sp`, and the clock buffer's skew by the bench
`clkbuf` in `benches/clkbuf/`, both of which `signoff` runs at both corners.

## 2. Tools

The library needs the tools in the following table. All of them are
installed with the machine, except the Python packages, which `make`
installs into `.venv` from `requirements.txt`.

| tool | use |
|---|---|
| Python 3.11 (`$PYTHON_EXE`) with klayout.db | drawing, LEF writers, unit tests |
| liberty-parser (PyPI) | reading Liberty in the Verilog writer and the tests |
| `signoff` | sign-off of every view: DRC, LVS, LEF, abutment, extraction, models and specification rows |
| Magic, Netgen, KLayout | run by `signoff` for extraction, LVS and the kit's DRC |
| ngspice | characterisation and benches |
| OpenROAD-flow-scripts (`$FLOW_HOME`) | the flow that places and routes the test block |
| OpenROAD, OpenSTA, Yosys | the routed block, the Liberty reads of the `liberty` item of `signoff run`, and Yosys reading the Verilog models in the tests |
| Icarus Verilog (`iverilog`, `vvp`) | reading and simulating the generated Verilog models in the tests |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints on every run. Every package named in the
request is served here, so none stands in for another. The KLayout Python
module (`klayout`) and liberty-parser are taken from PyPI at the versions
that `requirements.txt` pins.

## 3. Set-up and use

Two commands set up a fresh machine and do all the work:

    make          # every view of every listed cell, the implant arrays and the routed block, into build/
    make test     # unit tests, then signoff run of every configuration

`PYTHON_EXE` names the Python that the virtual environment is made from
(default `python3`). `make lib` runs `signoff extract` on the characterised
cells and then the characteriser, which prints a line as each ngspice
process ends and writes the Liberty files into `build/lib/`. `make verilog`
writes the Verilog models into `build/verilog/`. The committed copies in
`lib/`, `verilog/` and `lef/` must equal the rebuilt ones, so a change to a
cell or to a writer is committed together with the files copied from
`build/`. `make block` runs OpenROAD-flow-scripts from `$FLOW_HOME`
(default `/opt/orfs/flow`) on the test block in `flow/block/` with the
platform in `flow/platform/`, writes everything into `build/block/`, and
checks that nothing under `$FLOW_HOME` changed and that every structural
instance of the block survived. CI runs `.ci/run`, which installs what is
missing, times `make lib` and `make block`, and calls `make test`.

## 4. Sources

The Python sources are in the packages of the following table. Each package
with a command line runs as `python -m tuvex.PACKAGE.MODULE`.

| package | contents |
|---|---|
| `tuvex/` | rule table loader (`rules.py`) and GDS layer map (`layers.py`), which every package uses |
| `tuvex/layout/` | row template, devices and cell drawing scripts |
| `tuvex/views/` | LEF abstract (`abstract.py`), technology LEF (`techlef.py`), Liberty (`liberty.py`) and Verilog (`verilog.py`) writers |
| `tuvex/spice/` | corner model includes (`corners.py`) and the ngspice log reader (`spicelog.py`) |
| `tuvex/characterise/` | the characteriser (`python -m tuvex.characterise`): decks, measurements, setup, hold and pulse width searches (`search.py`) and the process pool |
| `tuvex/study/` | the flip-flop bench (`flop.py`), the held-state bench's deck and figures (`hold.py`), figures of the sizing decks, the design review cases and the tie cell's recovery |
| `tuvex/proof/` | implant continuity arrays and their placement lists, and the routed block's instance check and cell counts (`block.py`) |

The OpenROAD-flow-scripts platform is in `flow/platform/` (`config.mk`,
`make_tracks.tcl`, `pdn.tcl`, `tapcell.tcl`, `setRC.tcl` and the KLayout
layer map `tuvex.lyt`), and the test block in `flow/block/`. Both are
described in `doc/routed_block.rst`.

## 5. Sign-off

`signoff/tuvex.toml` configures the cell library and includes the locked
limits `signoff/tuvex.limits.toml`. The locked files are copies of the shared
lock folder, taken with `rsync -rl --exclude pending ../shared/lock/ .`, and
`signoff run` compares them on every run. `signoff/pending` is the one list
of what is not met yet, each row with its reason.

Its `routed` item judges the final odb and GDS of `make block`: the block
must use every row cell as now drawn and pass DRC and LVS.

`signoff/arrays.toml` judges the implant continuity arrays, whose placement
lists are in `tests/cases/arrays/`. `make arrays` builds their GDS into
`build/arrays/` and writes their instance lists into `netlists/arrays/`
(`python -m tuvex.proof.arrays`). `python -m tuvex.proof.array_lists` writes
the generated placement lists. What the arrays hold, and the run that judged
them, are in `doc/implant_proof.rst`. `signoff run signoff/arrays.toml` ends
SIGNOFF OPEN while its `spec` item `run` stands in `signoff/pending`, because
the analog kind asks for a bench and the arrays have none.
