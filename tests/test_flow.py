import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# slack reports

def test_worst_slacks_of_a_run():
    setup, hold = flow.worst_slacks(CASES / "flow_corners.rpt")
    assert setup == pytest.approx(0.937)
    assert hold == pytest.approx(0.197)


@pytest.mark.parametrize("name", ["flow_slow_worse.rpt", "flow_fast_worse.rpt"])
def test_worst_slacks_either_corner(name):
    setup, hold = flow.worst_slacks(CASES / name)
    assert setup == pytest.approx(-0.5)
    assert hold == pytest.approx(0.05)


@pytest.mark.parametrize("name", [
    "missing.rpt",
    "flow_no_paths.rpt",
    "flow_no_fast.rpt",
    "flow_garbled.rpt",
])
def test_worst_slacks_rejects(name):
    with pytest.raises((OSError, ValueError)):
        flow.worst_slacks(CASES / name)


# route metrics

def test_violations_add_drc_and_antenna():
    assert flow.violations(CASES / "flow_route.json") == 5


@pytest.mark.parametrize("name", [
    "missing.json",
    "flow_route_no_antenna.json",
    "flow_route_text_count.json",
    "flow_route_cut.json",
])
def test_violations_rejects(name):
    with pytest.raises((OSError, KeyError, ValueError)):
        flow.violations(CASES / name)


# derates

def test_derates_of_a_run():
    flow.check_derates(CASES / "flow_final.sdc")


@pytest.mark.parametrize("name", ["missing.sdc", "flow_no_derate.sdc", "flow_late_derate.sdc"])
def test_derates_rejects(name):
    with pytest.raises((OSError, ValueError)):
        flow.check_derates(CASES / name)


# the bench as a whole

def fake_run(status):
    def run(command, **options):
        return subprocess.CompletedProcess(command, status)
    return run


def test_failed_flow_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", fake_run(2))
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code not in (0, None)
    assert capsys.readouterr().out == ""


def test_missing_reports_fail(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", fake_run(0))
    for name in ("LOGS", "REPORTS", "RESULTS"):
        monkeypatch.setattr(flow, name, tmp_path / "none")
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code not in (0, None)
    assert capsys.readouterr().out == ""
