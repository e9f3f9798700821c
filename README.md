# tocml

tocml is a library of MOS current-mode logic (CML) cells for IHP SG13G2. The cells are drawn for the 1.2 V thin-oxide devices, with sg13_lv_nmos source-coupled pairs on unit tails and rppd loads, and are placed by OpenROAD in rows of their own. Every logic signal is a differential pair (`X` and `X_N`), and a replica bias cell will set the tail current so that the single-ended swing is 0.30 VDD.

Each cell is generated from one Python description in `cells/`, checked against the template record `template.toml`, and drawn with gdsfactory and ihp-gdsfactory. The CDL, LEF, Verilog and Liberty views are committed under `views/`, and GDS, extracted netlists and simulation runs stay in `build/`. The library is signed off by `signoff` after extraction.

## Building

Two commands do all of the set-up and the work.

| Command | Does |
|---|---|
| `make` | builds every view, extracts and characterises the cells, and runs `signoff run signoff/tocml.toml` |
| `make test` | runs the unit tests in `tests/`, then the same build and sign-off |

The Python environment `.venv` is made by `make` on first use, from the pyenv interpreter 3.12.1. It is found through `$PYENV_ROOT` or `pyenv root`, and `PYTHON312=/path/to/python3.12` overrides both. The packages are installed with uv:

- `gdsfactory~=9.51.0`
- `gplugins[sax]~=2.1.0`
- `pdk-schema`
- `scikit-rf`
- `ihp-gdsfactory==2.0.1`, installed with `--no-deps` after the others
- `pytest`

The environment is made again when `pyproject.toml` changes.

Each stage is also a target of its own (`env`, `unit`, `views`, `extract`, `lib`, `verilog`, `signoff`), run in that order by `make test`, and each appends its wall and CPU time to `build/ci/stages.tsv`. `make update` writes the committed views again after a change to a description or to the characteriser.

## Tools

The following must be on `PATH`, with the ihp-sg13g2 kit in `$PDK_ROOT` (default `/opt/pdk`).

| Tool | Used for |
|---|---|
| `signoff` | sign-off, and the extracted netlists that the characteriser reads |
| ngspice | characterisation and benches |
| KLayout | the kit's DRC deck |
| Magic | extraction for LVS and parasitics |
| netgen | LVS |
| OpenROAD | place and route of the blocks, once they are built |

## Sign-off verdict

The last line of `signoff run` decides. Only `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, each with its reason, and the run exits 0. `SIGNOFF FAIL` exits 1 and fails `make`.

## Continuous integration

`.ci/run` installs the Debian packages of any missing tool and runs `make test`, which fails when a target fails, so a failing `signoff run` fails CI. It works with an empty `HOME`. At the end it prints `signoff/pending` and writes the wall time and core-minutes of each stage to `reports/ci_time.md`, against the budgets of the architecture. The budget of 120 core-minutes is checked on two cores:

    taskset -c 0,1 bash .ci/run

## Documents

The reference manual is `doc/library.rst`, and the design review table is `doc/design_review.rst`.
