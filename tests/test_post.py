"""Bench post scripts on waveform files."""

import numpy as np
import pytest

from railsc import post

from records import STORED_ENERGY_CASES, idle_record, stored_energy_record, supply_split, toggles, write_waves


def test_regulation_prints_the_mean(cases, capsys):
    assert post.main(["regulation", "--waves", str(cases / "two_cycles.txt"), "--settle", "0.5e-6"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "vout_mean_mv"
    assert 515 < float(value) < 525


def test_missing_signal_fails(cases, capsys):
    assert post.main(["regulation", "--waves", str(cases / "missing_p1.txt")]) == 1
    assert "lacks p1" in capsys.readouterr().err


def test_garbled_file_fails(cases, capsys):
    assert post.main(["wake", "--waves", str(cases / "garbled.txt")]) == 1
    assert "not numbers" in capsys.readouterr().err


def figures(output):
    pairs = (line.split(" = ") for line in output.strip().splitlines())
    return {name: float(value) for name, value in pairs}


@pytest.mark.parametrize("levels, stop, stored, expected, expected_vss", STORED_ENERGY_CASES)
def test_efficiency_prints_the_corrected_figure(tmp_path, capsys, levels, stop, stored, expected, expected_vss):
    time, phase1, vin, iin, vout, iload = stored_energy_record(levels)
    path = write_waves(tmp_path / "waves.txt", time=time, vout=vout, p1=phase1, vin=vin, iin=iin, iload=iload,
                       **supply_split(time))
    assert post.main(["efficiency", "--waves", path, "--settle", "0.5e-6"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["efficiency_pct"] == pytest.approx(expected, abs=0.01)
    assert printed["window_us"] == pytest.approx(1e6 * stop - 0.60, abs=1e-4)
    assert printed["stored_change_pj"] == pytest.approx(stored, abs=1e-3)
    assert printed["iin_ua"] == pytest.approx(100.0, abs=1e-3)
    assert printed["iin_stage_ua"] == pytest.approx(60.0, abs=1e-3)
    assert printed["iin_clkgen_ua"] == pytest.approx(2 + 200 / 110, abs=0.02)
    assert printed["iin_comparator_ua"] == pytest.approx(20.0, abs=1e-3)
    assert printed["iin_mode_ua"] == pytest.approx(5.0, abs=1e-3)
    assert printed["clk_pin_ff"] == pytest.approx(10.0, rel=0.02)


def test_efficiency_needs_the_supply_split(tmp_path, capsys):
    time, phase1, vin, iin, vout, iload = stored_energy_record((0.53, 0.51, 0.535))
    split = supply_split(time)
    del split["iin_comparator"]
    path = write_waves(tmp_path / "waves.txt", time=time, vout=vout, p1=phase1, vin=vin, iin=iin, iload=iload, **split)
    assert post.main(["efficiency", "--waves", path, "--settle", "0.5e-6"]) == 1
    assert "lacks iin_comparator" in capsys.readouterr().err


@pytest.mark.parametrize("capacitances, expected", [(("0", "0"), 57.265), (("730e-12", "0"), 58.097)])
def test_efficiency_takes_the_capacitance_arguments(tmp_path, capsys, capacitances, expected):
    time, phase1, vin, iin, vout, iload = stored_energy_record((0.53, 0.51, 0.535))
    path = write_waves(tmp_path / "waves.txt", time=time, vout=vout, p1=phase1, vin=vin, iin=iin, iload=iload,
                       **supply_split(time))
    to_vss, to_vin = capacitances
    argv = ["efficiency", "--waves", path, "--settle", "0.5e-6", "--capacitance-vss", to_vss, "--capacitance-vin", to_vin]
    assert post.main(argv) == 0
    assert figures(capsys.readouterr().out)["efficiency_pct"] == pytest.approx(expected, abs=0.01)


def test_efficiency_fails_on_a_short_record(tmp_path, capsys):
    time, phase1, vin, iin, vout, iload = (signal[:18001] for signal in stored_energy_record((0.5, 0.5, 0.5)))
    path = write_waves(tmp_path / "waves.txt", time=time, vout=vout, p1=phase1, vin=vin, iin=iin, iload=iload,
                       **supply_split(time))
    assert post.main(["efficiency", "--waves", path, "--settle", "0.5e-6"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "at least 1.3 us" in captured.err


def test_regulation_without_toggle_prints_the_window_mean(cases, capsys):
    assert post.main(["regulation", "--waves", str(cases / "no_toggle.txt"), "--settle", "2.5e-6"]) == 0
    captured = capsys.readouterr()
    assert figures(captured.out) == {"vout_mean_mv": pytest.approx(15.0)}
    assert "0 toggle(s)" in captured.err


def test_regulation_with_one_toggle_prints_the_window_mean(tmp_path, capsys):
    # 0.46 V for 0.4 us of p1 and 0.52 V for the other 1.1 us after 2.5 us.
    time = np.linspace(0, 4e-6, 40001)
    phase1 = np.where((time > 3e-6) & (time < 3.4e-6), 1.8, 0.0)
    vout = np.where(phase1 > 0.9, 0.46, 0.52)
    path = write_waves(tmp_path / "waves.txt", time=time, vout=vout, p1=phase1, vin=np.full_like(time, 1.8))
    assert post.main(["regulation", "--waves", path]) == 0
    captured = capsys.readouterr()
    assert figures(captured.out)["vout_mean_mv"] == pytest.approx(504.0, abs=0.2)
    assert "1 toggle(s)" in captured.err


def test_regulation_fails_with_too_few_points(tmp_path, capsys):
    time = np.array([0, 1e-6, 2e-6, 2.6e-6, 2.7e-6])
    flat = np.full_like(time, 0.5)
    path = write_waves(tmp_path / "waves.txt", time=time, vout=flat, p1=flat, vin=flat + 1.3)
    assert post.main(["regulation", "--waves", path]) == 1
    assert "only 2 points" in capsys.readouterr().err


def wake_record(pgood_at=1.6e-6, first=0.48, second=0.49, stop=3e-6):
    # en rises at 0.1 us, vout ramps from 0 to 0.50 V over 0.1 to 1.1 us and
    # passes 475 mV at 1.05 us; after 2 us it dips to first and then second.
    time = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    enable = np.interp(time, [0, 0.0995e-6, 0.1005e-6, stop], [0, 0, 1.8, 1.8])
    vout = np.interp(time, [0, 0.1e-6, 1.1e-6, stop], [0, 0, 0.5, 0.5])
    vout[(time > 2.0e-6) & (time < 2.1e-6)] = first
    vout[(time > 2.4e-6) & (time < 2.5e-6)] = second
    pgood = toggles(time, [pgood_at] if pgood_at else [], width=stop)
    iin = np.where((time > 0.5e-6) & (time < 0.51e-6), 3e-3, 1e-3)
    return dict(time=time, vout=vout, vin=np.full_like(time, 1.8), iin=iin, en=enable, pgood=pgood)


@pytest.mark.parametrize("first, second", [(0.48, 0.49), (0.49, 0.48)])
def test_wake_prints_pgood_figures(tmp_path, capsys, first, second):
    path = write_waves(tmp_path / "waves.txt", **wake_record(first=first, second=second))
    assert post.main(["wake", "--waves", path]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["wake_us"] == pytest.approx(0.95, abs=1e-3)
    assert printed["peak_iin_ma"] == pytest.approx(3.0)
    assert printed["pgood_us"] == pytest.approx(1.5, abs=1e-3)
    assert printed["pgood_vout_min_mv"] == pytest.approx(480.0)


def test_wake_least_vout_counts_from_pgood(tmp_path, capsys):
    # pgood at 2.2 us leaves the 0.48 V dip before it and keeps the 0.49 V one.
    path = write_waves(tmp_path / "waves.txt", **wake_record(pgood_at=2.2e-6))
    assert post.main(["wake", "--waves", path]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["pgood_us"] == pytest.approx(2.1, abs=1e-3)
    assert printed["pgood_vout_min_mv"] == pytest.approx(490.0)


def test_wake_without_pgood_prints_a_lower_bound(tmp_path, capsys):
    path = write_waves(tmp_path / "waves.txt", **wake_record(pgood_at=None))
    assert post.main(["wake", "--waves", path]) == 0
    captured = capsys.readouterr()
    printed = figures(captured.out)
    assert printed["pgood_us"] == pytest.approx(2.9, abs=1e-3)
    assert "pgood_vout_min_mv" not in printed
    assert "lower bound" in captured.err


def test_wake_fails_on_a_short_record(tmp_path, capsys):
    path = write_waves(tmp_path / "waves.txt", **wake_record(stop=2.8e-6))
    assert post.main(["wake", "--waves", path]) == 1
    assert "need 2.8 us" in capsys.readouterr().err


def test_wake_needs_pgood(tmp_path, capsys):
    record = wake_record()
    del record["pgood"]
    assert post.main(["wake", "--waves", write_waves(tmp_path / "waves.txt", **record)]) == 1
    assert "lacks pgood" in capsys.readouterr().err


def idle_waves(tmp_path, pgood_at, light=((1.8e-6, 3e-6),)):
    time, iin, vout, phase1 = idle_record()
    pgood = toggles(time, [pgood_at] if pgood_at else [], width=3e-6)
    vin = np.full_like(time, 1.8)
    mode = np.zeros_like(time) + sum(toggles(time, [start], width=width) for start, width in light)
    return write_waves(tmp_path / "waves.txt", time=time, vout=vout, p1=phase1, vin=vin, iin=iin, pgood=pgood,
                       light=mode)


def test_idle_prints_the_current(tmp_path, capsys):
    assert post.main(["idle", "--waves", idle_waves(tmp_path, 1.6e-6), "--settle", "2.2e-6"]) == 0
    captured = capsys.readouterr()
    expected = {"iin_ua": pytest.approx(5.5, abs=2e-3), "toggle_cycles": 0, "iin_light_ua": pytest.approx(5.5, abs=2e-3)}
    assert figures(captured.out) == expected
    assert "no toggle of p1" in captured.err


@pytest.mark.parametrize("light", [(), ((1.8e-6, 0.6e-6),), ((1.8e-6, 0.5e-6), (2.35e-6, 1e-6)), ((2.3e-6, 1e-6),)])
def test_idle_light_figure_needs_the_mode_through_the_window(tmp_path, capsys, light):
    # never engaged, leaves at 2.4 us, drops out from 2.3 to 2.35 us, engages late at 2.3 us
    assert post.main(["idle", "--waves", idle_waves(tmp_path, 1.6e-6, light), "--settle", "2.2e-6"]) == 0
    captured = capsys.readouterr()
    printed = figures(captured.out)
    assert printed["iin_ua"] == pytest.approx(5.5, abs=2e-3)
    assert "iin_light_ua" not in printed
    assert "not engaged" in captured.err


@pytest.mark.parametrize("pgood_at, message", [(None, "pgood did not rise"), (2.15e-6, "pgood rose at 2.15 us")])
def test_idle_needs_pgood_before_the_window(tmp_path, capsys, pgood_at, message):
    assert post.main(["idle", "--waves", idle_waves(tmp_path, pgood_at), "--settle", "2.2e-6"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
