# Conductance-ratio bench tests

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.ratio import fit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TYPICAL = "typ_1p20V_25C"
HAND_TOLERANCE = 0.10

SPEC = importlib.util.spec_from_file_location("ratio_cases", CASES / "ratio_cases.py")
ratio_cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ratio_cases)

# AC reference of the capacitances, integrated over the swing
AC_FREQUENCY_HZ = 1e6
AC_POINTS = 49
AC_TOLERANCE = 0.10
CAPACITANCE_KEYS = {"drain": "c_diffusion_f_per_um", "gate": "c_gate_f_per_um"}
PLAUSIBLE_F_PER_UM = (0.1e-15, 10e-15)


def run_bench(*arguments, env=None):
    command = [sys.executable, "-m", "benches.ratio.fit", *map(str, arguments)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def hand_k(gate, current, low, high):
    low_current = current[np.argmin(np.abs(gate - low))]
    high_current = current[np.argmin(np.abs(gate - high))]
    return ((np.sqrt(high_current) - np.sqrt(low_current)) / (high - low)) ** 2


def within(measured, reference, tolerance=HAND_TOLERANCE):
    return abs(measured - reference) <= tolerance * abs(reference)


@pytest.fixture(scope="module")
def every_corner(tmp_path_factory):
    out = tmp_path_factory.mktemp("ratio")
    result = run_bench("--out", out)
    assert result.returncode == 0, result.stderr
    names = [corner["name"] for corner in fit.read_corners(fit.LIMITS)]
    return out, {name: json.loads((out / f"{name}.json").read_text()) for name in names}


@pytest.fixture(scope="module")
def typical(every_corner):
    out, summaries = every_corner
    return out, summaries[TYPICAL]


def test_fit_matches_hand_calculation(typical):
    out, summary = typical
    vdd = summary["vdd_v"]
    for device in ("nmos", "pmos"):
        gate, current = fit.read_curve(out / summary[device]["curve"])
        reference = hand_k(gate, current, 0.6, vdd)
        measured = summary[device]["k_a_per_v2"]
        print(f"{device}: K fit = {measured:.4e} A/V^2, K hand = {reference:.4e} A/V^2")
        assert within(measured, reference)


def test_ratio_is_plausible(typical):
    _, summary = typical
    k_n = summary["nmos"]["k_a_per_v2"]
    k_p = summary["pmos"]["k_a_per_v2"]
    print(f"r = {summary['r']:.4f}, I_on ratio = {summary['ion_ratio']:.4f}")
    assert 1.5 < summary["r"] < 3.0
    assert k_n != k_p
    assert summary["r"] == pytest.approx(k_n / k_p)
    assert summary["ion_ratio"] == pytest.approx(summary["nmos"]["ion_a"] / summary["pmos"]["ion_a"])


def test_figures_per_square(typical):
    _, summary = typical
    for device in ("nmos", "pmos"):
        figures = summary[device]
        print(f"{device}: K' = {figures['k_square_a_per_v2']:.4e} A/V^2, V_T = {figures['vt_v']:.4f} V")
        assert figures["k_square_a_per_v2"] == pytest.approx(figures["k_a_per_v2"] * 0.13 / 1.0)
        assert 0.1 < figures["vt_v"] < 0.6


def test_fit_on_synthetic_curve():
    gate = np.arange(0, 241) * 0.005
    for k, vt in ((6.5e-4, 0.41), (3.1e-4, 0.36)):
        current = k * np.clip(gate - vt, 0, None) ** 2 + 1e-12
        fitted_k, fitted_vt = fit.fit_square_law(gate, current, 0.6, 1.2)
        print(f"K = {k:.3e} -> {fitted_k:.6e}, V_T = {vt} -> {fitted_vt:.6f}")
        assert fitted_k == pytest.approx(k, rel=1e-6)
        assert fitted_vt == pytest.approx(vt, abs=1e-6)


def test_fit_refuses_negative_current():
    gate = np.arange(0, 241) * 0.005
    current = -6.5e-4 * np.clip(gate - 0.41, 0, None) ** 2
    with pytest.raises(fit.RatioError, match="not positive"):
        fit.fit_square_law(gate, current, 0.6, 1.2)


def test_compare_limits():
    reference = 6.5e-4
    assert within(reference * 1.0999, reference)
    assert not within(reference * 1.1001, reference)
    assert within(reference * 0.9001, reference)
    assert not within(reference * 0.8999, reference)


def test_empty_kit_names_model_file(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run_bench("--out", tmp_path / "out", "--corner", TYPICAL, env=env)
    assert result.returncode != 0
    assert "cornerMOSlv.lib" in result.stderr


def test_unset_kit_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_bench("--out", tmp_path, env=env)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_missing_osdi_fails(tmp_path):
    kit = Path(os.environ["PDK_ROOT"], fit.KIT_NGSPICE)
    copy = tmp_path / fit.KIT_NGSPICE
    (copy / "models").mkdir(parents=True)
    (copy / "models" / "cornerMOSlv.lib").symlink_to(kit / "models" / "cornerMOSlv.lib")
    (copy / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run_bench("--out", tmp_path / "out", "--corner", TYPICAL, env=env)
    assert result.returncode != 0
    assert "psp103.osdi" in result.stderr


def test_unknown_corner_fails(tmp_path):
    result = run_bench("--out", tmp_path, "--corner", "nocorner_1p20V_25C")
    assert result.returncode != 0
    assert "unknown corner nocorner_1p20V_25C" in result.stderr


def test_unknown_process_fails(tmp_path):
    result = run_bench("--out", tmp_path, "--limits", CASES / "ratio_unknown_process.toml")
    assert result.returncode != 0
    assert "no section mos_xx" in result.stderr


def test_garbled_limits_fail(tmp_path):
    for path in (CASES / "ratio_garbled.toml", CASES / "ratio_no_corner.toml", tmp_path / "ratio_missing.toml"):
        result = run_bench("--out", tmp_path, "--limits", path)
        assert result.returncode != 0
        assert path.name in result.stderr


def fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:/usr/bin:/bin")


def test_ngspice_failure_fails(tmp_path):
    env = fake_ngspice(tmp_path / "bin", "exit 1")
    result = run_bench("--out", tmp_path / "out", "--corner", TYPICAL, env=env)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_ngspice_without_data_fails(tmp_path):
    env = fake_ngspice(tmp_path / "bin", "exit 0")
    result = run_bench("--out", tmp_path / "out", "--corner", TYPICAL, env=env)
    assert result.returncode != 0
    assert "ngspice wrote no data" in result.stderr


def test_ngspice_with_garbled_data_fails(tmp_path):
    env = fake_ngspice(tmp_path / "bin", "echo 'not a number' > drain.dat")
    result = run_bench("--out", tmp_path / "out", "--corner", TYPICAL, env=env)
    assert result.returncode != 0
    assert "cannot read the ngspice data" in result.stderr


def ac_capacitance(summary, device, node, folder):
    model, osdi = fit.kit_files()
    vdd = summary["vdd_v"]
    rail, far = (vdd, 0.0) if device == "pmos" else (0.0, vdd)
    biases = " ".join(f"{bias:.6g}" for bias in np.linspace(rail, far, AC_POINTS))
    terminals = {"drain": "node rail rail rail", "gate": "rail node rail rail"}[node]

    # sweep the small-signal capacitance of the node across the swing
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi) + "set num_threads=1\n")
    (folder / "reference.sp").write_text(f"""capacitance reference by AC sweep
.lib "{model}" {summary['section']}
.temp {summary['temp_c']:g}
Vrail rail 0 {rail:g}
Vnode node 0 dc {rail:g} ac 1
Xdevice {terminals} {summary[device]['device']} w=1u l=0.13u
.control
foreach bias {biases}
  alter Vnode dc = $bias
  ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}
  let capacitance = -imag(i(Vnode)) / (2 * pi * {AC_FREQUENCY_HZ:g})
  echo "$bias $&capacitance" >> capacitance.dat
end
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # integrate C(V) over the swing, per um of width
    table = np.loadtxt(folder / "capacitance.dat", ndmin=2)
    assert table.shape == (AC_POINTS, 2)
    assert np.all(np.isfinite(table)) and np.all(table[:, 1] > 0)
    return abs(np.trapezoid(table[:, 1], table[:, 0])) / vdd / 1.0


def test_capacitance_matches_ac_sweep(typical, tmp_path):
    _, summary = typical
    for device in ("nmos", "pmos"):
        for node, key in CAPACITANCE_KEYS.items():
            reference = ac_capacitance(summary, device, node, tmp_path / f"{device}_{node}")
            measured = summary[device][key]
            print(f"{device} {node}: transient {measured * 1e15:.4f} fF/um, AC sweep {reference * 1e15:.4f} fF/um")
            assert within(measured, reference, AC_TOLERANCE)


def test_capacitance_in_every_corner(every_corner):
    _, summaries = every_corner
    low, high = PLAUSIBLE_F_PER_UM
    for name, summary in summaries.items():
        for device in ("nmos", "pmos"):
            for key in CAPACITANCE_KEYS.values():
                value = summary[device][key]
                print(f"{name} {device}: {key} = {value * 1e15:.4f} fF/um")
                assert isinstance(value, float)
                assert low < value < high


def test_capacitance_tolerance_catches_factor_two():
    reference = 1.69e-15
    assert within(reference * 1.0999, reference, AC_TOLERANCE)
    assert not within(reference * 1.1001, reference, AC_TOLERANCE)
    assert not within(reference * 2, reference, AC_TOLERANCE)
    assert not within(reference / 2, reference, AC_TOLERANCE)


def test_capacitance_sign_follows_swing():
    charges = {"drain_charge": -1.2e-15, "gate_charge": -2.4e-15}
    rising = fit.capacitances(charges, 0.0, 1.2, "rising")
    falling = fit.capacitances({name: -value for name, value in charges.items()}, 1.2, 0.0, "falling")
    print(rising, falling)
    assert rising["c_diffusion_f_per_um"] == pytest.approx(1e-15)
    assert rising["c_gate_f_per_um"] == pytest.approx(2e-15)
    assert falling == pytest.approx(rising)
    with pytest.raises(fit.RatioError, match="not a positive finite number"):
        fit.capacitances(charges, 1.2, 0.0, "swapped")


def test_capacitance_limit_at_zero():
    assert fit.capacitances({"drain_charge": -1e-30, "gate_charge": -1e-30}, 0.0, 1.2, "tiny")
    for value in (0.0, 1e-30):
        with pytest.raises(fit.RatioError, match="drain_charge .*not a positive finite number"):
            fit.capacitances({"drain_charge": value, "gate_charge": -1e-15}, 0.0, 1.2, "limit")


@pytest.mark.parametrize("case", sorted(ratio_cases.CHARGE_CASES))
def test_capacitance_results_refused(case, tmp_path):
    charge_file, log_file, message = ratio_cases.write_charge_case(tmp_path, case)
    with pytest.raises(fit.RatioError, match=message) as error:
        fit.capacitances(fit.read_charges(charge_file, log_file), 0.0, 1.2, charge_file)
    print(f"{case}: {error.value}")


def test_missing_capacitance_results_fail(tmp_path):
    with pytest.raises(fit.RatioError, match="ngspice wrote no data"):
        fit.read_charges(tmp_path / "charge.dat", tmp_path / "ngspice.log")


@pytest.mark.parametrize("case", ["empty", "garbled", "failed_measure", "empty_measure", "zero"])
def test_bench_stops_on_failed_capacitance(case, tmp_path):
    ratio_cases.write_fake_ngspice(tmp_path / "bin", case)
    env = dict(os.environ, PATH=f"{tmp_path / 'bin'}:/usr/bin:/bin")
    out = tmp_path / "out"
    result = run_bench("--out", out, "--corner", TYPICAL, env=env)
    message = ratio_cases.CHARGE_CASES[case][2]
    assert result.returncode == 2
    assert any(line.startswith(f"ratio: {TYPICAL} nmos capacitance:") and message in line
               for line in result.stderr.splitlines())
    assert not (out / f"{TYPICAL}.json").exists()


# ngspice gives 0 for a window past the end and logs a failure for a missing vector
@pytest.mark.parametrize("edit, message", [
    ("integ i(Vdrain) from=1", "not a positive finite number"),
    ("integ i(Vmissing) from=0", "capacitance measure failed"),
])
def test_ngspice_measure_refused(edit, message, tmp_path, monkeypatch):
    deck = tmp_path / "capacitance.sp"
    text = fit.CAPACITANCE_DECK.read_text()
    assert text.count("integ i(Vdrain) from=0") == 1
    deck.write_text(text.replace("integ i(Vdrain) from=0", edit))
    monkeypatch.setattr(fit, "CAPACITANCE_DECK", deck)

    corner = next(corner for corner in fit.read_corners(fit.LIMITS) if corner["name"] == TYPICAL)
    model, osdi = fit.kit_files()
    with pytest.raises(fit.RatioError, match=message) as error:
        fit.run_capacitance(corner, "nmos", tmp_path / "run", model, osdi)
    print(f"{edit}: {error.value}")


def test_capacitance_results_read(tmp_path):
    charge_file = tmp_path / "charge.dat"
    charge_file.write_text(ratio_cases.GOOD_CHARGES)
    figures = fit.capacitances(fit.read_charges(charge_file, tmp_path / "ngspice.log"), 0.0, 1.2, charge_file)
    print(figures)
    assert figures["c_diffusion_f_per_um"] == pytest.approx(1.09405e-15 / 1.2)
    assert figures["c_gate_f_per_um"] == pytest.approx(2.02321e-15 / 1.2)
