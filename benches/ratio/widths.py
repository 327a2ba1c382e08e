# Symmetric-gate widths from the conductance ratio

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from decks.stacks import NETWORKS, POLICIES, policy_value
from layout.rules import RuleFileError, rule

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
RATIO = Path("build/ratio/typ_1p20V_25C.json")

DEVICE_TYPES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KEPT = ("nmos", "pmos")
POLICY_KEYS = ("cell", "counterpart", "network", "inputs", "policy", "kn_over_kp", "kept", "kept_width_um")
POLICY_TOLERANCE = 0.001
UNIT_SCALE_UM = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "": 1e6}


class WidthsError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    width_um: float
    multiplier: int
    fingers: int


def check_policy(policy, source="policy"):
    missing = [key for key in POLICY_KEYS if key not in policy]
    if missing:
        raise WidthsError(f"{source} lacks {', '.join(missing)}")
    unknown = sorted(set(policy) - set(POLICY_KEYS))
    if unknown:
        raise WidthsError(f"{source} has unknown keys {', '.join(unknown)}")

    # check each field
    if not isinstance(policy["cell"], str) or not isinstance(policy["counterpart"], str):
        raise WidthsError(f"{source}: cell and counterpart must be strings")
    if policy["network"] not in NETWORKS:
        raise WidthsError(f"{source}: network must be one of {', '.join(NETWORKS)}, not {policy['network']!r}")
    if policy["policy"] not in POLICIES:
        raise WidthsError(f"{source}: policy must be one of {', '.join(POLICIES)}, not {policy['policy']!r}")
    if policy["kept"] not in KEPT:
        raise WidthsError(f"{source}: kept must be one of {', '.join(KEPT)}, not {policy['kept']!r}")
    inputs = policy["inputs"]
    if not isinstance(inputs, int) or isinstance(inputs, bool) or inputs < 2:
        raise WidthsError(f"{source}: inputs must be a whole number of at least 2, not {inputs!r}")
    for key in ("kn_over_kp", "kept_width_um"):
        value = policy[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise WidthsError(f"{source}: {key} must be a positive number, not {value!r}")

    # match the ratio to the named policy
    expected = policy_value(policy["network"], inputs, policy["policy"])
    if abs(policy["kn_over_kp"] - expected) > POLICY_TOLERANCE * expected:
        raise WidthsError(
            f"{source}: kn_over_kp = {policy['kn_over_kp']} does not match {policy['policy']} "
            f"for a {inputs}-input {policy['network'].upper()}, which is {expected:.6g}")
    return policy


def read_policy(path):
    path = Path(path)
    try:
        policy = tomllib.loads(path.read_text())
    except OSError as error:
        raise WidthsError(f"cannot read the policy file {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise WidthsError(f"the policy file {path} is not valid TOML: {error}") from error
    return check_policy(policy, str(path))


def read_ratio(path):
    path = Path(path)
    try:
        summary = json.loads(path.read_text())
    except OSError as error:
        raise WidthsError(f"cannot read the ratio file {path} (python -m benches.ratio.fit writes it): {error}") from error
    except ValueError as error:
        raise WidthsError(f"the ratio file {path} is not valid JSON: {error}") from error
    r = summary.get("r") if isinstance(summary, dict) else None
    if not isinstance(r, (int, float)) or isinstance(r, bool) or not r > 0:
        raise WidthsError(f"the ratio file {path} has no positive r")
    return float(r)


def derive(policy, r):
    ratio = policy["kn_over_kp"]
    kept = policy["kept_width_um"]
    if policy["kept"] == "nmos":
        return kept, r * kept / ratio
    return ratio * kept / r, kept


def snap(width_um, grid_um=None):
    grid = rule("grid") if grid_um is None else grid_um
    return round(math.floor(width_um / grid + 0.5) * grid, 6)


def parse_width(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnu]?)", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * UNIT_SCALE_UM[match.group(2)]


def parse_device(line):
    tokens = line.split()
    name = tokens[0]
    models = [token for token in tokens[1:] if token.lower() in DEVICE_TYPES]
    if len(models) != 1:
        raise ValueError("no sg13_lv_nmos or sg13_lv_pmos model")
    parameters = {}
    for token in tokens[tokens.index(models[0]) + 1:]:
        if "=" not in token:
            raise ValueError(f"stray token {token}")
        key, value = token.split("=", 1)
        parameters[key.lower()] = value
    if "w" not in parameters:
        raise ValueError("no width")
    return Device(
        name=name,
        kind=DEVICE_TYPES[models[0].lower()],
        width_um=parse_width(parameters["w"]),
        multiplier=int(parameters.get("m", "1")),
        fingers=int(parameters.get("ng", "1")),
    )


def cdl_widths(path, cell=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WidthsError(f"cannot read the netlist {path}: {error}") from error

    # join continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    devices = {"nmos": [], "pmos": []}
    inside = cell is None
    found = cell is None
    for number, line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and cell is not None:
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = cell is None
            continue
        if not inside or keyword[0] not in "mx":
            continue
        try:
            device = parse_device(stripped)
        except ValueError as error:
            raise WidthsError(f"{path}:{number}: cannot read the device line ({error}): {stripped}") from error
        devices[device.kind].append(device)

    if not found:
        raise WidthsError(f"{path} has no subcircuit {cell}")
    if not devices["nmos"] and not devices["pmos"]:
        raise WidthsError(f"{path} has no sg13_lv_nmos or sg13_lv_pmos device")
    return devices


def cell_policies(cells=CELLS):
    paths = sorted(Path(cells).glob("*/policy.toml"))
    if not paths:
        raise WidthsError(f"no policy files in {cells}/*/policy.toml")
    policies = []
    for path in paths:
        policy = read_policy(path)
        if policy["cell"] != path.parent.name:
            raise WidthsError(f"{path} names cell {policy['cell']}, not {path.parent.name}")
        policies.append((path, policy))
    return policies


def describe(policy, r, grid_um):
    n = policy["inputs"]
    network = policy["network"].upper()
    form = {"equal_delay": ("n", "1/n"), "equal_noise_margin": ("n^(3/2)", "n^(-3/2)")}[policy["policy"]]
    law = form[0] if policy["network"] == "nand" else form[1]
    ratio = policy["kn_over_kp"]
    width_n, width_p = derive(policy, r)

    lines = [
        f"{policy['cell']} ({policy['counterpart']}, {n}-input {network}, {policy['policy']})",
        f"  K_N/K_P = {law} = {ratio:.4g}, r = {r:.4f}, K_N/K_P = r W_N / W_P",
    ]
    if policy["kept"] == "nmos":
        lines.append(f"  W_N = {width_n:.3f} um, kept from {policy['counterpart']}")
        lines.append(f"  W_P = r W_N / (K_N/K_P) = {r:.4f} x {width_n:.3f} / {ratio:.4g} = {width_p:.4f} um")
    else:
        lines.append(f"  W_P = {width_p:.3f} um, kept from {policy['counterpart']}")
        lines.append(f"  W_N = (K_N/K_P) W_P / r = {ratio:.4g} x {width_p:.3f} / {r:.4f} = {width_n:.4f} um")
    lines.append(f"  on the {grid_um:g} um grid: W_N = {snap(width_n, grid_um):.3f} um, "
                 f"W_P = {snap(width_p, grid_um):.3f} um")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.ratio.widths",
                                     description="Derive symmetric-gate widths from the measured conductance ratio.")
    parser.add_argument("--ratio", type=Path, default=RATIO, help="ratio bench summary of the typical corner")
    parser.add_argument("policies", nargs="*", type=Path, help="policy files (default: every cells/*/policy.toml)")
    args = parser.parse_args(argv)

    try:
        r = read_ratio(args.ratio)
        grid = rule("grid")
        if args.policies:
            policies = [(path, read_policy(path)) for path in args.policies]
        else:
            policies = cell_policies()
        print(f"widths: r = {r:.4f} from {args.ratio}, {len(policies)} cells")
        for path, policy in policies:
            print(describe(policy, r, grid))
    except (WidthsError, RuleFileError) as error:
        print(f"widths: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
