#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_bench.py    sequencer through ORFS, route and derated slack
# ---------------------------------------------------------------------------

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import time

ROOT         = pathlib.Path(__file__).resolve().parent.parent
CONFIG       = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
WORK         = ROOT / "build" / "flow"
CORES        = 2

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

# OpenSTA reports an unconstrained corner as about 1e30
SLACK_LIMIT_NS = 1000.0

VIOLATIONS = re.compile(r"Number of violations[ \t]*=[ \t]*(\S*)")
SLACK_LINE = re.compile(r"^slack\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def read_make_variables(text, names):
    """Values printed by the flow's print-NAME targets as 'NAME: value'."""
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(":")
        if separator and name.strip() in names:
            values[name.strip()] = value.strip()
    for name in names:
        if not values.get(name):
            raise BenchError(f"the flow gives no value for {name}")
    return values


def violations_from_log(text):
    """The last count of the detailed router, once it reports completion."""
    counts = []
    for found in VIOLATIONS.finditer(text):
        value = found.group(1).rstrip(".")
        if not value.isdigit():
            raise BenchError(f"garbled violation count '{found.group(0)}'")
        counts.append(int(value))
    if not counts:
        return None
    if "Complete detail routing" not in text:
        raise BenchError("the detailed router did not complete")
    return counts[-1]


def violations_from_metrics(text):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise BenchError(f"route metrics are not JSON: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"garbled drc_errors value {value!r}")
    return value


def route_violations(log_text, metrics_text):
    """Violations after detailed routing, from the log or the metrics, which must agree."""
    from_log = violations_from_log(log_text) if log_text is not None else None
    from_metrics = violations_from_metrics(metrics_text) if metrics_text is not None else None
    if from_log is None and from_metrics is None:
        raise BenchError("no route violation count in the log or the metrics")
    if from_log is not None and from_metrics is not None and from_log != from_metrics:
        raise BenchError(f"route log gives {from_log} violations, metrics {from_metrics}")
    return from_log if from_log is not None else from_metrics


def read_slacks(text):
    """{(corner, check): ns} from the lines 'slack CORNER CHECK VALUE' of slack.tcl."""
    slacks = {}
    for line in text.splitlines():
        found = SLACK_LINE.match(line)
        if not found:
            continue
        corner, check, value = found.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise BenchError(f"unknown slack line '{line.strip()}'")
        try:
            number = float(value)
        except ValueError as error:
            raise BenchError(f"garbled slack '{line.strip()}'") from error
        if not math.isfinite(number) or abs(number) >= SLACK_LIMIT_NS:
            raise BenchError(f"no path timed for {check} at {corner}: {value}")
        if (corner, check) in slacks:
            raise BenchError(f"{check} slack at {corner} is printed twice")
        slacks[(corner, check)] = number
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise BenchError(f"{check} slack at {corner} is missing")
    return slacks


def worst_slacks(slacks):
    """The least setup and hold slack over both corners."""
    return tuple(min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS)


def design_figures(text):
    """Cell count without fill, core area and flip-flop count from 6_report.json."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise BenchError(f"final report is not JSON: {error}") from error
    keys = {
        "cell_count":    "finish__design__instance__count",
        "core_area_um2": "finish__design__core__area",
        "flip_flops":    "finish__design__instance__count__class:sequential_cell",
    }
    figures = {}
    for name, key in keys.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"{key} is missing from the final report")
        figures[name] = value
    return figures


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def run(command, log, environment):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=ROOT, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def read_optional(path):
    return path.read_text(errors="replace") if path.is_file() else None


def read_required(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def bench(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold the flow's Makefile")
    for path in (CONFIG, SLACK_SCRIPT):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    # Yosys's abc can hang under a long TMPDIR or without TERM.
    scratch = pathlib.Path(tempfile.mkdtemp(prefix="orfs", dir="/tmp"))
    environment = dict(os.environ, TMPDIR=str(scratch), TERM="dumb")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={CORES}"]

    try:
        # stale results
        shutil.rmtree(WORK, ignore_errors=True)
        if WORK.exists():
            raise BenchError(f"{WORK} could not be removed")

        start = time.monotonic()
        run(make, folder / "flow.log", environment)
        minutes = (time.monotonic() - start) / 60

        names = ("RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
        printed = run(make + ["-s"] + [f"print-{name}" for name in names],
                      folder / "variables.log", environment)
        variables = read_make_variables(printed, names)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    results = pathlib.Path(variables["RESULTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])
    if not str(results).startswith(str(WORK)):
        raise BenchError(f"results lie outside {WORK}: {results}")

    violations = route_violations(read_optional(logs / "5_2_route.log"),
                                  read_optional(logs / "5_2_route.json"))
    figures = design_figures(read_required(logs / "6_report.json"))

    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"{results / name} is missing")
    timing_environment = dict(environment, ABECAM_RESULTS=str(results),
                              SLOW_LIB_FILES=variables["SLOW_LIB_FILES"],
                              FAST_LIB_FILES=variables["FAST_LIB_FILES"])
    slacks = read_slacks(run(["openroad", "-exit", "-no_init", str(SLACK_SCRIPT)],
                             folder / "slack.log", timing_environment))
    setup, hold = worst_slacks(slacks)

    print(f"flow: {minutes:.1f} min", file=sys.stderr)
    for (corner, check), value in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {value:.3f} ns", file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cell_count = {figures['cell_count']}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"flip_flops = {figures['flip_flops']}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        bench(folder)
    except (OSError, BenchError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
