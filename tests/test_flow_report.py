"""Short tests of the flow report on hand-written excerpts of the OpenROAD run."""

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "scripts"))
import flow_report  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
RUN = pathlib.Path("ihp-sg13g2", "sar_ctrl", "base")


def make_run(tmp_path, slow="flow_slack_slow.rpt", fast="flow_slack_fast.rpt",
             route="flow_route.log", drc="flow_route_drc.rpt"):
    """A run folder laid out as ORFS writes it, from the case files named."""
    reports = tmp_path / "reports" / RUN
    logs = tmp_path / "logs" / RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((slow, reports / "6_slack_slow.rpt"), (fast, reports / "6_slack_fast.rpt"),
                         (route, logs / "5_2_route.log"), (drc, reports / "5_route_drc.rpt")):
        if name is not None:
            shutil.copy(CASES / name, target)
    return tmp_path


def run(capsys, work):
    status = flow_report.main([str(work)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in text.splitlines()}


def test_known_run(capsys, tmp_path):
    status, out, _ = run(capsys, make_run(tmp_path))
    assert status == 0
    assert out.splitlines() == [
        "setup_slack_ns = -0.0823",
        "hold_slack_ns = -0.0482",
        "route_violations = 2",
    ]


def test_worst_corner_in_both_orders(capsys, tmp_path):
    # The swapped cases give the slow corner the better setup and the worse
    # hold, so both picks must move to the other corner.
    work = make_run(tmp_path, slow="flow_swapped_slow.rpt", fast="flow_swapped_fast.rpt")
    status, out, _ = run(capsys, work)
    assert status == 0
    assert figures(out) == {"setup_slack_ns": "-0.0823", "hold_slack_ns": "-0.0482", "route_violations": "2"}


@pytest.mark.parametrize("missing", ["slow", "fast", "route", "drc"])
def test_missing_file_fails(capsys, tmp_path, missing):
    status, out, err = run(capsys, make_run(tmp_path, **{missing: None}))
    assert status == 1
    assert out == ""
    assert "can't read" in err


@pytest.mark.parametrize("case, message", [
    (dict(slow="flow_slack_garbled.rpt"), "unreadable summary line"),
    (dict(fast="flow_slack_slow.rpt"), "not fast"),
    (dict(route="flow_route_truncated.log"), "did not complete"),
    (dict(drc="flow_slack_slow.rpt"), "lists 0 violations"),
])
def test_garbled_input_fails(capsys, tmp_path, case, message):
    status, out, err = run(capsys, make_run(tmp_path, **case))
    assert status == 1
    assert out == ""
    assert message in err


def test_unconstrained_slack_fails(capsys, tmp_path):
    work = make_run(tmp_path)
    (work / "reports" / RUN / "6_slack_fast.rpt").write_text(
        "corner fast setup_slack 1000000000000000019884624838656.0000 hold_slack 0.1000\n")
    status, _, err = run(capsys, work)
    assert status == 1
    assert "no constrained path" in err
