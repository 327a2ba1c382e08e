# Rise and fall delay bench

import sys

from benches import gate
from benches.gate import GateError

# Input ramp: 0.1 ns between the Liberty slew points at 20 % and 80 %
SLEW_S = 0.1e-9
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
RAMP_S = SLEW_S / (SLEW_HIGH - SLEW_LOW)
RISE_AT_S = 0.5e-9
HOLD_S = 4e-9
STEP_S = 1e-12
TAIL_S = 0.1e-9

# Output levels that must be settled: when, measure, rail
SETTLED = (("before the input rises", "out_before_rise", "high"),
           ("before the input falls", "out_before_fall", "low"),
           ("at the end of the run", "out_end", "high"))

MEASURES = ("tphl", "tplh", "out_before_rise", "out_before_fall", "out_end", "supply")


def worst_error(errors):
    """The input whose prediction error is largest in magnitude, and that error."""
    if not errors:
        raise GateError("no single-input prediction error to judge")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def check_settled(values, vdd, cell, folder):
    levels = [(when, rail, values.get(measure)) for when, measure, rail in SETTLED]
    failures = gate.off_rail(levels, vdd)
    if failures:
        raise GateError(f"the output of {cell} is not within {gate.rail_percent()} of a rail {failures[0]} ({folder})")


def deck_lines(setup, found, title, switching, load_f):
    fall_at = RISE_AT_S + RAMP_S + HOLD_S
    end_at = fall_at + RAMP_S + HOLD_S
    stop = end_at + TAIL_S
    ramp = (f"PWL(0 0 {RISE_AT_S:.9g} 0 {RISE_AT_S + RAMP_S:.9g} {{vdd}} "
            f"{fall_at:.9g} {{vdd}} {fall_at + RAMP_S:.9g} 0)")
    lines = gate.circuit(setup, found, title, switching)
    lines += [
        f"Vin {gate.NODE_IN} 0 {ramp}",
        f"Cload {gate.NODE_OUT} 0 {load_f:.9g}",
        "",
        f".tran {STEP_S:g} {stop:.9g}",
        f".meas tran tphl trig v({gate.NODE_IN}) val='vdd/2' rise=1 "
        f"targ v({gate.NODE_OUT}) val='vdd/2' fall=1 td={RISE_AT_S:.9g}",
        f".meas tran tplh trig v({gate.NODE_IN}) val='vdd/2' fall=1 "
        f"targ v({gate.NODE_OUT}) val='vdd/2' rise=1 td={fall_at:.9g}",
        f".meas tran out_before_rise find v({gate.NODE_OUT}) at={RISE_AT_S:.9g}",
        f".meas tran out_before_fall find v({gate.NODE_OUT}) at={fall_at:.9g}",
        f".meas tran out_end find v({gate.NODE_OUT}) at={end_at:.9g}",
        f".meas tran supply find v({gate.NODE_POWER}) at={RISE_AT_S:.9g}",
    ]
    return lines


def delays(setup, found, case, switching, load_f):
    folder = setup.folder / "risefall" / case
    title = f"risefall {found.cell}, {' '.join(switching)} switching"
    print(f"running {case} in {folder}", flush=True)
    values = gate.simulate(folder, "risefall", deck_lines(setup, found, title, switching, load_f), MEASURES)

    # check the settled levels before each edge and at the end
    gate.check_vdd(setup, values["supply"], f"the supply in {folder}")
    check_settled(values, setup.vdd, found.cell, folder)
    if values["tplh"] <= 0 or values["tphl"] <= 0:
        raise GateError(f"a delay in {folder} is not positive: t_pLH {values['tplh']:g} s, t_pHL {values['tphl']:g} s")
    return values["tplh"], values["tphl"]


def edges_ratio(edges, what):
    return gate.number(edges, "ratio", what)


def body(setup):
    found = gate.load(setup)
    prediction = gate.corner_table(found, "prediction", setup.corner)
    what = f"the prediction of {found.cell} at {setup.corner}"
    gate.check_vdd(setup, gate.number(prediction, "vdd_v", what), f"the supply of {what}")
    load_f = gate.number(prediction, "load_f", what)
    if load_f <= 0:
        raise GateError(f"{what} has load_f = {load_f:g} F on a port output, not a positive load")
    predicted = gate.per_input(found, prediction.get("inputs"), f"the inputs of {what}")
    predicted = {port: edges_ratio(edges, f"{what}, input {port}") for port, edges in predicted.items()}
    predicted_all = edges_ratio(prediction.get("all"), f"{what}, all inputs")

    # simulate each input alone, then every input together
    cases = [(gate.figure_name(port), f"input_{gate.figure_name(port)}", [port], predicted[port])
             for port in found.inputs]
    cases.append(("all", "all", list(found.inputs), predicted_all))
    figures = []
    errors = {}
    for name, case, switching, ratio in cases:
        tplh, tphl = delays(setup, found, case, switching, load_f)
        simulated = tplh / tphl
        error = (ratio - simulated) / simulated * 100.0
        if name != "all":
            errors[name] = error
        figures += [(f"tplh_{name}_ps", tplh * 1e12), (f"tphl_{name}_ps", tphl * 1e12), (f"ratio_{name}", simulated),
                    (f"predicted_ratio_{name}", ratio), (f"error_{name}_pct", error)]

    for name, value in figures:
        gate.emit(name, value)
    worst, error = worst_error(errors)
    print(f"worst prediction on input {worst}", flush=True)
    gate.emit("prediction_error_pct", abs(error))


def main(argv=None):
    return gate.main("risefall", body, "Simulated rise and fall delays of a NAND or NOR cell against the "
                     "sizing deck's predicted ratio.", argv)


if __name__ == "__main__":
    sys.exit(main())
