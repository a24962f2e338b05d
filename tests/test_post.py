"""Bench post scripts on waveform files."""

from railsc import post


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
