import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))

import report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
BENCHES = ["settle_fast", "loop"]


def make_repo(path):
    path.mkdir()
    git = ["git", "-C", str(path), "-c", "user.name=bench", "-c", "user.email=bench@localhost"]
    subprocess.run(git + ["init", "-q"], check=True)
    (path / "README").write_text("crossings test\n")
    subprocess.run(git + ["add", "README"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "start"], check=True)
    return subprocess.run(git + ["rev-parse", "--short", "HEAD"], check=True, capture_output=True,
                          text=True).stdout.strip()


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    return runs


def run_report(tmp_path, runs, root=None):
    if root is None:
        root = tmp_path / "repo"
        if not root.exists():
            make_repo(root)
    out = tmp_path / "crossings.rst"
    status = report.main(["--config", str(CASES / "config.toml"), "--runs", str(runs), "--out", str(out),
                          "--root", str(root)] + BENCHES)
    return status, out


# the page from a known folder

def test_known_folder_gives_known_page(tmp_path):
    head = make_repo(tmp_path / "repo")
    status, out = run_report(tmp_path, CASES / "runs")
    assert status == 0
    expected = (CASES / "expected.rst").read_text().replace("commit COMMIT.", f"commit {head}.")
    assert out.read_text() == expected


def test_signed_figure_stays_in_its_corner(tmp_path):
    status, out = run_report(tmp_path, CASES / "runs")
    assert status == 0
    lines = out.read_text().splitlines()
    at = lines.index("   * - release_rise")
    assert lines[at + 1:at + 3] == ["     - -19.754", "     - failed"]


def test_void_run_lists_its_failure_and_status(tmp_path):
    status, out = run_report(tmp_path, CASES / "runs")
    assert status == 0
    text = out.read_text()
    assert "* At ff_hot_low the run failed: the measure released_rise, column_rise found nothing" in text
    assert text.count("signoff sim exited with status 1.") == 3


# rows: least and greatest whatever the order

@pytest.mark.parametrize("values", [["41.8", "63.5", "50"], ["63.5", "50", "41.8"]], ids=["least_first", "least_last"])
def test_row_range_in_either_order(tmp_path, values):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    + "".join(f"stability,hot cload=1n,{value},deg,schematic\n" for value in values))
    run = report.Run("loop", "hot", rows={"stability": "missed on the schematic"})
    report.read_values(path, run)
    assert report.row_cell(run, "stability") == "missed, 41.8 to 63.5 deg"


@pytest.mark.parametrize("text, shown", [("-45.463", "-45.463"), ("-1603.1..400.21", "-1603.1 to 400.21"),
                                         ("1.1e-05..3.1e-05", "1.1e-05 to 3.1e-05")])
def test_figure_keeps_sign_and_order(text, shown):
    assert report.parse_figure(text, "here") == shown


# mismatch summaries and netlists

def test_mismatch_summary_is_a_figure_not_a_failure(tmp_path):
    log = tmp_path / "idle_hot.log"
    log.write_text("idle hot: iq_fast=13.2..14.1\n"
                   "idle hot mismatch: iq_fast=12.84..14.087(sigma 0.258), iq_eco=5.33..6.29(sigma 0.182)\n"
                   "signoff sim exit status 0\n")
    run = report.Run("idle", "hot")
    report.read_log(log, run)
    assert run.failures == []
    assert run.figures[("iq_fast", "mismatch")] == "12.84 to 14.087 (sigma 0.258)"
    assert run.figures[("iq_eco", "mismatch")] == "5.33 to 6.29 (sigma 0.182)"
    assert run.figures[("iq_fast", "")] == "13.2 to 14.1"


def test_garbled_sigma_is_a_failure(tmp_path):
    log = tmp_path / "idle_hot.log"
    log.write_text("idle hot mismatch: iq_fast=12.84..14.087(sigma lots)\nsignoff sim exit status 0\n")
    with pytest.raises(report.ReportError, match="not a number"):
        report.read_log(log, report.Run("idle", "hot"))


@pytest.mark.parametrize("netlist, words", [("configured", "extracted netlist of the drawn buffer"),
                                            ("schematic", "schematic")])
def test_netlist_is_named_on_the_page(tmp_path, netlist, words):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nstability,hot,50.1,deg,{netlist}\n")
    run = report.Run("loop", "hot", rows={"stability": "met"}, figures={("pm", ""): "50.1"})
    report.read_values(path, run)
    page = report.render([{"name": "hot"}], ["loop"], {("loop", "hot"): run}, "abc1234")
    assert f"Every row value was read on the {words}." in page


def test_unknown_netlist_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstability,hot,50.1,deg,layout\n")
    with pytest.raises(report.ReportError, match="netlist 'layout'"):
        report.read_values(path, report.Run("loop", "hot", rows={"stability": "met"}))


# the commit

def test_commit_notes_uncommitted_changes_but_not_the_page(tmp_path):
    repo = tmp_path / "repo"
    head = make_repo(repo)
    (repo / "crossings.rst").write_text("old page\n")
    assert report.describe_commit(repo, {"crossings.rst"}) == head
    (repo / "README").write_text("changed\n")
    assert report.describe_commit(repo, {"crossings.rst"}) == f"{head} with uncommitted changes"


def test_no_git_checkout_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.describe_commit(tmp_path / "nowhere")


# missing and garbled inputs

def damage_log(runs, text):
    (runs / "loop_ff_hot.log").write_text(text)


def damage_values(runs, text):
    (runs / "loop_ff_hot" / "spec" / "values.csv").write_text(text)


GOOD_LOG = (CASES / "runs" / "loop_ff_hot.log").read_text()
GOOD_VALUES = (CASES / "runs" / "loop_ff_hot" / "spec" / "values.csv").read_text()


@pytest.mark.parametrize("damage", [
    lambda runs: (runs / "loop_ff_hot.log").unlink(),
    lambda runs: (runs / "loop_ff_hot" / "spec" / "values.csv").unlink(),
    lambda runs: damage_log(runs, ""),
    lambda runs: damage_log(runs, GOOD_LOG.replace("signoff sim exit status 0\n", "")),
    lambda runs: damage_log(runs, GOOD_LOG.replace("pm=58.2..62.3", "pm=58.2..abc")),
    lambda runs: damage_log(runs, GOOD_LOG.replace("pm=58.2..62.3", "pm=62.3..58.2")),
    lambda runs: damage_log(runs, "row stability, met on the schematic: 46.1 deg\nsignoff sim exit status 0\n"),
    lambda runs: damage_values(runs, GOOD_VALUES.replace("row,where,value", "row,value,where")),
    lambda runs: damage_values(runs, GOOD_VALUES.replace("62.3,deg", "sixty,deg")),
    lambda runs: damage_values(runs, GOOD_VALUES.replace("62.3,deg", "nan,deg")),
    lambda runs: damage_values(runs, GOOD_VALUES.replace("62.3,deg,schematic", "62.3,deg")),
    lambda runs: damage_values(runs, GOOD_VALUES.replace("ff_hot cload=100p fast=0,62.3", "ff_cold,62.3")),
    lambda runs: damage_values(runs, GOOD_VALUES + "settle_fast_rise,ff_hot,1.2,us,schematic\n"),
], ids=["no_log", "no_values", "empty_log", "log_unfinished", "figure_not_a_number", "range_backwards",
        "no_figures", "values_header", "value_not_a_number", "value_nan", "values_short_row",
        "values_other_corner", "row_without_verdict"])
def test_damaged_run_fails(tmp_path, capsys, damage):
    runs = copy_runs(tmp_path)
    damage(runs)
    status, out = run_report(tmp_path, runs)
    assert status == 1
    assert not out.exists()
    assert "loop_ff_hot" in capsys.readouterr().err


def test_config_without_corners_fails(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text('include = "signoff/punbuf.toml"\n')
    make_repo(tmp_path / "repo")
    status = report.main(["--config", str(config), "--runs", str(CASES / "runs"), "--out",
                          str(tmp_path / "out.rst"), "--root", str(tmp_path / "repo"), "loop"])
    assert status == 1
    assert "no [[corner]]" in capsys.readouterr().err
