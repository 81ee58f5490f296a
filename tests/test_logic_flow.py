# ==============================================================================
# test_logic_flow.py  Tests of the flow figure reader
# ==============================================================================
import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_flow"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def flow_folder(tmp_path, slow=None, fast=None):
    """A flow folder from the cases, with a corner's log swapped where given."""
    metrics = tmp_path / figures.ROUTE_METRICS
    metrics.parent.mkdir(parents=True)
    shutil.copy(CASES / "5_2_route.json", metrics)
    for corner, text in (("slow", slow), ("fast", fast)):
        log = tmp_path / f"slack_{corner}.log"
        if text is None:
            shutil.copy(CASES / f"slack_{corner}.log", log)
        else:
            log.write_text(text)
    return tmp_path


def printed(capsys, folder):
    figures.main(folder)
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def slack_log(setup, hold):
    return f"corner x\nsetup_slack {setup}\nhold_slack {hold}\n"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_case_figures(tmp_path, capsys):
    values = printed(capsys, flow_folder(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(6.5736, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.1034, abs=1e-4)
    assert values["route_violations"] == 3


def test_worst_corner_either_order(tmp_path, capsys):
    first = flow_folder(tmp_path / "a", slow=slack_log(2e-9, 5e-10), fast=slack_log(4e-9, 1e-10))
    values = printed(capsys, first)
    assert values["setup_slack_ns"] == pytest.approx(2.0)
    assert values["hold_slack_ns"] == pytest.approx(0.1)

    second = flow_folder(tmp_path / "b", slow=slack_log(4e-9, 1e-10), fast=slack_log(2e-9, 5e-10))
    values = printed(capsys, second)
    assert values["setup_slack_ns"] == pytest.approx(2.0)
    assert values["hold_slack_ns"] == pytest.approx(0.1)


def test_negative_slack_keeps_sign(tmp_path, capsys):
    folder = flow_folder(tmp_path, fast=slack_log(3e-9, -2.5e-11))
    values = printed(capsys, folder)
    assert values["hold_slack_ns"] == pytest.approx(-0.025)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_missing_slack_log(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "slack_fast.log").unlink()
    with pytest.raises(figures.FigureError):
        figures.main(folder)


@pytest.mark.parametrize("text", [
    "corner slow\nsetup_slack INF\nhold_slack 1e-10\n",
    "corner slow\nsetup_slack 1e-9\n",
    "corner slow\nsetup_slack 6.5\nhold_slack 0.1\n",
    "",
])
def test_garbled_slack_log(tmp_path, text):
    folder = flow_folder(tmp_path, slow=text)
    with pytest.raises(figures.FigureError):
        figures.main(folder)


def test_missing_route_metric(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / figures.ROUTE_METRICS).write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(figures.FigureError):
        figures.main(folder)


def test_garbled_route_metrics(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / figures.ROUTE_METRICS).write_text('{"detailedroute__route__drc')
    with pytest.raises(ValueError):
        figures.main(folder)
