# Ratio bench capacitance cases

import numpy as np

CURVE_FILE = "curve.dat"
CHARGE_CASE_FILE = "charge_case.dat"
LOG_CASE_FILE = "log_case.txt"

# Square-law curve the fake ngspice hands to every curve run
CURVE_K = 6.5e-4
CURVE_VT = 0.41
CURVE_STEP_V = 0.005
CURVE_POINTS = 241

# Charge results and log text of an NMOS capacitance run, with the message each must give
GOOD_CHARGES = "drain_charge -1.09405E-15\ngate_charge -2.02321E-15\n"
CHARGE_CASES = {
    "empty": ("", "", "ngspice wrote no data"),
    "garbled": ("drain_charge abc\ngate_charge -2.02321E-15\n", "", "drain_charge is not a number"),
    "truncated": ("drain_charge -1.09405E-15\n", "", "lack gate_charge"),
    "unknown_line": (GOOD_CHARGES + "source_charge -1E-15\n", "", "unexpected line"),
    "repeated_line": (GOOD_CHARGES + "gate_charge -2.02321E-15\n", "", "unexpected line"),
    "failed_measure": (
        "drain_charge \ngate_charge -2.02321E-15\n",
        "Error: measure  drain_charge  integ(INTEG) : out of interval\n"
        " meas tran drain_charge integ i(Vdrain) from=0 to=1.2e-09 failed!\n",
        "capacitance measure failed",
    ),
    "empty_measure": ("drain_charge \ngate_charge -2.02321E-15\n", "", "drain_charge has no single value"),
    "zero": ("drain_charge 0\ngate_charge -2.02321E-15\n", "", "not a positive finite number"),
    "wrong_sign": ("drain_charge -1.09405E-15\ngate_charge 2.02321E-15\n", "", "not a positive finite number"),
    "not_finite": ("drain_charge nan\ngate_charge -2.02321E-15\n", "", "not a positive finite number"),
}


def write_curve(path):
    gate = np.arange(CURVE_POINTS) * CURVE_STEP_V
    current = CURVE_K * np.clip(gate - CURVE_VT, 0, None) ** 2 + 1e-12
    np.savetxt(path, np.column_stack([gate, current]))
    return path


def write_fake_ngspice(folder, case):
    charges, log, _ = CHARGE_CASES[case]
    folder.mkdir(parents=True)
    curve = write_curve(folder / CURVE_FILE)
    (folder / CHARGE_CASE_FILE).write_text(charges)
    (folder / LOG_CASE_FILE).write_text(log)

    # answer each deck by name, as ngspice -b DECK is called
    script = folder / "ngspice"
    script.write_text(
        "#!/bin/sh\n"
        'case "$2" in\n'
        f"  ratio.sp) cp '{curve}' drain.dat ;;\n"
        f"  capacitance.sp) cp '{folder / CHARGE_CASE_FILE}' charge.dat; cat '{folder / LOG_CASE_FILE}' ;;\n"
        "  *) exit 1 ;;\n"
        "esac\n"
    )
    script.chmod(0o755)
    return script


def write_charge_case(folder, case):
    charges, log, message = CHARGE_CASES[case]
    folder.mkdir(parents=True, exist_ok=True)
    charge_file = folder / "charge.dat"
    log_file = folder / "ngspice.log"
    charge_file.write_text(charges)
    log_file.write_text(log)
    return charge_file, log_file, message

