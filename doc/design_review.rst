Design review
=============

The plan was reviewed before any design work. Each finding below gives the case that failed, its severity, the fix that went into the plan and the locked specification, and the test or run that covers it. Where the covering part is not built yet, the table names the line of the order of work that adds it, and signoff/pending holds a row for that part.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 22 22 6 22 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The sizing-policy rows could not pass at both corners.
     - The fitted ratio is 2.12 at typical and 1.89 at slow. nand3_sym_1 sized to policy at typical missed the 5 % limit by 11.4 % at slow.
     - high
     - The policy uses the typical ratio and binds at the typical corner only. The slow corner's K_N/K_P is reported without a limit.
     - The ratio bench writes both corners (tests/test_ratio.py, ``make ratio``: r = 2.144 typical, 1.907 slow). The sizing_policy rows are locked to the typical corner, and the sizing deck judges K_N/K_P with the typical ratio and prints the slow corner's beside it without a limit (README, Sizing deck: nand3_sym_1 at -0.21 % typical and 2.663 against 3 at slow). tests/test_sizing_deck.py holds the bench's slow figure to a hand calculation.
   * - 2
     - The hardening pair list was incomplete.
     - An adjacent opposite-type pair flipped a ring at 4.6 fC, and S1 with M3 of a flip-flop flipped at 15 to 36 fC while its pairs were 2.1 um apart.
     - high
     - Three kinds of sensitive pair, and a pair study that injects every pair of storage diffusions.
     - Hardening deck cases for each kind (line 5), the pair_spacing rows (lines 7 and 9), the pair study (line 11). Pending: plan:deck:hardening, plan:study:pair-qcrit.
   * - 3
     - Writing the slave straight from the master ring overwrote the master.
     - Equal rings joined by 0.3/0.3 um transmission gates lost the master's value in 6 of 6 sizings.
     - medium
     - The slave is written through clocked inverters or buffers, or the master ring is at least 1.5 times as strong. The transfer is checked in both states at both corners.
     - A transfer bench for every flip-flop and signoff's logic check (line 9). Pending: plan:bench:transfer_dice_dff_1.
   * - 4
     - The block flow never loaded our Liberty.
     - The platform builds LIB_FILES from ADDITIONAL_TYP_LIBS, so ADDITIONAL_LIBS left our cells undefined.
     - medium
     - Our Liberty goes into ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS.
     - The block build and signoff's routed check (line 10). Pending: clerva:routed:run, plan:block:ours.
   * - 5
     - Characterisation and the whole CI run missed their time budgets.
     - About 6,840 transients per corner with unseeded 12-step bisection, about 106 CPU-minutes.
     - high
     - Seeded bisection, 3 ns windows, budgets in CPU-minutes, study tables from signoff's values.
     - .ci/run prints the wall and CPU time of every stage (README, Run times). The characteriser's run count and CPU time come with line 6 (pending: plan:char:characteriser).
   * - 6
     - A deck run as a bench turned findings into errors.
     - A deck that exits 1 on findings voids the bench run, so planted faults are never caught.
     - medium
     - A bench mode (``-rd bench=1``) prints figures and exits 0, and exits 2 only when it cannot run.
     - The two planted faults in signoff's faults check and a deck test of each exit code (lines 4 and 9). Pending: plan:fault:wn-nand3_sym_1, plan:fault:pair-spacing-dice_dff_1.
   * - 7
     - The netlist decks stopped on the kit's library.
     - DANTENNA and DPANTENNA devices in sg13g2_antennanp made the decks exit 2, so ``make`` failed.
     - medium
     - Device classes that are not analysed are listed in the rule file and reported per cell. A class in no list is still exit 2.
     - The sizing deck's tests on a DANTENNA-only cell, a cell with MOS and a DANTENNA diode and a made-up device class (tests/test_sizing_deck.py), and its run on the kit's CDL, which names sg13g2_antennanp and the fill cells as not analysed (reports/decks/sizing_sg13g2_stdcell.md). The hardening deck's tests come with line 5. Pending: plan:deck:hardening.
   * - 8
     - The single-node critical-charge search never converged on a DICE cell.
     - No single node flipped at 500 fC, so each search ran to the top and reported 500 fC.
     - medium
     - The spec figure is one 100 fC run per node, state and clock level. Pair searches run in ``make study`` and report "no flip up to 500 fC".
     - The single_node_flips rows and a bench test with a node that does not flip (line 8). Pending: clerva:spec:single_node_flips_dice_latch_1.
   * - 9
     - Two block builds did not fit the block budget.
     - Our block and its kit twin take about 9 minutes in series on 8 cores.
     - medium
     - CI builds only our block, and ``make block-compare`` builds the twin.
     - CI's stage times and the block report (line 10). Pending: plan:block:ours, plan:block:kit-twin.
   * - 10
     - The symmetric gates were claimed smaller than the kit's.
     - Three parallel PMOS need 1.83 um of contacted Activ, so nand3_sym_1 takes 5 sites like sg13g2_nand3_1.
     - medium
     - The claim is equal area with less gate width on each input.
     - This issue: both gates are 5 sites (9.072 um², signoff's area figure), against 5 for the kit counterparts, with 1.27 um of gate on each input of nand3_sym_1 against 1.86 um (README, Results). The datasheet comparison comes with line 6.
   * - 11
     - nand3_nm_1 could not keep the kit's drive in one finger.
     - W_N of about 1.28 um does not fit the row's 1.04 um of NMOS.
     - medium
     - Two fingers per series NMOS and about 6 sites.
     - The sizing deck's test of ``m`` and ``ng`` forms against plain parallel devices (tests/test_sizing_deck.py) and the cell's datasheet (line 12). Pending: plan:cell:nand3_nm_1.
   * - 12
     - Several issues held about two issues' work.
     - The first issue held the builder, the LEF writer, two clean cells, the ratio bench, CI and the sign-off set-up.
     - medium
     - Seventeen lines of about three hours, and per-cell make targets.
     - The issues themselves. ``make gds CELL=nand3_sym_1`` builds one cell (tests/test_builder.py).
   * - 13
     - The plan expected the square-law fit to land near the on-current ratio.
     - The fit gives r = 2.12 at typical while the on-current ratio is 1.89.
     - low
     - The ratio bench reports both figures, and nothing holds one to the other.
     - tests/test_ratio.py compares the fitted K with a hand calculation from the same curve (within 10 %). ``make ratio`` gives r = 2.144 and an on-current ratio of 1.895 at typical.

The review also found that the row template holds on all 84 kit cells and that no single storage node of a schematic DICE flip-flop flipped at 100 fC. Neither needed a fix.

Second review
-------------

A second reading of the plan raised three cases. The parts they concern are not built yet, so each case was tried on a schematic DICE master-slave flip-flop in ngspice (benches/review/, ``python -m benches.review.probe``: 432 runs, 8 min 17 s wall and 1,970 s of CPU on 8 cores, at both corners). The flip-flop has a master ring written through transmission gates, a slave written through clocked inverters, and one local CLK_B and CLK_BB inverter pair, sized as a kit _1 inverter. Its widths are listed in benches/review/dice_dff.sp. Every case held, and the rules that answer them are in doc/plan_amendments.rst.

.. list-table::
   :header-rows: 1
   :widths: 3 22 27 6 20 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One strike on a local clock node writes the whole DICE cell.
     - With CLK high, Q = 0 and D = 1, 100 fC on CLK_B (at 0, lifted) or on CLK_BB (at 1, pulled down) flipped the master and then Q, in both stored states at both corners. With CLK low the same strikes opened the slave, which took the master's new value, so Q flipped there too. The storage-node checks count none of this.
     - high
     - Every write, transfer and reset path has two series switches driven by two separate local chains at least 3.00 um apart. With that change, no strike on any of the four clock nodes flipped the master or Q (largest disturbance on Q 17 mV).
     - The control_node_flips and control_spacing rows of every DICE cell in signoff/clerva.toml, pending until the cells exist. The probe did not strike the inner node between two series switches, so the qcrit bench must, and that is pending too (plan:review2:inner-node-strike).
   * - 2
     - The hardening deck passes a flip-flop whose master is a plain latch.
     - The ring search finds the DICE slave of a supplier's flip-flop and measures its pairs, and nothing in the plan looks at the plain master, which one strike flips. This case was worked by reading the deck's steps, with no simulation.
     - high
     - The deck finds every storage loop in the netlist. A loop that is not one recognised DICE ring is a finding, and so is a cell with storage but no ring.
     - The unhardened_loops row of every DICE cell in signoff/clerva.toml, and deck tests on a DICE, a mixed and a plain flip-flop netlist (order of work line 5). Pending until the hardening deck exists.
   * - 3
     - Liberty has no minimum pulse width.
     - The least CLK high pulse that writes the slave was 100 ps at typical and 158 ps at slow (18.6 ps slew), and the least CLK low pulse that writes the master was 113 ps and 169 ps. A shorter pulse left every node cleanly at its old value, so the lost write is silent. With the two-chain fix the widths grow to 173 to 289 ps. The kit's sg13g2_dfrbpq_1 states 93 and 131 ps at typical.
     - medium
     - The characteriser measures the least CLK high, CLK low and RESET_B low widths by the same fixed-count bisection and writes them to Liberty as min_pulse_width, which signoff's arcs check then simulates.
     - Pending: plan:char:min-pulse-width, with the sequential characteriser (order of work line 8).

Review of the changes
---------------------

The rules that answer the second review change the plan, so the changed plan (doc/plan_amendments.rst) went to a design review of its own. The reviewer had only the plan, the second review's cases and the changed plan. It worked cases by ngspice runs on toy cells of its own sizing (marked sim), by a script over the kit's CDL and its own case netlists (netlist), or by reasoning alone. The fixes below are in doc/plan_amendments.rst as it now stands. None of the parts exists yet, so each fault is covered by a test or row that comes with its part.

.. list-table::
   :header-rows: 1
   :widths: 3 24 25 6 20 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The loop rule's edge could be read three ways, and each reading got a required case wrong (netlist).
     - Counting only devices on B found no loop in any of the kit's 16 sequential cells and passed a clock-gated plain master. Counting every channel-connected device flagged good DICE cells. Walking series stacks missed a transmission-gate latch.
     - high
     - Loops are found on channel-connected stages at each constant level of the local clock and reset nets, with off devices removed and data-driven stages left out.
     - The deck's loop tests (order of work line 5), pending as plan:deck:hardening. The reviewer's prototype of this fix was not finished, so the rule is untested until then.
   * - 2
     - The three named loop tests could not tell a good deck from a bad one (netlist).
     - The device-only reading gave the expected 2, 1 and 0 loops on static test netlists while finding nothing in the kit.
     - medium
     - Ten test netlists, including a clock-gated master, a transmission-gate transfer, dice_latch_1 and the kit's sg13g2_dfrbpq_1 (two loops).
     - The deck's loop tests (line 5).
   * - 3
     - Leaving out loops through a port hid a plain slave (netlist).
     - A DICE master with a plain slave storing on the Q port gave no unhardened loop.
     - medium
     - Loops through a port count.
     - The Q-port test netlist (line 5).
   * - 4
     - A C-element output stage with a keeper failed its own rule (netlist and reasoning).
     - The keeper loop Y and K of a permitted C-element stage counted as unhardened.
     - medium
     - A loop whose every stage is also driven by devices gated by one ring's nodes is reported as an output keeper, not a finding.
     - The C-element test netlist (line 5).
   * - 5
     - The node between two series transfer switches escaped the pair-spacing check (sim).
     - In a toy flip-flop at CLK high, striking that node with M3 flipped the cell at 37.5 fC per node, close to the 35.9 fC of the listed pair S1 with M3, while the deck would not measure its diffusion.
     - medium
     - Node groups include nets joined to a storage node through a switch that conducts while the node holds.
     - The hardening deck's cases (line 5) and the pair study (line 11). The qcrit bench also strikes this node (pending: plan:review2:inner-node-strike).
   * - 6
     - The two chains were undefined, and a shared upstream node passed the deck but flipped the cell (sim and reasoning).
     - A toy latch with both chains fed from one node C0 flipped at 100 fC on C0, in both states at typical, while C0 belonged to neither chain.
     - medium
     - A chain is the fan-out tree from the port to the switch gates, the two trees share only the port, each path takes one switch from each tree, and a violation gives a spacing of 0.
     - The control_spacing rows and the planted fault with both switches on one chain (pending: plan:fault:one-chain-path-dice_dff_1).
   * - 7
     - The bench could not find the clock and reset nets (reasoning).
     - Only storage nodes were to be labelled, so chain nets have no sure name after extraction.
     - low
     - Every local clock and reset net is labelled, and a bench exits 2 on a missing net.
     - The qcrit bench's test of a missing net (line 8).
   * - 8
     - Some states could not be set up as written (reasoning).
     - dice_latch_1 is transparent at CLK high, and dice_sdff_1 with SCE = 1 ignores D.
     - low
     - Strikes are made at each level where a latch of the cell holds, with the selected data input opposite.
     - The control_node_flips rows (lines 8, 9 and 14).
   * - 9
     - One pulse width per corner ignored the clock slew (sim and the kit's Liberty).
     - A toy latch needed 124 ps at a 0.0186 ns slew and 519 ps at 2.5 ns, where the pulse no longer reaches full swing. The kit's tables follow slew / 0.6 at the slow slews, past the 2 ns top of the search.
     - medium
     - Widths over the four constraint slews, a search up to 5 ns, and the full-swing ramp time as a floor.
     - plan:char:min-pulse-width, and plan:review2:mpw-floor-vs-arcs for the case where the floor sets the width.
   * - 10
     - The pulse conditions were undefined (reasoning and the kit's Liberty).
     - A CLK low pulse writes no ring of dice_latch_1, RESET_B had no CLK level or D, and a pulse that writes the value already held passes at any width.
     - medium
     - A table of pulses and conditions, each writing the opposite value in both directions.
     - plan:char:min-pulse-width (line 8).
   * - 11
     - The characterisation budget is likely to break (sim and arithmetic).
     - A second chain made toy DICE transients 20 to 31 % slower, which puts characterisation at 41 to 50 CPU-minutes against 40, before any pulse-width runs.
     - medium
     - New budget lines for the pulse-width and control-node runs, and the estimate on the pending list.
     - CI's stage times once the characteriser runs (pending: plan:budget:characterisation).
   * - 12
     - The new checks had no planted faults or limit cases (reasoning).
     - unhardened_loops had no judged row in the changed plan, and nothing planted a bad chain.
     - low
     - Three rows per DICE cell in signoff/clerva.toml, three planted faults on dice_dff_1, and chain cases one grid step either side of 3.00 um.
     - The rows are in signoff/clerva.toml now and open in signoff/pending. The faults are pending as plan:fault:one-chain-path-dice_dff_1, plan:fault:chain-spacing-dice_dff_1 and plan:fault:plain-master-dice_dff_1.

These held in the reviewer's cases. The two-chain rule stopped every clock-node flip of a toy latch and of a toy flip-flop at both corners, where one chain flipped in most cases. One of the two stored states held even with one chain, so both states are needed. rise_constraint and fall_constraint on the clock pin match the kit's min_pulse_width tables. The loop search took 0.17 s of CPU over all 84 kit cells.

Review of the lclayout and deck work orders
-------------------------------------------

The shared design review of the four work orders (the lclayout technology file, the template deck and the two parts of the sizing deck) lists findings 14 to 18. Findings 14 and 15 concern the Elmore estimate and the rise/fall prediction, the sizing deck's second part. Finding 19 came from a prototype of the storage-loop rule run before the hardening deck was handed out, and the netlist part of the hardening deck covers it.

.. list-table::
   :header-rows: 1
   :widths: 3 22 25 6 20 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The Elmore part would stop the sizing deck on every schematic.
     - Our CDL files and the kit's CDL have no capacitor lines. With "no parasitics is exit 2", ``make decks`` would stop on them and the kit's sizing table could no longer be made.
     - high
     - On a netlist without wiring capacitance the Elmore estimate and the prediction use device capacitance alone (diffusion and gate capacitance per um from ``make ratio``), and the cell's note, its JSON entry and each of its rows in the prediction table say so. A capacitor line whose value cannot be read is exit 2, and so is a ratio file without the capacitance figures. The risefall benches run the deck with ``parasitics=required``, so an extracted netlist that has lost its capacitors is exit 2 there.
     - tests/test_sizing_prediction.py: test_schematic_uses_device_capacitance_alone, test_garbled_capacitor_cannot_run (1.2.3f, 1f2, abc and -1f, the first of which KLayout's reader takes silently as 1.2), test_missing_physics_cannot_run, test_parasitics_required_refuses_a_schematic. ``make decks`` runs the deck on the kit's CDL at both corners and writes reports/decks/sizing_sg13g2_stdcell.md.
   * - 15
     - A swapped rise and fall passed the prediction test and the 15 % row.
     - On balanced gates the simulated ratio is near 1. A prediction p = 0.90 against 1.00 is 10 % off, and the swapped 1/p = 1.11 is 11 % off, so both pass.
     - high
     - t_pLH and t_pHL are tested each in ps against a second simulation, on a NAND3 with W_P = W_N = 0.74 um, whose ratio is far from 1.
     - tests/test_sizing_prediction.py runs a plain ngspice step deck on that NAND3 for the top and the bottom input. In its run on this machine the deck's ratio was 0.641 and 0.684 against 0.687 and 0.732 simulated, inside 15 %, while the swapped ratio is more than twice as far off as that limit. Each edge is held within 35 %, and the deck's delays were 15 to 26 % short of ngspice's. test_swapped_or_doubled_edges_fail checks that a swapped pair, a doubled rise or a halved fall fails one of these.
   * - 16
     - The lclayout technology folder hid or was hidden by the package.
     - A project folder named lclayout/ shadows the installed package on Python's path, or is shadowed by it, and tests that import lclayout cannot run in the project's .venv, which does not hold lclayout.
     - high
     - The folder is lctech/. Rule reading is in lctech/rules.py, which does not import lclayout and is tested in .venv. The tests that import lclayout are in tests/lclayout/ and run in .venv-lclayout through ``make lclayout-test``, which ``make test`` calls and which fails when that environment is missing.
     - tests/test_lctech_rules.py (rule reading in .venv, and a check that lctech/rules.py never imports lclayout), tests/lclayout/ (the technology module in .venv-lclayout), and tests/test_lctech_env.py, which runs ``make lclayout-test`` against an environment that does not exist and expects it to fail.
   * - 17
     - The pin-off-track fault could leave the pin on a track.
     - Pin A of nand3_sym_1 is 0.29 x 0.315 um. Moved 0.05 um down it still holds the flat landing at (1.44, 1.68), so the deck rightly finds nothing and the fault is not caught.
     - high
     - The patch tests/faults/pin_off_track_nand3_sym_1.patch moves pin A, its Metal1 and its gate contact 0.05 um in x, so that no landing fits in either orientation, and the cell stays DRC and LVS clean.
     - tests/test_fault_pin_off_track.py builds the patched and the unpatched cell and searches every track point in both orientations with klayout.db alone (the unpatched pin holds a landing, the patched one none). signoff's faults check plants the patch and sees spec:template_findings_nand3_sym_1 fail with one finding.
   * - 18
     - The template deck would judge the LEF against the GDS.
     - signoff's lef check already holds each LEF to its layout (size, site, pins, cover), so a deck check of the same would repeat it and count a mismatch twice.
     - medium
     - The deck holds a LEF only to the template: SIZE in whole sites and one row high, and each signal pin rectangle to the landing rule.
     - The LEF cases of tests/test_template_deck.py (test_lef_case). A LEF two sites wide for a three-site cell, and a LEF pin on another track than the GDS pin, come out clean, while a SIZE or pin a grid step off comes out as a finding.
   * - 19
     - The storage-loop rule of the plan amendments got two of its own test rows wrong.
     - A C-element output keeper whose keeper stage is gated by Y alone was a finding. A plain master written into a DICE slave through transmission gates merged with the slave's stages and was excused as a keeper. A supplier's flip-flop whose clock is named CK came out combinational, so a plain master went unseen.
     - high
     - The deck follows the architecture's rule. Clock and reset pins come from the cell's Liberty, else from ``controls`` or the rule file, and a feedback cycle with none of them is exit 2. Chains are traced from the pins, input ports bound stages, loops sharing a net are one loop, and the keeper rule asks for a stage pulled both ways by one ring's nodes alone.
     - tests/test_hardening_deck.py: test_case on every netlist of tests/cases/hardening/expected.toml (dice_latch_celem gives one keeper and no finding, plain_master_dice_slave and gated_master_dice_slave one unhardened loop each), test_liberty_names_the_ck_clock, test_ck_clock_without_liberty_is_not_combinational and the plain_dff_ck-bare case (exit 2), and test_kit_cell on sg13g2_dfrbpq_1 (two loops) and sg13g2_dlhq_1 (one).

Review of the hardening deck work orders
----------------------------------------

A second reviewer read the two hardening deck work orders and showed findings 20 to 24 of the shared design review. Finding 20 concerns the netlist part. Findings 21 to 24 concern the layout part (pair kinds, net naming by NetlistComparer, n+ from Activ outside pSD, overlapping sets). Every test named below is in tests/test_hardening_layout.py unless another file is given, and the layouts are drawn by tests/cases/hardening_layouts.py.

.. list-table::
   :header-rows: 1
   :widths: 3 22 25 6 20 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Clock gates came out combinational.
     - sg13g2_lgcp_1 and sg13g2_slgcp_1 have only a statetable, with CLK marked clock. No clocked_on, enable, clear or preset names it, so the latch loop was taken as driven from GATE and dropped, exit 0.
     - high
     - Control pins also come from ``clock`` and ``clock_gate_clock_pin`` marks and from a statetable's clock, the input whose one level holds the state with every other input free. A feedback cycle with no control pin is exit 2.
     - tests/test_hardening_deck.py: test_kit_cell on sg13g2_lgcp_1 and sg13g2_slgcp_1 (one unhardened loop each), test_statetable_clock_alone (a Liberty written in tests/cases/hardening_cases.py whose CLK has no clock mark), test_statetable_without_a_holding_input_names_no_clock and test_garbled_statetable_row, and test_ck_clock_without_liberty_is_not_combinational (a flip-flop with no Liberty and no control list is exit 2).
   * - 21
     - The across-latch pair was type-matched while the slave holds the complement.
     - With clocked-inverter transfer S_i = not M_i, so the pair that flipped in the review (S1 with M3) is an n+ with a p+, which a same-type rule never measures. Read the other way, the rule failed the rotated floorplan that the latch rule allows.
     - high
     - Sensitivity by value (n+ on a node at 1, p+ on a node at 0), with the slave value inverted where the transfer inverts, state by state. The kinds were then refined by the review of the layout part below (L1, L2).
     - test_pair_one_grid_step_from_the_minimum[across] (the n+ of M1 with the p+ of S3 at 2.995 um is a finding, at 3.005 um it is clean), test_complement_slave_pairs_by_value_not_by_type (the n+ of M1 2.0 um from the n+ of S3 is no pair).
   * - 22
     - Labelled layouts would never reach NetlistComparer.
     - Kit and supplier cells label their ports, not X1 to X4, so "by label, else NetlistComparer" would exit 2 on every library a client receives.
     - high
     - Every net is named by NetlistComparer, and labels only break ties. A label on a net that the match names otherwise is a note.
     - test_layout_named_through_the_netlist_match[ports] and [none] (the same pairs and figures as the labelled layout), test_label_that_the_match_contradicts_is_noted, test_kit_flip_flops_have_no_dice_storage, and `make decks`, where all 79 kit cells with transistors match.
   * - 23
     - n+ read from nSD would be empty.
     - No kit cell draws nSD (7/0), and the kit's LVS takes n+ as Activ outside pSD. A deck that took n+ from nSD would measure only p+ pairs and pass NMOS drains 0.5 um apart.
     - high
     - n+ is Activ outside pSD and p+ is Activ in pSD and NWell (decks/extraction.py, layers from decks/rules/hardening.toml).
     - The test layouts draw no nSD, and test_pair_one_grid_step_from_the_minimum[same-value-n], [adjacent] and [adjacent-x3] catch n+ pairs at 2.995 um.
   * - 24
     - The write path's inner node was put in the node's group, and overlapping sets read as clean.
     - While M_i holds both write switches are off, so a shared write diffusion would fail a correct cell. klayout.db's separation check returns nothing for overlapping regions.
     - medium
     - Only nets that switches join to the node while its ring holds are in its group. Touching or overlapping sets are 0 um apart, found polygon by polygon.
     - test_write_path_inner_node_is_in_no_group, test_touching_or_overlapping_sets_are_zero_apart, test_butted_diffusions_of_an_adjacent_pair_are_zero_apart.

Review of the layout part
-------------------------

The layout part first took the pair kinds of a flip-flop on logical nodes, as the architecture does, with one change: pairs inside one ring followed that ring's own order. That change went to a design review. The reviewer had the work order, the architecture's DICE and hardening sections, the plan amendment on local chains and the changed plan. It probed the rules with ngspice at typical (1.2 V, 25 °C), striking pairs of nodes of the case netlists with double-exponential currents (5 ps rise, 50 ps fall), and ran KLayout extraction on the kit's cells. It quoted each charge two ways: with the current running on after the node passes the rail, and with it stopped there. The change itself held: on dice_dff_clkinv the slave's own weak pair (S2 n+ with S1 p+) flipped at 3.9 fC, while the logical-node rule would have left it unlimited. Its five findings and what became of each:

.. list-table::
   :header-rows: 1
   :widths: 3 22 25 6 20 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Pairs across two rings were still taken on logical nodes, so the inversion came back across rings.
     - dice_dff_clkinv with M = 1010 and S = 0101, struck near the falling CLK edge: M1 n+ with S2 n+ (left unlimited) flipped at 21.1 fC, and M2 p+ with S1 p+ (unlimited) at 21.1 fC. M1 n+ with S4 n+, which the rule limited, needed 116 fC, or more than 200 fC with the current stopped at the rail.
     - high
     - A master node acts through the slave node that it writes, and the slave ring judges the pair by its own order and values.
     - test_master_pair_acts_through_the_slave_node_it_writes (M1 n+ with S2 n+ at 2.995 um is a finding, M1 n+ with S4 n+ at 2.0 um is printed without a limit).
   * - L2
     - No rule said which ring judges a net that lies in the groups of two rings.
     - dice_dff_tg with its slave ring reversed: S4 n+ with S1 p+ flipped at 3.9 fC but was "other" in the master's order, and M2 n+ with M3 p+ (master "other") flipped at 25 fC against 16.4 fC for the master's limited pair.
     - high
     - Every ring on which both nodes act judges the pair, and the pair is limited where any of them limits it.
     - test_reversed_slave_ring_keeps_its_own_weak_pair, test_master_pair_limited_by_the_joined_slave_ring (the reversed ring is drawn from hardening_cases.reversed_slave).
   * - L3
     - The group walk took the inner nodes of reset paths into the groups.
     - dice_latch_reset was taken as holding at CLK=0, RESET_B=0, so the walk crossed the open reset switches and put R1 in X1's group. With the current running past the rail, R1 p+ with X3 p+ flipped at 18.0 fC, and so did write-path inner nodes (W1 p+ with X3 p+ at 18.0 fC). With the current stopped at the rail, every one of these needed more than 200 fC.
     - medium
     - The deck takes a strike current to stop at the rail, where the junction is forward biased, and a ring holds only where no write, transfer or reset path into it is open. The inner nodes of write and reset paths are in no group.
     - test_reset_path_inner_node_is_in_no_group (R1 1.0 um from X3 is no pair), test_write_path_inner_node_is_in_no_group, test_transfer_inner_nodes_join_the_slave_group.
   * - L4
     - The first layer recipe failed the match on 9 sequential kit cells.
     - sg13g2_dfrbpq_1: the CLK inverter's n+ source reaches VSS only through a butted pSD tap, so extraction gave 24 nets against 21. The chain nets still paired, so no exit 2 fired.
     - medium
     - The substrate tap and the butted-tap joints of the kit's LVS are extracted, and any cell whose layout does not match its netlist is exit 2.
     - test_kit_flip_flops_have_no_dice_storage, test_layout_without_a_storage_device_cannot_be_named, and `make decks` on all 79 kit cells with transistors.
   * - L5
     - A cell whose every path has a switch gated straight from the port prints no chain figure.
     - A copy of dice_latch with each second write switch an NMOS gated by CLK: all four paths pair {CLK} with a local chain, the netlist part finds nothing, and no min_control_spacing_um is printed.
     - low
     - The report notes each such path, and the missing figure fails a spec row on the cell, which is the safe side. A strike inside the cell cannot open a switch gated from the port.
     - test_no_path_with_chains_on_every_switch_prints_no_figure, test_switch_on_the_port_gives_no_chain_spacing.

The reviewer found no fault in the handling of overlapping and touching sets, in the greatest-over-pairs rule for paths of two and three switches, in the groups of clocked-inverter and split transfers, and in naming unlabelled kit layouts. It did not run the slow corner, charges above 200 fC, or any drawn DICE layout, because none existed at the time.

Review of the bus-holder change
-------------------------------

The hardening deck could not run on sg13g2_stdcell under the architecture's rule, because sg13g2_sighold has a feedback cycle and no clock or reset pin. The bus-holder rule of doc/plan_amendments.rst answers that, and it went to a design review of its own. The reviewer had only the work order, the plan's hardening section and the first wording of the change, which excused any cell whose Liberty marked a pin bus_hold. It ran the deck on case netlists and Liberty files of its own, and one ngspice transient at typical. Its ten findings and what became of each:

.. list-table::
   :header-rows: 1
   :widths: 3 22 25 6 20 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A Liberty attribute turned off the exit-2 rule for any cell.
     - A plain master before a DICE slave, with a Liberty that names no clock and marks Q bus_hold, was analysed at one level. Every loop written from D was dropped as driven, and the cell passed with exit 0.
     - high
     - A bus holder is a cell with no control pin and no ff, latch or statetable group, every signal pin of which is an inout that the Liberty marks bus_hold. Every other feedback without a control pin stays exit 2.
     - test_bus_hold_mark_does_not_excuse_a_flip_flop (exit 2), test_bus_holder_is_judged.
   * - B2
     - Storage was hidden and the count understated.
     - A C2MOS plain flip-flop with the same Liberty gave one loop instead of two.
     - medium
     - The fix of B1, which refuses that cell.
     - test_bus_hold_mark_does_not_excuse_a_flip_flop.
   * - B3
     - Control paths were reported clean with no switch known.
     - With no control pin there is no chain, so the paths of a ring were dropped and the check showed clean.
     - medium
     - A cell with no control pin has its control paths reported as not checked, with the reason.
     - test_holder_control_paths_not_checked.
   * - B4
     - A DICE bus holder passed as hardened.
     - A four-node ring whose first node is the inout pin has no write switch at all. In the reviewer's transient it fought a bus driven through 2 kOhm to 0.955 V and fell back to 0 V on release.
     - medium
     - A ring node that is a port is a control-path finding.
     - test_dice_holder_ring_node_on_a_port.
   * - B5
     - A bus holder whose pin is named like a clock came out combinational.
     - sg13g2_sighold's topology with its pin named GATE, without a Liberty, took GATE from the rule file as a control pin and gave exit 0. The kit's sg13g2_sighold with ``controls=SH`` did the same.
     - medium
     - A control pin that lies on a transistor channel is exit 2.
     - test_holder_named_like_a_clock.
   * - B6
     - The first wording could be read as analysing a flip-flop with a bus_hold pin at one level, and as making every flip-flop exit 2.
     - Reasoned, not run.
     - low
     - The amendment was reworded with the conditions of B1.
     - doc/plan_amendments.rst, Bus holders.
   * - B7
     - A bus_hold pin need not lie on any loop.
     - A flip-flop with Q marked bus_hold, where Q holds nothing, passed without a word.
     - low
     - A bus_hold pin on no storage loop is exit 2, in any cell.
     - test_bus_hold_pin_on_no_loop, test_liberty_bus_holder_without_a_loop.
   * - B8
     - A three-state buffer with a bus hold on its output is refused.
     - Its enable is no control pin, so the hold loop is dropped as driven and the cell is exit 2.
     - low
     - Kept as it is, because it fails safe. A library with such a cell gets exit 2 with the cell's name and must give the enable with ``controls``.
     - test_three_state_bus_holder_needs_its_enable (exit 2 with the Liberty, one finding at EN=0 with ``controls=EN``).
   * - B9
     - A bus_hold pin missing from the netlist was dropped silently.
     - A Liberty pin SH on a netlist whose pin is named otherwise.
     - low
     - It is exit 2, as a missing control pin is.
     - test_bus_hold_pin_missing_from_the_netlist.
   * - B10
     - The change departs from the work order, which lets the architecture's rule stand.
     - With the architecture's rule the kit run stops at sg13g2_sighold, which the work order's kit report cannot allow.
     - medium
     - The departure is the narrow rule of B1, written down in doc/plan_amendments.rst, Bus holders, and in the README.
     - The kit run of ``make decks`` and test_kit_library.

Review of the characteriser work order
--------------------------------------

The shared design review's findings 25 to 29 concern the characteriser, the datasheets, the report repair and dice_latch_1, and every one is covered here. Rows C1 and C2 are faults of the characteriser found later.

.. list-table::
   :header-rows: 1
   :widths: 3 22 25 6 20 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Liberty area was to come from a figure that does not exist yet.
     - CELL.area_um2 is written only by ``signoff run``, which runs after ``make lib`` on a clean clone.
     - medium
     - char/ takes the area from the built LEF's SIZE (width times height).
     - tests/test_char.py: test_area_from_the_lef_size, and signoff's liberty check, which holds the area of lib/clerva_typ_1p20V_25C.lib and lib/clerva_slow_1p08V_125C.lib to the other views and passes in CI.
   * - 26
     - The ours-to-kit delay check compared different loads and could not see a swapped edge.
     - Our NAND3 into four of its own copies against the kit's into four of its own gave a worst-edge ratio of 0.829, and both into four kit cells 0.946, 14 % apart on correct code. max(rise, fall) does not change when rise and fall are exchanged, while the per-edge ratios are 1.40 and 0.906.
     - medium
     - Both cells are taken at the same load, four times the kit counterpart's mean input capacitance, and the rise and fall ratios are given each on its own (char/datasheet.py).
     - tests/test_kitref.py: test_ours_to_kit_ratios_against_a_second_simulation (one ngspice deck drives both cells into four copies of the kit counterpart; rise and fall ratios each within 10 %, and they differ by more than 30 %, so a swap fails), and tests/test_char_datasheet.py, whose ratio case has a rise ratio of 2.0 and a fall ratio of 0.5.
   * - 29
     - Added grid points were asked for on a comparison that kind cells do not make.
     - The between-points comparison of the arcs check is made for kind models only, so signoff/clerva.toml could never show where points are needed.
     - low
     - The points were found with signoff/kitref.toml (kind models) on the kit counterparts and added to both libraries: input transitions 0.2517 and 0.4851 ns and loads 0.0066 and 0.0122 pF. Our own tables are judged between points by benches/between.py (row C1).
     - `signoff run signoff/kitref.toml` in `make test` and CI: arcs 128 of 128 with the added points, against 123 of 128 on the kit's 7 x 7 grid.
   * - C1
     - Our tables went unchecked between grid entries.
     - nor3_sym_1 A cell_rise, 1.885 ns, 3.8 fF: 176.8 ps against 192.6 ps.
     - high
     - Loads 0.0038 pF, transitions 0.0576 and 1.885 ns.
     - between_points rows; tests/test_between.py.
   * - C2
     - Energy at 0.3 pF took a charging current as leakage.
     - nor3_sym_1 A, slow_1p08V_125C, 0.0966 ns, 0.3 pF: -24.2 fJ against 3.1 fJ settled.
     - high
     - Windows run until outputs settle; leakage from settled states.
     - tests/test_char_energy.py.
   * - 25
     - Inner-node labels would stop the LEF and fail the template row.
     - Labels X1 to X4 and CLK_B1 to CLK_BB2 on the pin label layer (8/25): the LEF writer stops on a label with no pin shape, and one such label on a copy of nand3_sym_1 took the template bench from 0 to 1 finding.
     - high
     - Inner nets are labelled with text on Metal1's drawing layer (8/0) by the builder's net_label call, which refuses a point off Metal1.
     - signoff's lef check and template_findings_dice_latch_1 (0 findings) on dice_latch_1, `signoff extract` keeping the eight names in build/extracted/dice_latch_1.spice, and tests/test_builder_latch.py on the labels' layers.
   * - 28
     - The second measurement of pair spacing repeated the deck's choice of pair.
     - A test that re-measures "the two diffusions the deck names" passes when the deck picked the wrong pair, for example the unlimited p+ of X(i) with the n+ of X(i-1).
     - medium
     - The test takes every diffusion of X1 to X4 from the layout script's own storage list, forms the three kinds of pair itself and compares both the pairs at the least distance and the distance.
     - tests/test_dice_latch_pairs.py: test_least_pair_against_the_deck (3.025 um, the same four same-value pairs as the deck) and test_comparison_catches_a_wrong_pair_and_a_wrong_distance.
