import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import poles  # noqa: E402
from probe_files import write_probe_files  # noqa: E402


def loop(frequency, dc_gain=2000.0, zero=150e3, rhp_zero=None, first=100.0, second=200e3, third=2e6):
    s = 2j * math.pi * frequency
    gain = dc_gain * (1 + s / (2 * math.pi * zero))
    if rhp_zero:
        gain *= 1 - s / (2 * math.pi * rhp_zero)
    for pole in (first, second, third):
        gain /= 1 + s / (2 * math.pi * pole)
    return gain


def sweep(points_per_decade=20):
    return [10 * 10 ** (k / points_per_decade) for k in range(7 * points_per_decade + 1)]


def analysed(gain_of):
    frequencies = sweep()
    return poles.analyse(frequencies, [gain_of(f) for f in frequencies])


def test_known_poles_and_zero_are_found():
    result = analysed(loop)
    found_poles = sorted(abs(root) for root in result["poles"])
    found_zeros = sorted(abs(root) for root in result["zeros"])
    assert found_poles == pytest.approx([200e3, 2e6], rel=0.02)
    assert found_zeros == pytest.approx([150e3], rel=0.02)


def test_doubled_pole_moves_the_answer():
    result = analysed(lambda f: loop(f, second=400e3))
    assert 400e3 == pytest.approx(min(abs(root) for root in result["poles"]), rel=0.02)


def test_right_half_plane_zero_is_named():
    result = analysed(lambda f: loop(f, rhp_zero=1e6))
    described = [poles.describe(root) for root in result["zeros"]]
    assert any(text.startswith("RHP 1e+03 kHz") for text in described)
    assert any(text == "150 kHz" for text in described)


def test_complex_pair_reported_once_with_its_q():
    pair = complex(-0.5e6, math.sqrt(1e12 - 0.25e12))
    assert poles.describe(pair) == "1e+03 kHz, Q 1"
    assert len(poles.near([pair, pair.conjugate()], 1e6)) == 1


@pytest.mark.parametrize("low_probe", ["fb", "gt"])
def test_worst_probe_takes_the_lower_margin_in_either_order(tmp_path, low_probe):
    high_probe = "gt" if low_probe == "fb" else "fb"
    write_probe_files(tmp_path, low_probe, lambda f: loop(f, third=400e3), sweep())
    write_probe_files(tmp_path, high_probe, loop, sweep())
    result, probe = poles.worst_probe(tmp_path)
    assert probe == low_probe
    assert result["margin"] < analysed(loop)["margin"] - 10


def test_table_names_corner_and_load(tmp_path):
    folder = tmp_path / "slow_cold_iload_20m"
    folder.mkdir()
    write_probe_files(folder, "fb", loop, sweep())
    write_probe_files(folder, "gt", loop, sweep())
    text = poles.table([folder])
    assert "   * - slow_cold\n     - 20 mA\n" in text


def test_missing_probe_file_fails(tmp_path):
    folder = tmp_path / "tt_iload_1m"
    folder.mkdir()
    write_probe_files(folder, "fb", loop, sweep())
    with pytest.raises(FileNotFoundError):
        poles.table([folder])


def test_folder_that_is_not_a_loop_run_fails(tmp_path):
    with pytest.raises(ValueError, match="not a loop run folder"):
        poles.table([tmp_path / "tt_20m"])


def test_garbled_probe_file_fails(tmp_path):
    folder = tmp_path / "tt_iload_1m"
    folder.mkdir()
    write_probe_files(folder, "gt", loop, sweep())
    Path(folder, "loop_fb_v.txt").write_text("1.0e+03 -8.4e-01 0.0e+00\n")
    Path(folder, "loop_fb_i.txt").write_text("1.0e+03 -8.4e-01 0.0e+00\n")
    with pytest.raises(ValueError, match="columns"):
        poles.table([folder])


def test_unfittable_gain_fails():
    frequencies = sweep()
    noisy = [loop(f) * (1.5 if k % 2 else 0.7) for k, f in enumerate(frequencies)]
    with pytest.raises(ValueError, match="no fit"):
        poles.analyse(frequencies, noisy)
