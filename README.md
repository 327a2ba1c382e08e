# Clerva SG13G2 hardened cells and checking decks

Clerva is a small library of upset-hardened and symmetric standard cells for the IHP SG13G2 process, and a set of KLayout checking decks that you can run on any SG13G2 cell library. The cells sit in the same 3.78 um rows as sg13g2_stdcell and abut its cells. The decks check the row template, the transistor sizing of NAND and NOR gates, and the layout hardening of DICE (dual interlocked storage cell) latches and flip-flops.

The library is built from source. Every cell is drawn by a klayout.db script, extracted by `signoff extract` and judged by `signoff run`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in signoff/pending, which CI prints on every run.

## Set-up

You need the tools of the chip machine: KLayout, ngspice 45, Magic, Netgen, GNU Make, Python 3.11 or newer, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). The `signoff` command must be on your PATH. It is the project's sign-off tool and is required: the library is never signed off without it.

Two commands do all the work. Each creates `.venv` from requirements.txt when it is missing, and `make test` also creates `.venv-lclayout` from lctech/requirements.txt.

| Command | What it does |
|---|---|
| `make` | the main job: draws every cell, writes the LEF views, extracts the cells, fits the device ratio and prints the transistor widths it gives |
| `make test` | runs the lclayout rule confirmation and trial when their sources changed, the tests (pytest in .venv, then in .venv-lclayout), then `signoff run signoff/clerva.toml` |

Single steps have targets of their own. `make gds CELL=nand3_sym_1` draws one cell, and `make views` copies the built LEF files into cells/.

| Target | Writes |
|---|---|
| `make gds` | build/gds/CELL.gds |
| `make lef` | build/lef/CELL.lef |
| `make extract` | build/extracted/CELL.spice, by `signoff extract` |
| `make ratio` | build/ratio/CORNER.json, K and V_T of sg13_lv_nmos and sg13_lv_pmos |
| `make widths` | prints the width derivation of every cell from the typical corner's ratio |
| `make views` | cells/CELL/CELL.lef, the committed copy |
| `make lclayout-env` | .venv-lclayout, the environment for LibreCell's lclayout |
| `make lclayout-rules` | reports/lclayout_rules.md and build/lclayout_rules/, the rule confirmation of the lclayout technology file |
| `make lclayout` | reports/lclayout.md and build/lclayout/, the lclayout trial on the combinational cells |
| `make lclayout-test` | runs the tests that import lclayout, in .venv-lclayout |

Everything generated goes into build/, which is never committed, apart from the short reports in reports/ that name the command that wrote them. signoff writes its report to build/signoff/clerva/report.json.

## Cells

| Cell | Function | Kit counterpart | Sizing policy | Widths (um) |
|---|---|---|---|---|
| nand3_sym_1 | Y = !(A & B & C) | sg13g2_nand3_1 | equal rise and fall, K_N/K_P = 3 | W_N 0.74, W_P 0.53 |
| nor3_sym_1 | Y = !(A \| B \| C) | sg13g2_nor3_1 | equal rise and fall, K_N/K_P = 1/3 | W_N 0.175, W_P 1.12 |

Each cell keeps the worst-edge drive of its kit counterpart. The other width follows from the conductance ratio r = K'_n/K'_p that `make ratio` measures at the typical corner, using the equivalent-inverter analysis of Static CMOS Logic Circuits, Section 4.4. Every device has L = 0.13 um.

Cell sources are in cells/CELL/: the schematic CELL.cdl, the layout script CELL.py, the sizing policy policy.toml, the Verilog model CELL.v and the LEF abstract CELL.lef. The layout scripts read every rule value from the kit's own rule file at run time, and the row template from decks/rules/sg13g2_row.toml.

## Results

Device fit from `make ratio` (square-law fit of sqrt(I_D) from |V_GS| = 0.6 V to VDD, |V_DS| = VDD, W/L = 1/0.13):

| Corner | K_n (uA/V^2) | K_p (uA/V^2) | V_T,n (V) | V_T,p (V) | r = K_n/K_p | I_on,n/I_on,p |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 665.1 | 310.2 | 0.411 | 0.365 | 2.144 | 1.895 |
| slow_1p08V_125C | 459.4 | 240.8 | 0.386 | 0.366 | 1.907 | 1.787 |

With r = 2.144, nand3_sym_1 takes W_P = 2.144 x 0.74 / 3 = 0.529 um, drawn as 0.530 um on the 0.005 um grid. nor3_sym_1 takes W_N = 1.12 / (3 x 2.144) = 0.174 um, drawn as 0.175 um.

Area, from signoff's lvs figures:

| Cell | Sites | Area (um^2) | Kit counterpart | Kit sites |
|---|---|---|---|---|
| nand3_sym_1 | 5 | 9.072 | sg13g2_nand3_1 | 5 |
| nor3_sym_1 | 5 | 9.072 | sg13g2_nor3_1 | 5 |

The gates take the same area as the kit's and carry less gate width on each input (0.74 + 0.53 = 1.27 um on each input of nand3_sym_1 against 1.86 um in sg13g2_nand3_1). Their delay and energy are measured once the characteriser exists.

Sign-off state: drc, lvs, pex, lef, original, abutment, logic, rebuilt and lock pass for both cells. The routed, liberty, arcs and spec checks are open, each with its reason in signoff/pending.

The schematic probes of the second review run apart from CI, because they take about 33 CPU-minutes (`.venv/bin/python -m benches.review.probe`, results in build/review/review.json). doc/design_review.rst gives their figures.

### lclayout

lctech/sg13g2_tech.py is a technology file for LibreCell's lclayout. Every rule value in it is read from the kit's sg13g2_tech_default.json when lclayout loads it, through the table in lctech/rules.py, and the row numbers come from decks/rules/sg13g2_row.toml. The numbers that are lclayout settings and not kit rules (gate pitch, routing weights, grid offset) are in the same file under SETTINGS.

lclayout 0.0.18 crashes in its notch filling with klayout 0.30 and runs with 0.29, while the project keeps klayout 0.30. It therefore has an environment of its own, .venv-lclayout, made from lctech/requirements.txt by `make lclayout-env`. The folder is called lctech/ and not lclayout/, because a project folder with the package's name would hide the installed package on Python's module path. lclayout loads the technology file by path, so it needs the project root on PYTHONPATH. It orders sets of objects by their address, so `make lclayout` runs it with PYTHONHASHSEED=0 under `setarch -R`, which makes the result repeat.

`make lclayout-rules` draws every rule value that the technology file uses, once at the value and once a grid step past it, and runs the kit's run_drc.py once over them. All 25 values are confirmed (reports/lclayout_rules.md, which also lists the kit rules that lclayout has no setting for).

`make lclayout` runs lclayout on nand3_sym_1 and nor3_sym_1, puts each result into the row template with lctech/finish.py, and has signoff judge it through signoff/lclayout.toml. Both results are LVS and LEF clean and 5 sites wide, like the klayout.db cells, but neither is DRC clean, so both gates stay drawn by klayout.db (reports/lclayout.md). The open rules are in signoff/pending.

### Run times

Measured by `bash .ci/run` on a clean clone of commit 2822c7a on 2026-12-19, with an empty HOME, on 8 cores:

| Stage | Wall (s) | CPU, user + system (s) |
|---|---|---|
| venv (pip install) | 20.7 | 20.3 |
| lclayout-env (pip install) | 60.6 | 59.5 |
| layout, LEF, extraction | 3.4 | 4.8 |
| ratio and widths | 0.8 | 2.5 |
| lclayout-rules (one kit DRC run) | 35.4 | 36.5 |
| lclayout (two cells, signoff's drc, lvs, abutment and lef) | 25.6 | 79.3 |
| test: pytest (178 and 42 tests) and `signoff run signoff/clerva.toml` | 78.0 | 163.4 |
| whole CI run | 230 | 372 |

The whole run's CPU is the sum of its timed stages, so it leaves out the apt-get step. Every stage is far inside its line of the plan's budget.

## Packages

requirements.txt holds the Python packages that the project imports (klayout, numpy, pytest). lctech/requirements.txt holds lclayout 0.0.18, klayout 0.29.12 and the packages lclayout pulls in, pinned. lctime is not served by the package registry, so the characteriser will be the project's own, as the plan says.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one folder per cell: schematic, layout script, policy, Verilog, LEF |
| layout/ | the klayout.db cell builder, the kit rule reader and the LEF writer |
| lctech/ | the lclayout technology file, its rule confirmation, the finishing step and the trial |
| reports/ | generated reports that are committed: the rule confirmation and the lclayout trial |
| benches/ | ngspice benches: the conductance-ratio bench, and benches/review/ with the schematic probes of the second review |
| decks/rules/ | rule files of the checking decks, starting with the row template |
| signoff/ | clerva.toml, the locked clerva.limits.toml and the list of open items |
| doc/ | the design review table (design_review.rst) and the changes to the plan that followed it (plan_amendments.rst) |
| tests/ | pytest suites, tests/lclayout/ for the tests that run in .venv-lclayout, tests/cases/ for inputs written here and tests/fixtures/ for inputs taken from elsewhere |
