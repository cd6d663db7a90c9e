import pytest

from spice_cases import CASES, run, run_text


def test_ring_of_a_known_triangle():
    found, _ = run("measure_ring.sp")
    assert found["triangle_mv"] == pytest.approx(2.0, rel=0.01)


def test_ring_ignores_a_recovery_of_either_sign():
    found, _ = run("measure_ring.sp")
    assert found["rising_mv"] < 0.01
    assert found["falling_mv"] < 0.01


def test_ring_outside_the_window_is_not_counted():
    found, _ = run("measure_ring.sp")
    assert found["early_mv"] < 0.01


def test_ring_without_a_signal_fails():
    found, output = run("measure_ring_missing.sp")
    assert "ring_mv" not in found
    assert "no such vector" in output


def test_edges_of_known_levels():
    found, _ = run("measure_edges.sp")
    assert found["one_edges"] == 1
    assert found["three_edges"] == 3
    assert found["glitch_edges"] == 3
    assert found["low_edges"] == 0


def test_edges_without_a_level_fails():
    found, output = run("measure_edges_missing.sp")
    assert "edge_count" not in found
    assert "Error" in output


def test_settling_times_of_a_rise_and_an_overshoot():
    found, _ = run("measure_settle.sp")
    assert found["forward_rise_us"] == pytest.approx(99, abs=0.5)
    assert found["forward_overshoot_us"] == pytest.approx(49, abs=0.5)
    assert found["forward_drift_us"] == 0
    assert found["forward_overshoot_peak_mv"] == pytest.approx(60, abs=0.1)


def test_settling_drift_and_error_over_the_last_reads():
    found, _ = run("measure_settle.sp")
    assert found["forward_drift_settle_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["forward_worst_settle_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["forward_worst_error_mv"] == pytest.approx(1.0, abs=0.01)


def test_settling_worst_in_either_order_of_events():
    found, _ = run("measure_settle.sp")
    assert found["forward_worst_us"] == pytest.approx(99, abs=0.5)
    assert found["reverse_worst_us"] == pytest.approx(99, abs=0.5)
    assert found["reverse_rise_us"] == pytest.approx(99, abs=0.5)
    assert found["reverse_overshoot_us"] == pytest.approx(49, abs=0.5)
    assert found["reverse_worst_error_mv"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("deck", ["measure_settle_garbled.sp", "measure_settle_missing.sp"])
def test_settling_with_a_bad_input_fails(deck):
    found, output = run(deck)
    assert not any(name.startswith("band_worst") or name.startswith("worst") for name in found)
    assert "Error" in output


def known_trip(slope_mV_us):
    """Load plus capacitor current in mA where the known ramp crosses 1.188 V."""
    crossing = 100e-6 + 12e-3 / (slope_mV_us * 1e3)
    conductance = 0.06 * crossing / 200e-6
    return 1000 * (1.188 * (conductance + 1 / 12e3) - 1e-6 * slope_mV_us * 1e3)


def test_trip_of_a_known_fall():
    found, _ = run("measure_trip.sp")
    assert found["trip_ma"] == pytest.approx(known_trip(1), abs=0.02)


def test_trip_of_a_fall_twice_as_steep(tmp_path):
    text = (CASES / "measure_trip.sp").read_text().replace("124u 1.176 130u 1.176", "112u 1.176 130u 1.176")
    found, _ = run_text(tmp_path, text)
    assert found["trip_ma"] == pytest.approx(known_trip(2), abs=0.02)
    assert known_trip(2) < known_trip(1) - 1.5


def test_trip_ignores_the_rise_through_the_level():
    found, _ = run("measure_trip.sp")
    rising = 1000 * 1.188 * (0.06 * 4.9e-6 / 200e-6 + 1 / 12e3)
    assert abs(found["trip_ma"] - rising) > 10


def test_trip_without_the_regulated_value_fails(tmp_path):
    text = (CASES / "measure_trip.sp").read_text().replace('set vout_reg = "1.2"\n', "")
    found, output = run_text(tmp_path, text)
    assert "trip_ma" not in found
    assert "Error" in output or "rror" in output


def test_balance_of_a_known_amplifier():
    found, _ = run("measure_balance.sp")
    assert found["offset_mv"] == pytest.approx(4.0, abs=0.001)
    assert found["gain_db"] == pytest.approx(60.0, abs=0.01)


def test_balance_leaves_n2_at_vref():
    found, _ = run("measure_balance.sp")
    assert found["n2_v"] == pytest.approx(0.6, abs=0.001)


def test_balance_of_a_negative_offset(tmp_path):
    text = (CASES / "measure_balance.sp").read_text().replace("- 4m)", "+ 7m)")
    found, _ = run_text(tmp_path, text)
    assert found["offset_mv"] == pytest.approx(-7.0, abs=0.001)


def test_balance_of_a_lower_gain(tmp_path):
    text = (CASES / "measure_balance.sp").read_text().replace("1000 *", "100 *")
    found, _ = run_text(tmp_path, text)
    assert found["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert found["offset_mv"] == pytest.approx(4.0, abs=0.001)


@pytest.mark.parametrize(
    "old, new",
    [
        ("0.6 + 0.55 * tanh(1000", "0.6 - 0.55 * tanh(1000"),
        ("- 4m)", "- 70m)"),
        ("v = 0.6 + 0.55 * tanh(1000 * (v(fb) - v(vref) - 4m) / 0.55)", "v = 1.8"),
    ],
    ids=["swapped_sign", "outside_the_bracket", "output_at_a_rail"],
)
def test_balance_without_a_rising_crossing_fails(tmp_path, old, new):
    text = (CASES / "measure_balance.sp").read_text().replace(old, new)
    assert text != (CASES / "measure_balance.sp").read_text()
    found, output = run_text(tmp_path, text)
    assert "offset_mv" not in found
    assert "gain_db" not in found
    assert "Error" in output


def test_balance_without_its_source_fails(tmp_path):
    text = (CASES / "measure_balance.sp").read_text().replace("set balance_source = vstep\n", "")
    found, output = run_text(tmp_path, text)
    assert "offset_mv" not in found
    assert "Error" in output
