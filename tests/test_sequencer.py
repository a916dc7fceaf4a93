import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402
import sequencer  # noqa: E402
from flow import FlowError  # noqa: E402
from sequencer import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# BENCH LOGS
def test_bench_counts_mismatches():
    assert sequencer.bench_failures(case("sequencer_single_sync.log")) == 1765


def test_bench_passes_clean_log():
    assert sequencer.bench_failures(case("sequencer_pass.log")) == 0


@pytest.mark.parametrize("name", ["sequencer_garbled.log", "sequencer_truncated.log"])
def test_bench_rejects_bad_log(name):
    with pytest.raises(SimulationError):
        sequencer.bench_failures(case(name))


def test_bench_rejects_empty_log():
    with pytest.raises(SimulationError):
        sequencer.bench_failures("")


def test_bench_rejects_run_without_checks():
    with pytest.raises(SimulationError):
        sequencer.bench_failures("checks = 0\nfailures = 0\n")


def test_reset_counts_unknowns():
    assert sequencer.reset_unknowns(case("sequencer_reset_unknown.log")) == 42
    assert sequencer.reset_unknowns(case("sequencer_reset_pass.log")) == 0


def test_reset_counts_unknown_blf():
    assert sequencer.reset_unknowns(case("sequencer_reset_blf_unknown.log")) == 25


@pytest.mark.parametrize("name", ["sequencer_reset_empty.log", "sequencer_reset_twice.log",
                                  "sequencer_pass.log"])
def test_reset_rejects_bad_log(name):
    with pytest.raises(SimulationError):
        sequencer.reset_unknowns(case(name))


# SIMULATION
def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; wire a = ; endmodule\n")
    with pytest.raises(SimulationError):
        sequencer.simulate([source], "broken", tmp_path)


def test_fatal_fails(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text('module fatal; initial $fatal(1, "stop"); endmodule\n')
    with pytest.raises(SimulationError):
        sequencer.simulate([source], "fatal", tmp_path)


def test_missing_summary_exits_nonzero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sequencer, "simulate", lambda *args, **options: case("sequencer_truncated.log"))
    assert sequencer.main() == 1
    assert "failures =" not in capsys.readouterr().out


# FLOW REPORTS
def test_drc_report_counts_entries():
    assert flow.drc_violations(case("flow_route_drc.rpt")) == 3
    assert flow.drc_violations(case("flow_route_drc_clean.rpt")) == 0


def test_finish_report_adds_counts():
    assert flow.finish_violations(case("flow_finish.rpt")) == 3


def test_finish_report_without_hold_count_fails():
    with pytest.raises(FlowError):
        flow.finish_violations(case("flow_finish_no_hold.rpt"))


def test_antenna_takes_last_check():
    assert flow.antenna_violations(case("flow_route_repaired.log")) == 0
    assert flow.antenna_violations(case("flow_route_antenna.log")) == 3


def test_antenna_without_check_fails():
    with pytest.raises(FlowError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_worst_slack_either_corner():
    assert flow.worst_slacks(case("flow_sta_slow_worse.log")) == (991.3069, 0.2092)
    assert flow.worst_slacks(case("flow_sta_fast_worse.log")) == (991.3069, -0.035)


@pytest.mark.parametrize("name", ["flow_sta_nan.log", "flow_sta_no_fast.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(FlowError):
        flow.worst_slacks(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read_text(tmp_path / "6_finish.rpt")
