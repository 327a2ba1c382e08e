# Datasheet cases

from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

HERE = Path(__file__).resolve().parent
LEF = HERE / "datasheet_cells.lef"
POLICY = HERE / "datasheet_policy.toml"
SIZING = HERE / "datasheet_sizing.json"

CELL = "case_nand2"
COUNTERPART = "kit_nand2"
CORNERS = {"typ_1p20V_25C": 1.0, "slow_1p08V_125C": 1.5}
SLEWS = "0.05, 0.15"
LOADS = "0.005, 0.025"

# Delay tables are this shape in 0.1 ns, times a factor per cell, pin, edge and corner
SHAPE = ((1.0, 3.0), (2.0, 4.0))

# Ours rises twice as slow as the kit and falls twice as fast, so a swapped edge is obvious
CELLS = {
    CELL: {
        "capacitance": {"A": 0.0016, "B": 0.0015},
        "rise": {"A": 2.0, "B": 1.8},
        "fall": {"A": 0.6, "B": 0.5},
        "leakage": (11.0, 14.0, 9.0, 30.0),
    },
    COUNTERPART: {
        "capacitance": {"A": 0.0020, "B": 0.0025},
        "rise": {"A": 1.0, "B": 0.9},
        "fall": {"A": 1.2, "B": 1.0},
        "leakage": (21.0, 24.0, 19.0, 60.0),
    },
}
STATES = ("!A&!B", "!A&B", "A&!B", "A&B")


def table(kind, template, factor):
    rows = [EscapedString(", ".join(f"{0.1 * factor * value:.6g}" for value in row)) for row in SHAPE]
    return Group(kind, args=[template], attributes=[
        Attribute("index_1", [EscapedString(SLEWS)]),
        Attribute("index_2", [EscapedString(LOADS)]),
        Attribute("values", rows),
    ])


def cell_group(name, corner_factor):
    data = CELLS[name]
    leakage = [value * corner_factor for value in data["leakage"]]
    group = Group("cell", args=[name], attributes=[
        Attribute("area", 1.0),
        Attribute("cell_leakage_power", sum(leakage) / len(leakage)),
    ])
    for when, value in zip(STATES, leakage):
        group.groups.append(Group("leakage_power", attributes=[
            Attribute("value", value), Attribute("when", EscapedString(when))]))

    # Add the inputs
    for pin, capacitance in data["capacitance"].items():
        group.groups.append(Group("pin", args=[pin], attributes=[
            Attribute("direction", "input"), Attribute("capacitance", capacitance)]))

    # Add the output with one timing and one power arc per input
    output = Group("pin", args=["Y"], attributes=[
        Attribute("direction", "output"), Attribute("function", EscapedString("!(A&B)"))])
    for pin in data["capacitance"]:
        timing = Group("timing", attributes=[
            Attribute("related_pin", EscapedString(pin)),
            Attribute("timing_sense", "negative_unate"),
            Attribute("timing_type", "combinational"),
        ])
        timing.groups.append(table("cell_rise", "delay_2x2", data["rise"][pin] * corner_factor))
        timing.groups.append(table("rise_transition", "delay_2x2", 0.7 * corner_factor))
        timing.groups.append(table("cell_fall", "delay_2x2", data["fall"][pin] * corner_factor))
        timing.groups.append(table("fall_transition", "delay_2x2", 0.7 * corner_factor))
        output.groups.append(timing)
        power = Group("internal_power", attributes=[Attribute("related_pin", EscapedString(pin))])
        power.groups.append(table("rise_power", "power_2x2", 0.05))
        power.groups.append(table("fall_power", "power_2x2", 0.01))
        output.groups.append(power)
    group.groups.append(output)
    return group


def library(name, cell, corner_factor):
    group = Group("library", args=[name], attributes=[
        Attribute("delay_model", "table_lookup"),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("time_unit", EscapedString("1ns")),
        Attribute("leakage_power_unit", EscapedString("1pW")),
        Attribute("voltage_unit", EscapedString("1V")),
    ])
    for kind, template, slew in (("lu_table_template", "delay_2x2", "input_net_transition"),
                                 ("power_lut_template", "power_2x2", "input_transition_time")):
        group.groups.append(Group(kind, args=[template], attributes=[
            Attribute("variable_1", slew),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [EscapedString(SLEWS)]),
            Attribute("index_2", [EscapedString(LOADS)]),
        ]))
    group.groups.append(cell_group(cell, corner_factor))
    return group


def write_gds(path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    # Draw wells, diffusion, two gates and rails on the kit's layer numbers
    shapes = {
        (31, 0): [(0, 2000, 1440, 4000)],
        (1, 0): [(240, 500, 1200, 1200), (240, 2400, 1200, 3200)],
        (5, 0): [(500, 300, 630, 3400), (810, 300, 940, 3400)],
        (8, 0): [(0, -150, 1440, 150), (0, 3630, 1440, 3930), (1000, 1300, 1200, 2600)],
        (189, 4): [(0, 0, 1440, 3780)],
    }
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            top.shapes(index).insert(db.Box(*box))
    layout.write(str(path))
    return path


def write_inputs(folder):
    """Write Liberty files and a GDS into folder, and return the datasheet options."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner, factor in CORNERS.items():
        (folder / f"ours_{corner}.lib").write_text(str(library(f"ours_{corner}", CELL, factor)) + "\n")
        (folder / f"kit_{corner}.lib").write_text(str(library(f"kit_{corner}", COUNTERPART, factor)) + "\n")
    write_gds(folder / f"{CELL}.gds")
    return [
        CELL, "--counterpart", COUNTERPART,
        "--out", str(folder / "out"),
        "--liberty", str(folder / "ours_{corner}.lib"),
        "--kitref", str(folder / "kit_{corner}.lib"),
        "--corners", ",".join(CORNERS),
        "--lef", str(LEF),
        "--kit-lef", str(LEF),
        "--gds", str(folder / "{cell}.gds"),
        "--sizing", str(SIZING),
        "--policy", str(POLICY),
    ]

