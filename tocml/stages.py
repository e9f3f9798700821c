import argparse
import ctypes
import functools
import json
import math
import os
import re
import struct
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tocml import ROOT

STAGES = ROOT / "build" / "ci" / "stages.tsv"
SIGNOFF = ROOT / "build" / "signoff" / "tocml"
REPORT = ROOT / "reports" / "ci_time.md"

# core-minutes on two cores
SIGNOFF_BUDGET = 45
FAULTS_BUDGET = 9
DEMONSTRATOR_BUDGET = 35
TOTAL_BUDGET = 120
BEFORE_DEMONSTRATOR = 70
BUDGETS = {"env": 4, "unit": 3, "study": 3, "extract": 5, "lib": 10, "block": 6, "signoff": SIGNOFF_BUDGET + FAULTS_BUDGET}
SHARED = {"views": "env", "verilog": "env"}
UNBUDGETED = ("loop",)

# tool runs of signoff, by path under its output folder
TOOL_RUNS = [
    (r"drc/(front|back|extra)\.log", "drc"),
    (r"abutment/(front|back|extra)\.log", "abutment"),
    (r"cells/[^/]+/(netgen|ports)\.log", "lvs"),
    (r"cells/[^/]+/extract\.log", "pex"),
    (r"models/[^/]+/ports\.log", "logic"),
    (r"models/[^/]+/[^/]+/(logic|iverilog|vvp)\.log", "logic"),
    (r"models/[^/]+/[^/]+/(arcs\d+-\d+|leakage)\.log", "arcs"),
    (r"models/[^/]+/specify\.log", "liberty"),
    (r"models/(sta|yosys)\.[^/]+\.log", "liberty"),
    (r"routed/(front|back|extra|extract|export|netgen)\.log", "routed"),
    (r"spec/(?P<bench>[^/]+)/[^/]+/run\.log", "spec"),
    (r"faults/(?P<fault>[^/]+)/(patch|build|run|command)\.log", "faults"),
]
COMMAND_BENCH = re.compile(r"spec/(?P<bench>[^/]+)/(?P<condition>[^/]+)/command\.log")
SIMULATION = re.compile(r"spec/(?P<bench>[^/]+)/(?P<condition>[^/]+)/.+/run\.log")
FAULT_COPY = re.compile(r"faults/(?P<fault>[^/]+)/run")
FAULT_RUN = re.compile(r"faults/(?P<fault>[^/]+)/run\.log")

STATX_BTIME = 0x800
AT_FDCWD = -100


class StagesError(Exception):
    pass


@dataclass
class Stage:
    name: str
    wall: float
    cpu: float
    exit: int


@dataclass
class Run:
    path: str
    start: float
    end: float
    check: str
    group: str = ""
    waited: bool = False
    share: float = 0.0


def number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise StagesError(f"{where}: {what} '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise StagesError(f"{where}: {what} '{text}' is not a time")
    return value


def read_stages(path):
    path = Path(path)
    if not path.is_file():
        raise StagesError(f"{path} is missing")
    stages = []
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path} line {index}"
        fields = line.split("\t")
        if len(fields) != 4:
            raise StagesError(f"{where} has {len(fields)} fields, not stage, wall, CPU and exit")
        name, wall, cpu, code = fields
        if name not in BUDGETS and name not in SHARED and name not in UNBUDGETED:
            raise StagesError(f"{where}: unknown stage '{name}'")
        if any(stage.name == name for stage in stages):
            raise StagesError(f"{where}: stage {name} is there twice")
        if not re.fullmatch(r"\d+", code):
            raise StagesError(f"{where}: exit '{code}' is not a number")
        stages.append(Stage(name, number(wall, "wall time", where), number(cpu, "CPU time", where), int(code)))
    if not stages:
        raise StagesError(f"{path} holds no stage")
    return stages


def read_checks(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise StagesError(f"{path} is missing")
    try:
        checks = json.loads(path.read_text(errors="replace"))["checks"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise StagesError(f"{path} is garbled, with no checks") from None
    if not isinstance(checks, dict) or not checks:
        raise StagesError(f"{path} is garbled, with no checks")
    seconds = {}
    for name, check in checks.items():
        value = check.get("seconds") if isinstance(check, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise StagesError(f"check {name} in {path} has no seconds")
        seconds[name] = float(value)
    return seconds


def mtime(path):
    return path.stat().st_mtime_ns


@functools.cache
def statx():
    try:
        return ctypes.CDLL(None, use_errno=True).statx
    except (AttributeError, OSError):
        return None


def birth(path):
    """Creation time of a file in nanoseconds, or None where the C library or the file system gives none."""
    if statx() is None:
        return None
    buffer = ctypes.create_string_buffer(256)
    if statx()(AT_FDCWD, os.fsencode(path), 0, STATX_BTIME, buffer) != 0:
        return None
    mask, = struct.unpack_from("I", buffer, 0)
    seconds, nanoseconds = struct.unpack_from("qI", buffer, 80)
    return seconds * 10**9 + nanoseconds if mask & STATX_BTIME else None


def tool_check(relative):
    for pattern, check in TOOL_RUNS:
        if match := re.fullmatch(pattern, relative):
            groups = match.groupdict()
            return check, groups.get("bench") or groups.get("fault") or ""
    return None


def interval(directory, name, names):
    log = directory / name
    end = mtime(log)
    if name + ".cmd" in names:
        # signoff writes the command line before it waits for a core and opens the log once it has one
        start = mtime(directory / (name + ".cmd"))
        created = birth(log)
        if created is not None and created <= end:
            return max(start, created) / 1e9, end / 1e9, False
        return start / 1e9, end / 1e9, True
    return mtime(directory / "deck.sp") / 1e9, end / 1e9, False


def collect_runs(folder):
    """The run intervals under one signoff output folder."""
    folder = Path(folder)
    runs, commands, simulations, copies = [], {}, [], {}
    for directory, subfolders, files in os.walk(folder):
        directory = Path(directory)
        subfolders.sort()
        for subfolder in list(subfolders):
            if match := FAULT_COPY.fullmatch((directory / subfolder).relative_to(folder).as_posix()):
                subfolders.remove(subfolder)
                copies[match["fault"]] = collect_runs(directory / subfolder)

        names = set(files)
        for name in sorted(names):
            path = directory / name
            relative = path.relative_to(folder).as_posix()
            if name.endswith(".log.cmd") and name[: -len(".cmd")] not in names:
                raise StagesError(f"{path} has no log")
            if name == "deck.sp" and "run.log" not in names:
                raise StagesError(f"{path} has no run.log")
            if not name.endswith(".log"):
                continue
            if name + ".cmd" not in names and not (name == "run.log" and "deck.sp" in names):
                raise StagesError(f"{path} has no .cmd")
            start, end, waited = interval(directory, name, names)
            if end < start:
                raise StagesError(f"{path} ends before its run starts")

            if name + ".cmd" not in names:
                if not (match := SIMULATION.fullmatch(relative)):
                    raise StagesError(f"unknown ngspice run {relative} in {folder}")
                simulations.append((match["bench"], match["condition"], Run(relative, start, end, "spec", match["bench"])))
            elif match := COMMAND_BENCH.fullmatch(relative):
                commands[match["bench"], match["condition"]] = relative
            elif found := tool_check(relative):
                runs.append(Run(relative, start, end, *found, waited=waited))
            else:
                raise StagesError(f"unknown log {relative} in {folder}")

    # a command bench is timed by the ngspice runs in it
    for bench, condition, run in simulations:
        if (bench, condition) not in commands:
            raise StagesError(f"ngspice run {run.path} has no command.log in spec/{bench}/{condition}")
        runs.append(run)
    for key, relative in sorted(commands.items()):
        if not any((bench, condition) == key for bench, condition, _ in simulations):
            raise StagesError(f"command bench {relative} has no ngspice run under it")

    # and a fault's own signoff run by the tool runs in its copy
    faults = {match["fault"] for run in runs if (match := FAULT_RUN.fullmatch(run.path))}
    if empty := sorted(faults - {fault for fault, copied in copies.items() if copied}):
        raise StagesError(f"{folder}/faults/{empty[0]}/run.log has no tool run under faults/{empty[0]}/run")
    if alone := sorted(set(copies) - faults):
        raise StagesError(f"{folder}/faults/{alone[0]}/run has no run.log beside it")
    runs = [run for run in runs if not FAULT_RUN.fullmatch(run.path)]
    for fault, copied in sorted(copies.items()):
        runs += [Run(f"faults/{fault}/run/{run.path}", run.start, run.end, "faults", fault, run.waited) for run in copied]
    return runs


def share(runs, cores):
    """Core-seconds of each run, with the cores shared fairly among the runs active at each moment."""
    events = sorted([(run.start, 1) for run in runs] + [(run.end, -1) for run in runs])
    # the share of one run that is active throughout, from the first event to each event
    cumulative, active, total, last = {}, 0, 0.0, None
    for time, step in events:
        if active:
            total += (time - last) * min(1.0, cores / active)
        cumulative[time] = total
        active += step
        last = time
    for run in runs:
        run.share = cumulative[run.end] - cumulative[run.start]
    return runs


def commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, timeout=60)
        # a run writes the reports again, which are no source of it
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports"], cwd=root,
                                capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StagesError(f"git could not name the commit: {error}") from None
    if head.returncode or status.returncode or not head.stdout.strip():
        raise StagesError(f"git could not name the commit of {root}: {(head.stderr or status.stderr).strip()}")
    return head.stdout.strip() + (", with uncommitted changes" if status.stdout.strip() else "")


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def against(used, budget, label=""):
    return f"{budget}{label}, over by {used - budget:.1f}" if used > budget else f"{budget}{label}"


def beside(used, budget):
    return f"{used - budget:.1f} over" if used > budget else "within"


def stage_table(stages, cores):
    used = dict.fromkeys(BUDGETS, 0.0)
    for stage in stages:
        owner = SHARED.get(stage.name, stage.name)
        if owner in used:
            used[owner] += stage.wall * cores / 60
    lines = [
        "| Stage | Wall time, s | CPU minutes | Core-minutes | Budget, core-minutes | Exit |",
        "|---|---|---|---|---|---|",
    ]
    for stage in stages:
        if stage.name in SHARED:
            budget = f"in {SHARED[stage.name]}"
        elif stage.name in UNBUDGETED:
            budget = "none"
        elif stage.name == "env":
            budget = against(used["env"], BUDGETS["env"], " with views and verilog")
        elif stage.name == "signoff":
            budget = against(used["signoff"], BUDGETS["signoff"], f" with {FAULTS_BUDGET} for faults")
        else:
            budget = against(used[stage.name], BUDGETS[stage.name])
        lines.append(f"| {stage.name} | {stage.wall:.1f} | {minutes(stage.cpu)} | {stage.wall * cores / 60:.1f} | {budget} | {stage.exit} |")
    lines.append(f"| demonstrator | not built yet | | | {DEMONSTRATOR_BUDGET}, in signoff | |")
    return lines, used


def split(folder, cores):
    seconds = read_checks(folder)
    runs = collect_runs(folder)
    if strangers := sorted({run.check for run in runs} - set(seconds)):
        raise StagesError(f"{folder} has logs of {', '.join(strangers)}, which report.json does not hold")
    share(runs, cores)
    by_check = {name: sum(run.share for run in runs if run.check == name) for name in seconds}
    groups = {}
    for run in runs:
        if run.group:
            entry = groups.setdefault((run.check, run.group), [0.0, 0])
            entry[0] += run.share
            entry[1] += 1
    return seconds, by_check, groups, (sum(run.waited for run in runs), len(runs))


def write(lines, stages, folder, cores, elapsed, root):
    lines += [
        f"Written by `python3 -m tocml.stages` at commit {commit(root)}, from the stage times of `make test` and the logs of "
        f"`signoff run`. Core-minutes are wall time times the {cores} cores of the run, and the budgets are core-minutes on two cores, "
        "so only a run under `taskset -c 0,1` is judged fairly. CPU minutes are the user and system time of each stage's processes.",
        "",
    ]
    table, used = stage_table(stages, cores)
    lines += table
    lines += [
        "",
        f"The stages env, views and verilog took {used['env']:.1f} core-minutes together, {beside(used['env'], BUDGETS['env'])} "
        f"their {BUDGETS['env']}. The loop stage (bias loop bench) has no budget line of its own and is counted in the {TOTAL_BUDGET} of the whole run.",
    ]
    if elapsed is None:
        whole, what = sum(stage.wall for stage in stages) * cores / 60, "The stages took"
    else:
        whole, what = elapsed * cores / 60, f"The whole run took {minutes(elapsed)} minutes of wall time, which is"
    lines += ["", f"{what} {whole:.1f} core-minutes, {beside(whole, TOTAL_BUDGET)} the {TOTAL_BUDGET} of the whole run and "
                  f"{beside(whole, BEFORE_DEMONSTRATOR)} the {BEFORE_DEMONSTRATOR} that are left before the demonstrator."]

    signoff = next((stage for stage in stages if stage.name == "signoff"), None)
    if signoff is None:
        lines += ["", "The signoff stage did not run, so the split of its time is missing."]
        return "the signoff stage did not run, so the split of its time is missing"

    seconds, by_check, groups, waited = split(folder, cores)
    estimate = sum(by_check.values()) / 60
    faults = by_check.get("faults", 0.0) / 60
    lines += [
        "",
        "## Sign-off by check",
        "",
        "Each tool run of `signoff run` lasts from the creation of its log to the last write to it, and a command bench "
        f"is timed by the ngspice runs in it. At every moment the {cores} cores are shared among the runs active then, "
        "each run taking at most one core. Seconds are each check's own wall time from report.json, and checks overlap.",
    ]
    if waited[0]:
        lines += ["", f"The file system gave no creation time for {waited[0]} of {waited[1]} logs, so those runs are timed from "
                      "their command line and include their wait for a core."]
    lines += [
        "",
        "| Check | Seconds | Core-minutes |",
        "|---|---|---|",
    ]
    for name in sorted(seconds, key=lambda name: (-by_check[name], name)):
        lines.append(f"| {name} | {seconds[name]:.1f} | {minutes(by_check[name])} |")
    lines += [
        f"| all | | {estimate:.1f} |",
        "",
        f"The estimate is {estimate:.1f} core-minutes against the {signoff.wall * cores / 60:.1f} that the signoff stage measured. "
        f"The checks other than faults took {estimate - faults:.1f}, {beside(estimate - faults, SIGNOFF_BUDGET)} their {SIGNOFF_BUDGET}, "
        f"and faults took {faults:.1f}, {beside(faults, FAULTS_BUDGET)} its {FAULTS_BUDGET}.",
        "",
        "## Sign-off by bench and fault",
        "",
        "A fault is timed by its patch, its build and the tool runs of its own `signoff run`.",
        "",
        "| Check | Bench or fault | Runs | Core-minutes |",
        "|---|---|---|---|",
    ]
    for (check, group), (total, count) in sorted(groups.items(), key=lambda item: (-item[1][0], item[0])):
        lines.append(f"| {check} | {group} | {count} | {minutes(total)} |")
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tocml.stages", description="writes the CI stage times and the split of signoff")
    parser.add_argument("--stages", type=Path, default=STAGES, help="stage times of make test")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF, help="output folder of signoff run")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)), help="cores of the run (default: this process's)")
    parser.add_argument("--elapsed", type=float, help="wall time of the whole run, in seconds")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    if args.elapsed is not None and not (math.isfinite(args.elapsed) and args.elapsed >= 0):
        parser.error("--elapsed must be a time in seconds")

    lines = ["# CI stage times", ""]
    try:
        failure = write(lines, read_stages(args.stages), args.signoff, args.cores, args.elapsed, ROOT)
    except (StagesError, OSError) as error:
        failure = str(error)
        lines += [""] * (lines[-1] != "") + [f"The report is incomplete: {failure}."]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    if failure:
        print(f"stages: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
