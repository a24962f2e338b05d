"""Model equations against hand-worked answers."""

import dataclasses
import math

import pytest

from railsc import model, model_bench
from railsc.model import ModelError


def params(**changes):
    values = dict(vin=1.8, vref=0.5, c1=100e-12, c2=100e-12, cb1=1e-12, cb2=0.5e-12, cout=700e-12,
                  kc=0.4, rfsl=80.0, egate=2e-12, threshold=15e-3, offset_sigma=3e-3, noise_sigma=0.3e-3,
                  eabove=150e-15, erequest=250e-15, eclkgen=1e-12, emode=10e-15, emode_full=12e-15, engage=8,
                  divide=4, psequencer=0.1e-6, delay=10e-9)
    values.update(changes)
    return model.Parameters(**values)


# Output impedance

def test_slow_limit_of_dickson():
    assert model.slow_limit(4 / 9, 200e-12, 5e6) == pytest.approx(444.444, rel=1e-5)


def test_output_resistance_is_root_sum_square():
    assert model.output_resistance(300.0, 400.0) == pytest.approx(500.0)


def test_fit_limits_recovers_both_limits():
    ctot = 200e-12
    fast = (25e6, math.hypot(0.4 / (ctot * 25e6), 80.0))
    slow = (2.5e6, math.hypot(0.4 / (ctot * 2.5e6), 80.0))
    kc, rfsl = model.fit_limits(ctot, fast, slow)
    assert kc == pytest.approx(0.4, rel=1e-9)
    assert rfsl == pytest.approx(80.0, rel=1e-9)


def test_fit_limits_rejects_resistance_that_does_not_fall():
    with pytest.raises(ModelError, match="fall"):
        model.fit_limits(200e-12, (25e6, 900.0), (2.5e6, 100.0))


def test_switching_frequency_carries_the_load():
    # Ro = 0.1 V / 200 uA = 500 ohm, so Rssl = 400 ohm and f = 0.4 / (200 pF 400 ohm)
    assert model.switching_frequency(params(rfsl=300.0), 200e-6, 0.5) == pytest.approx(5e6)


def test_switching_frequency_rejects_load_beyond_fast_limit():
    with pytest.raises(ModelError, match="fast-switching limit"):
        model.switching_frequency(params(rfsl=600.0), 200e-6, 0.5)


# Ripple and mean output

def test_toggle_ripple_on_holding_capacitance():
    # chold = 700 pF + 50 pF; half a period's charge is 30 pC
    assert model.toggle_ripple(params(), 300e-6, 5e6) == pytest.approx(0.04)


def test_mean_output_terms_and_signs():
    p = params(delay=10e-9)
    spike = 0.9 * 300e-6 * 40e-9 / 750e-12
    late = 300e-6 * 10e-9 / 750e-12
    expected = 0.515 + 0.002 - spike / 2 + 0.03 / 2 - late
    assert model.mean_output(p, 300e-6, 0.03, offset=0.002) == pytest.approx(expected)


def test_operating_point_is_self_consistent():
    p = params()
    point = model.operating_point(p, 300e-6)
    assert point.frequency == pytest.approx(model.switching_frequency(p, 300e-6, point.vout), rel=1e-5)
    assert point.ripple == pytest.approx(model.toggle_ripple(p, 300e-6, point.frequency))
    assert point.vout == pytest.approx(model.mean_output(p, 300e-6, point.ripple), abs=1e-6)


def test_operating_point_rejects_zero_load():
    with pytest.raises(ModelError, match="positive"):
        model.operating_point(params(), 0.0)


# Losses and efficiency

def test_losses_split_the_drop_across_ro():
    p = params(rfsl=300.0)
    losses = model.losses(p, 200e-6, 0.5, 5e6)
    assert losses["intrinsic"] == pytest.approx(0.1 * 200e-6 * 0.64)
    assert losses["conduction"] == pytest.approx(0.1 * 200e-6 * 0.36)
    assert losses["bottom_plate"] == pytest.approx(1.5e-12 * 0.5 * 0.6 * 5e6)
    assert losses["gate"] == pytest.approx(2e-12 * 5e6)
    # A toggle every 100 ns is under the 160 ns of eight decisions, so the mode never engages
    assert losses["control"] == pytest.approx(10e6 * 250e-15 + 40e6 * 150e-15 + 50e6 * 12e-15 + 1e-12 * 5e6 + 0.1e-6)


def test_efficiency_of_a_worked_point():
    point = model.OperatingPoint(300e-6, 5e6, 0.03, 0.52, {"intrinsic": 20e-6, "gate": 10e-6})
    assert point.pin == pytest.approx(156e-6 + 30e-6)
    assert point.efficiency == pytest.approx(156 / 186)


def test_ideal_stage_reaches_vout_over_vnl():
    # With no extrinsic loss the efficiency is vout / (vin / 3)
    p = params(cb1=0.0, cb2=0.0, egate=0.0, eabove=0.0, erequest=0.0, eclkgen=0.0, emode=0.0, emode_full=0.0,
               psequencer=0.0)
    point = model.operating_point(p, 200e-6)
    assert point.efficiency == pytest.approx(point.vout / 0.6)


def test_least_efficiency_in_either_order():
    p = params()
    loads = [100e-6, 400e-6]
    forward = model.least_efficiency(p, loads)
    backward = model.least_efficiency(p, loads[::-1])
    assert forward.efficiency == backward.efficiency
    assert forward.iload == pytest.approx(100e-6)
    nominal = model.operating_point(p, 100e-6)
    assert forward.vout != pytest.approx(nominal.vout)
    assert forward.efficiency < nominal.efficiency


# Light-load mode

def test_decision_rate_with_the_mode_engaged():
    # A toggle every 4 us: 8 decisions in the first 160 ns, then one in four
    # clock periods for 3.84 us, 48 more, so 56 decisions in 4 us
    rate, share = model.decision_rate(params(), 125e3)
    assert rate == pytest.approx(14e6)
    assert share == pytest.approx(0.04)


def test_decision_rate_when_toggles_come_before_the_mode_engages():
    rate, share = model.decision_rate(params(), 5e6)
    assert rate == pytest.approx(50e6)
    assert share == 1.0


def test_decision_rate_with_the_mode_stuck_at_full_rate():
    rate, _ = model.decision_rate(params(divide=1), 125e3)
    assert rate == pytest.approx(50e6)


def test_decision_rate_rejects_no_switching():
    with pytest.raises(ModelError, match="positive"):
        model.decision_rate(params(), 0.0)


def test_control_power_of_a_light_load_point():
    # 250 k requests at 250 fJ, 13.75 M decisions above at 150 fJ, the mode
    # at 10 fJ for 96% and 12 fJ for 4% of 50 M cycles, the clock generator
    # at 1 pJ a period and 0.1 uW of sequencer leakage
    assert model.control_power(params(), 125e3) == pytest.approx(2.8541e-6, rel=1e-4)


def test_control_power_rises_with_the_energy_above():
    assert model.control_power(params(eabove=300e-15), 125e3) > model.control_power(params(), 125e3)


@pytest.mark.parametrize("name", ["engage", "divide"])
def test_mode_counts_below_one_fail(name):
    with pytest.raises(ModelError, match=name):
        params(**{name: 0.5})


# Offset and noise

def test_pair_offset_of_equal_devices():
    sigma = model.pair_offset_sigma(5e-3, inp=[(2.0, 0.5)], inn=[(2.0, 0.5)])
    assert sigma == pytest.approx(5e-3 * math.sqrt(2))


def test_pair_offset_of_the_comparator():
    # 10.26 um2 on inp and 7.68 um2 on inn
    assert model.pair_offset_sigma(5.856e-3) == pytest.approx(2.795e-3, rel=1e-3)


def test_mismatch_coefficient_read_from_kit_text():
    text = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.0e-03\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n"
    assert model.mismatch_coefficient(text) == pytest.approx(5.856e-3)


@pytest.mark.parametrize("text", ["", "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = -"])
def test_mismatch_coefficient_missing_or_garbled(text):
    with pytest.raises(ModelError, match="sw_mm_vth0_sky130_fd_pr__pfet_01v8"):
        model.mismatch_coefficient(text)


def test_decision_sigma_adds_offset_and_noise():
    assert model.decision_sigma(params(offset_sigma=3e-3, noise_sigma=4e-3)) == pytest.approx(5e-3)


# Parameters

@pytest.mark.parametrize("name,value", [("egate", math.nan), ("rfsl", "80"), ("cout", -1e-12), ("kc", 0.0)])
def test_garbled_parameter_is_named(name, value):
    with pytest.raises(ModelError, match=name):
        params(**{name: value})


def test_missing_parameter_fails():
    values = {field.name: 1.0 for field in dataclasses.fields(model.Parameters)}
    del values["egate"]
    with pytest.raises(TypeError, match="egate"):
        model.Parameters(**values)


# Bench plumbing

def test_figures_read_from_a_log():
    text = "Doing analysis at TEMP = 25.000000\nc1_pf = 1.0464e+02\nnoise_uv = 295.5\nnote = none\n"
    figures = model_bench.read_figures(text)
    assert figures["c1_pf"] == pytest.approx(104.64)
    assert figures["noise_uv"] == pytest.approx(295.5)
    assert "note" not in figures


def test_kit_cells_found_and_missing():
    library = (".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 a b c d e\n.ends\n"
               ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    cells = model_bench.kit_cells(["Xbuf a 0 0 v v b sky130_fd_sc_hd__buf_2"], library)
    assert "sky130_fd_sc_hd__buf_2" in cells and "inv_1" not in cells
    with pytest.raises(model_bench.BenchError, match="nand2_1"):
        model_bench.kit_cells(["X1 a b sky130_fd_sc_hd__nand2_1"], library)


def test_deck_load_is_set_on_its_one_line(tmp_path, monkeypatch):
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "light.sp").write_text("Light deck\n.param iload=300u\n.tran 1n 1u\n")
    (bench / "twice.sp").write_text("Twice\n.param iload=300u\n.param iload=100u\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    text = model_bench.deck_text("light", "header.lib", "net.spice", "cells.spice", 10e-6)
    assert ".param iload=1e-05\n" in text and "300u" not in text
    assert text.startswith("Light deck\n.include header.lib\n")
    assert "300u" in model_bench.deck_text("light", "header.lib", "net.spice", "cells.spice")
    with pytest.raises(model_bench.BenchError, match="2 lines"):
        model_bench.deck_text("twice", "header.lib", "net.spice", "cells.spice", 10e-6)
