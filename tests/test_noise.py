"""Comparator noise from its spectra, summed by device kind."""

import numpy as np
import pytest

from railsc import noise


def test_reads_the_spectra(cases):
    vectors = noise.read_raw(cases / "noise_spectra.raw")
    assert list(vectors["frequency"]) == [1.0, 2.0, 3.0, 4.0]
    assert vectors["onoise_rref"][2] == pytest.approx(0.1)


def test_kinds_come_from_names_alone():
    assert noise.kind_of("onoise.m.xdut.xma1.msky130_fd_pr__pfet_01v8") == "mos"
    assert noise.kind_of("onoise.m.xdut.x17.msky130_fd_pr__nfet_01v8") == "mos"
    assert noise.kind_of("onoise.m.xdut.x17.msky130_fd_pr__nfet_01v8.id") is None
    assert noise.kind_of("onoise_r.xsoft.x3.rbody") == "poly"
    assert noise.kind_of("onoise_r.xsoft.x3.rbody_thermal") is None
    assert noise.kind_of("onoise_rref") == "source"
    assert noise.kind_of("onoise_spectrum") is None


def test_band_power_is_a_trapezoid_to_the_edge():
    frequency = np.array([1.0, 2.0, 3.0, 4.0])
    assert noise.band_power(frequency, np.array([1.0, 3.0, 5.0, 100.0]), 3.0) == pytest.approx(2.0 + 4.0)


def test_shares_of_a_known_spectrum(cases):
    # The gain squared is 0.5, so each output spectrum counts twice at the input,
    # and 2 V2/Hz over the 2 Hz up to the edge gives 4 V2
    total, sums, devices = noise.shares(noise.read_raw(cases / "noise_spectra.raw"), 3.0)
    assert total == pytest.approx(4.0)
    assert sums["mos"] == pytest.approx(2.4)
    assert sums["poly"] == pytest.approx(1.2)
    assert sums["source"] == pytest.approx(0.4)
    assert devices == {"mos": 1, "poly": 1, "source": 1}


def test_negative_thermal_noise_fails(cases):
    vectors = noise.read_raw(cases / "noise_spectra.raw")
    vectors["onoise.m.xdut.x0.msky130_fd_pr__pfet_01v8.id"] = -vectors["onoise.m.xdut.x0.msky130_fd_pr__pfet_01v8.id"]
    with pytest.raises(noise.NoiseError, match="negative noise from onoise.m.xdut.x0"):
        noise.shares(vectors, 3.0)


def test_unaccounted_noise_fails(cases):
    vectors = noise.read_raw(cases / "noise_spectra.raw")
    del vectors["onoise_r.xsoft.x1.rbody"]
    with pytest.raises(noise.NoiseError, match="no contribution from poly"):
        noise.shares(vectors, 3.0)
    vectors = noise.read_raw(cases / "noise_spectra.raw")
    vectors["onoise_spectrum"] = 0.5 * vectors["onoise_spectrum"]
    with pytest.raises(noise.NoiseError, match="add up to"):
        noise.shares(vectors, 3.0)


def test_band_outside_the_sweep_fails(cases):
    with pytest.raises(noise.NoiseError, match="outside the sweep"):
        noise.shares(noise.read_raw(cases / "noise_spectra.raw"), 9.0)


def test_broken_files_fail_clearly(cases, tmp_path):
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.read_raw(tmp_path / "none.raw")
    short = tmp_path / "short.raw"
    short.write_text("\n".join((cases / "noise_spectra.raw").read_text().splitlines()[:-5]) + "\n")
    with pytest.raises(noise.NoiseError, match="values for 9 vectors"):
        noise.read_raw(short)
    with pytest.raises(noise.NoiseError, match="prints no noise_band_mhz"):
        noise.read_figure(cases / "empty.txt", "noise_band_mhz")
