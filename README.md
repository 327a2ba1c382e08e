# Clerva SG13G2 hardened cells and checking decks

Clerva is a small library of upset-hardened and symmetric standard cells for the IHP SG13G2 process, and a set of KLayout checking decks that you can run on any SG13G2 cell library. The cells sit in the same 3.78 um rows as sg13g2_stdcell and abut its cells. The decks check the row template, the transistor sizing of NAND and NOR gates, and the layout hardening of DICE (dual interlocked storage cell) latches and flip-flops.

The library is built from source. Every cell is drawn by a klayout.db script, extracted by `signoff extract` and judged by `signoff run`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in signoff/pending, which CI prints on every run.

## Set-up

You need the tools of the chip machine: KLayout, ngspice 45, Magic, Netgen, GNU Make, Python 3.11 or newer, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). The `signoff` command must be on your PATH. It is the project's sign-off tool and is required: the library is never signed off without it.

Two commands do all the work. Each creates `.venv` from requirements.txt when it is missing, and `make test` also creates `.venv-lclayout` from lctech/requirements.txt.

| Command | What it does |
|---|---|
| `make` | the main job: draws every cell, writes the LEF views, extracts the cells, fits the device ratio, prints the transistor widths it gives, and runs the checking decks on our cells and on sg13g2_stdcell |
| `make test` | runs the lclayout rule confirmation and trial when their sources changed, the study tables, the tests (pytest in .venv, then in .venv-lclayout), then `signoff run signoff/clerva.toml` |

Single steps have targets of their own. `make gds CELL=nand3_sym_1` draws one cell, and `make views` copies the built LEF files into cells/.

| Target | Writes |
|---|---|
| `make gds` | build/gds/CELL.gds |
| `make lef` | build/lef/CELL.lef |
| `make extract` | build/extracted/CELL.spice, by `signoff extract` |
| `make ratio` | build/ratio/CORNER.json, K, V_T and the diffusion and gate capacitance per um of sg13_lv_nmos and sg13_lv_pmos |
| `make widths` | prints the width derivation of every cell from the typical corner's ratio |
| `make views` | cells/CELL/CELL.lef, the committed copy |
| `make decks` | build/decks/, with the hardening deck's report on the kit's library, and in reports/decks/ the template and sizing decks' reports on the kit's library and the sizing deck's worked example |
| `make study` | build/study/thresholds.md and build/study/risefall.md, from `signoff sim` on the risefall and vth benches and the sizing deck's output |
| `make reports` | reports/study/ and reports/decks/hardening_sg13g2_stdcell.md, the committed copies of the study tables and the hardening deck's kit report. Run it after a change that moves one, before you commit |
| `make deck-bench` | prints the time of the template deck and of the kit's DRC over the same GDS of all 84 kit cells |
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

The same bench measures the capacitance per um of width that the sizing deck's delay prediction uses. The drain figure is the charge into the drain of a 1 um device, with the kit's default diffusion geometry, over a full swing with the gate off, divided by VDD. The gate figure is the charge into the gate over a full swing from off to on with drain, source and bulk at the source rail. tests/test_ratio.py holds all four to an AC sweep written in the test, which agrees within 0.03 % at typical.

| Corner | NMOS drain (fF/um) | NMOS gate (fF/um) | PMOS drain (fF/um) | PMOS gate (fF/um) |
|---|---|---|---|---|
| typ_1p20V_25C | 0.912 | 1.686 | 0.750 | 1.427 |
| slow_1p08V_125C | 0.952 | 1.580 | 0.789 | 1.340 |

With r = 2.144, nand3_sym_1 takes W_P = 2.144 x 0.74 / 3 = 0.529 um, drawn as 0.530 um on the 0.005 um grid. nor3_sym_1 takes W_N = 1.12 / (3 x 2.144) = 0.174 um, drawn as 0.175 um.

Area, from signoff's lvs figures:

| Cell | Sites | Area (um^2) | Kit counterpart | Kit sites |
|---|---|---|---|---|
| nand3_sym_1 | 5 | 9.072 | sg13g2_nand3_1 | 5 |
| nor3_sym_1 | 5 | 9.072 | sg13g2_nor3_1 | 5 |

The gates take the same area as the kit's and carry less gate width on each input (0.74 + 0.53 = 1.27 um on each input of nand3_sym_1 against 1.86 um in sg13g2_nand3_1). Their delay and energy are measured once the characteriser exists.

Sign-off state: drc, lvs, pex, lef, original, abutment, logic, rebuilt, faults and lock pass for both cells, and so do the spec rows template_findings_CELL and sizing_policy_CELL of both. The rows risefall_prediction_CELL are judged at both corners from the risefall benches. They pass at typical and miss the specification's 15 % at slow (15.66 % on nand3_sym_1, 16.55 % on nor3_sym_1), as the study section below explains, and both are listed misses in signoff/pending. The faults check plants two patches. The pin-off-track patch (tests/faults/pin_off_track_nand3_sym_1.patch) makes the template row of nand3_sym_1 fail, and the W_N patch (tests/faults/wn_nand3_sym_1.patch), which cuts its three NMOS to 0.53 um in schematic and layout together so that LVS still passes, makes sizing_policy_nand3_sym_1 fail at 28.5 %. The routed, liberty and arcs checks and the other spec rows are open, each with its reason in signoff/pending.

The schematic probes of the second review run apart from CI, because they take about 33 CPU-minutes (`.venv/bin/python -m benches.review.probe`, results in build/review/review.json). doc/design_review.rst gives their figures.

### lclayout

lctech/sg13g2_tech.py is a technology file for LibreCell's lclayout. Every rule value in it is read from the kit's sg13g2_tech_default.json when lclayout loads it, through the table in lctech/rules.py, and the row numbers come from decks/rules/sg13g2_row.toml. The numbers that are lclayout settings and not kit rules (gate pitch, routing weights, grid offset) are in the same file under SETTINGS.

lclayout 0.0.18 crashes in its notch filling with klayout 0.30 and runs with 0.29, while the project keeps klayout 0.30. It therefore has an environment of its own, .venv-lclayout, made from lctech/requirements.txt by `make lclayout-env`. The folder is called lctech/ and not lclayout/, because a project folder with the package's name would hide the installed package on Python's module path. lclayout loads the technology file by path, so it needs the project root on PYTHONPATH. It orders sets of objects by their address, so `make lclayout` runs it with PYTHONHASHSEED=0 under `setarch -R`, which makes the result repeat.

`make lclayout-rules` draws every rule value that the technology file uses, once at the value and once a grid step past it, and runs the kit's run_drc.py once over them. All 25 values are confirmed (reports/lclayout_rules.md, which also lists the kit rules that lclayout has no setting for).

`make lclayout` runs lclayout on nand3_sym_1 and nor3_sym_1, puts each result into the row template with lctech/finish.py, and has signoff judge it through signoff/lclayout.toml. Both results are LVS and LEF clean and 5 sites wide, like the klayout.db cells, but neither is DRC clean, so both gates stay drawn by klayout.db (reports/lclayout.md). The open rules are in signoff/pending.

## Template deck

decks/template.py checks that every cell of a library keeps the SG13G2 row template, so that it abuts sg13g2_stdcell and its pins can be reached on the routing grid. It runs on any SG13G2 library, in KLayout or in Python:

```
klayout -zz -r decks/template.py -rd gds=LIB.gds [-rd lef=LIB.lef] [-rd netlist=LIB.cdl] [-rd cells=A,B] [-rd rules=FILE] [-rd out=DIR] [-rd bench=1]
python3 -m decks.template --gds LIB.gds [--lef LIB.lef] [--netlist LIB.cdl] [--cells A,B] [--rules FILE] [--out DIR] [--bench 1]
```

Every number comes from the rule file, decks/rules/sg13g2_row.toml by default. The keep-out and the spacing across a junction use the kit's own rule values (Act_b, Gat_b, Cnt_b, M1_b) from the kit's sg13g2_tech_default.json, which the rule file names through `$PDK_ROOT`. Without `cells`, every top cell of the GDS is checked.

| Check | What must hold |
|---|---|
| height | prBoundary (189/4) from y = 0 to the row height |
| width | a whole number of sites, lower-left corner at the origin |
| rails | VSS and VDD on Metal1 with pin shape and label, covering their bands over the whole width, with no Metal1 past the outer edge or the side ends and the inner edge in place |
| substrate_tap | the Activ strip and its pSD strip, the pSD reaching exactly its overhang past each side |
| well_tap | the Activ strip, inside NWell and without pSD |
| tap_contacts | a contact of the given size at every site position in both strips, and no other contact in them |
| nwell | NWell at each side edge exactly as the template draws it, edges and overhang |
| pmos_implant | pSD above the substrate tap at each side edge exactly as the template draws it |
| signal_pins | each labelled signal pin shape holds a 0.29 x 0.21 um Via1 landing, either way round, centred on a track point; with a netlist, each port has a labelled Metal1 pin |
| keepout | no other Activ, GatPoly, Cont or Metal1 closer to a side edge than half the kit's space of that layer |
| lef_size | the LEF SIZE is whole sites wide and one row high |
| lef_pins | each LEF signal pin holds the same landing |
| abutment | placed beside sg13g2_inv_1 and sg13g2_dfrbpq_1 from the kit's GDS, in both orders and flipped (R0 and MY), rails, tap strips, NWell and pSD meet without a gap or a jog, and Activ, GatPoly, Cont and Metal1 keep the kit's space across the edge |

Shapes that join a rail or a tap strip from the inside (supply straps, butted diffusion) are allowed, and the keep-out judges them near the side edges. Supply pins are the rail labels of the rule file and the LEF's POWER and GROUND pins, and they are not held to tracks. A cell with no signal pin (a fill, decap or tie cell) is reported as such. Whether the LEF is true of the GDS is signoff's lef check, and the kit's full DRC on abutted cells is signoff's abutment check, so the deck repeats neither.

The deck writes template.lyrdb (open it in KLayout's marker browser, one category per check, each marker on the offending shape with the measured and the required value), template.json and template.md into `out` (default build/decks/template/). It exits 0 when the cells are clean, 1 with findings, and 2 when it cannot run: a missing, empty or garbled GDS, LEF, netlist or rule file, a rule file lacking a key, an empty cell list, or a named cell that is not in the GDS, the LEF or the netlist. As a signoff bench (`bench=1`) it prints `findings = N` and exits 0, or 2 when it cannot run. signoff/clerva.toml runs it so for each cell, and the rows template_findings_CELL hold N at 0.

### The kit's library

`make decks` runs the deck on our cells, which must be clean, and on sg13g2_stdcell with its LEF and CDL. The kit's findings are in reports/decks/template_sg13g2_stdcell.md, by cell and check. 50 of the 84 kit cells are clean. The others deviate in these ways:

| Check | Kit cells | What it means for you |
|---|---|---|
| signal_pins, lef_pins | 18 | The pin holds no landing on a track point. Most are 0.005 to 0.035 um off, and a router must reach them off the grid or with a non-preferred via. sg13g2_nand4_1 has two pin shapes that hold no landing at all, and sg13g2_sdfbbp_1 has pin D on Metal2 |
| nwell, pmos_implant, substrate_tap | 17 | NWell or pSD at a side edge reaches further or less far than the template (sg13g2_nor2b_1 carries NWell 0.27 um past its left edge, sg13g2_and2_2 stops its tap pSD 0.03 um past its right edge). Next to a template cell the wider shape overlaps its neighbour's well or implant of the same kind, and the kit's DRC on abutted cells is the judge |
| tap_contacts | 2 | sg13g2_a21oi_1 has one contact in its well tap where the template has five, and sg13g2_einvn_8 misses one site in each strip. The cell still ties its well, through fewer contacts |
| rails | 1 | sg13g2_nor3_2 runs its VSS rail 0.005 um past its right edge |

No kit cell fails height, width, keep-out or abutment. The figures are from the `make decks` run of this commit.

`make deck-bench` times the deck and the kit's run_drc.py (one process, no density) one after the other over one GDS that holds all 84 kit cells. Run with the deck of commit d3efea8 on 8 cores, the deck took 4.9 s wall and 4.9 s CPU and the kit's DRC 97.4 s wall and 105.9 s CPU, so the deck needs about 5 % of the DRC's time. It is a benchmark and gates nothing.

## Sizing deck

decks/sizing.py checks the transistor sizing of NAND and NOR gates against each cell's declared policy. It reads a SPICE or CDL netlist (a schematic, an LVS netlist or the one that `signoff extract` writes) and the conductance ratio that `make ratio` measures. It runs in KLayout or in Python:

```
klayout -zz -r decks/sizing.py -rd netlist=LIB.cdl -rd ratio=TYP.json[,SLOW.json] [-rd policy=FILE] [-rd cells=A,B] [-rd rules=FILE] [-rd out=DIR] [-rd parasitics=required] [-rd bench=1]
python3 -m decks.sizing --netlist LIB.cdl --ratio TYP.json[,SLOW.json] [--policy FILE] [--cells A,B] [--rules FILE] [--out DIR] [--parasitics required] [--bench 1]
```

The netlist is read by klayout.db's SPICE reader. Transistors may be M lines with their model or X lines that call sg13_lv_nmos and sg13_lv_pmos as subcircuits, with `m` and `ng`, continuation lines and *.PININFO. A cell that calls other subcircuits is flattened. The ground and supply nets are the bulk nets of the NMOS and PMOS, so the deck needs no net names. Without `cells`, every subcircuit that no other one calls is a cell.

The netlist is split into channel-connected stages. Each output of a stage has a pull-down and a pull-up network, which the deck reduces to series and parallel stacks. A device has K = K'(W/L), where K' is the fit of its type at that corner, W is the total width of its fingers and `m` counts parallel copies. A series stack has K = 1 / sum(1/K_i) and a parallel group the plain sum, which is the equivalent-inverter analysis of Static CMOS Logic Circuits, Section 4.4. The effective K of a network is that of its weakest conducting path, the least K over every input state in which the network conducts. The deck then names the stage from its truth table (inverter, NAND, NOR or complex) and gives K_N/K_P as the policies define it.

| Stage | K_N/K_P | Equal delay | Equal noise margins |
|---|---|---|---|
| n-input NAND | n Kn_eff / Kp_eff | n | n^(3/2) |
| n-input NOR | Kn_eff / (n Kp_eff) | 1/n | n^(-3/2) |

With equal devices, n Kn_eff is the K of one series NMOS, so the figure is the notes' own K_N/K_P. With unequal devices it is the K of the equal stack that conducts as well as the weakest path.

A policy is read from cells/CELL/policy.toml (network, inputs and policy, and kn_over_kp if given must agree with them), from one file for a whole library with a `[cell.NAME]` table for each cell, or from a path pattern with `{cell}` in it. The error is K_N/K_P at the judged corner over the policy value, less 1, in percent. decks/rules/sizing.toml names the judged corner (typ_1p20V_25C) and the limit, which is the specification's: within 5 %. Every other ratio file's K_N/K_P is printed beside it without a limit, because the ratio moves by about 11 % from typical to slow and no width ratio can follow it. A cell without a declared policy gets its K_N/K_P and its distance to each of the four policy values, and that is not a finding.

| Check | Finding |
|---|---|
| policy | a NAND or NOR stage of the declared kind whose error is past the limit |
| policy_match | no stage of the cell has the declared network and input count |
| reduction | a network that does not reduce to series and parallel stacks (a bridge), which is never forced into a number |

Stages that the deck does not reduce are listed by cell with the reason: pass stages (a transistor between two outputs, such as a transmission gate), stages where only one network reaches a supply (tie cells), and stages with more inputs than decks/rules/sizing.toml lets it enumerate. Device classes that the deck does not analyse (the kit's DANTENNA and DPANTENNA) are listed in the rule file and named on each cell that holds them. A class in no list is exit 2.

The deck writes sizing.lyrdb (KLayout's marker browser, one category per check, each item naming the cell and stage), sizing.json with every stage and sizing.md into `out` (default build/decks/sizing/). It exits 0 when clean, 1 with findings and 2 when it cannot run: a missing, empty or garbled netlist, ratio, policy or rule file, no ratio file for the judged corner, an empty cell list or a named cell that is not in the netlist. As a signoff bench (`bench=1`) it takes one cell with a policy, prints `policy_error_pct` (the error's size), `kn_over_kp` and `kn_over_kp_CORNER` for the other ratio files, and exits 0. signoff/clerva.toml runs it so on each gate's extracted netlist, and the rows sizing_policy_CELL hold the error within 5 % at the typical corner.

### Delay prediction and switching thresholds

For every NAND and NOR stage the deck predicts t_pLH and t_pHL at each corner of the ratio files, once for each input switching alone with the others at their enabling level (high on a NAND, low on a NOR) and once for all inputs together. It uses the step-input delay to 50 % of Static CMOS Logic Circuits, Section 4.4:

t_p = tau [alpha/(1 - alpha)^2 + ln(3 - 4 alpha) / (2 (1 - alpha))], with alpha = |V_T|/V_DD of the network's type.

The uncorrected delay takes tau = C_out / (K_eff V_DD), the notes' tau for the output node alone, with K_eff the conductance of the network that conducts after the edge. The corrected delay replaces it by the Elmore estimate of the whole conducting network, tau = sum over nodes of R(out, k) C_k, in which each device is a resistor R = 1/(K V_DD) and R(out, k) is the resistance that the paths from the output and from node k to the rail share. The corrected ratio t_pLH/t_pHL is the figure that the risefall benches judge. A node's charge is weighted by how far it moves:

| Node | Share of its capacitance |
|---|---|
| the output | 1 |
| an inner node of the driving network that the rail already holds before the edge | 0 |
| any other inner node of the driving network, left one threshold from the old level | 1 - alpha |
| an inner node of the other network that follows the output through devices that stay on | 1 - alpha of the other type |

The last row is not in the notes. A NAND3 whose bottom input falls drags the two NMOS inner nodes up behind its output, and simulation shows the rise of nand3_sym_1 slowing from input A to input C by about 10 %, so the deck counts them. The plan expected the correction to lengthen only the fall of a NAND, and with this row it lengthens the rise too.

Node capacitance is the wiring capacitance of the netlist (every capacitor on the net, to any other net), the diffusion capacitance per um times the width of every source and drain on the net, the gate capacitance per um times the width of every gate on the net, and on an output port the load of decks/rules/sizing.toml (10 fF, the condition of the specification's rise/fall row). The capacitances per um come from the ratio file of the same corner. They are taken at the kit's default diffusion geometry, so a shared diffusion and a narrow device are rated roughly.

A netlist without capacitor lines (a schematic, the kit's CDL) is predicted with device capacitance alone, and the cell's note, its JSON entry and each of its rows in the prediction table say so. With `parasitics=required` such a cell is exit 2, which is how the risefall benches run the deck on the extracted netlist. A capacitor line whose value is not a plain number (KLayout's reader takes 1.2.3f as 1.2) and a ratio file without V_DD, V_T or the two capacitances are exit 2.

The switching thresholds are the notes' equivalent-inverter values V = (V_TN + x (V_DD + V_TP)) / (1 + x) with x = sqrt(Kp_eff / Kn_eff) and V_TP negative, taken with the switching inputs conducting and the others at their enabling level. One input switching gives V_1, all together V_n. The NOR page of the notes prints V_DD - V_TP in the same formulas, so for a NOR the deck also gives that form's values, for comparison only. The simulated thresholds of our gates lie near the general form and about 0.3 V from the NOR page's (reports/study/thresholds.md).

sizing.md has one row per stage and corner in its tables of predictions and thresholds, with tau and the delays of each input, and sizing.json holds every delay, tau and ratio by input. Port and net names in the JSON are as KLayout reads them, in upper case.

### Our gates and the kit's

`make decks` runs the deck on the schematic and on the extracted netlist of each of our gates, which must be clean, and on the kit's sg13g2_stdcell CDL without policies. The figures below are from the `make decks` run of this commit with build/ratio from `make ratio`. The schematic and the extracted netlist give the same figures, because the extracted widths are the drawn ones.

| Cell | Policy | K_N/K_P, typical | Error | K_N/K_P, slow (no limit) |
|---|---|---|---|---|
| nand3_sym_1 | equal delay, 3 | 2.994 | -0.21 % | 2.663 |
| nor3_sym_1 | equal delay, 1/3 | 0.3350 | +0.51 % | 0.2980 |

reports/decks/sizing_sg13g2_stdcell.md has the kit's table. It finds 28 NAND and 15 NOR stages in 43 of the 84 cells, besides 146 inverters and 41 complex stages (AOI, OAI, multiplexers and clocked inverters). Every plain NAND and NOR of the kit (sg13g2_nand2_1 to sg13g2_nand4_1, sg13g2_nor2_1 to sg13g2_nor4_2) has K_N/K_P between 1.38 and 1.47 whatever n is, so its fall slows with n in a NAND and its rise with n in a NOR. None of its NAND or NOR stages is within 5 % of any of the four policy values. The nearest to a policy is the reset NAND2 of the kit's flip-flops, at +7.2 % from equal delay. Five cells hold no transistor (sg13g2_antennanp, whose DANTENNA and DPANTENNA are not analysed, and the four fill cells). The flip-flops' transmission gates, which join two outputs, and the tie cells' one-sided stages are listed as not reduced. No kit stage is a bridge.

The prediction tables of the same report use device capacitance alone, because the kit's CDL has no wiring. With K_N/K_P near 1.4 the kit's gates are far from equal rise and fall. At typical the deck predicts t_pLH/t_pHL of 0.64 to 0.66 for sg13g2_nand2_1, 0.42 to 0.45 for sg13g2_nand3_1, 2.4 to 2.5 for sg13g2_nor2_1 and 3.7 to 4.0 for sg13g2_nor3_1, over their inputs.

If you pass the kit's cells a policy of your own (`-rd policy=FILE` with `[cell.sg13g2_nand3_1]` tables), the deck judges them as it judges ours.

### Worked example

`make decks` also runs the two-input NOR design example of Static CMOS Logic Circuits, Section 4.4 (0.6 um, 5 V, rise and fall at most 0.5 ns into 1 pF) through the deck and the calculator in decks/stacks.py, and writes reports/decks/sizing_worked_example.md beside the notes' own figures. The netlist, ratio and rule files of the example are in decks/examples/. It is a comparison and never a pass mark. Two differences stand out. The notes' widths (W_P = 28.56 um, W_N = 6.9 um) follow the rise-time formula of the general text, with (1 - alpha)^2 in the first term, and not the unsquared form printed in the example, which gives W_P = 28.24 um. The notes' K_peff = 7.4e-4 A/V^2 agrees with neither form (7.145e-4 and 7.059e-4) nor with their own W_P, which implies 7.14e-4. The calculator uses the general form and prints the example's beside it.

## Hardening deck

decks/hardening.py finds the storage of every cell in a netlist and checks that each storage loop is DICE storage. A supplier's flip-flop that keeps a plain latch anywhere (a plain master, a plain slave on the Q port, a clock gate's latch) is a finding. This release holds the deck's netlist part. Its layout part, which measures the spacing of sensitive pairs and of the two clock chains in the GDS, is open in signoff/pending. The deck runs on any library, in KLayout or in Python:

```
klayout -zz -r decks/hardening.py -rd netlist=LIB.cdl [-rd liberty=LIB.lib] [-rd controls=CLK,RESET_B] [-rd cells=A,B] [-rd rules=FILE] [-rd out=DIR] [-rd bench=1]
python3 -m decks.hardening --netlist LIB.cdl [--liberty LIB.lib] [--controls CLK,RESET_B] [--cells A,B] [--rules FILE] [--out DIR] [--bench 1]
```

The netlist is read as the sizing deck reads it, and the supplies are the bulk nets of the NMOS and PMOS. Pin roles come from the Liberty when you give one, read with liberty-parser. In KLayout the package must be installed for KLayout's own Python and named by KLAYOUT_PYTHONPATH (the KLayout 0.30.8 of this machine runs Python 3.13, so `python3.13 -m pip install --target DIR liberty-parser==0.0.29` and `KLAYOUT_PYTHONPATH=DIR` serve). Without it the deck stops with exit 2 and says so. Clock and reset pins are those that a cell's ff or latch group names in clocked_on, enable, clear or preset, those marked `clock : true` or `clock_gate_clock_pin : true`, and the clock of a statetable (an input whose one level holds the state with every other input free, as in the kit's clock gates). Pin directions come from the Liberty, else from the CDL's *.PININFO, else a port that only gates devices is taken as an input. Without a Liberty the clock and reset pins are those of `controls`, else those of decks/rules/hardening.toml that the cell has (CLK, CLK_N, GATE, GATE_N, RESET_B, SET_B). A Liberty and a control list together are refused.

### Storage loops

The deck traces the local clock and reset nets from those pins, through every stage whose devices are gated only by them, the supplies and nets already traced. It then takes each level of the pins in turn, sets the chain's nets to the levels that follow, removes the devices that are off and splits the rest into channel-connected stages, with input ports bounding stages as the supplies do. Net A points to net B when A gates a device of a stage that holds B. A strongly connected set of two or more nets is a storage loop at that level, unless one of its stages is driven from a data input (a data input gates one of its devices or lies on its channel). Loops that share a net at any level are one loop. Each loop is then one of:

| Verdict | Rule | Finding |
|---|---|---|
| hardened | its nets are exactly the nodes of whole DICE rings, where a ring node that shares a stage with a node of the loop counts as held | no |
| output keeper | it holds no ring node, and a stage pulls one of its nets both up and down through devices gated only by one ring's nodes (the keeper of a C-element output) | no |
| finding | every other loop | yes, counted in `unhardened_loops` |

A DICE ring is four nets in which each net's PMOS is gated by its predecessor and its NMOS by its successor, through series devices whose inner nodes gate nothing. No node of a ring may be driven both ways by one other node of it, because that is a plain latch inside the ring. The deck lists each ring in its order, from any node. A cell with no loop is reported as combinational.

### Control paths

For every ring node the deck walks each series path through its write, transfer and reset switches to a supply, a driven net or another storage node. A switch is a device or a transmission gate whose gates are clock or reset nets. Each path must hold two switches whose chains share no net but the port. A chain is a switch's gate nets and every chain net behind them, and a gate on the port itself is the port's own chain. A path with one switch, or whose switches' chains share a net, is a finding. A transfer gated by a master node inverts, a transmission gate does not, and the report gives which slave node each master node writes. The ring that data writes is the master.

### Report and exit codes

The deck writes hardening.lyrdb (KLayout's marker browser, one category for loops and one for control paths), hardening.json (every cell's control pins, chains, rings, transfers, loops with the levels at which they hold, and control paths with their switches) and hardening.md into `out` (default build/decks/hardening/). It exits 0 when clean, 1 with findings and 2 when it cannot run. These are exit 2: a missing, empty or garbled netlist, Liberty or rule file, a named cell absent from the netlist or the Liberty, a control pin that the cell lacks, a device class in no list of the rule file, a cell with a feedback cycle but no clock or reset pin, a cell whose Liberty has an ff, latch or statetable group but no storage loop, a series path longer than the rule file's 8 devices and more than 6 control pins. A GDS is refused until the layout part exists. As a signoff bench (`bench=1`) it takes one cell, prints `unhardened_loops`, `keepers`, `rings` and `control_path_findings` and exits 0.

The kit's sg13g2_sighold has no clock and a loop on its inout pin, which its Liberty marks `driver_type : bus_hold`. With that Liberty the deck takes it as a bus holder, analyses it at one level and reports its loop, and a bus_hold pin on a cell without a loop is exit 2 (doc/plan_amendments.rst, Bus holders). Without the Liberty it is exit 2 like any other feedback without a control pin.

### The kit's library

`make decks` runs the deck on the kit's CDL with its typical Liberty and writes build/decks/hardening/sg13g2_stdcell/. `make reports` copies its table to reports/decks/hardening_sg13g2_stdcell.md, and a [[rebuilt]] entry holds the copy to a fresh build. Of the 84 kit cells, 17 hold storage and every one is flagged, 62 are combinational and 5 hold no analysed device (sg13g2_antennanp and the four fill cells). The 26 findings are two loops in each of the 9 flip-flops (master and slave), one in each of the 5 latches, one in each of the two clock gates (sg13g2_lgcp_1 and sg13g2_slgcp_1) and the bus holder's loop. No kit cell holds a DICE ring. The figures are from the `make decks` run of this commit.

## Rise/fall and threshold study

Two benches run the gates' extracted netlists at both specification corners inside `signoff run`. Both take the cell's ports from its .SUBCKT line and the stage, its inputs, their enabling level, the supplies and the load from the sizing deck's JSON on the same netlist, so they run on any NAND or NOR cell.

| Bench | What it simulates | Figures |
|---|---|---|
| risefall_CELL | each input alone and all inputs together, a straight ramp of 0.1 ns from 20 % to 80 % (0.167 ns rail to rail) up and down, 10 fF on the output, delay from 50 % to 50 % | tplh_X_ps, tphl_X_ps, ratio_X, predicted_ratio_X, error_X_pct, and prediction_error_pct, the largest error over the single inputs |
| vth_CELL | a DC sweep in 0.5 mV steps of each input alone and of all inputs tied, threshold where V_out = V_in | v1_X_v, vn_v, the deck's values and the differences in mV |

The binding rows risefall_prediction_CELL hold prediction_error_pct within the specification's 15 % at both corners. Stretch rows in signoff/clerva.toml record every delay and threshold, so that signoff's spec/values.csv holds what the study tables need. `make study` runs `signoff sim` on the four benches and writes the tables from that run's values.csv and the deck's sizing.json on the extracted netlists. It checks that the bench's binding figure equals the one recomputed from the delays and the deck's ratios. `make reports` copies the tables into reports/study/, and [[rebuilt]] entries hold the committed copies to a fresh build.

Figures from `make study` on this commit:

| Gate | Corner | Worst input | Corrected error | Uncorrected error | Result |
|---|---|---|---|---|---|
| nand3_sym_1 | typ_1p20V_25C | A | -14.76 % | -14.76 % | met |
| nand3_sym_1 | slow_1p08V_125C | A | -15.66 % | -15.66 % | missed |
| nor3_sym_1 | typ_1p20V_25C | C | -13.36 % | -5.50 % | met |
| nor3_sym_1 | slow_1p08V_125C | C | -16.55 % | -9.03 % | missed |

The two slow-corner misses are listed in signoff/pending. Every prediction on a single input lies below the simulated ratio. On the NAND the step-input formulas rate the series NMOS stack too weak, because the square-law K fitted in saturation understates a short-channel stack whose lower devices work at small V_DS. The simulated V_1 of nand3_sym_1 lies 37 to 53 mV under the formula, which says the same. On the NOR the uncorrected ratio stays inside 15 %, and the Elmore term of the PMOS inner nodes that the fall drags down (20 % on input C against 12 % simulated) takes it past the limit at slow. The ratio with all inputs together is 26 to 46 % off, because its step-input delay is short beside the 0.167 ns ramp. It is reported and not judged.

The thresholds of reports/study/thresholds.md put V_n within 18 mV of the formula on both gates. V_1 lies under the formula on the NAND and over it on the NOR by 21 to 53 mV, the same short-channel stack effect.

## Run times

Measured by `bash .ci/run` on a clean clone of commit b10019e on 2026-12-20, with an empty HOME, on 8 cores:

| Stage | Wall (s) | CPU, user + system (s) |
|---|---|---|
| venv (pip install) | 20.5 | 20.1 |
| lclayout-env (pip install) | 55.4 | 54.1 |
| layout, LEF, extraction | 3.1 | 4.5 |
| ratio (K, V_T and capacitance, 8 ngspice runs) and widths | 1.2 | 3.8 |
| decks (template and sizing decks on our two cells and the kit's 84, and the worked example) | 12.4 | 13.8 |
| lclayout-rules (one kit DRC run) | 23.0 | 24.6 |
| lclayout (two cells, signoff's drc, lvs, abutment and lef) | 22.6 | 63.9 |
| test, of which: | 174.7 | 355.7 |
| study (`signoff sim` on the risefall and vth benches at both corners, 32 ngspice runs) | 9.6 | 42.0 |
| pytest (666 tests in .venv, 42 in .venv-lclayout) | 131.2 | 151.1 |
| `signoff run signoff/clerva.toml` with its two faults | 27.7 | 152.8 |
| whole CI run | 320 | 547 |

The whole run's CPU is the sum of its timed stages, so it leaves out the apt-get step. Every stage is far inside its line of the plan's budget.

## Packages

requirements.txt holds the Python packages that the project imports (klayout, liberty-parser, numpy, pytest). lctech/requirements.txt holds lclayout 0.0.18, klayout 0.29.12 and the packages lclayout pulls in, pinned. lctime is not served by the package registry, so the characteriser will be the project's own, as the plan says.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one folder per cell: schematic, layout script, policy, Verilog, LEF |
| layout/ | the klayout.db cell builder, the kit rule reader and the LEF writer |
| lctech/ | the lclayout technology file, its rule confirmation, the finishing step and the trial |
| reports/ | generated reports that are committed: the rule confirmation, the lclayout trial, the decks' findings on the kit's library and the study tables in reports/study/ |
| benches/ | ngspice benches: the conductance-ratio and capacitance bench, the risefall and vth benches of the gates with their shared gate.py, the study tables in benches/study/, benches/review/ with the schematic probes of the second review, and deck_speed.py behind `make deck-bench` |
| decks/ | the checking decks (template.py, sizing.py and the netlist part of hardening.py), their shared module common.py, the netlist reader spice.py, the Liberty role reader liberty.py, the stack calculator stacks.py, the LEF reader, the rule files in decks/rules/ and the worked example's inputs in decks/examples/ |
| signoff/ | clerva.toml, the locked clerva.limits.toml and the list of open items |
| doc/ | the design review table (design_review.rst) and the changes to the plan that followed it (plan_amendments.rst) |
| tests/ | pytest suites, tests/lclayout/ for the tests that run in .venv-lclayout, tests/cases/ for inputs written here, tests/fixtures/ for inputs taken from elsewhere and tests/faults/ for the planted faults |
