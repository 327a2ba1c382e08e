# Switching threshold bench

import sys

from benches import gate
from benches.gate import GateError

STEP_V = 0.5e-3

# Output extremes of the sweep: name, measure, rail
EXTREMES = (("high", "out_max", "high"), ("low", "out_min", "low"))

MEASURES = ("vm", "out_max", "out_min", "supply")


def check_rails(values, vdd, cell, folder):
    levels = [(name, rail, values.get(measure)) for name, measure, rail in EXTREMES]
    if gate.off_rail(levels, vdd):
        raise GateError(f"the output of {cell} does not reach both rails within {gate.rail_percent()} "
                        f"over the sweep ({folder})")


def deck_lines(setup, found, title, switching):
    lines = gate.circuit(setup, found, title, switching)
    lines += [
        f"Vin {gate.NODE_IN} 0 0",
        "",
        f".dc Vin 0 {{vdd}} {STEP_V:g}",
        f".meas dc vm find v({gate.NODE_IN}) when v({gate.NODE_OUT})=v({gate.NODE_IN})",
        f".meas dc out_max max v({gate.NODE_OUT})",
        f".meas dc out_min min v({gate.NODE_OUT})",
        f".meas dc supply max v({gate.NODE_POWER})",
    ]
    return lines


def threshold(setup, found, case, switching):
    folder = setup.folder / "vth" / case
    title = f"vth {found.cell}, {' '.join(switching)} swept"
    print(f"running {case} in {folder}", flush=True)
    values = gate.simulate(folder, "vth", deck_lines(setup, found, title, switching), MEASURES)

    # check that the sweep takes the output from rail to rail
    gate.check_vdd(setup, values["supply"], f"the supply in {folder}")
    check_rails(values, setup.vdd, found.cell, folder)
    return values["vm"]


def body(setup):
    found = gate.load(setup)
    thresholds = gate.corner_table(found, "thresholds", setup.corner)
    what = f"the thresholds of {found.cell} at {setup.corner}"
    single = gate.per_input(found, thresholds.get("v1_v"), f"the v1_v of {what}")
    formula = {port: gate.number(single, port, what) for port in found.inputs}
    formula_all = gate.number(thresholds, "vn_v", what)

    # sweep each input alone, then every input tied together
    figures = []
    for port in found.inputs:
        name = gate.figure_name(port)
        simulated = threshold(setup, found, f"input_{name}", [port])
        figures += [(f"v1_{name}_v", simulated), (f"v1_{name}_formula_v", formula[port]),
                    (f"v1_{name}_diff_mv", (simulated - formula[port]) * 1e3)]
    simulated = threshold(setup, found, "all", list(found.inputs))
    figures += [("vn_v", simulated), ("vn_formula_v", formula_all), ("vn_diff_mv", (simulated - formula_all) * 1e3)]

    for name, value in figures:
        gate.emit(name, value)


def main(argv=None):
    return gate.main("vth", body, "Simulated DC switching thresholds of a NAND or NOR cell against the "
                     "sizing deck's formula values.", argv)


if __name__ == "__main__":
    sys.exit(main())
