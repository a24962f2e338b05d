"""Waveform files, good and broken."""

import pytest

from railsc.waves import WaveError, read_waves


def test_reads_named_columns(cases):
    waves = read_waves(cases / "two_cycles.txt", required=("vout", "p1"))
    assert waves["time"][-1] == pytest.approx(3.2e-6)
    assert waves["vout"][2] == pytest.approx(0.5)


@pytest.mark.parametrize(
    "name, message",
    [
        ("no_such_file.txt", "cannot read"),
        ("empty.txt", "is empty"),
        ("garbled.txt", "not numbers"),
        ("short.txt", "fewer than two"),
        ("time_backwards.txt", "does not rise"),
    ],
)
def test_broken_files_fail_clearly(cases, name, message):
    with pytest.raises(WaveError, match=message):
        read_waves(cases / name)


def test_missing_signal_is_named(cases):
    with pytest.raises(WaveError, match="lacks p1"):
        read_waves(cases / "missing_p1.txt", required=("vout", "p1"))
