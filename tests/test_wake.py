import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wake  # noqa: E402
from spice_cases import run_text  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_figures_reads_printed_lines_only():
    text = "vout_mV = 1.2e+03\nregulated           =  1.1e+00 at=  1.9e-05\ntrim_code = 2.7e+01\nnoise\n"
    assert wake.figures(text) == {"vout_mv": 1200.0, "trim_code": 27.0}


def test_figures_refuses_a_garbled_number():
    with pytest.raises(ValueError, match="unreadable"):
        wake.figures("trim_code = 2.7e+0x1\n")


def test_deck_reads_includes_and_drops_the_header_defaults():
    text = wake.deck(CASES / "wake_outer.sp", ".param vdd=1.62\n.temp -20", "* cells", "./kalstart_ctrl.vvp")
    lines = text.splitlines()
    assert lines[0] == "* outer deck for the include test"
    assert ".param vdd=1.62" in lines
    assert ".param vdd=1.8" not in lines
    assert ".param other=2" in lines
    assert "rinner a 0 1k" in lines
    assert 'sim_args=["./kalstart_ctrl.vvp"]' in text
    assert lines.index("* cells") < lines.index("rinner a 0 1k")


def test_deck_without_title_fails(tmp_path):
    (tmp_path / "bare.sp").write_text(".param vdd=1.8\n")
    with pytest.raises(ValueError, match="title"):
        wake.deck(tmp_path / "bare.sp", "", "", "x")


def test_missing_include_fails(tmp_path):
    (tmp_path / "broken.sp").write_text("* broken\n.include nowhere.spice\n")
    with pytest.raises(FileNotFoundError):
        wake.deck(tmp_path / "broken.sp", "", "", "x")


WAKE = {"vout_mv": 1200.0, "vout_error_mv": 2.0, "settle_mv": 0.1, "t_ready_us": 90.0, "peak_supply_ma": 15.0,
        "rewake_error_mv": 1.0, "rewake_peak_mv": 4.0, "rewake_time_us": 0.0, "rewake_peak_ma": 0.4,
        "slope_mv_us": 18.0}


def run_main(tmp_path, monkeypatch, capsys, outputs, *argv):
    outputs = iter(outputs)
    monkeypatch.setattr(wake, "simulate", lambda folder, name, text: next(outputs))
    monkeypatch.setattr(wake, "deck", lambda *arguments: "")
    built = tmp_path / "build" / "ctrl"
    built.mkdir(parents=True, exist_ok=True)
    (built / "kalstart_ctrl.vvp").write_text("")
    monkeypatch.setattr(wake, "BENCHES", tmp_path / "benches")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "wake_outer.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "wake_outer.sp"))
    wake.main(("wake.py", *argv))
    return wake.figures(capsys.readouterr().out)


def test_code_difference_both_orders(tmp_path, monkeypatch, capsys):
    for first, second in ((27, 25), (25, 27)):
        outputs = [{"dc_code": second, "raw_offset_mv": 3.0}, {**WAKE, "trim_code": first, "rewake_code": first}]
        printed = run_main(tmp_path, monkeypatch, capsys, outputs)
        assert printed["code_diff"] == 2
        assert printed["rewake_diff"] == 0
        assert printed["code_from_edge"] == first


def test_code_from_edge_takes_the_code_nearest_a_rail(tmp_path, monkeypatch, capsys):
    for first, second, edge in ((62, 30, 1), (30, 62, 1), (3, 33, 3), (33, 60, 3)):
        outputs = [{"dc_code": 30, "raw_offset_mv": 3.0}, {**WAKE, "trim_code": first, "rewake_code": second}]
        printed = run_main(tmp_path, monkeypatch, capsys, outputs)
        assert printed["code_from_edge"] == edge
        assert printed["rewake_diff"] == abs(first - second)


def test_mode_codes_against_the_dc_search(tmp_path, monkeypatch, capsys):
    modes = {"mode_error_mv": 3.0, "mode_time_us": 80.0, "mode_settle_mv": 0.2, "overload_overshoot_mv": 12.0,
             "powerup_fast_code": 33, "powerup_slow_code": 26, "peak_supply_ma": 30.0, "excess_ma": 19.0,
             "slope_mv_us": 18.0}
    outputs = [{"dc_code": 29, "raw_offset_mv": 1.0}, modes]
    printed = run_main(tmp_path, monkeypatch, capsys, outputs, "modes.sp")
    assert printed["powerup_fast_code_diff"] == 4
    assert printed["powerup_slow_code_diff"] == 3
    assert printed["code_from_edge"] == 26
    assert "code_diff" not in printed


def test_missing_figure_fails(tmp_path, monkeypatch, capsys):
    outputs = [{"dc_code": 20, "raw_offset_mv": 1.0}, {"vout_mv": 1200.0, "trim_code": 20, "rewake_code": 20}]
    with pytest.raises(SystemExit, match="no vout_error_mv"):
        run_main(tmp_path, monkeypatch, capsys, outputs)


def test_run_without_a_code_fails(tmp_path, monkeypatch, capsys):
    outputs = [{"dc_code": 20, "raw_offset_mv": 1.0}, dict(WAKE)]
    with pytest.raises(SystemExit, match="no trim code"):
        run_main(tmp_path, monkeypatch, capsys, outputs)


def test_simulation_error_fails(tmp_path):
    text = "* broken deck\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="ngspice failed"):
        wake.simulate(tmp_path, "broken.sp", text)


def test_simulation_figures(tmp_path):
    text = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half_V = v(b)\nprint half_V\n.endc\n.end\n"
    assert wake.simulate(tmp_path, "divider.sp", text) == {"half_v": pytest.approx(0.75)}


def run_inrush(tmp_path, text):
    """Output of the inrush measurement on a deck of known waveforms, run beside the includes."""
    return run_text(tmp_path, text)[1]


def test_inrush_on_known_waveforms(tmp_path):
    found = wake.figures(run_inrush(tmp_path, (CASES / "inrush_known.sp").read_text()))
    assert found["first_origin_us"] == pytest.approx(10.0, abs=0.01)
    assert found["first_ready_us"] == pytest.approx(70.0, abs=0.7)
    assert found["first_peak_ma"] == pytest.approx(3.0, rel=1e-3)
    assert found["first_slope_mv_us"] == pytest.approx(20.0, rel=1e-3)
    assert found["second_origin_us"] == pytest.approx(145.0)
    assert found["second_ready_us"] == pytest.approx(44.4, abs=0.3)
    assert found["second_peak_ma"] == pytest.approx(5.0, rel=1e-3)
    assert found["second_excess_ma"] == pytest.approx(4.5, rel=1e-3)
    assert found["inrush_peak_ma"] == pytest.approx(5.0, rel=1e-3)
    assert found["inrush_slope_mv_us"] == pytest.approx(20.0, rel=1e-3)


def test_inrush_twice_as_steep(tmp_path):
    text = (CASES / "inrush_known.sp").read_text().replace("20u 0 80u 1.2", "20u 0 50u 1.2")
    found = wake.figures(run_inrush(tmp_path, text))
    assert found["first_slope_mv_us"] == pytest.approx(40.0, rel=1e-3)
    assert found["first_ready_us"] == pytest.approx(40.0, abs=0.4)


def test_inrush_without_bias_ok_is_an_error(tmp_path):
    text = (CASES / "inrush_known.sp").read_text().replace("10u 0 10.01u 1.8 300u 1.8", "300u 0")
    printed = run_inrush(tmp_path, text)
    assert "second_peak_ma" in printed.lower()
    assert wake.FAILURE.search(printed)
