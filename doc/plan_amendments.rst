Changes to the plan
===================

These rules extend the plan of the library after its second review and the design review of this change (doc/design_review.rst). They apply to parts that are not built yet. Each rule names the figure, row or test that will hold the part to it, and signoff/pending lists each of them until the part exists.

Local clock and reset nodes
---------------------------

In a DICE latch or flip-flop the write gates of all four nodes share their control nets. A strike on the drain of a local clock inverter (CLK_B or CLK_BB) or of a local reset inverter can therefore open every write or reset path of a ring at once and write the whole ring, however well the storage diffusions are spaced.

Every DICE cell must follow these rules:

* Each write, transfer and reset path to a storage node has two switches in series. Their controls come from two separate local chains. A chain is the fan-out tree from the CLK (or RESET_B) port to the gates of the switches, and the two trees of one port share no net except the port itself.
* Each path has one switch from each tree, and both gates of a transmission-gate switch come from the same tree.
* Every local clock and reset net is labelled in the layout (CLK_B1, CLK_BB1, CLK_B2, CLK_BB2, and RESET1 and RESET2 nets in dice_dffr_1), so that benches can find them in the extracted netlist. A bench that cannot find a listed net exits 2.
* The hardening deck measures, for every path, the least edge-to-edge spacing between the diffusions of the two trees that control it. A path whose two switches hang on one tree, or two trees that share a net other than the port, give a spacing of 0. The least over all paths is ``min_control_spacing_um`` and must be at least 3.00 um, the same minimum as the sensitive storage pairs.
* The qcrit bench injects the 100 fC pulse on every local clock and reset net and on the inner node between the two series switches of each path, with the sense that the node's own diffusions can collect (a node at 0 is lifted, a node at 1 is pulled down). It does so in every stored state, at each clock level where a latch of the cell holds, with the selected data input opposite to the stored value. The figure is ``qcrit_CELL.control_node_flips``.

Storage-node groups include the nets joined to a storage node through a switch that conducts while that node holds (for example the inner node of a transfer path while the slave is transparent). Their diffusions count in pair_spacing with the node they join, because a strike on such a node together with a node of the opposite group can flip the cell.

The project's configuration carries three rows for every DICE cell (signoff/clerva.toml):

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - control_node_flips_CELL
     - qcrit_CELL.control_node_flips
     - 0 flips
     - both
   * - control_spacing_CELL
     - hardening_CELL.min_control_spacing_um
     - at least 3.00 um
     - none (geometry)
   * - unhardened_loops_CELL
     - hardening_CELL.unhardened_loops
     - 0 loops
     - none (netlist)

Planted faults come with these rows, each applied by a patch in tests/faults/ to a copy of dice_dff_1:

.. list-table::
   :header-rows: 1

   * - Fault
     - Must fail
   * - both switches of one master write path on one chain
     - control_spacing_dice_dff_1
   * - one diffusion of the second chain moved to 2.995 um from the first
     - control_spacing_dice_dff_1
   * - the master ring replaced by a plain cross-coupled latch, schematic and layout together
     - unhardened_loops_dice_dff_1

The hardening deck's tests draw two synthetic chains in tests/cases/ one grid step inside and outside 3.00 um.

Storage loops that are not DICE
-------------------------------

The architecture's storage-loop rule (Hardening deck) replaces the loop rule of this section, which a prototype showed to miss a clock-gated plain master, to flag a C-element keeper and to depend on the clock port's name (design review, finding 19). The hardening deck follows the architecture's rule. The section is kept for its list of test netlists, which tests/cases/hardening/ extends.

A supplier's flip-flop can have a DICE slave and a plain master. The ring search alone would find the slave's ring, measure its pairs and pass the cell, while one strike on the master still flips it. The hardening deck therefore finds every storage loop in the netlist.

The deck splits the netlist into channel-connected stages (the transistors joined through their channels between the supplies, so that a stage's output nets are its non-supply channel nets). It then takes each constant level of the cell's local clock and reset nets in turn, removes the devices that are off at that level, and builds a directed graph in which net A points to net B when A drives a gate in a stage that B belongs to. A strongly connected set of two or more nets is a storage loop at that level when none of its stages is driven from a data input at that level. Loops through a port count, so a plain slave whose storage node is the Q port is found.

A loop is hardened when its storage nets are exactly the nodes of whole recognised DICE rings, where a master node M_i and a slave node S_i joined by a conducting transfer switch count as one node. A loop whose every stage is also driven by devices gated by the nodes of one ring is reported as an output keeper (such as the keeper of a C-element output stage) and is not a finding. Every other loop is a finding, and so is a cell that has storage loops but no DICE ring. A cell with no storage loop is reported as combinational.

In bench mode the deck prints ``hardening_CELL.unhardened_loops``. The deck's tests use these netlists:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Expected
   * - a DICE flip-flop with clocked-inverter transfer
     - no unhardened loop
   * - a DICE flip-flop with transmission-gate transfer
     - no unhardened loop
   * - dice_latch_1, including its data inverters
     - no unhardened loop
   * - dice_latch_1 with a C-element output stage and keeper
     - one output keeper, no finding
   * - a plain master and a DICE slave
     - one unhardened loop
   * - a clock-gated plain master (feedback through a clocked device) and a DICE slave
     - one unhardened loop
   * - a DICE master and a plain slave whose storage node is the Q port
     - one unhardened loop
   * - a transmission-gate feedback latch whose feedback node drives Q
     - one unhardened loop
   * - a plain flip-flop
     - two unhardened loops
   * - the kit's sg13g2_dfrbpq_1, read from the kit at test time
     - two unhardened loops

Bus holders
-----------

A bus holder keeps the last level of a bus in a loop of two inverters on an inout pin and has no clock or reset pin (the kit's sg13g2_sighold). Under the architecture's rule a feedback cycle without a control pin is exit 2, so the hardening deck could not run on sg13g2_stdcell at all. The deck therefore takes a cell as a bus holder when all of these hold:

* the cell has no clock or reset pin and its Liberty has no ff, latch or statetable group,
* every signal pin of the cell is an inout that the Liberty marks ``driver_type : bus_hold``.

A bus holder is analysed at one level and each of its loops is judged like any other loop (hardened, output keeper or finding). Every other cell with a feedback cycle and no control pin stays exit 2, so a Liberty that marks one pin bus_hold cannot turn off the rule for a latch or flip-flop with data inputs. A pin that the Liberty marks bus_hold must be a port of the netlist and a net of a storage loop, in any cell, or the deck cannot run. Without a Liberty a bus holder is exit 2.

Two rules came with it from the design review of this change (doc/design_review.rst, Review of the bus-holder change). A control pin that lies on a transistor channel is exit 2, because its level cannot be set at the pin, so a bus holder whose pin is named like a clock does not come out combinational. A DICE ring node that is a port is a control-path finding, because it is written from outside the cell through no switch, and a cell without a control pin has its control paths reported as not checked.

Pair kinds in the layout part
-----------------------------

The architecture takes the pair kinds of a flip-flop on logical nodes, master node M_i and slave node S_i with S_i inverted where the transfer inverts. Worked through a clocked-inverter flip-flop, whose slave ring runs the same way as its master ring, that rule limits the wrong combination inside the slave. There S_i = not M_i, so the slave's own weak pair (the n+ of S_k at 1 with the p+ of S_(k-1) at 0) comes out on logical nodes as the other adjacent combination and goes without a limit. The hardening deck therefore judges each pair by the rings' own orders:

* A strike on a ring node acts on the node, on the ring nodes that switches join to it, and on the slave node that it writes. An upset master node writes its slave node wrong, whether or not the transfer inverts.
* Every ring on which both nodes of a pair act judges the pair by its own order and values (same value for nodes i and i+2, adjacent for node i at 1 with node i-1 at 0). The pair is limited where any of these rings limits it. A pair that is limited only through another ring than its own is reported as across latches.
* A ring holds at a control level when a held storage loop contains it and no write, transfer or reset path into it is open. A node's group takes in what its switches reach at the levels where its ring holds, and for a slave node also at the levels where its master holds. The inner node of a write or reset path is therefore in no group. This takes a strike current to stop once its node passes the rail, where the junction is forward biased.

The rule went to a design review of its own (doc/design_review.rst, Review of the layout part), whose ngspice probes gave the charges quoted there.

Minimum pulse width
-------------------

A DICE flip-flop needs CLK low long enough to write four master nodes and CLK high long enough to write four slave nodes, and dice_dffr_1 needs RESET_B low long enough to turn over both rings. Setup, hold, recovery and removal do not bound the width of a pulse, so a timing tool would accept a pulse that fails to write.

The characteriser measures these widths at each corner, over the four clock slews of the kit's 4 x 4 constraint grid, as the kit's own min_pulse_width tables do:

.. list-table::
   :header-rows: 1

   * - Cell
     - Pulse
     - Conditions
   * - dice_latch_1
     - CLK high
     - D opposite the stored value, judged on X1 to X4
   * - DICE flip-flops
     - CLK high
     - master holding the opposite of the slave, judged on S1 to S4 and Q
   * - DICE flip-flops
     - CLK low
     - D opposite the master's value, judged on M1 to M4
   * - dice_dffr_1
     - RESET_B low
     - CLK high and D opposite the reset value, judged on both rings

Every pulse writes the opposite value, in both directions, and the worse width is kept. The search is a fixed-count bisection, 13 steps between 10 ps and 5 ns at the first slew and 7 steps at the others, whose bracket is seeded from the neighbouring slew. It judges the state 1 ns after the pulse ends. The width written is the larger of the search's result and the full-swing ramp time of the pulse (slew / 0.6 for a 20 % to 80 % slew), so a timing tool never accepts a pulse that does not reach the rail. It goes to Liberty as a ``min_pulse_width`` timing group on the CLK or RESET_B pin, with ``rise_constraint`` for a high pulse and ``fall_constraint`` for a low pulse, and signoff's arcs check simulates the cell at each width and 30 % short of it. Where the full-swing floor sets the width, the cell can still write 30 % short of it, which the arcs check would report. That case is open until the characteriser shows whether it occurs.

Budget
------

The second clock chain adds 20 to 31 % to the CPU time of a DICE transient in the design review's probe. Scaled over the plan's count of constraint runs, characterisation is expected at 41 to 50 CPU-minutes against its line of 40. The new runs have lines of their own:

.. list-table::
   :header-rows: 1

   * - Stage
     - Runs
     - CPU-minutes, estimated
   * - min_pulse_width, ten widths at two corners, four slews and both directions
     - about 1,400
     - 8 to 12
   * - control_node_flips, five DICE cells at two corners
     - about 200
     - 2 to 15

CI prints the measured CPU time of each stage. A stage over its line is a listed miss in signoff/pending before it becomes a failed CI run.
