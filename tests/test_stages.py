import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from tocml import stages
from tocml.stages import Run, StagesError

CASES = Path(__file__).parent / "cases" / "stages"
# ahead of the files' own creation, so that every run starts at its command line
BASE = int(time.time()) + 100_000


def stamp(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists():
        path.write_text("")
    os.utime(path, (BASE + seconds, BASE + seconds))


def tool_run(folder, relative, start, end):
    stamp(folder / (relative + ".cmd"), start)
    stamp(folder / relative, end)


def simulation(folder, relative, start, end):
    stamp(folder / relative / "deck.sp", start)
    stamp(folder / relative / "run.log", end)


def signoff_folder(tmp_path, report="report.json"):
    folder = tmp_path / "signoff"
    folder.mkdir()
    shutil.copy(CASES / report, folder / "report.json")
    return folder


def runs(*intervals):
    return [Run(f"run{index}", start, end, "drc") for index, (start, end) in enumerate(intervals)]


def report(tmp_path, folder, stage_file="complete.tsv", cores=2):
    out = tmp_path / "ci_time.md"
    code = stages.main(["--stages", str(CASES / stage_file), "--signoff", str(folder), "--out", str(out), "--cores", str(cores)])
    return code, out.read_text()


def failure(tmp_path, folder, capsys, stage_file="complete.tsv"):
    code, text = report(tmp_path, folder, stage_file)
    message = capsys.readouterr().err
    assert code == 1
    assert message.startswith("stages: ") and message.count("\n") == 1
    assert "The report is incomplete" in text or "split of its time is missing" in text
    return message


# sharing the cores

def test_two_runs_on_one_core_get_half_each():
    first, second = stages.share(runs((0, 10), (0, 10)), 1)
    assert first.share == pytest.approx(5)
    assert second.share == pytest.approx(5)


def test_partly_overlapping_runs_on_one_core():
    first, second = stages.share(runs((0, 10), (5, 20)), 1)
    assert first.share == pytest.approx(5 + 2.5)
    assert second.share == pytest.approx(2.5 + 10)


def test_one_run_alone_gets_its_whole_time():
    run, = stages.share(runs((3, 33)), 2)
    assert run.share == pytest.approx(30)


def test_three_runs_on_two_cores_get_two_thirds_each():
    shared = stages.share(runs((0, 9), (0, 9), (0, 9)), 2)
    assert [run.share for run in shared] == pytest.approx([6, 6, 6])


def test_two_runs_on_two_cores_get_a_core_each():
    shared = stages.share(runs((0, 9), (4, 13)), 2)
    assert [run.share for run in shared] == pytest.approx([9, 9])


def test_a_run_of_no_length_gets_nothing():
    shared = stages.share(runs((0, 10), (5, 5)), 1)
    assert [run.share for run in shared] == pytest.approx([10, 0])


# tool runs

def test_tool_runs_go_to_their_checks(tmp_path):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "drc/front.log", 0, 10)
    tool_run(folder, "spec/swing/tt_temp_25/run.log", 20, 30)
    found = {run.path: (run.check, run.group) for run in stages.collect_runs(folder)}
    assert found == {"drc/front.log": ("drc", ""), "spec/swing/tt_temp_25/run.log": ("spec", "swing")}


def test_a_command_bench_is_timed_by_its_ngspice_runs(tmp_path):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "spec/toggle/tt/command.log", 0, 100)
    simulation(folder, "spec/toggle/tt/toggle/and20", 10, 30)
    simulation(folder, "spec/toggle/tt/toggle/and21", 40, 45)
    found = sorted((run.path, run.start - BASE, run.end - BASE, run.group) for run in stages.collect_runs(folder))
    assert found == [
        ("spec/toggle/tt/toggle/and20/run.log", 10, 30, "toggle"),
        ("spec/toggle/tt/toggle/and21/run.log", 40, 45, "toggle"),
    ]


def test_a_fault_is_timed_by_the_runs_in_its_copy(tmp_path):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "faults/dlat_tail_cut/patch.log", 0, 1)
    tool_run(folder, "faults/dlat_tail_cut/build.log", 1, 20)
    tool_run(folder, "faults/dlat_tail_cut/run.log", 20, 100)
    tool_run(folder, "faults/dlat_tail_cut/run/models/tocml_dlat_1/tt/logic.log", 30, 60)
    found = sorted((run.path, run.check, run.group) for run in stages.collect_runs(folder))
    assert found == [
        ("faults/dlat_tail_cut/build.log", "faults", "dlat_tail_cut"),
        ("faults/dlat_tail_cut/patch.log", "faults", "dlat_tail_cut"),
        ("faults/dlat_tail_cut/run/models/tocml_dlat_1/tt/logic.log", "faults", "dlat_tail_cut"),
    ]


@pytest.mark.parametrize("created, start", [(-5, 0), (5, 5)])
def test_a_run_starts_at_the_later_of_its_command_line_and_its_log(tmp_path, monkeypatch, created, start):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "drc/front.log", 0, 10)
    monkeypatch.setattr(stages, "birth", lambda path: (BASE + created) * 10**9)
    run, = stages.collect_runs(folder)
    assert run.start - BASE == pytest.approx(start)
    assert not run.waited


def test_a_new_file_was_created_now_or_has_no_creation_time(tmp_path):
    path = tmp_path / "new.log"
    path.write_text("")
    created = stages.birth(path)
    assert created is None or abs(created - time.time_ns()) < 60 * 10**9


def test_a_log_without_a_creation_time_is_timed_from_its_command_line(tmp_path, monkeypatch):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "drc/front.log", 0, 10)
    monkeypatch.setattr(stages, "birth", lambda path: None)
    run, = stages.collect_runs(folder)
    assert (run.start - BASE, run.waited) == (0, True)
    code, text = report(tmp_path, folder)
    assert code == 0
    assert "no creation time for 1 of 1 logs" in text


# the report

def test_whole_report(tmp_path):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "drc/front.log", 0, 60)
    tool_run(folder, "spec/swing/tt_temp_25/run.log", 0, 120)
    tool_run(folder, "faults/dlat_tail_cut/patch.log", 0, 60)
    code, text = report(tmp_path, folder)
    assert code == 0
    assert "| lib | 1087.2 | 36.0 | 36.2 | 10, over by 26.2 | 0 |" in text
    assert "| extract | 7.7 | 0.2 | 0.3 | 5 | 0 |" in text
    assert "| loop | 48.2 | 0.8 | 1.6 | none | 0 |" in text
    assert "| demonstrator | not built yet |" in text
    # three runs on two cores for a minute, then spec alone
    assert "| spec | 100.0 | 1.7 |" in text
    assert "| drc | 30.5 | 0.7 |" in text
    assert "| faults | 40.0 | 0.7 |" in text
    assert "| goals | 0.0 | 0.0 |" in text
    assert "| all | | 3.0 |" in text
    assert "The estimate is 3.0 core-minutes against the 4.0 that the signoff stage measured." in text
    assert "| spec | swing | 1 | 1.7 |" in text
    assert "| faults | dlat_tail_cut | 1 | 0.7 |" in text


@pytest.mark.parametrize("longer", ["margin", "toggle"])
def test_the_biggest_bench_comes_first(tmp_path, longer):
    folder = signoff_folder(tmp_path)
    for bench in ("margin", "toggle"):
        tool_run(folder, f"spec/{bench}/tt/command.log", 0, 500)
        for index in range(3 if bench == longer else 1):
            simulation(folder, f"spec/{bench}/tt/{bench}/{index}", 100 * index, 100 * index + 90)
    code, text = report(tmp_path, folder)
    assert code == 0
    rows = [line for line in text.splitlines() if line.startswith("| spec | margin |") or line.startswith("| spec | toggle |")]
    assert rows[0].startswith(f"| spec | {longer} | 3 |")
    assert rows[1].endswith("| 1 | 1.5 |")


@pytest.mark.parametrize("longer", ["drc", "spec"])
def test_the_biggest_check_comes_first(tmp_path, longer):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "drc/front.log", 0, 600 if longer == "drc" else 60)
    tool_run(folder, "spec/swing/tt_temp_25/run.log", 1000, 1060 if longer == "drc" else 1600)
    code, text = report(tmp_path, folder)
    rows = [line for line in text.splitlines() if line.startswith(("| drc |", "| spec |"))]
    assert rows[0].startswith(f"| {longer} |")


@pytest.mark.parametrize("wall, budget", [(303.0, "10, over by 0.1"), (297.0, "10")])
def test_a_stage_just_over_and_just_under_its_budget(wall, budget):
    lines, _ = stages.stage_table([stages.Stage("lib", wall, 500.0, 0)], 2)
    assert lines[2] == f"| lib | {wall} | 8.3 | {wall / 30:.1f} | {budget} | 0 |"


@pytest.mark.parametrize("views, over", [(39.0, False), (41.0, True)])
def test_env_views_and_verilog_share_one_budget(views, over):
    lines, used = stages.stage_table([stages.Stage("env", 79.5, 1.0, 0), stages.Stage("views", views, 1.0, 0), stages.Stage("verilog", 0.5, 1.0, 0)], 2)
    assert used["env"] == pytest.approx((80.0 + views) / 30)
    assert lines[2].startswith("| env |")
    assert ("4 with views and verilog, over by" in lines[2]) == over
    assert "| in env |" in lines[3] and "| in env |" in lines[4]


@pytest.mark.parametrize("used, text", [(45.1, "45, over by 0.1"), (44.9, "45")])
def test_budget_mark_on_each_side(used, text):
    assert stages.against(used, 45) == text


def test_signoff_split_against_its_budgets(tmp_path):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "faults/dlat_tail_cut/patch.log", 0, 9 * 60 + 6)
    tool_run(folder, "drc/front.log", 0, 60)
    code, text = report(tmp_path, folder)
    assert "faults took 9.1, 0.1 over its 9." in text
    assert "other than faults took 1.0, within their 45, and" in text


# failures

def test_no_signoff_stage_keeps_the_table_and_fails(tmp_path, capsys):
    message = failure(tmp_path, tmp_path / "absent", capsys, "unit_failed.tsv")
    text = (tmp_path / "ci_time.md").read_text()
    assert "| unit | 130.4 | 2.2 | 4.3 | 3, over by 1.3 | 2 |" in text
    assert "the split of its time is missing" in text
    assert "signoff stage did not run" in message


@pytest.mark.parametrize("name, words", [
    ("absent.tsv", "is missing"),
    ("empty.tsv", "holds no stage"),
    ("short_line.tsv", "line 2 has 3 fields"),
    ("text_wall.tsv", "wall time '2m10s' is not a number"),
    ("text_cpu.tsv", "CPU time '-' is not a number"),
    ("text_exit.tsv", "exit 'failed' is not a number"),
    ("unknown_stage.tsv", "unknown stage 'synthesis'"),
])
def test_bad_stage_times_fail(tmp_path, capsys, name, words):
    assert words in failure(tmp_path, tmp_path, capsys, name)


def test_a_stage_twice_fails(tmp_path):
    path = tmp_path / "stages.tsv"
    path.write_text((CASES / "complete.tsv").read_text() + "lib\t1.0\t1.0\t0\n")
    with pytest.raises(StagesError, match="stage lib is there twice"):
        stages.read_stages(path)


@pytest.mark.parametrize("name, words", [
    (None, "report.json is missing"),
    ("report_garbled.json", "is garbled"),
    ("report_no_checks.json", "is garbled"),
    ("report_no_seconds.json", "check spec in"),
    ("report_text_seconds.json", "check drc in"),
])
def test_bad_report_json_fails(tmp_path, capsys, name, words):
    folder = signoff_folder(tmp_path, name or "report.json")
    if name is None:
        (folder / "report.json").unlink()
    tool_run(folder, "drc/front.log", 0, 10)
    assert words in failure(tmp_path, folder, capsys)


def test_a_log_without_its_command_line_fails(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    stamp(folder / "drc/front.log", 10)
    assert "front.log has no .cmd" in failure(tmp_path, folder, capsys)


def test_a_command_line_without_its_log_fails(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    stamp(folder / "drc/front.log.cmd", 10)
    assert "front.log.cmd has no log" in failure(tmp_path, folder, capsys)


def test_a_deck_without_its_log_fails(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "spec/toggle/tt/command.log", 0, 100)
    simulation(folder, "spec/toggle/tt/toggle/and20", 10, 30)
    stamp(folder / "spec/toggle/tt/toggle/and21/deck.sp", 40)
    assert "and21/deck.sp has no run.log" in failure(tmp_path, folder, capsys)


@pytest.mark.parametrize("relative", ["drc/middle.log", "models/tocml_buf_1/tt/arcs.log", "cells/tocml_buf_1/tt/extract.log", "layout/front.log"])
def test_an_unknown_log_fails_and_is_named(tmp_path, capsys, relative):
    folder = signoff_folder(tmp_path)
    tool_run(folder, relative, 0, 10)
    assert f"unknown log {relative}" in failure(tmp_path, folder, capsys)


def test_an_unknown_log_in_a_fault_copy_fails(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "faults/dlat_tail_cut/run.log", 0, 100)
    tool_run(folder, "faults/dlat_tail_cut/run/models/tocml_dlat_1/tt/logic.log", 10, 20)
    tool_run(folder, "faults/dlat_tail_cut/run/models/tocml_dlat_1/tt/other.log", 20, 30)
    assert "unknown log models/tocml_dlat_1/tt/other.log" in failure(tmp_path, folder, capsys)


def test_a_command_bench_without_ngspice_runs_fails(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "spec/truth/tt/command.log", 0, 100)
    assert "command bench spec/truth/tt/command.log has no ngspice run" in failure(tmp_path, folder, capsys)


def test_an_ngspice_run_without_its_command_fails(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    simulation(folder, "spec/truth/tt/truth", 10, 20)
    assert "has no command.log in spec/truth/tt" in failure(tmp_path, folder, capsys)


def test_an_ngspice_run_outside_a_bench_fails(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    simulation(folder, "models/tocml_buf_1/tt", 10, 20)
    assert "unknown ngspice run models/tocml_buf_1/tt/run.log" in failure(tmp_path, folder, capsys)


def test_a_fault_run_without_its_copy_fails(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "faults/dlat_tail_cut/run.log", 0, 100)
    assert "has no tool run under faults/dlat_tail_cut/run" in failure(tmp_path, folder, capsys)


def test_a_fault_copy_without_its_run_fails(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "faults/dlat_tail_cut/run/models/tocml_dlat_1/tt/logic.log", 10, 20)
    assert "faults/dlat_tail_cut/run has no run.log beside it" in failure(tmp_path, folder, capsys)


def test_a_log_older_than_its_command_line_fails(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "drc/front.log", 10, 5)
    assert "ends before its run starts" in failure(tmp_path, folder, capsys)


def test_logs_of_a_check_that_report_json_lacks_fail(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    tool_run(folder, "models/tocml_buf_1/tt/leakage.log", 0, 10)
    assert "has logs of arcs, which report.json does not hold" in failure(tmp_path, folder, capsys)


def test_a_folder_that_git_does_not_know_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(StagesError, match="git could not name the commit"):
        stages.commit(tmp_path)


def test_reports_that_the_run_writes_again_leave_the_commit_clean(tmp_path):
    def git(*words):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    git("-c", "user.name=tocml", "-c", "user.email=tocml@localhost", "commit", "-q", "--allow-empty", "-m", "start")
    for name in ("reports/ci_time.md", "cells/buf.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("before\n")
    git("add", ".")
    git("-c", "user.name=tocml", "-c", "user.email=tocml@localhost", "commit", "-q", "-m", "files")
    (tmp_path / "reports" / "ci_time.md").unlink()
    assert not stages.commit(tmp_path).endswith("uncommitted changes")
    (tmp_path / "cells" / "buf.py").write_text("after\n")
    assert stages.commit(tmp_path).endswith(", with uncommitted changes")
