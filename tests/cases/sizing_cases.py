# Sizing deck cases

import argparse
import json
from pathlib import Path

TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
CORNERS = (TYPICAL, SLOW)

# Round k values far from one, so a swapped type or a lost factor stands out
K_SQUARE = {
    TYPICAL: {"nmos": 2.0e-4, "pmos": 1.0e-4},
    SLOW: {"nmos": 1.5e-4, "pmos": 1.0e-4},
}
VT = {"nmos": 0.40, "pmos": 0.37}
VDD = {TYPICAL: 1.2, SLOW: 1.08}
C_DIFFUSION = {"nmos": 0.9e-15, "pmos": 0.75e-15}
C_GATE = {"nmos": 1.7e-15, "pmos": 1.4e-15}
MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BULK = {"nmos": "VSS", "pmos": "VDD"}
LENGTH_UM = 0.13
INPUTS = "ABCDE"

GATES_NETLIST = "sizing_gates.sp"
POLICY_NETLIST = "sizing_policy.sp"
AND2_NETLIST = "sizing_and2.sp"
BRIDGE_NETLIST = "sizing_bridge.sp"
ANTENNA_NETLIST = "sizing_antenna.sp"
UNKNOWN_MODEL_NETLIST = "sizing_unknown_model.sp"
UNKNOWN_SUBCIRCUIT_NETLIST = "sizing_unknown_subcircuit.sp"

POLICY_LIBRARY = "sizing_policy.toml"
POLICY_PATTERN = "policy/{cell}.toml"
AND2_POLICY = "sizing_and2_policy.toml"
NOR3_AS_NAND3_POLICY = "sizing_nor3_as_nand3.toml"

# NAND2 with equal-delay policy: N widths are the factor times the P width
POLICY_P_WIDTH = 1.0
POLICY_FACTORS = {
    "nand2_in_hi": 1.049,
    "nand2_out_hi": 1.051,
    "nand2_in_lo": 0.951,
    "nand2_out_lo": 0.949,
}
POLICY_INSIDE = ("nand2_in_hi", "nand2_in_lo")
POLICY_OUTSIDE = ("nand2_out_hi", "nand2_out_lo")

# NAND and NOR of 2 to 4 inputs: (network, N widths, P widths), series widths listed from the output
GATES = {}
for count in (2, 3, 4):
    GATES[f"nand{count}_gate"] = ("nand", [1.1] * count, [0.5] * count)
    GATES[f"nor{count}_gate"] = ("nor", [0.3] * count, [1.7] * count)

# Unequal widths in both orders
STACKS = {
    "nand3_widening": ("nand", [0.5, 1.0, 2.0], [0.6, 0.9, 1.2]),
    "nand3_narrowing": ("nand", [2.0, 1.0, 0.5], [1.2, 0.9, 0.6]),
    "nor2_narrow_first": ("nor", [0.4, 0.8], [1.5, 3.0]),
    "nor2_wide_first": ("nor", [0.8, 0.4], [3.0, 1.5]),
}

# One NAND2 in four forms, two parallel devices of these widths per input
FORM_WIDTHS = {"nmos": 0.74, "pmos": 0.5}
FORMS = ("nand2_plain", "nand2_m", "nand2_ng", "nand2_x")

# Buffered AND2: NAND2 into YN, inverter into Y
AND2_NAND = ("nand", [1.02, 1.02], [1.0, 1.0])
AND2_INVERTER = {"nmos": 0.5, "pmos": 0.9}
AND2_CELLS = ("and2_flat", "and2_hier")
AND2_PARTS = ("nand2_sub", "inv_sub")
AND2_INNER_NET = "YN"

BRIDGE_WIDTHS = {"nmos": 1.0, "pmos": 2.0}
ANTENNA_INVERTER = {"nmos": 0.6, "pmos": 1.2}
NOR3_AS_NAND3 = ("nor", [0.3] * 3, [1.7] * 3)


# Netlist lines

def header(name, inputs, outputs=("Y",)):
    ports = [*inputs, *outputs, "VDD", "VSS"]
    pins = [f"{pin}:I" for pin in inputs] + [f"{pin}:O" for pin in outputs] + ["VDD:B", "VSS:B"]
    return [f".SUBCKT {name} {' '.join(ports)}", "*.PININFO " + " ".join(pins)]


def mos(name, drain, gate, source, kind, width, multiplier=None, fingers=None):
    line = f"M{name} {drain} {gate} {source} {BULK[kind]} {MODEL[kind]} w={width:g}u l={LENGTH_UM:g}u"
    if multiplier is not None:
        line += f" m={multiplier}"
    if fingers is not None:
        line += f" ng={fingers}"
    return line


def extracted(name, drain, gate, source, kind, width, continued=False):
    """An X-line as in extracted netlists, optionally split onto a continuation line."""
    area = 0.19 * width
    perimeter = 2 * width + 0.38
    head = f"X{name} {drain} {gate} {source} {BULK[kind]} {MODEL[kind]} ad={area:.4g}p pd={perimeter:.4g}u"
    tail = f"as={area:.4g}p ps={perimeter:.4g}u w={width:g}u l={LENGTH_UM:g}u pre_layout=0"
    if continued:
        return [head, "+ " + tail]
    return [f"{head} {tail}"]


def gate(name, network, n_widths, p_widths, output="Y", inputs=None):
    """NAND or NOR; series widths run from the output to the supply."""
    inputs = list(inputs or INPUTS[:len(n_widths)])
    lines = []
    if network == "nand":
        chain = [output] + [f"{output}_N{index}" for index in range(1, len(inputs))] + ["VSS"]
        for index, (pin, width) in enumerate(zip(inputs, p_widths)):
            lines.append(mos(f"P{index}_{name}", output, pin, "VDD", "pmos", width))
        for index, (pin, width) in enumerate(zip(inputs, n_widths)):
            lines.append(mos(f"N{index}_{name}", chain[index], pin, chain[index + 1], "nmos", width))
    else:
        chain = [output] + [f"{output}_P{index}" for index in range(1, len(inputs))] + ["VDD"]
        for index, (pin, width) in enumerate(zip(inputs, p_widths)):
            lines.append(mos(f"P{index}_{name}", chain[index], pin, chain[index + 1], "pmos", width))
        for index, (pin, width) in enumerate(zip(inputs, n_widths)):
            lines.append(mos(f"N{index}_{name}", output, pin, "VSS", "nmos", width))
    return lines


def inverter(name, widths, source="A", output="Y"):
    return [mos(f"P_{name}", output, source, "VDD", "pmos", widths["pmos"]),
            mos(f"N_{name}", output, source, "VSS", "nmos", widths["nmos"])]


def cell(name, network, n_widths, p_widths):
    inputs = INPUTS[:len(n_widths)]
    return [*header(name, inputs), *gate(name, network, n_widths, p_widths), ".ENDS", ""]


def deck_text(title, lines):
    return "\n".join([f"* {title}", *lines, ".END", ""])


# Netlists

def nand2_forms():
    n, p = FORM_WIDTHS["nmos"], FORM_WIDTHS["pmos"]
    lines = []

    # Write two plain devices per input
    lines += header("nand2_plain", "AB")
    for pin in "AB":
        lines += [mos(f"P{pin}{copy}", "Y", pin, "VDD", "pmos", p) for copy in (1, 2)]
    lines += [mos(f"NA{copy}", "Y", "A", "N1", "nmos", n) for copy in (1, 2)]
    lines += [mos(f"NB{copy}", "N1", "B", "VSS", "nmos", n) for copy in (1, 2)]
    lines += [".ENDS", ""]

    # Write one device with m=2 per input
    lines += header("nand2_m", "AB")
    lines += [mos(f"P{pin}", "Y", pin, "VDD", "pmos", p, multiplier=2) for pin in "AB"]
    lines += [mos("NA", "Y", "A", "N1", "nmos", n, multiplier=2), mos("NB", "N1", "B", "VSS", "nmos", n, multiplier=2)]
    lines += [".ENDS", ""]

    # Write one device of total width with ng=2 per input
    lines += header("nand2_ng", "AB")
    lines += [mos(f"P{pin}", "Y", pin, "VDD", "pmos", 2 * p, fingers=2) for pin in "AB"]
    lines += [mos("NA", "Y", "A", "N1", "nmos", 2 * n, fingers=2), mos("NB", "N1", "B", "VSS", "nmos", 2 * n, fingers=2)]
    lines += [".ENDS", ""]

    # Write extracted X-lines, mixing split and whole devices
    lines += header("nand2_x", "AB")
    lines += extracted("0", "N1", "A", "Y", "nmos", n)
    lines += extracted("1", "Y", "A", "N1", "nmos", n, continued=True)
    lines += extracted("2", "N1", "B", "VSS", "nmos", 2 * n)
    lines += extracted("3", "VDD", "A", "Y", "pmos", p, continued=True)
    lines += extracted("4", "Y", "A", "VDD", "pmos", p)
    lines += extracted("5", "Y", "B", "VDD", "pmos", p)
    lines += extracted("6", "VDD", "B", "Y", "pmos", p, continued=True)
    lines += ["Cw0 A B 1.3265e-16", "Cw1 A Y 9.78e-17", "Cw2 VDD Y 2.3857e-16", "Cw3 N1 VSS 8.72e-18"]
    lines += [".ENDS", ""]
    return lines


def gates_netlist():
    lines = []
    for name, (network, n_widths, p_widths) in {**GATES, **STACKS}.items():
        lines += cell(name, network, n_widths, p_widths)
    lines += nand2_forms()
    return deck_text("sizing deck: NAND, NOR, stacks and device forms", lines)


def policy_netlist():
    lines = []
    for name, factor in POLICY_FACTORS.items():
        lines += cell(name, "nand", [factor * POLICY_P_WIDTH] * 2, [POLICY_P_WIDTH] * 2)
    lines += cell("nor3_as_nand3", *NOR3_AS_NAND3)
    return deck_text("sizing deck: NAND2 around the equal-delay policy, NOR3 for a NAND3 policy", lines)


def and2_netlist():
    network, n_widths, p_widths = AND2_NAND
    inner = AND2_INNER_NET
    lines = []

    # Write the flat cell
    lines += header("and2_flat", "AB")
    lines += gate("and2_flat", network, n_widths, p_widths, output=inner)
    lines += inverter("and2_flat", AND2_INVERTER, source=inner)
    lines += [".ENDS", ""]

    # Write the parts and the cell calling them
    lines += [*header("nand2_sub", "AB"), *gate("nand2_sub", network, n_widths, p_widths), ".ENDS", ""]
    lines += [*header("inv_sub", "A"), *inverter("inv_sub", AND2_INVERTER), ".ENDS", ""]
    lines += header("and2_hier", "AB")
    lines += [f"X1 A B {inner} VDD VSS nand2_sub", f"X2 {inner} Y VDD VSS inv_sub", ".ENDS", ""]
    return deck_text("sizing deck: buffered AND2, flat and in hierarchy", lines)


def bridge_netlist():
    n, p = BRIDGE_WIDTHS["nmos"], BRIDGE_WIDTHS["pmos"]
    lines = header("bridge5", "ABCDE")

    # Bridge the pull-down with E between the two inner nodes
    lines += [mos("N0", "Y", "A", "L", "nmos", n), mos("N1", "Y", "B", "R", "nmos", n),
              mos("N2", "L", "E", "R", "nmos", n), mos("N3", "L", "C", "VSS", "nmos", n),
              mos("N4", "R", "D", "VSS", "nmos", n)]

    # Pull up through the dual bridge
    lines += [mos("P0", "VDD", "A", "PL", "pmos", p), mos("P1", "VDD", "C", "PR", "pmos", p),
              mos("P2", "PL", "E", "PR", "pmos", p), mos("P3", "PL", "B", "Y", "pmos", p),
              mos("P4", "PR", "D", "Y", "pmos", p)]
    return deck_text("sizing deck: five-device bridge", [*lines, ".ENDS", ""])


def antenna_netlist():
    lines = [*header("antenna_np", "A", outputs=()),
             "DD1 VSS A dantenna m=1 w=780n l=780n a=608.4f p=3.12u",
             "DD0 A VDD dpantenna m=1 w=1.05u l=1.34u a=1.407p p=4.78u",
             ".ENDS", ""]
    lines += [".SUBCKT fill_1 VDD VSS", "*.PININFO VDD:B VSS:B", ".ENDS", ""]
    lines += [*header("inv_antenna", "A"), *inverter("inv_antenna", ANTENNA_INVERTER),
              "DD1 VSS A dantenna m=1 w=780n l=780n a=608.4f p=3.12u", ".ENDS", ""]
    return deck_text("sizing deck: antenna diodes and an empty cell", lines)


def unknown_model_netlist():
    lines = [*header("nokit_inv", "A"),
             "MN0 Y A VSS VSS nokit_nmos w=1u l=0.13u",
             mos("P0", "Y", "A", "VDD", "pmos", 2.0), ".ENDS", ""]
    return deck_text("sizing deck: a model of no device class", lines)


def unknown_subcircuit_netlist():
    lines = [*header("inv_with_block", "A"), *inverter("inv_with_block", ANTENNA_INVERTER),
             "X1 Y A VSS nokit_block", ".ENDS", ""]
    return deck_text("sizing deck: a call of an undefined subcircuit", lines)


# Ratio files

def ratio(corner, nmos=None, pmos=None, drop=None):
    """A ratio file as `make ratio` writes it, with k values replaced or one key dropped."""
    values = dict(K_SQUARE[corner])
    if nmos is not None:
        values["nmos"] = nmos
    if pmos is not None:
        values["pmos"] = pmos
    data = {"corner": corner, "vdd_v": VDD[corner], "length_um": LENGTH_UM}
    for kind in ("nmos", "pmos"):
        data[kind] = {"device": MODEL[kind], "k_square_a_per_v2": values[kind], "vt_v": VT[kind],
                      "c_diffusion_f_per_um": C_DIFFUSION[kind], "c_gate_f_per_um": C_GATE[kind]}
    data["r"] = round(values["nmos"] / values["pmos"], 12)
    if drop is not None:
        del data[drop[0]][drop[1]]
    return json.dumps(data, indent=2) + "\n"


def ratio_path(folder, corner):
    return Path(folder) / "ratio" / f"{corner}.json"


# Policy files

def policy_table(name, network, inputs, policy="equal_delay"):
    return [f"[cell.{name}]", f'network = "{network}"', f"inputs = {inputs}", f'policy = "{policy}"', ""]


def policy_single(name, network, inputs, policy="equal_delay", kn_over_kp=None):
    lines = [f'cell = "{name}"', f'network = "{network}"', f"inputs = {inputs}", f'policy = "{policy}"']
    if kn_over_kp is not None:
        lines.append(f"kn_over_kp = {kn_over_kp}")
    return "\n".join(lines) + "\n"


def policy_files():
    files = {}
    library = []
    for name in POLICY_FACTORS:
        library += policy_table(name, "nand", 2)
        files[POLICY_PATTERN.format(cell=name)] = policy_single(name, "nand", 2, kn_over_kp=2.0)
    files[POLICY_LIBRARY] = "\n".join(library)
    files[AND2_POLICY] = "\n".join(policy_table("and2_flat", "nand", 2) + policy_table("and2_hier", "nand", 2))
    files[NOR3_AS_NAND3_POLICY] = "\n".join(policy_table("nor3_as_nand3", "nand", 3))
    return files


# Inputs that stop the deck

BAD_POLICIES = {
    "policy_value/{cell}.toml": policy_single("nand2_in_hi", "nand", 2, kn_over_kp=2.828),
    "policy_network/{cell}.toml": policy_single("nand2_in_hi", "nor", 2, kn_over_kp=2.0),
    "policy_inputs/{cell}.toml": policy_single("nand2_in_hi", "nand", 3, kn_over_kp=2.0),
}


def bad_files():
    files = {
        "empty.sp": "",
        "garbled_nodes.sp": deck_text("three nodes on a MOS line", [
            *header("nand2_in_hi", "AB"), "MN0 Y A sg13_lv_nmos w=1u l=0.13u", ".ENDS"]),
        "garbled_value.sp": deck_text("a width that is no number", [
            *header("nand2_in_hi", "AB"), "MN0 Y A N1 VSS sg13_lv_nmos w=wide l=0.13u", ".ENDS"]),
        "garbled_text.sp": "this is not a netlist\n",
        "garbled_unterminated.sp": "\n".join([
            "* a netlist cut off inside its subcircuit", *header("nand2_in_hi", "AB"),
            mos("N0", "Y", "A", "N1", "nmos", 1.0), ""]),
        "garbled_bytes.sp": deck_text("a line of control bytes", [
            *header("nand2_in_hi", "AB"), mos("N0", "Y", "A", "N1", "nmos", 1.0), "\x01\x02 noise",
            mos("N1", "N1", "B", "VSS", "nmos", 1.0), mos("P0", "Y", "A", "VDD", "pmos", 1.0),
            mos("P1", "Y", "B", "VDD", "pmos", 1.0), ".ENDS"]),
        "ratio_garbled.json": '{"corner": "typ_1p20V_25C", "nmos": {"k_square_a_per_v2": 2.0e-4,\n',
        "ratio_no_k_square.json": ratio(TYPICAL, drop=("nmos", "k_square_a_per_v2")),
        "ratio_negative.json": ratio(TYPICAL, pmos=-1.0e-4),
        "policy_garbled.toml": '[cell.nand2_in_hi]\nnetwork = "nand\ninputs = = 2\n',
    }
    for pattern, text in BAD_POLICIES.items():
        files[pattern.format(cell="nand2_in_hi")] = text
    return files


def write_all(folder):
    folder = Path(folder)
    files = {
        GATES_NETLIST: gates_netlist(),
        POLICY_NETLIST: policy_netlist(),
        AND2_NETLIST: and2_netlist(),
        BRIDGE_NETLIST: bridge_netlist(),
        ANTENNA_NETLIST: antenna_netlist(),
        UNKNOWN_MODEL_NETLIST: unknown_model_netlist(),
        UNKNOWN_SUBCIRCUIT_NETLIST: unknown_subcircuit_netlist(),
        **{f"ratio/{corner}.json": ratio(corner) for corner in CORNERS},
        **policy_files(),
        **bad_files(),
    }
    written = []
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sizing deck's test inputs.")
    parser.add_argument("out", help="folder for the netlists, ratio files and policies")
    options = parser.parse_args(argv)
    for path in write_all(options.out):
        print(f"wrote {path}", flush=True)


if __name__ == "__main__":
    main()
