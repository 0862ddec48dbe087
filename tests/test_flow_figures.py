"""Known-answer tests of the place-and-route figures."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run_folder(root, slow="final_slow.rpt", fast="final_fast.rpt", route="route.log"):
    """A flow run's folder laid out as flow/run.sh leaves it, from the case files."""
    work = Path(root) / "build" / "flow"
    (work / flow.LOGS).mkdir(parents=True)
    for source, target in ((slow, "final_slow.rpt"), (fast, "final_fast.rpt"),
                           (route, flow.LOGS / "5_2_route.log")):
        if source is not None:
            shutil.copy(CASES / source, work / target)
    return work


def test_figures_of_a_clean_run(tmp_path):
    found = flow.figures(run_folder(tmp_path))
    assert found == {
        "setup_slack_slow_ns": pytest.approx(86.7460),
        "hold_slack_slow_ns": pytest.approx(0.4667),
        "setup_slack_fast_ns": pytest.approx(89.1815),
        "hold_slack_fast_ns": pytest.approx(0.1938),
        "route_violations": 0,
        "antenna_violations": 0,
    }


def test_negative_slack_keeps_its_sign():
    text = (CASES / "final_fast.rpt").read_text().replace("worst slack min 0.1938", "worst slack min -0.0420")
    assert flow.timing(text, "fast") == (pytest.approx(89.1815), pytest.approx(-0.042))


def test_route_count_is_the_last_iteration():
    text = (CASES / "route.log").read_text()
    assert flow.route_violations(text) == 0
    cut = text.split("[INFO DRT-0195] Start 5th")[0]
    assert flow.route_violations(cut) == 3


def test_antenna_count_takes_pins_or_nets():
    text = (CASES / "final_slow.rpt").read_text().replace("Found 0 pin violations", "Found 2 pin violations")
    assert flow.antenna_violations(text) == 2


def test_truncated_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="hold"):
        flow.figures(run_folder(tmp_path, slow="truncated_slow.rpt"))


@pytest.mark.parametrize("old, new", [
    ("worst slack max 86.7460", "worst slack max INF"),
    ("corner slow", "corner fast"),
    ("== antenna", "== antenna\n[ERROR STA-0100] unsupported object type Port."),
    ("[INFO ANT-0001] Found 0 pin violations.\n", ""),
])
def test_garbled_report_fails(old, new):
    text = (CASES / "final_slow.rpt").read_text()
    assert old in text
    garbled = text.replace(old, new)
    with pytest.raises(flow.ReportError):
        flow.timing(garbled, "slow")
        flow.antenna_violations(garbled)


def test_route_log_without_count_fails():
    text = "\n".join(line for line in (CASES / "route.log").read_text().splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.ReportError):
        flow.route_violations(text)


@pytest.mark.parametrize("missing", ["slow", "fast", "route"])
def test_missing_report_prints_no_figure(missing, tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, **{missing: None})
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(sys, "argv", ["flow.py", "--reuse"])
    assert flow.main() == 1
    assert capsys.readouterr().out == ""
