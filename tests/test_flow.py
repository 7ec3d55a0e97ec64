# ----------------------------------------------------------------------------
# test_flow.py  flow bench parsing and the corner timing script
# ----------------------------------------------------------------------------
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
PLATFORM = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"


def case(name):
    return (CASES / name).read_text()


def work_folder(root, route="route_clean.log", slow="timing_slow_clean.rpt",
                fast="timing_fast_hold_negative.rpt"):
    """A finished flow's folder holding the named cases as its reports."""
    logs = root / "logs" / flow.STAGE
    reports = root / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for source, target in ((route, logs / "5_2_route.log"),
                           (slow, reports / "timing_slow.rpt"),
                           (fast, reports / "timing_fast.rpt")):
        if source:
            shutil.copy(CASES / source, target)
    return root


# ---------------------------------------------------------------- route log
def test_route_count_is_the_last_iteration_after_a_higher_one():
    assert flow.route_violations(case("route_clean.log")) == 0


def test_route_count_is_the_last_iteration_after_a_lower_one():
    assert flow.route_violations(case("route_violations.log")) == 5


@pytest.mark.parametrize("name", ["route_garbled.log", "route_unfinished.log"])
def test_route_log_that_is_garbled_or_cut_short_raises(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name))


def test_route_log_without_a_count_raises():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# ---------------------------------------------------------------- timing reports
def test_slack_is_the_hold_slack_when_it_is_smaller():
    assert flow.corner_slack(case("timing_slow_clean.rpt"), "slow") == pytest.approx(0.2697)


def test_slack_is_the_setup_slack_when_it_is_smaller():
    assert flow.corner_slack(case("timing_slow_setup_negative.rpt"), "slow") == pytest.approx(-1.25)


def test_negative_hold_slack_keeps_its_sign():
    assert flow.corner_slack(case("timing_fast_hold_negative.rpt"), "fast") == pytest.approx(-0.042)


def test_report_of_the_other_corner_raises():
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case("timing_slow_clean.rpt"), "fast")


@pytest.mark.parametrize("name", ["timing_fast_infinite.rpt", "timing_fast_garbled.rpt"])
def test_unreadable_or_infinite_slack_raises(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case(name), "fast")


def test_report_without_hold_slack_raises():
    text = "".join(line for line in case("timing_slow_clean.rpt").splitlines(keepends=True)
                   if not line.startswith("hold_slack_ns"))
    with pytest.raises(flow.FlowError, match="hold"):
        flow.corner_slack(text, "slow")


def test_slack_given_twice_raises():
    text = case("timing_slow_clean.rpt") + "setup_slack_ns = 25.0\n"
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text, "slow")


# ---------------------------------------------------------------- work folder
def test_figures_from_a_finished_folder(tmp_path):
    values = flow.figures(work_folder(tmp_path))
    assert values == {"route_violations": 0,
                      "slack_slow_ns": pytest.approx(0.2697),
                      "slack_fast_ns": pytest.approx(-0.042)}


def test_missing_timing_report_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="timing_fast"):
        flow.figures(work_folder(tmp_path, fast=None))


def test_swapped_corner_reports_raise(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(work_folder(tmp_path, slow="timing_fast_hold_negative.rpt",
                                 fast="timing_slow_clean.rpt"))


# ---------------------------------------------------------------- bench
def test_bench_prints_the_three_figures(tmp_path, monkeypatch, capsys):
    work_folder(tmp_path / "flow", route="route_violations.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: None)
    flow.main()
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 5", "slack_slow_ns = 0.2697", "slack_fast_ns = -0.0420"]


def test_failing_flow_script_raises_and_prints_nothing(tmp_path, monkeypatch, capsys):
    (tmp_path / "root" / "flow").mkdir(parents=True)
    (tmp_path / "root" / "flow" / "run.sh").write_text("echo routing stopped\nexit 3\n")
    work_folder(tmp_path / "flow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "ROOT", tmp_path / "root")
    with pytest.raises(flow.FlowError, match="routing stopped"):
        flow.main()
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------- timing script
@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    """tiny.v linked into a 6_final.odb beside a typed 6_final.spef."""
    folder = tmp_path_factory.mktemp("routed")
    script = folder / "link.tcl"
    script.write_text(f"""read_lef {PLATFORM}/lef/sg13g2_tech.lef
read_lef {PLATFORM}/lef/sg13g2_stdcell.lef
read_verilog {CASES}/tiny.v
link_design tiny
write_db {folder}/6_final.odb
""")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                   check=True, capture_output=True)
    shutil.copy(CASES / "tiny.spef", folder / "6_final.spef")
    return folder


def time_corner(results, sdc, corner="slow", script=ROOT / "flow" / "timing.tcl"):
    liberty = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_CORNER=corner,
                       FLOW_LIBERTY=str(PLATFORM / "lib" / liberty[corner]), FLOW_SDC=str(sdc))
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          env=environment, capture_output=True, text=True)


def test_setup_slack_follows_the_period_and_hold_does_not(routed, tmp_path):
    slacks = {}
    for period in (10, 20):
        sdc = tmp_path / f"clocked_{period}.sdc"
        sdc.write_text(case("tiny_clocked.sdc").replace("set period 10", f"set period {period}"))
        result = time_corner(routed, sdc)
        assert result.returncode == 0, result.stdout
        lines = dict(line.split(" = ") for line in result.stdout.splitlines() if "_slack_ns = " in line)
        slacks[period] = {kind: float(value) for kind, value in lines.items()}
        assert flow.corner_slack(result.stdout, "slow") == min(slacks[period].values())
    assert slacks[20]["setup_slack_ns"] - slacks[10]["setup_slack_ns"] == pytest.approx(10.0, abs=1e-3)
    assert slacks[20]["hold_slack_ns"] == pytest.approx(slacks[10]["hold_slack_ns"], abs=1e-4)
    assert 0 < slacks[10]["hold_slack_ns"] < slacks[10]["setup_slack_ns"]


def test_fast_corner_is_faster_than_slow(routed):
    setup = {}
    for corner in ("slow", "fast"):
        result = time_corner(routed, CASES / "tiny_clocked.sdc", corner)
        assert result.returncode == 0, result.stdout
        assert f"corner = {corner}" in result.stdout.splitlines()
        setup[corner] = setup_slack(result.stdout)
    assert setup["fast"] > setup["slow"]


def setup_slack(text):
    return float(next(line for line in text.splitlines() if line.startswith("setup_slack_ns")).split(" = ")[1])


def test_late_derate_stretches_the_output_path_by_five_percent(routed, tmp_path):
    plain = tmp_path / "timing_plain.tcl"
    plain.write_text("".join(line for line in (ROOT / "flow" / "timing.tcl").read_text().splitlines(keepends=True)
                             if not line.startswith("set_timing_derate")))
    derated = time_corner(routed, CASES / "tiny_output.sdc")
    underated = time_corner(routed, CASES / "tiny_output.sdc", script=plain)
    assert derated.returncode == 0 and underated.returncode == 0
    budget = 10.0 - 5.0
    arrival = budget - setup_slack(derated.stdout)
    assert arrival == pytest.approx(1.05 * (budget - setup_slack(underated.stdout)), rel=2e-3)


def test_synchroniser_input_bounded_for_setup_only_is_accepted(routed):
    result = time_corner(routed, CASES / "tiny_bounded.sdc")
    assert result.returncode == 0, result.stdout
    assert "timing: first/D is bounded for setup only" in result.stdout.splitlines()


def test_output_without_a_delay_stops_the_run(routed):
    result = time_corner(routed, CASES / "tiny_open.sdc")
    assert result.returncode != 0
    assert "timing: q has no setup bound at slow" in result.stdout
    assert "slack_ns" not in result.stdout


def test_missing_parasitics_stop_the_run(routed, tmp_path):
    shutil.copy(routed / "6_final.odb", tmp_path / "6_final.odb")
    result = time_corner(tmp_path, CASES / "tiny_clocked.sdc")
    assert result.returncode != 0
    assert "slack_ns" not in result.stdout
