# Hardening deck cases drawn at test time

from pathlib import Path

FOLDER = Path(__file__).resolve().parent / "hardening"
NMOS = "sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1"
PMOS = "sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1"


def subckt(name, ports, lines, pininfo=None):
    text = [f"* {name}", f".SUBCKT {name} {' '.join(ports)}"]
    if pininfo:
        text.append("*.PININFO " + " ".join(pininfo))
    return "\n".join(text + lines + [".ENDS", ""])


def nand(inputs):
    """NAND of n inputs, whose pull-down is n devices in series."""
    names = [f"A{index}" for index in range(inputs)]
    lines = [f"MP{index} Y {name} VDD VDD {PMOS}" for index, name in enumerate(names)]
    nets = ["Y"] + [f"N{index}" for index in range(1, inputs)] + ["VSS"]
    lines += [f"MN{index} {nets[index]} {name} {nets[index + 1]} VSS {NMOS}" for index, name in enumerate(names)]
    return subckt(f"nand{inputs}", names + ["Y", "VDD", "VSS"], lines)


def inverters(count):
    """Inverters side by side, so that every input port can be named a control pin."""
    names = [f"C{index}" for index in range(count)]
    lines = []
    for index, name in enumerate(names):
        lines += [f"MP{index} Y{index} {name} VDD VDD {PMOS}", f"MN{index} Y{index} {name} VSS VSS {NMOS}"]
    ports = names + [f"Y{index}" for index in range(count)] + ["VDD", "VSS"]
    return subckt(f"inverters{count}", ports, lines)


def edited(case, name, extra, drop=()):
    """A netlist of the folder renamed, with device lines dropped and added."""
    text = (FOLDER / f"{case}.cdl").read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in drop:
            continue
        if line.upper().startswith(".SUBCKT"):
            line = line.replace(f" {case} ", f" {name} ", 1)
        if line.upper().startswith(".ENDS"):
            lines += extra
        lines.append(line)
    return "\n".join(lines) + "\n"


def plain_latch_in_ring():
    """dice_latch with X1 and X2 each driven both ways by the other, a plain latch inside the ring."""
    return edited("dice_latch", "plain_in_ring", [
        f"MNX1 X2 X1 VSS VSS {NMOS}",
        f"MPX2 X1 X2 VDD VDD {PMOS}",
    ])


def high_voltage_device():
    """An inverter with one of the kit's thick-oxide devices, which no class of the rule file lists."""
    return subckt("hv_inverter", ["A", "Y", "VDD", "VSS"], [
        f"MP0 Y A VDD VDD {PMOS}",
        "MN0 Y A VSS VSS sg13_hv_nmos m=1 w=600.00n l=450.00n ng=1",
    ])


def cross_coupled_nand():
    """An SR latch of two NAND2 on data inputs only: feedback with no clock or reset pin."""
    return subckt("sr_latch", ["S_B", "R_B", "Q", "QB", "VDD", "VSS"], [
        f"MP0 Q S_B VDD VDD {PMOS}",
        f"MP1 Q QB VDD VDD {PMOS}",
        f"MN0 Q S_B N0 VSS {NMOS}",
        f"MN1 N0 QB VSS VSS {NMOS}",
        f"MP2 QB R_B VDD VDD {PMOS}",
        f"MP3 QB Q VDD VDD {PMOS}",
        f"MN2 QB R_B N1 VSS {NMOS}",
        f"MN3 N1 Q VSS VSS {NMOS}",
    ], pininfo=["S_B:I", "R_B:I", "Q:O", "QB:O", "VDD:B", "VSS:B"])


LIBERTY_HEAD = """library (cases) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
"""


def liberty(cells):
    return LIBERTY_HEAD + "".join(cells) + "}\n"


def liberty_cell(name, pins, groups=""):
    """One cell; pins maps a pin to its direction, or to (direction, extra attributes)."""
    text = [f"  cell ({name}) {{", "    area : 10;"]
    for pin, spec in pins.items():
        direction, extra = spec if isinstance(spec, tuple) else (spec, "")
        text.append(f"    pin ({pin}) {{ direction : {direction}; {extra}}}")
    if groups:
        text.append(groups)
    text.append("  }")
    return "\n".join(text) + "\n"


def statetable_gate(rows):
    """A clock gate named like the kit's, whose clock appears in its statetable alone."""
    table = ",\\\n".join(rows)
    groups = f'    statetable ("CLK GATE", "int_GATE") {{\n      table : "{table}";\n    }}'
    return liberty([liberty_cell("sg13g2_lgcp_1", {
        "CLK": "input", "GATE": "input", "GCLK": "output", "int_GATE": "internal",
    }, groups)])


def dff_liberty(name, clock, extra_pins=None):
    pins = {clock: "input", "D": "input", "Q": "output"}
    pins.update(extra_pins or {})
    groups = f'    ff (IQ, IQN) {{ clocked_on : "{clock}"; next_state : "D"; }}'
    return liberty([liberty_cell(name, pins, groups)])


def holder(name, pin):
    """The bus holder's two inverters on one inout pin."""
    return subckt(name, [pin, "VDD", "VSS"], [
        f"MN0 NET1 {pin} VSS VSS {NMOS}",
        f"MP0 NET1 {pin} VDD VDD {PMOS}",
        f"MN1 {pin} NET1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=700.00n ng=1",
        f"MP1 {pin} NET1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=700.00n ng=1",
    ])


def holder_with_idle_pin():
    """A bus holder with a second inout pin that an inverter drives and no loop holds."""
    return subckt("idle_holder", ["SH", "SH2", "VDD", "VSS"], [
        f"MN0 NET1 SH VSS VSS {NMOS}",
        f"MP0 NET1 SH VDD VDD {PMOS}",
        f"MN1 SH NET1 VSS VSS {NMOS}",
        f"MP1 SH NET1 VDD VDD {PMOS}",
        f"MN2 SH2 NET1 VSS VSS {NMOS}",
        f"MP2 SH2 NET1 VDD VDD {PMOS}",
    ])


def ring(nodes):
    """DICE ring devices: each node pulled up by its predecessor and down by its successor."""
    lines = []
    for index, node in enumerate(nodes):
        lines += [f"MP{index} {node} {nodes[index - 1]} VDD VDD {PMOS}",
                  f"MN{index} {node} {nodes[(index + 1) % 4]} VSS VSS {NMOS}"]
    return lines


def dice_holder():
    """A DICE ring whose first node is the inout pin SH."""
    return subckt("dice_holder", ["SH", "VDD", "VSS"], ring(["SH", "X2", "X3", "X4"]))


def holder_liberty(name, pins):
    """Every pin an inout that the Liberty marks bus_hold."""
    return liberty([liberty_cell(name, {pin: ("inout", "driver_type : bus_hold; ") for pin in pins})])


def hold_only_liberty(name):
    """A flip-flop's Liberty that names no clock and marks Q bus_hold."""
    return liberty([liberty_cell(name, {
        "D": "input", "CLK": "input", "Q": ("inout", "driver_type : bus_hold; ")})])


def ring_and_holder():
    """A DICE ring inside the cell beside the bus holder's loop on SH."""
    lines = ring(["X1", "X2", "X3", "X4"])
    lines += [line for line in holder("ring_holder", "SH").splitlines() if line.startswith("M")]
    lines = [line.replace("MN0 NET1", "MN4 NET1").replace("MP0 NET1", "MP4 NET1")
             .replace("MN1 SH", "MN5 SH").replace("MP1 SH", "MP5 SH") for line in lines]
    return subckt("ring_holder", ["SH", "VDD", "VSS"], lines)


def tristate_holder():
    """A three-state inverter onto Z, which a bus holder keeps while EN is low."""
    return subckt("tristate_holder", ["A", "EN", "Z", "VDD", "VSS"], [
        f"MP0 ENB EN VDD VDD {PMOS}",
        f"MN0 ENB EN VSS VSS {NMOS}",
        f"MP1 N1 A VDD VDD {PMOS}",
        f"MP2 Z ENB N1 VDD {PMOS}",
        f"MN1 Z EN N2 VSS {NMOS}",
        f"MN2 N2 A VSS VSS {NMOS}",
        f"MN3 ZH Z VSS VSS {NMOS}",
        f"MP3 ZH Z VDD VDD {PMOS}",
        "MN4 Z ZH VSS VSS sg13_lv_nmos m=1 w=300.00n l=700.00n ng=1",
        "MP4 Z ZH VDD VDD sg13_lv_pmos m=1 w=300.00n l=700.00n ng=1",
    ], pininfo=["A:I", "EN:I", "Z:B", "VDD:B", "VSS:B"])


def reversed_slave():
    """dice_dff_tg with its slave ring running the other way: S_i pulled up by S_(i+1) and down by S_(i-1)."""
    drop = [f"M{kind}{number}" for kind in "PN" for number in range(26, 30)]
    lines = []
    for index in range(4):
        node, after, before = (f"S{(index + step) % 4 + 1}" for step in (0, 1, -1))
        lines += [f"MP{26 + index} {node} {after} VDD VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1",
                  f"MN{26 + index} {node} {before} VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1"]
    return edited("dice_dff_tg", "reversed_slave", lines, drop=drop)


def port_gated_writes():
    """dice_latch whose second write switch of every node is one NMOS gated straight from CLK."""
    drop = [f"M{kind}{number}" for kind in "PN" for number in (7, 9, 11, 13)]
    lines = [f"MN{number} X{index + 1} CLK W{index + 1} VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1"
             for index, number in enumerate((7, 9, 11, 13))]
    return edited("dice_latch", "port_gated", lines, drop=drop)
