# Hardening deck results expected for each netlist

# Rings are listed in ring order (X1 is pulled up by X4's PMOS and down by X2's NMOS).
# writes holds the transfers between two DICE rings only, as master node and slave node.

[[case]]
netlist = "dice_latch.cdl"
cell = "dice_latch"
controls = ["CLK"]
liberty = ""
rings = [["X1", "X2", "X3", "X4"]]
writes = []
unhardened_loops = 0
unhardened_nets = []
keepers = 0
control_findings = 0

[[case]]
netlist = "dice_latch_celem.cdl"
cell = "dice_latch_celem"
controls = ["CLK"]
liberty = ""
rings = [["X1", "X2", "X3", "X4"]]
writes = []
unhardened_loops = 0
unhardened_nets = []
keepers = 1
control_findings = 0

[[case]]
netlist = "dice_dff_clkinv.cdl"
cell = "dice_dff_clkinv"
controls = ["CLK"]
liberty = ""
rings = [["M1", "M2", "M3", "M4"], ["S1", "S2", "S3", "S4"]]
writes = [["M1", "S1"], ["M2", "S2"], ["M3", "S3"], ["M4", "S4"]]
inverting = true
unhardened_loops = 0
unhardened_nets = []
keepers = 0
control_findings = 0

[[case]]
netlist = "dice_dff_tg.cdl"
cell = "dice_dff_tg"
controls = ["CLK"]
liberty = ""
rings = [["M1", "M2", "M3", "M4"], ["S1", "S2", "S3", "S4"]]
writes = [["M1", "S1"], ["M2", "S2"], ["M3", "S3"], ["M4", "S4"]]
inverting = false
unhardened_loops = 0
unhardened_nets = []
keepers = 0
control_findings = 0

[[case]]
netlist = "dice_dff_split.cdl"
cell = "dice_dff_split"
controls = ["CLK"]
liberty = ""
rings = [["M1", "M2", "M3", "M4"], ["S1", "S2", "S3", "S4"]]
writes = [["M1", "S1"], ["M2", "S2"], ["M3", "S3"], ["M4", "S4"]]
inverting = true
unhardened_loops = 0
unhardened_nets = []
keepers = 0
control_findings = 0

[[case]]
netlist = "plain_master_dice_slave.cdl"
cell = "plain_master_dice_slave"
controls = ["CLK"]
liberty = ""
rings = [["S1", "S2", "S3", "S4"]]
writes = []
unhardened_loops = 1
unhardened_nets = [["M", "MB"]]
keepers = 0
control_findings = 0

[[case]]
netlist = "gated_master_dice_slave.cdl"
cell = "gated_master_dice_slave"
controls = ["CLK"]
liberty = ""
rings = [["S1", "S2", "S3", "S4"]]
writes = []
unhardened_loops = 1
unhardened_nets = [["M", "MB"]]
keepers = 0
control_findings = 0

[[case]]
netlist = "dice_master_plain_slave.cdl"
cell = "dice_master_plain_slave"
controls = ["CLK"]
liberty = ""
rings = [["M1", "M2", "M3", "M4"]]
writes = []
unhardened_loops = 1
unhardened_nets = [["Q", "QB"]]
keepers = 0
control_findings = 0

[[case]]
netlist = "tg_feedback_latch.cdl"
cell = "tg_feedback_latch"
controls = ["CLK"]
liberty = ""
rings = []
writes = []
unhardened_loops = 1
unhardened_nets = [["N", "NB"]]
keepers = 0
control_findings = 0

[[case]]
netlist = "plain_dff.cdl"
cell = "plain_dff"
controls = ["CLK"]
liberty = ""
rings = []
writes = []
unhardened_loops = 2
unhardened_nets = [["M", "MB"], ["S", "SB"]]
keepers = 0
control_findings = 0

[[case]]
netlist = "plain_dff_ck.cdl"
cell = "plain_dff_ck"
controls = ["CK"]
liberty = "plain_dff_ck.lib"
rings = []
writes = []
unhardened_loops = 2
unhardened_nets = [["M", "MB"], ["S", "SB"]]
keepers = 0
control_findings = 0

# Without a Liberty file or a control list the deck cannot tell CK from data.
[[case]]
netlist = "plain_dff_ck.cdl"
cell = "plain_dff_ck"
controls = []
liberty = ""
cannot_run = true

[[case]]
netlist = "dice_latch_one_chain.cdl"
cell = "dice_latch_one_chain"
controls = ["CLK"]
liberty = ""
rings = [["X1", "X2", "X3", "X4"]]
writes = []
unhardened_loops = 0
unhardened_nets = []
keepers = 0
control_findings = 1

[[case]]
netlist = "dice_latch_shared_chain.cdl"
cell = "dice_latch_shared_chain"
controls = ["CLK"]
liberty = ""
rings = [["X1", "X2", "X3", "X4"]]
writes = []
unhardened_loops = 0
unhardened_nets = []
keepers = 0
control_findings = 4

[[case]]
netlist = "dice_latch_reset.cdl"
cell = "dice_latch_reset"
controls = ["CLK", "RESET_B"]
liberty = ""
rings = [["X1", "X2", "X3", "X4"]]
writes = []
unhardened_loops = 0
unhardened_nets = []
keepers = 0
control_findings = 0
write_paths = 4
reset_paths = 4
