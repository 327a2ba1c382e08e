# Liberty cases of the between-point bench

# Index of the case tables (ns, pF)
SLEWS = [0.1, 0.3, 0.9]
LOADS = [0.001, 0.01, 0.05]

# Delay and transition (ns) of each output edge: c0 + c1 * slew + c2 * load, rise far slower than fall
PLANES = {
    "cell_rise": (0.05, 0.2, 8.0),
    "cell_fall": (0.01, 0.05, 2.0),
    "rise_transition": (0.04, 0.1, 12.0),
    "fall_transition": (0.02, 0.03, 3.0),
}

HEADER = """library (case_lib) {{
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : {derate};
  nom_voltage : {vdd};
  lu_table_template (case_delay) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
"""


def plane(kind, slew, load):
    offset, per_slew, per_load = PLANES[kind]
    return offset + per_slew * slew + per_load * load


def table(kind, own_index=True, value=plane, slews=SLEWS, loads=LOADS):
    rows = ", ".join('"' + ", ".join(f"{value(kind, slew, load):.6g}" for load in loads) + '"' for slew in slews)
    index = (f'        index_1 ("{", ".join(map(str, slews))}");\n'
             f'        index_2 ("{", ".join(map(str, loads))}");\n') if own_index else ""
    return f"      {kind} (case_delay) {{\n{index}        values ({rows});\n      }}\n"


def timing(pin, sense="negative_unate", value=plane, extra="", own_index=True, slews=SLEWS, loads=LOADS):
    body = "".join(table(kind, own_index, value, slews, loads) for kind in PLANES)
    return (f"    timing () {{\n      related_pin : \"{pin}\";\n      timing_sense : {sense};\n"
            f"      timing_type : combinational;\n{extra}{body}    }}\n")


def liberty(cell="nor2_case", function="!(A|B)", inputs=("A", "B"), timings=None, derate=1, vdd=1.2,
            pg=True, value=plane, slews=SLEWS, loads=LOADS):
    if timings is None:
        timings = "".join(timing(pin, value=value, slews=slews, loads=loads) for pin in inputs)
    pins = "".join(f"    pin ({pin}) {{\n      direction : input;\n      capacitance : 0.002;\n    }}\n"
                   for pin in inputs)
    supplies = ("    pg_pin (VDD) {\n      pg_type : primary_power;\n    }\n"
                "    pg_pin (VSS) {\n      pg_type : primary_ground;\n    }\n") if pg else ""
    return (HEADER.format(derate=derate, vdd=vdd, slews=", ".join(map(str, slews)),
                          loads=", ".join(map(str, loads)))
            + f"  cell ({cell}) {{\n    area : 1.0;\n{supplies}{pins}"
            + f"    pin (Y) {{\n      direction : output;\n      function : \"{function}\";\n{timings}    }}\n"
            + "  }\n}\n")


def netlist(cell="nor2_case", ports="A B Y VDD VSS"):
    return f"* {cell}, ports only\n.subckt {cell} {ports}\n.ends {cell}\n"
