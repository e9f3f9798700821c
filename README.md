# tocml

tocml is a library of MOS current-mode logic (CML) cells for IHP SG13G2. The cells are drawn for the 1.2 V thin-oxide devices, with sg13_lv_nmos source-coupled pairs on unit tails and rppd loads, and are placed by OpenROAD in rows of their own. Every logic signal is a differential pair (`X` and `X_N`), and a replica bias cell sets the tail current so that the single-ended swing is 0.30 VDD.

The library holds the buffer `tocml_buf_1`, the constant `tocml_tie_1`, the two-input carry cell `tocml_carry2_1` of the recoded carry scheme, the D-latch `tocml_dlat_1`, the gates `tocml_and2_1`, `tocml_xor2_1` and `tocml_mux2_1`, the line driver `tocml_drv_1` and its termination `tocml_term_1`, the converters `tocml_cmos2cml_1` and `tocml_cml2cmos_1` at the block's CMOS inputs and outputs, the bias cell `tocml_bias_1`, the tap `tocml_tap_1` and the fills `tocml_fill_1` to `_8`. The reference manual `doc/library.rst` says which views a block reads, how one bias cell serves at most 128 unit tails, how PDN powers a block down, what the taps and the supply grid need, and how a cell is added.

Each cell is generated from one Python description in `cells/`, checked against the template record `template.toml`, and drawn with gdsfactory and ihp-gdsfactory. The CDL, LEF, Verilog and Liberty views are committed under `views/`, and GDS, extracted netlists and simulation runs stay in `build/`. The Liberty tables of every output run to 800 ps of input slew and 160 fF of load, and 160 fF is its `max_capacitance`. The library is signed off by `signoff` after extraction.

## Building

Two commands do all of the set-up and the work.

| Command | Does |
|---|---|
| `make` | builds every view, extracts and characterises the cells, runs the width study and `signoff run signoff/tocml.toml` |
| `make test` | runs the unit tests in `tests/`, then the same build and sign-off |

The Python environment `.venv` is made by `make` on first use, from the pyenv interpreter 3.12.1. It is found through `$PYENV_ROOT` or `pyenv root`, and setting `PYTHON312` to another 3.12 interpreter overrides both. The packages are installed with uv:

- `gdsfactory~=9.51.0`
- `gplugins[sax]~=2.1.0`
- `pdk-schema`
- `scikit-rf`
- `ihp-gdsfactory==2.0.1`, installed with `--no-deps` after the others
- `pytest` and `pytest-xdist`, which runs the unit tests on every core

The environment is made again when `pyproject.toml` changes.

The cells of the library are the descriptions that `MODULES` in `tocml/library.py` lists. The Makefile asks `python -m tocml.library` for the names, and each bench script takes the cells that its deck places. `signoff/tocml.toml` keeps its own list in `[library] cells`, which `tests/test_cell_lists.py` compares with the library, together with the cells that the rowtest generator, the decks and the other entries of that file name.

Each stage is also a target of its own (`env`, `unit`, `views`, `loop`, `study`, `extract`, `lib`, `verilog`, `block`, `signoff`), run in that order by `make test`, and each appends its wall and CPU time to `build/ci/stages.tsv`. The `extract` stage also extracts the kit cells that `signoff/kit.toml` lists, the nearest sg13g2_stdcell cells of the library's, for the compare bench. The `study` stage simulates the two-level cells on the schematic at the pair widths that they are not drawn at (see Pair widths in the reference manual), and the `signoff` target needs it. After `signoff run`, the `signoff` target writes `reports/compare.md` from the figures that this bench wrote at both corners, and fails if either corner's are missing. It then judges the pair widths of the template by the study's figures and those of the drawn widths that the margin bench wrote in this run, and fails where the template does not draw the narrowest width that passes. It then runs the tests marked `extracted` (`tests/test_extracted.py`), which read the netlists that this run extracted and the figures that its compare bench wrote, so they cannot run in the unit stage. It then writes the datasheet again into `build/datasheet.rst` from that run and fails where a figure differs from the committed `doc/datasheet.rst` by more than 1 %. `make update` writes the committed views again after a change to a description or to the characteriser. It makes every view under `build/views/` first and copies them into `views/` only when all of them have been made, so a step that fails leaves the committed views as they were.

## Tools

The following must be on `PATH`, with the ihp-sg13g2 kit in `$PDK_ROOT`.

| Tool | Used for |
|---|---|
| `signoff` | sign-off, and the extracted netlists that the characteriser reads |
| ngspice | characterisation and benches |
| KLayout | the kit's DRC deck |
| Magic | extraction for LVS and parasitics |
| netgen | LVS |
| OpenROAD | place and route of the blocks |
| KLayout's Python (`$PYTHON_EXE`) | the GDS of a routed block |

## Blocks

`rowtest` is a block of every row cell, placed and routed so that `signoff` has a routed block to check until the demonstrator replaces it. `make block` builds it in five steps, all of which write under `build/rowtest/`.

1. `blocks/rowtest/generate.py` writes the netlist and the template's values for the flow, with buffers on every net whose load would exceed its driver's `max_capacitance` (see Loads and buffers). It reads the Liberty files in `views/lib`, or in the folder that `LIB` names (`make block LIB=build/views/lib`). The netlist must equal the committed `blocks/rowtest/rowtest.v`, so a change to the generator or to the Liberty files is committed with the netlist that it writes.
2. `blocks/flow.tcl` places and routes the block in OpenROAD (`openroad -exit -no_init blocks/flow.tcl` with `BLOCK=rowtest`) and writes `rowtest.odb` and `rowtest.def`. Its log is `flow.log`.
3. `blocks/gds.py`, run with KLayout's Python, writes `rowtest.gds` from the DEF and the cells' GDS in `build/gds/`, so `make views` must have run first.
4. `blocks/rails.py` checks the supply grid of the routed DEF and fails the build on a violation or on a DEF that it cannot read.
5. `blocks/timing.tcl` reads the routed database and both Liberty files into OpenSTA in OpenROAD, extracts the routed wires into `rowtest.spef`, times paths that enter a cell through an `_N` pin (see Timing through `_N` nets) and checks every output's load with the routed parasitics. Its log is `timing.log`, and its paths and loads are in `timing.rpt`. The tests marked `routed` (`tests/test_timing.py`) then run the script on the routed block with altered Liberty files, so they run in this stage and not in the unit stage.

The netlist holds one `tocml_bias_1`, which drives VBN, chains of `tocml_buf_1` that split into fan-out trees, the first layer of a 3-bit adder (a `tocml_and2_1` for each bit's generate term a b and another with exchanged nets for its not-kill term a + b, and a `tocml_xor2_1` for a xor b), two `tocml_carry2_1` that combine the three groups, two `tocml_mux2_1` that select each upper bit's sum by the carry into it, a divide-by-two of two `tocml_dlat_1` on a buffered clock input, a `tocml_tie_1` with two buffers, and a path from the CMOS input `cin` through `tocml_cmos2cml_1` and a `tocml_drv_1`, whose routed pair ends in a `tocml_term_1` and a buffer, to `tocml_cml2cmos_1` and the CMOS output `cout`. Every other chain input and leaf output is a pair of block pins, and PDN is a block pin. The generator refuses a netlist that breaks the connection rule of the line driver (see Line driver and termination in `doc/library.rst`). The generator places all buffers itself, and the flow runs no repair_design, resizing or buffering, because OpenROAD cannot buffer a differential pair.

The flow sizes the core for 55 % utilisation and makes rows of `tocml_site` that alternate in orientation, with tracks of 0.48 um in X and 0.42 um in Y on Metal1 to Metal5. A `tocml_tap_1` is placed at each row end, and the gaps are filled with the `tocml_fill_*` cells after placement. The flow stops when a row cell is missing from the placed block.

The supply grid follows the rail budget of the architecture.

| Item | Value |
|---|---|
| Rails | Metal1, 0.9 um, along every row edge |
| Straps | Metal4, 1.8 um, to both die edges, where they are the VDD and VSS pins |
| Strap pitch | 8.64 um for each net, VDD and VSS straps alternating |
| Via stacks | Metal1 to Metal4 at every crossing of a rail and a strap of its net, 2 by 4 cuts at each level |

Where a cell has its own Metal2 or Via1 next to a rail, a via stack cannot be placed beside it, so the flow moves all straps together to the first offset that clears every such cell. VBN and PDN run along each row on the cells' own Metal3 tracks, joined by abutment. Only the tap cells' VBN and PDN pins are on the nets while the router works, and it joins the rows through them. The other cells' pins are put back on the nets before the DEF is written. With every cell's full-width pin on these nets, pin access took several minutes.

The rail check solves the resistor network of each supply: rail and strap segments, via cuts and the die-edge ends of the pins. Each cell's current enters its rail at the cell's centre, 120 uA for each tail of its description and 0.25 mA for the bias cell (`BIAS_CURRENT = 0.25e-3` in `blocks/rails.py`, the 0.240 mA of an operating point of its extracted netlist at tt and 25 C, rounded up). A line driver's current leaves by its own VSS but enters by VDD at its termination, so the driver draws only from VSS and the termination only from VDD. Resistances are the largest sheet and via resistances of the process specification (sections 2.13 and 2.14), raised to 125 C by the sheet's temperature coefficient. The check reports the worst segment of each layer, the worst cut of each via level and the largest VSS difference between the bias cell and a tail, against the limits below.

| Item | Limit |
|---|---|
| Metal1 wider than 0.36 um | 0.5 mA a micrometre of width |
| Metal2 to Metal5 wider than 0.3 um | 1 mA a micrometre of width |
| Via1 to Via4 | 0.2 mA a cut |
| VSS difference, bias cell to any tail | 3 mV |

These are half of the ratings of the process specification (section 2.15). `signoff` checks the routed block itself through `[routed]` in `signoff/tocml.toml`, which names `build/rowtest/rowtest.odb` and `build/rowtest/rowtest.gds`.

### Loads and buffers

Every output of a block must drive at most its `max_capacitance`, counting the Liberty capacitance of every pin that it drives and the routed wire. The generator estimates the load of each output as the sum, over the input pins on its net, of their Liberty `capacitance` (the larger of the tt and ss values) and a fixed wire of `WIRE_PER_SINK` for each pin. A block output adds the output load of the timing script (`OUTPUT_LOAD`, which the generator writes into the flow's settings) and one more wire. The limit is the smaller of the two corners' `max_capacitance`. The wire figure is the largest wire capacitance for each sink that OpenRCX found on the routed `rowtest`, rounded up. The tie's outputs are constant and have no arcs, so the Liberty gives them no limit and the generator sets none. The termination and the bias cell have no Liberty view, so their pins add only wire, and the line driver's tables already hold its termination.

Where a net is over its limit, the generator moves its sinks behind new `tocml_buf_1` cells. Both nets of a pair move together, and each pin goes to the buffer's net of its own polarity, so the function of the block does not change. As many sinks stay on the driver as fit beside the buffers, and where the driver cannot hold enough buffers they form a tree. A termination and a block output stay on their driver. The generator fails with one line for each output that it cannot fit, naming the instance and pin, where one sink with its wire exceeds the limit of a buffer, where a buffer within its limit can drive only one of the loads, or where a single net, such as the CMOS output of `tocml_cml2cmos_1`, is over its limit.

After routing, `blocks/timing.tcl` checks the loads again. OpenRCX extracts the routed database once with the rules of the flow's ihp-sg13g2 platform (`$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules`), and the same SPEF is read at tt and ss, because the rules do not follow the corner. `report_check_types -max_capacitance` then gives the load and limit of every output at each corner. The script prints the largest load at each corner and fails with a line `timing: max capacitance: PIN at CORNER, LOAD fF against LIMIT fF` for every output over its limit. It also fails when the rules are missing, when the extraction warns or writes no SPEF, when `read_spef` prints anything, or when a driver has no parasitics. VBN and PDN are the exception to the last rule, because their pins join by abutment off the routed wire. OpenRCX reports that the wire of VBN starts at no pin (RCX-0114), because the flow routes VBN while only the taps' pins are on it. The script prints this as expected and lets it pass, since VBN has no arcs. The Liberty files hold no `max_transition` or `max_fanout`, so OpenSTA's `-max_slew` and `-max_fanout` checks have nothing to report and are not run. The extraction of `rowtest` takes under 0.1 s on two cores.

### Timing through `_N` nets

Every arc of the Liberty has a twin from the complement of its input pin, so OpenSTA can time a path that enters a cell through either net of a pair. `blocks/timing.tcl` shows this on the routed `rowtest` at tt and ss. The block has no timing budget of its own, so the script gives every path a clock and nothing more: the pair `clk` and `clk_N` as two clocks of 1 ns, `clk_N` with the inverted waveform, every other input at 0 ns from `clk` with 60 ps edges, every output at 0 ns with the generator's output load, and the routed parasitics. It reports the max and min paths of the cases below.

| Case | Pin entered | Net |
|---|---|---|
| through a buffer chain | `buf2/A_N` | `c0_s1_N` |
| through the select of a carry cell | `carry21/A0_N` | `k1_0_N` |
| setup and hold of a latch at its D_N | `dlat0/D_N` | `div` |
| launched by a latch opened through CLK_N | `dlat1/CLK_N` | `clk_b` |
| through an AND2 used as an OR | `and22/A_N` | `a1` |
| through the upper pair of a multiplexer | `mux20/A1_N` | `p1` |
| from the CMOS input through the converters and the line | `buf55/A_N` | `line_N` |

The script fails when a case has no constrained max or min path, when a path misses its pin, or when `check_setup -verbose` reports anything but the expected warning that the clock pins of the latches each have two clocks, as well as on the loads and parasitics above. The stage also fails on any warning in `timing.log`. Slack is printed but not judged, because the constraints are arbitrary.

## Sign-off verdict

The last line of `signoff run` decides. Only `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, each with its reason, and the run exits 0. `SIGNOFF FAIL` exits 1 and fails `make`.

While the rows of `signoff/pending` stand, a full run ends with `SIGNOFF OPEN`. `signoff` writes the verdict, the figures and the items of every check to `build/signoff/tocml/report.json`, and the rows of the specification with their worst figures to `build/signoff/tocml/spec/table.md`.

## Continuous integration

`.ci/run` installs the Debian packages of any missing tool and runs `make test`, which fails when a target fails, so a failing `signoff run` fails CI. It works with an empty `HOME`. At the end `python3 -m tocml.stages` writes `reports/ci_time.md`, and `.ci/run` prints that report and then `signoff/pending`, which are the last lines of a normal run. The report names the commit and gives the wall time, CPU time and core-minutes of each stage against the budgets of the architecture. It also splits the signoff stage into its checks, the benches of its spec check and its faults. The split is estimated from the times of the tool runs' logs, with the cores shared at each moment among the runs active then, and a missing or unknown log fails the report and so fails CI. The budget of 120 core-minutes is checked on two cores:

    taskset -c 0,1 bash .ci/run

The last measured run, `.ci/run` on a clean clone of commit fd9d058 under `taskset -c 0,1` with an empty `HOME`, whose times are in `reports/ci_time.md`, took 43.3 minutes of wall time, which is 86.6 of the 120 core-minutes, and ended with `SIGNOFF OPEN`.

## Documents

The reference manual is `doc/library.rst`, and the design review table is `doc/design_review.rst`. `reports/compare.md`, written at every run of `make signoff`, sets each cell beside its nearest kit cell. The one-page datasheet `doc/datasheet.rst` is written by `python -m tocml.datasheet` from the last whole `signoff run` and committed.
