"""Comparator noise from its spectra, summed by device kind."""

import numpy as np
import pytest

from railsc import noise

# Two devices and the reference source. The gain squared is 0.5, so each
# output spectrum counts twice at the input.
SPECTRA = {
    "frequency": 0.0,
    "inoise_spectrum": 2.0,
    "onoise_spectrum": 1.0,
    "onoise.m.xdut.x0.msky130_fd_pr__pfet_01v8": 0.6,
    "onoise.m.xdut.x0.msky130_fd_pr__pfet_01v8.id": 0.5,
    "onoise_r.xsoft.x1.rbody": 0.3,
    "onoise_r.xsoft.x1.rbody_thermal": 0.3,
    "onoise_rref": 0.1,
    "onoise_rref_thermal": 0.1,
}
FREQUENCIES = (1.0, 2.0, 3.0, 4.0)


@pytest.fixture
def spectra(tmp_path):
    """Write the spectra as ngspice's ASCII raw file, one value a line."""
    names = list(SPECTRA)
    lines = ["Title: comparator noise, two devices and a source", "Date: none",
             "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCIES)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCIES):
        values = [frequency] + [SPECTRA[name] for name in names[1:]]
        lines.append(f" {point}\t{values[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in values[1:]]
        lines.append("")
    path = tmp_path / "noise.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_the_spectra(spectra):
    vectors = noise.read_raw(spectra)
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


def test_shares_of_a_known_spectrum(spectra):
    # 2 V2/Hz at the input over the 2 Hz up to the edge gives 4 V2
    total, sums, devices = noise.shares(noise.read_raw(spectra), 3.0)
    assert total == pytest.approx(4.0)
    assert sums["mos"] == pytest.approx(2.4)
    assert sums["poly"] == pytest.approx(1.2)
    assert sums["source"] == pytest.approx(0.4)
    assert devices == {"mos": 1, "poly": 1, "source": 1}


def test_negative_thermal_noise_fails(spectra):
    vectors = noise.read_raw(spectra)
    vectors["onoise.m.xdut.x0.msky130_fd_pr__pfet_01v8.id"] = -vectors["onoise.m.xdut.x0.msky130_fd_pr__pfet_01v8.id"]
    with pytest.raises(noise.NoiseError, match="negative noise from onoise.m.xdut.x0"):
        noise.shares(vectors, 3.0)


def test_unaccounted_noise_fails(spectra):
    vectors = noise.read_raw(spectra)
    del vectors["onoise_r.xsoft.x1.rbody"]
    with pytest.raises(noise.NoiseError, match="no contribution from poly"):
        noise.shares(vectors, 3.0)
    vectors = noise.read_raw(spectra)
    vectors["onoise_spectrum"] = 0.5 * vectors["onoise_spectrum"]
    with pytest.raises(noise.NoiseError, match="add up to"):
        noise.shares(vectors, 3.0)


def test_band_outside_the_sweep_fails(spectra):
    with pytest.raises(noise.NoiseError, match="outside the sweep"):
        noise.shares(noise.read_raw(spectra), 9.0)


def test_broken_files_fail_clearly(cases, spectra, tmp_path):
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.read_raw(tmp_path / "none.raw")
    short = tmp_path / "short.raw"
    short.write_text("\n".join(spectra.read_text().splitlines()[:-5]) + "\n")
    with pytest.raises(noise.NoiseError, match="values for 9 vectors"):
        noise.read_raw(short)
    with pytest.raises(noise.NoiseError, match="prints no noise_band_mhz"):
        noise.read_figure(cases / "empty.txt", "noise_band_mhz")
