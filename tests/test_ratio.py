# Conductance-ratio bench tests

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
def typical(tmp_path_factory):
    out = tmp_path_factory.mktemp("ratio")
    result = run_bench("--out", out, "--corner", TYPICAL)
    assert result.returncode == 0, result.stderr
    return out, json.loads((out / f"{TYPICAL}.json").read_text())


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
