# Review probe tests

import subprocess

import numpy as np
import pytest

from benches.review import probe

STRIKE_ONLY = """Clerva review probe test, strike source alone
Istrike 0 sense exp(0 {peak:.9e} 10p {rise:.6e} 10p {fall:.6e})
Vsense sense 0 0

.control
tran 0.5p 3n
meas tran charge integ i(Vsense) from=0 to=3n
echo "charge = $&charge" >> results.txt
.endc

.end
"""


def write_results(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_strike_formula_integrates_to_100_fc():
    times = np.arange(0, 3e-9, 0.05e-12)
    current = np.array(probe.strike_current(times, start=10e-12))
    charge = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(times)))
    print(f"peak {probe.strike_peak() * 1e3:.4f} mA, charge {charge * 1e15:.3f} fC")
    assert abs(charge - 100e-15) <= 0.01 * 100e-15
    assert probe.check_charge(charge) == charge


def test_strike_source_in_ngspice_integrates_to_100_fc(tmp_path):
    deck = STRIKE_ONLY.format(peak=probe.strike_peak(), rise=probe.RISE, fall=probe.FALL)
    (tmp_path / "strike.sp").write_text(deck)
    print("running ngspice on the strike source alone in", tmp_path)
    result = subprocess.run(["ngspice", "-b", "strike.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    charge = probe.read_results(tmp_path / "results.txt", ["charge"])["charge"]
    print(f"ngspice charge {charge * 1e15:.3f} fC")
    assert probe.check_charge(charge) == charge


@pytest.mark.parametrize("charge_fc, accepted", [(98.9, False), (99.1, True), (100.9, True), (101.1, False)])
def test_charge_limit(charge_fc, accepted):
    print(f"charge {charge_fc} fC, accepted {accepted}")
    if accepted:
        probe.check_charge(charge_fc * 1e-15)
    else:
        with pytest.raises(probe.ProbeError, match="not 100 fC"):
            probe.check_charge(charge_fc * 1e-15)


def test_results_are_read(tmp_path):
    path = write_results(tmp_path / "results.txt", ["charge = 1.00009E-13", "after_q = 1.2"])
    values = probe.read_results(path, ["charge", "after_q"])
    print(values)
    assert values == {"charge": pytest.approx(1.00009e-13), "after_q": 1.2}


@pytest.mark.parametrize("lines, message", [
    (["charge = 1E-13", "after_q = "], "cannot read"),
    (["charge = 1E-13", "after_q = abc"], "not a number"),
    (["charge = 1E-13", "after_q = nan"], "not finite"),
    (["charge = 1E-13", "Error: &after_q: no such variable."], "cannot read"),
    (["charge = 1E-13"], "lacks the figures after_q"),
    ([""], "lacks the figures charge, after_q"),
])
def test_garbled_results_fail(tmp_path, lines, message):
    path = write_results(tmp_path / "results.txt", lines)
    print("reading", lines)
    with pytest.raises(probe.ProbeError, match=message):
        probe.read_results(path, ["charge", "after_q"])


def test_missing_results_fail(tmp_path):
    with pytest.raises(probe.ProbeError, match="wrote no figures"):
        probe.read_results(tmp_path / "results.txt", ["charge"])


def test_bisection_finds_threshold():
    threshold = 123.4e-12
    widths = []

    def passes(width):
        widths.append(width)
        return width >= threshold

    found = probe.bisect_width(passes)
    print(f"least width {found['width_s'] * 1e12:.2f} ps after {len(widths)} runs")
    assert len(widths) == probe.PULSE_STEPS + 2
    assert found["width_s"] - found["resolution_s"] < threshold <= found["width_s"]
    assert found["resolution_s"] < 1e-12
    assert not found["below_range"]


def test_bisection_brackets():
    with pytest.raises(probe.ProbeError, match="no bracket"):
        probe.bisect_width(lambda width: False)
    found = probe.bisect_width(lambda width: True)
    print(found)
    assert found["below_range"] and found["width_s"] == probe.PULSE_LOW


def test_non_monotone_runs_fail():
    runs = [{"width_ps": 500.0, "written": False}, {"width_ps": 250.0, "written": True}]
    with pytest.raises(probe.ProbeError, match="not a single threshold"):
        probe.check_monotone(runs, "case")
    probe.check_monotone(list(reversed([{"width_ps": 500.0, "written": True},
                                        {"width_ps": 250.0, "written": False}])), "case")


def test_worst_width_in_both_orders():
    narrow = {"width_s": 90e-12, "new": 1}
    wide = {"width_s": 130e-12, "new": 0}
    for cases in ([narrow, wide], [wide, narrow]):
        print("cases", [case["width_s"] for case in cases])
        assert probe.worst_width(cases) is wide
    with pytest.raises(probe.ProbeError):
        probe.worst_width([])


def test_short_pulse_keeps_its_crossings():
    vdd = 1.2
    slew = 0.0966e-9
    for width in (40e-12, 400e-12):
        points = probe.pulse_points(0, width, slew, vdd)
        times = np.array([point[0] for point in points])
        values = np.array([point[1] for point in points])
        assert np.all(np.diff(times) > 0)
        rising = np.interp(vdd / 2, values[1:3], times[1:3])
        falling = np.interp(vdd / 2, values[-1:-3:-1], times[-1:-3:-1])
        print(f"width {width * 1e12:.0f} ps: 50 % crossings {(falling - rising) * 1e12:.3f} ps apart")
        assert falling - rising == pytest.approx(width, rel=1e-9)


def test_state_change_is_classified():
    vdd = 1.2
    print("levels at 0.19, 0.21, 0.79 and 0.81 of VDD")
    assert [probe.logic_level(fraction * vdd, vdd) for fraction in (0.19, 0.21, 0.79, 0.81)] == [0, None, None, 1]
    before = probe.node_values(0)
    assert probe.group_change(before, probe.node_values(0), probe.MASTER) == "kept"
    assert probe.group_change(before, probe.node_values(1), probe.MASTER) == "flipped"
    halfway = dict(probe.node_values(1), m3=None)
    assert probe.group_change(before, halfway, probe.MASTER) == "unsettled"
