import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stability  # noqa: E402
from probe_files import write_probe_files  # noqa: E402

CASES = Path(__file__).parent / "cases"


def solve_toy(gain, injected_voltage, injected_current, r_in=1e3, r_out=1e3, r_load=1e3):
    """Nodal solution of the toy loop: v(x), v(y) and the probe current from y to x."""
    # v(y) = v(x) + vi, and x: (v(x) + gain v(y))/r_out + v(x)/r_load + v(y)/r_in = ii
    a = 1 / r_out + 1 / r_load + (gain / r_out + 1 / r_in)
    vx = (injected_current - injected_voltage * (gain / r_out + 1 / r_in)) / a
    vy = vx + injected_voltage
    return vx, vy, -vy / r_in


def two_pole(frequency, dc_gain=1000.0, first=1e3, second=1e6):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def sweep_frequencies(points=400):
    return [10 * 10 ** (6 * k / points) for k in range(points + 1)]


def sweep(gain_of, points=400):
    frequencies = sweep_frequencies(points)
    voltage_run = [solve_toy(gain_of(f), 1, 0) for f in frequencies]
    current_run = [solve_toy(gain_of(f), 0, 1) for f in frequencies]
    return frequencies, voltage_run, current_run


def exact_margin(gain_of):
    """Bisection on |T| = 1 for T = gain / 3, the toy's loop gain."""
    low, high = 1e3, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain_of(middle)) / 3 > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(gain_of(low))), low


def test_resistive_loop_is_ten_thirds():
    gains = stability.loop_gain([solve_toy(10, 1, 0)], [solve_toy(10, 0, 1)])
    assert gains[0] == pytest.approx(10 / 3, rel=1e-9)


def test_two_pole_margin_matches_closed_form():
    frequencies, voltage_run, current_run = sweep(two_pole)
    margin, crossing = stability.phase_margin(frequencies, stability.loop_gain(voltage_run, current_run))
    expected_margin, expected_crossing = exact_margin(two_pole)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)


def test_halved_gain_gives_another_margin():
    frequencies, voltage_run, current_run = sweep(lambda f: two_pole(f, dc_gain=500.0))
    margin, _ = stability.phase_margin(frequencies, stability.loop_gain(voltage_run, current_run))
    full, _ = exact_margin(two_pole)
    assert margin - full > 5


def test_positive_feedback_is_refused():
    frequencies, voltage_run, current_run = sweep(lambda f: -two_pole(f))
    with pytest.raises(ValueError, match="positive feedback"):
        stability.phase_margin(frequencies, stability.loop_gain(voltage_run, current_run))


def crossing_pair(first_margin, second_margin):
    """A gain that meets unity at sample points, first with one margin, then with the other."""
    magnitudes = [2, 1, 0.5, 1, 2]
    phases = [-10, -180 + first_margin, -180 + first_margin, -180 + second_margin, -180 + second_margin]
    gains = [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]
    return [1e3, 1e4, 1e5, 1e6, 1e7], gains


@pytest.mark.parametrize("first, second", [(30, 60), (60, 30)])
def test_lowest_margin_of_all_crossings(first, second):
    frequencies, gains = crossing_pair(first, second)
    margin, crossing = stability.phase_margin(frequencies, gains)
    assert margin == pytest.approx(min(first, second))
    assert crossing == (1e4 if first < second else 1e6)


def test_no_crossing_is_refused():
    frequencies = [1e3, 1e4, 1e5]
    with pytest.raises(ValueError, match="never crosses"):
        stability.phase_margin(frequencies, [50, 20, 5])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        stability.margins(tmp_path, ["fb"])


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="columns"):
        stability.read_probe(CASES / "garbled_probe.txt")


def test_main_without_probes_fails():
    with pytest.raises(SystemExit):
        stability.main([])


def test_ngspice_probe_files(tmp_path):
    shutil.copy(CASES / "toy_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "toy_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequencies, voltage_run = stability.read_probe(tmp_path / "loop_fb_v.txt")
    _, current_run = stability.read_probe(tmp_path / "loop_fb_i.txt")
    gains = stability.loop_gain(voltage_run, current_run)
    assert len(frequencies) > 2
    assert all(gain == pytest.approx(10 / 3, rel=1e-6) for gain in gains)


def run_main(monkeypatch, folder, probes):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    stability.main(probes)


@pytest.mark.parametrize("order", [("full", "half"), ("half", "full")])
def test_main_prints_the_lower_margin(tmp_path, monkeypatch, capsys, order):
    write_probe_files(tmp_path, "full", two_pole, sweep_frequencies())
    write_probe_files(tmp_path, "half", lambda f: two_pole(f, dc_gain=500.0), sweep_frequencies())
    run_main(monkeypatch, tmp_path, list(order))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_half_deg"]) - float(printed["pm_full_deg"]) > 5
    assert float(printed["pm_deg"]) == float(printed["pm_full_deg"])


def test_main_leaves_out_a_probe_with_positive_feedback(tmp_path, monkeypatch, capsys):
    write_probe_files(tmp_path, "good", two_pole, sweep_frequencies())
    write_probe_files(tmp_path, "bad", lambda f: -two_pole(f), sweep_frequencies())
    run_main(monkeypatch, tmp_path, ["bad", "good"])
    captured = capsys.readouterr()
    names = [line.split(" = ")[0] for line in captured.out.splitlines()]
    assert names == ["pm_good_deg", "fc_good_kHz"]
    assert "probe bad: the loop has positive feedback" in captured.err


def test_main_with_a_missing_probe_fails(tmp_path, monkeypatch):
    write_probe_files(tmp_path, "good", two_pole, sweep_frequencies())
    with pytest.raises(FileNotFoundError):
        run_main(monkeypatch, tmp_path, ["good", "absent"])
