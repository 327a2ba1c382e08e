# Delay prediction cases

from pathlib import Path

LENGTH_UM = 0.13

# NAND2 with unequal NMOS and explicit wiring, for the hand calculation
HAND_NAND2 = {
    "nmos": {"top": 1.0, "bottom": 2.0},
    "pmos": {"A": 1.0, "B": 1.5},
    "wiring": {"Y": 2.0e-15, "N1": 1.0e-15},
}

# NAND3 far from balance, W_P = W_N
UNBALANCED_WIDTH_UM = 0.74


def hand_nand2_text(name="hand_nand2", wiring=True):
    widths = HAND_NAND2
    lines = [
        f".SUBCKT {name} A B Y VDD VSS",
        f"MN1 Y A N1 VSS sg13_lv_nmos w={widths['nmos']['top']}u l={LENGTH_UM}u",
        f"MN2 N1 B VSS VSS sg13_lv_nmos w={widths['nmos']['bottom']}u l={LENGTH_UM}u",
        f"MP1 Y A VDD VDD sg13_lv_pmos w={widths['pmos']['A']}u l={LENGTH_UM}u",
        f"MP2 Y B VDD VDD sg13_lv_pmos w={widths['pmos']['B']}u l={LENGTH_UM}u",
    ]
    if wiring:
        lines += [f"C1 Y VSS {widths['wiring']['Y']:g}", f"C2 N1 VSS {widths['wiring']['N1']:g}"]
    lines.append(".ENDS")
    return "* hand NAND2\n" + "\n".join(lines) + "\n"


def unbalanced_nand3_text(name="nand3_unbalanced"):
    width = UNBALANCED_WIDTH_UM
    lines = [
        f".SUBCKT {name} A B C Y VDD VSS",
        f"XN1 Y A N1 VSS sg13_lv_nmos w={width}u l={LENGTH_UM}u",
        f"XN2 N1 B N2 VSS sg13_lv_nmos w={width}u l={LENGTH_UM}u",
        f"XN3 N2 C VSS VSS sg13_lv_nmos w={width}u l={LENGTH_UM}u",
        f"XP1 Y A VDD VDD sg13_lv_pmos w={width}u l={LENGTH_UM}u",
        f"XP2 Y B VDD VDD sg13_lv_pmos w={width}u l={LENGTH_UM}u",
        f"XP3 Y C VDD VDD sg13_lv_pmos w={width}u l={LENGTH_UM}u",
        ".ENDS",
    ]
    return "* NAND3 with W_P = W_N\n" + "\n".join(lines) + "\n"


def garbled_capacitor_text():
    return hand_nand2_text(wiring=False).replace(".ENDS", "C9 Y VSS 1.2.3f\n.ENDS")


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path
