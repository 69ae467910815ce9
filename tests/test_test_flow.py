import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
SCRIPT = ROOT / "scripts/test_flow.py"

spec = importlib.util.spec_from_file_location("test_flow", SCRIPT)
test_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(test_flow)
FlowError = test_flow.FlowError


def timing_text():
    return (CASES / "timing_slow.rpt").read_text()


# timing

def test_slack_from_the_corner_report():
    path = CASES / "timing_slow.rpt"
    slack = test_flow.parse_timing(test_flow.read_report(path), path)
    assert slack == {"setup": 73.5058, "hold": 0.5539}


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="report missing"):
        test_flow.read_report(tmp_path / "timing_slow.rpt")


def test_garbled_timing_line_fails():
    text = timing_text().replace("worst slack min 0.5539", "worst slak min 0.5539")
    with pytest.raises(FlowError, match="unparsed line"):
        test_flow.parse_timing(text)


def test_missing_hold_slack_fails():
    text = timing_text().replace("worst slack min 0.5539\n", "")
    with pytest.raises(FlowError, match="no hold slack"):
        test_flow.parse_timing(text)


def test_unconstrained_design_fails():
    with pytest.raises(FlowError, match="unparsed line"):
        test_flow.parse_timing((CASES / "timing_unconstrained.rpt").read_text())


def test_other_derate_fails():
    text = timing_text().replace("derate early 0.95 late 1.05", "derate early 1.0 late 1.0")
    with pytest.raises(FlowError, match="derate"):
        test_flow.parse_timing(text)


def test_unannotated_driver_fails():
    text = timing_text().replace("unannotated_drivers 0\npartially", "unannotated_drivers 3\npartially")
    with pytest.raises(FlowError, match="3 unannotated drivers"):
        test_flow.parse_timing(text)


def test_missing_summary_line_fails():
    text = timing_text().replace("electrical_violations 0\n", "")
    with pytest.raises(FlowError, match="missing electrical_violations"):
        test_flow.parse_timing(text)


# routing and antennas

def test_drc_violations_are_counted():
    assert test_flow.parse_drc((CASES / "drc_two.rpt").read_text()) == 2
    assert test_flow.parse_drc("") == 0


def test_cut_drc_report_fails():
    lines = (CASES / "drc_two.rpt").read_text().splitlines()
    with pytest.raises(FlowError, match="whole violations"):
        test_flow.parse_drc("\n".join(lines[:-1]))


def test_garbled_drc_line_fails():
    text = (CASES / "drc_two.rpt").read_text().replace("on Layer met2", "on met2", 1)
    with pytest.raises(FlowError, match="unparsed line"):
        test_flow.parse_drc(text)


def test_antenna_violations_are_counted():
    assert test_flow.parse_antennas((CASES / "antennas_one.rpt").read_text()) == 1
    assert test_flow.parse_antennas("") == 0


def test_antenna_net_without_violation_fails():
    text = (CASES / "antennas_one.rpt").read_text().replace(" (VIOLATED)", "")
    with pytest.raises(FlowError, match="no violated ratio"):
        test_flow.parse_antennas(text)


def test_garbled_antenna_line_fails():
    text = (CASES / "antennas_one.rpt").read_text().replace("Layer: met2", "Layer met2")
    with pytest.raises(FlowError, match="unparsed line"):
        test_flow.parse_antennas(text)


def test_clean_final_database():
    assert test_flow.count_violations(CASES / "checks_clean/final_checks.rpt") == 0


def test_every_kind_of_violation_adds_up():
    # two DRC markers, one antenna net and one unrouted net
    assert test_flow.count_violations(CASES / "checks_dirty/final_checks.rpt") == 4


def test_missing_drc_report_fails(tmp_path):
    (tmp_path / "final_checks.rpt").write_text((CASES / "checks_clean/final_checks.rpt").read_text())
    (tmp_path / "final_antennas.rpt").write_text("")
    with pytest.raises(FlowError, match="final_drc.rpt: report missing"):
        test_flow.count_violations(tmp_path / "final_checks.rpt")


def test_antenna_count_disagreement_fails(tmp_path):
    for name in ("final_drc.rpt", "final_antennas.rpt"):
        (tmp_path / name).write_text((CASES / "checks_clean" / name).read_text())
    text = (CASES / "checks_clean/final_checks.rpt").read_text()
    (tmp_path / "final_checks.rpt").write_text(text.replace("antenna_nets 0", "antenna_nets 2"))
    with pytest.raises(FlowError, match="check_antennas returned 2"):
        test_flow.count_violations(tmp_path / "final_checks.rpt")


def test_unrouted_count_must_match_the_list():
    text = (CASES / "checks_dirty/final_checks.rpt").read_text().replace("unrouted _0503_\n", "")
    with pytest.raises(FlowError, match="1 unrouted nets counted, 0 listed"):
        test_flow.parse_checks(text)


def test_routed_flag_must_agree():
    text = (CASES / "checks_dirty/final_checks.rpt").read_text().replace("routed 0", "routed 1")
    with pytest.raises(FlowError, match="design_is_routed"):
        test_flow.parse_checks(text)


def test_missing_checks_line_fails():
    text = (CASES / "checks_clean/final_checks.rpt").read_text().replace("routed 1", "")
    with pytest.raises(FlowError, match="missing routed"):
        test_flow.parse_checks(text)


# flow and tools

@pytest.fixture
def scratch(tmp_path, monkeypatch):
    work = tmp_path / "work"
    monkeypatch.setattr(test_flow, "WORK", work)
    monkeypatch.setattr(test_flow, "RESULTS", work / "results")
    monkeypatch.setattr(test_flow, "FLOW_TIME", work / "flow_time.txt")
    monkeypatch.setattr(test_flow, "CHECKS", work / "checks")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    return tmp_path


def fake_make(folder, status):
    bin_dir = folder / "bin"
    bin_dir.mkdir()
    make = bin_dir / "make"
    make.write_text(f"#!/bin/sh\nexit {status}\n")
    make.chmod(0o755)
    return f"{bin_dir}{os.pathsep}{os.environ['PATH']}"


def test_failed_flow_stage_fails(scratch, monkeypatch):
    monkeypatch.setenv("PATH", fake_make(scratch, 2))
    with pytest.raises(FlowError, match="exited 2"):
        test_flow.run_flow(scratch)
    assert not (scratch / "work/flow_time.txt").exists()


def test_flow_without_database_fails(scratch, monkeypatch):
    monkeypatch.setenv("PATH", fake_make(scratch, 0))
    with pytest.raises(FlowError, match="without .*6_final.odb"):
        test_flow.run_flow(scratch)


def run_script(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, capture_output=True,
                          text=True, env=env)


def test_missing_tool_prints_no_figure():
    result = run_script(env=dict(os.environ, PATH=str(ROOT / "nowhere")))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "is not on PATH" in result.stderr


def test_missing_rtl_prints_no_figure(tmp_path):
    result = run_script("--rtl-dir", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "kimzo_test.sv is missing" in result.stderr or "not on PATH" in result.stderr
