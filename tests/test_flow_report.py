"""Figures from the OpenROAD flow's reports."""

import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "flow_report.py"
STAGE = pathlib.Path("sky130hd") / "railsc_seq" / "base"
LIBERTY = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
LIBRARIES = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}


def write_run(work, corners=("slow", "fast"), setup=0.171, hold=0.192, routing=1, antenna=2, drc="4"):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)

    # Final timing session and its metrics
    lines = [f"read_liberty -corner {corner} {LIBERTY.format(LIBRARIES[corner])}" for corner in corners]
    (logs / "6_report.log").write_text("\n".join(["OpenROAD", *lines, "report_worst_slack"]) + "\n")
    metrics = {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
               "finish__timing__setup__tns": -5.0, "finish__timing__hold__tns": -3.0}
    (logs / "6_report.json").write_text(json.dumps(metrics))

    # Detailed route with a worse iteration ahead of the final one
    (logs / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 17.\n"
        "[INFO ANT-0002] Found 9 net violations.\n"
        f"[INFO DRT-0199]   Number of violations = {routing}.\n"
        f"[INFO ANT-0002] Found {antenna} net violations.\n")
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    (reports / "6_drc_count.rpt").write_text(f"{drc}\n")
    return work


def run(work):
    result = subprocess.run([sys.executable, str(SCRIPT), str(work)], cwd=ROOT, capture_output=True, text=True,
                            check=False)
    print(result.stderr, end="")
    return result


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value
    return values


# Slacks straddle zero so that a flipped sign or a swapped setup and hold shows
@pytest.mark.parametrize("corners, setup, hold", [
    (("slow", "fast"), -0.125, 0.042),
    (("fast", "slow"), 0.310, -0.007),
])
def test_known_figures(tmp_path, corners, setup, hold):
    result = run(write_run(tmp_path, corners, setup, hold))
    assert result.returncode == 0
    assert figures(result.stdout) == {
        "setup_slack_ns": f"{setup:.3f}",
        "hold_slack_ns": f"{hold:.3f}",
        "violations": "7",
    }


# Counts are 1, 2 and 4, so that every dropped term gives a different sum
@pytest.mark.parametrize("counts, total", [((0, 0, "0"), 0), ((1, 0, "0"), 1), ((0, 2, "0"), 2), ((0, 0, "4"), 4)])
def test_each_violation_counts(tmp_path, counts, total):
    routing, antenna, drc = counts
    result = run(write_run(tmp_path, routing=routing, antenna=antenna, drc=drc))
    assert result.returncode == 0
    assert figures(result.stdout)["violations"] == str(total)


@pytest.mark.parametrize("name", [
    "logs/6_report.log", "logs/6_report.json", "logs/5_2_route.log",
    "reports/5_route_drc.rpt", "reports/drt_antennas.log", "reports/6_drc_count.rpt",
])
def test_missing_report(tmp_path, name):
    folder, _, file = name.partition("/")
    (write_run(tmp_path) / folder / STAGE / file).unlink()
    result = run(tmp_path)
    assert result.returncode == 1
    assert file in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("change, message", [
    ({"setup": "0.1x"}, "is not a number"),
    ({"hold": None}, "is not a number"),
    ({"setup": float("inf")}, "is not finite"),
    ({"drc": "4?"}, "holds no count"),
    ({"routing": "x"}, "violation count"),
])
def test_garbled_number(tmp_path, change, message):
    result = run(write_run(tmp_path, **change))
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_garbled_metrics_file(tmp_path):
    (write_run(tmp_path) / "logs" / STAGE / "6_report.json").write_text('{"finish__timing__setup__ws": 0.1')
    result = run(tmp_path)
    assert result.returncode == 1
    assert "not valid JSON" in result.stderr


@pytest.mark.parametrize("corners, missing", [(("slow",), "fast"), (("fast",), "slow"), ((), "slow and fast")])
def test_missing_corner(tmp_path, corners, missing):
    result = run(write_run(tmp_path, corners))
    assert result.returncode == 1
    assert f"lacks the {missing} corner" in result.stderr
    assert result.stdout == ""
