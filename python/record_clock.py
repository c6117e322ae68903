#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# record_clock.py    least and greatest CLK high and low times
# ---------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys
import time

from record import commit, copy_tree, netlist, table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/abecam.toml"
RECORD = ROOT / "doc" / "records" / "clock.md"
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.MULTILINE)

NS = 1e-9
EDGE = 50e-12
SETUP = 1.0 * NS
CLOSE = 0.25 * NS
STEP = 1e-15

HIGH_TIMES = [1.5, 1.75, 2.0, 2.25, 2.375, 2.5]
LOW_TIMES = [1.0, 1.25, 1.5, 1.75, 2.0, 2.5]
LONG_LOW = 20.0
WL_END_MIN = 0.3
DROOP_MAX = 120.0
SAMPLES = 40

# A search retimed for its low phase first evaluates the previous key from
# 1.0 to 3.5 ns, so that M2 and the replica enter that low phase discharged.
PRIOR_RISE = 1.0
PRIOR_FALL = 3.5

# The droop deck holds CLK 10.1 ns so that its 10 ns reads fall inside the
# high phase, and the long variant keeps the same 0.1 ns pad.
LONG_HIGH = 20.1
DROOP_TIMES = [2.5 + 0.5 * step for step in range(16)] + [12.0, 14.0, 16.0, 18.0, 20.0]

# ---------------------------------------------------------------------------
# Time literals
# ---------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
LITERAL = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)s?$", re.IGNORECASE)


def parse_time(text):
    found = LITERAL.match(text.strip())
    if not found:
        raise ValueError(f"not a time: {text}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def format_time(seconds):
    return f"{round(seconds / NS, 4):g}n"


# ---------------------------------------------------------------------------
# Clock of a committed deck
# ---------------------------------------------------------------------------

CLOCK_LINE = re.compile(r"^X\w*\s+CLK\s+VSS\s+(clock|pin)\b(.*)$", re.IGNORECASE | re.MULTILINE)
CLOCK_PWL = re.compile(r"^V\w*\s+(\w+)\s+VSS\s+PWL\((.*)\)\s*$", re.IGNORECASE | re.MULTILINE)
TRAN_LINE = re.compile(r"^(\.tran\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)
PARAMETER = re.compile(r"\b(\w+)=(\S+)")


def stop_time(deck):
    found = TRAN_LINE.search(deck)
    if not found:
        raise ValueError("no .tran line")
    return parse_time(found.group(2))


def pwl_clock(deck):
    """The PWL source that drives CLK through its resistor, as (source, resistor) lines."""
    for found in CLOCK_PWL.finditer(deck):
        resistor = re.search(rf"^R\w*\s+{found.group(1)}\s+CLK\s+\S+\s*$", deck,
                             re.IGNORECASE | re.MULTILINE)
        if resistor:
            return found, resistor
    return None


def pwl_edges(points):
    """Edges (time, rising) of a PWL between 0 and {vdd}, each at the start of its ramp."""
    values = points.split()
    if len(values) % 2:
        raise ValueError("odd number of PWL values")
    pairs = [(parse_time(values[index]), values[index + 1]) for index in range(0, len(values), 2)]
    if pairs[0] != (0.0, "0") or any(level not in ("0", "{vdd}") for _, level in pairs):
        raise ValueError("CLK PWL is not a 0 to {vdd} clock starting low")
    edges = [(0.0, False)]
    for (before, level), (_, after) in zip(pairs, pairs[1:]):
        if after != level:
            edges.append((before, after == "{vdd}"))
    return edges


def clock_edges(deck):
    """CLK edges of a deck as (time, rising), from a fall at 0 up to the stop."""
    pwl = pwl_clock(deck)
    if pwl:
        return pwl_edges(pwl[0].group(2))
    found = CLOCK_LINE.search(deck)
    if not found:
        raise ValueError("no CLK source")
    stop = stop_time(deck)
    edges = [(0.0, False)]
    if found.group(1).lower() == "clock":
        # column_rig's clock: 5 ns cycle rising at 2.5 ns
        cycle = 5 * NS
        start = 2.5 * NS
        while start <= stop + STEP:
            edges.append((start, True))
            if start + cycle / 2 <= stop + STEP:
                edges.append((start + cycle / 2, False))
            start += cycle
        return edges
    parameters = dict(PARAMETER.findall(found.group(2)))
    if (parameters.get("v0"), parameters.get("v1"), parameters.get("v2")) != ("0", "{vdd}", "0"):
        raise ValueError("CLK pin is not one high pulse")
    rise = parse_time(parameters["t1"])
    fall = parse_time(parameters["t2"])
    edges += [(rise, True), (fall, False)]

    # the next rise of a 50% clock, where the deck reaches it
    following = 2 * fall - rise
    if following <= stop + STEP:
        edges.append((following, True))
    return edges


def retime(edges, high=None, low=None, prior=False):
    """Anchors (old, new) and the new CLK edges for other high or low times.

    Each high phase lasts high and each low phase after an evaluation lasts
    low. The first low phase starts from the DC point and keeps its length,
    unless prior puts an evaluation ahead of it.
    """
    start = PRIOR_FALL * NS if prior else edges[0][0]
    anchors = [(edges[0][0], start)]
    waveform = [(PRIOR_RISE * NS, True), (start, False)] if prior else []
    for (before, rising_before), (after, _) in zip(edges, edges[1:]):
        length = after - before
        if rising_before:
            length = high * NS if high is not None else length
        elif before != edges[0][0] or prior:
            length = low * NS if low is not None else length
        anchors.append((after, anchors[-1][1] + length))
    for (_, rising), (_, new) in zip(edges[1:], anchors[1:]):
        waveform.append((new, rising))
    return anchors, waveform


def carry(moment, anchors):
    """A time moved with its CLK edge.

    A time goes with the last edge at or before it, or with the next edge
    when that follows within 0.25 ns (window starts just ahead of an edge).
    """
    ahead = [pair for pair in anchors if moment < pair[0] <= moment + CLOSE + STEP]
    if ahead:
        old, new = ahead[0]
    else:
        behind = [pair for pair in anchors if pair[0] <= moment + STEP]
        if not behind:
            raise ValueError(f"no CLK edge before {format_time(moment)}")
        old, new = behind[-1]
    return new + (moment - old)


def launch(moment, anchors, edges):
    """An input change moved with its fall, kept 1.0 ns ahead of the next rise."""
    new = carry(moment, anchors)
    before = [index for index, (old, _) in enumerate(edges) if old <= moment + STEP]
    if not before or edges[before[-1]][1] or before[-1] + 1 >= len(edges):
        return new
    fall = before[-1]
    latest = anchors[fall + 1][1] - SETUP
    if latest < anchors[fall][1] - STEP:
        raise ValueError(f"low phase shorter than the {format_time(SETUP)} setup")
    return min(new, latest)


# ---------------------------------------------------------------------------
# Deck rewriting
# ---------------------------------------------------------------------------

WINDOW = re.compile(r"\b(at|from|to)=([0-9.]+(?:[eE][+-]?[0-9]+)?[fpnumFPNUM]?)")
GUARD = re.compile(r"(\btime\s*>\s*)([0-9.]+(?:[eE][+-]?[0-9]+)?[fpnumFPNUM]?)")
PIN_TIME = re.compile(r"\b(t1|t2)=(\S+)")


def clock_source(waveform):
    points = ["0 0"]
    level = "0"
    for moment, rising in waveform:
        target = "{vdd}" if rising else "0"
        points.append(f"{format_time(moment)} {level} {format_time(moment + EDGE)} {target}")
        level = target
    return (f"VCLK CLK_SRC VSS PWL({' '.join(points)})\n"
            f"RCLK CLK_SRC CLK 50")


def rewrite(deck, anchors, waveform, edges, title, source="the committed deck"):
    """A deck with its CLK replaced and every time literal moved with its edge."""
    pwl = pwl_clock(deck)
    if not pwl and not CLOCK_LINE.search(deck):
        raise ValueError("no CLK source")
    pwl_line, resistor_line = (found.group(0).strip() for found in pwl) if pwl else (None, None)
    timed = 0

    def window(found):
        return f"{found.group(1)}={format_time(carry(parse_time(found.group(2)), anchors))}"

    def guard(found):
        return f"{found.group(1)}{carry(parse_time(found.group(2)), anchors):.6g}"

    def pin(found):
        return f"{found.group(1)}={format_time(launch(parse_time(found.group(2)), anchors, edges))}"

    lines = deck.splitlines()
    out = [title, f"* made by python/record_clock.py from {source}"]
    for line in lines[1:]:
        if line.strip() == pwl_line or CLOCK_LINE.match(line):
            out.append(clock_source(waveform))
        elif line.strip() == resistor_line:
            continue
        elif line.lower().startswith(".meas"):
            line, count = WINDOW.subn(window, line)
            line = GUARD.sub(guard, line)
            timed += count
            out.append(line)
        elif line.lower().startswith(".tran"):
            found = TRAN_LINE.match(line)
            out.append(f"{found.group(1)}{format_time(carry(parse_time(found.group(2)), anchors))}"
                       f"{found.group(3)}")
        elif re.match(r"^X\w+\s+\w+\s+VSS\s+pin\b", line, re.IGNORECASE):
            out.append(PIN_TIME.sub(pin, line))
        else:
            out.append(line)
    if timed == 0:
        raise ValueError("no timed measure")
    return "\n".join(out) + "\n"


def variant(deck, title, high=None, low=None, prior=False, source="the committed deck"):
    edges = clock_edges(deck)
    anchors, waveform = retime(edges, high, low, prior)
    return rewrite(deck, anchors, waveform, edges, title, source)


def probe_name(high):
    return f"{high:.1f}".replace(".", "p")


def droop_probes(deck, times):
    """Droop and MATCH of the droop deck at several CLK high times.

    The first evaluation holds the miss word's ML and the second the hit
    word's M2, each read on the net of its top measure at a high time after
    its own CLK rise.
    """
    if not re.search(r"^\.meas\s+tran\s+t_clk\b", deck, re.IGNORECASE | re.MULTILINE):
        raise ValueError("no measure t_clk")
    probes = {}
    for name in ("miss_ml_top", "hit_m2_top"):
        found = re.search(rf"^\.meas\s+tran\s+{name}\s+max\s+(v\([^)]+\))", deck,
                          re.IGNORECASE | re.MULTILINE)
        if not found:
            raise ValueError(f"no measure {name}")
        probes[name] = found.group(1)
    rises = [moment for moment, rising in clock_edges(deck) if rising]
    if len(rises) < 2:
        raise ValueError("the droop deck needs two evaluations")
    first, second = rises[:2]

    # the second evaluation runs to the last high time read in it
    stop = second + (max(times) + 0.1) * NS
    if stop_time(deck) < stop:
        deck = TRAN_LINE.sub(lambda found: f"{found.group(1)}{format_time(stop)}{found.group(3)}",
                             deck, count=1)

    lines = [".save v(match_hit) v(match_miss)"]
    for high in times:
        name = probe_name(high)
        end_first = format_time(first + high * NS)
        end_second = format_time(second + high * NS)
        lines += [
            f".meas tran ml_min_{name} min {probes['miss_ml_top']} "
            f"from={format_time(first + 0.5 * NS)} to={end_first}",
            f".meas tran m2_min_{name} min {probes['hit_m2_top']} "
            f"from={format_time(second + 0.5 * NS)} to={end_second}",
            f".meas tran ml_droop_{name}_mv param='(max(vdd, miss_ml_top) - ml_min_{name})*1e3'",
            f".meas tran m2_droop_{name}_mv param='(max(vdd, hit_m2_top) - m2_min_{name})*1e3'",
            f".meas tran hit_{name}_frac find par('v(match_hit)/vdd') at={end_second}",
            f".meas tran miss_{name}_frac find par('v(match_miss)/vdd') at={end_first}",
        ]
    text, count = re.subn(r"^\.end\s*$", "\n".join(lines) + "\n\n.end", deck,
                          flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise ValueError("no .end line")
    return text


# ---------------------------------------------------------------------------
# Figures and bounds
# ---------------------------------------------------------------------------

def measures(text):
    """Figures of one ngspice log; a failed measure is left out."""
    found = {}
    for name, value in MEASURE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def runs(out, bench):
    logs = sorted((out / "spec" / bench).glob("*/run.log"))
    if not logs:
        raise FileNotFoundError(f"no runs of {bench} under {out}")
    return [(log.parent.name, measures(log.read_text(errors="replace"))) for log in logs]


def judge(values, rules):
    """Pass, and the figures and reasons, of one run against (name, least, greatest)."""
    shown = []
    reasons = []
    for name, least, greatest in rules:
        if name not in values:
            reasons.append(f"no {name}")
            continue
        value = values[name]
        shown.append(f"{name} {value:.4g}")
        if least is not None and value < least:
            reasons.append(f"{name} below {least:g}")
        if greatest is not None and value > greatest:
            reasons.append(f"{name} above {greatest:g}")
    return not reasons, ", ".join(shown), "; ".join(reasons)


def worst(runs_values, rules):
    """The worst value of each rule over several runs; a figure missing in any run is left out."""
    found = {}
    for name, least, greatest in rules:
        values = [values.get(name) for values in runs_values]
        if not values or None in values:
            continue
        found[name] = max(values) if greatest is not None else min(values)
    return found


def by_point(found):
    """Runs grouped by their point, with the sample number taken off."""
    points = {}
    for point, values in found:
        points.setdefault(re.sub(r"_sample_\d+$", "", point), []).append(values)
    return points


def least_passing(points):
    """Least swept value from which every greater one passes, or None."""
    bound = None
    for value, passed in sorted(points, key=lambda point: -point[0]):
        if not passed:
            break
        bound = value
    return bound


def greatest_passing(points):
    """Greatest swept value up to which every smaller one passes, or None."""
    bound = None
    for value, passed in sorted(points, key=lambda point: point[0]):
        if not passed:
            break
        bound = value
    return bound


def first_failing(points):
    failing = [value for value, passed in points if not passed]
    return min(failing) if failing else None


# ---------------------------------------------------------------------------
# Runs in a copy of the tree
# ---------------------------------------------------------------------------

def tag(value):
    return f"{value:g}".replace(".", "p")


def add_bench(tree, name, text):
    (tree / "benches" / f"{name}.sp").write_text(text)
    with open(tree / CONFIG, "a") as handle:
        handle.write(f'\n[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n')


def sim(tree, name, benches, corner, at=(), samples=0):
    out = tree / "build" / name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner,
               "--samples", str(samples), "-j", str(os.cpu_count() or 1), "--out", str(out)]
    for item in at:
        command += ["--at", item]
    # Swept points are meant to miss, and signoff then exits non-zero, so the
    # runs are judged by the figures in their logs.
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    (tree / "build" / f"{name}.log").write_text(done.stdout + done.stderr)
    return out


WRITE_RULES = [("errors", None, 0), ("wl_end_to_clk_ns", WL_END_MIN, None)]
SEARCH_RULES = [("match_errors", None, 0)]


def rows_of(out, bench, rules, label):
    """Table rows and verdicts of every run of one bench."""
    rows = []
    verdicts = []
    try:
        found = runs(out, bench)
    except FileNotFoundError as error:
        return [[label, bench, "", "", f"fails: {error}"]], [False]
    for point, values in found:
        passed, shown, reasons = judge(values, rules)
        rows.append([label, bench, point, shown, "passes" if passed else f"fails: {reasons}"])
        verdicts.append(passed)
    return rows, verdicts


def sweep_table(points):
    rows = []
    verdicts = {}
    for value, out, bench, rules in points:
        found, passed = rows_of(out, bench, rules, f"{value:g}")
        rows += found
        verdicts[value] = verdicts.get(value, True) and all(passed)
    return rows, sorted(verdicts.items())


def droop_rules(high):
    """Held M2 within the droop limit and both MATCH bits right, at one high time."""
    name = probe_name(high)
    return [(f"m2_droop_{name}_mv", None, DROOP_MAX), (f"hit_{name}_frac", 0.5, None),
            (f"miss_{name}_frac", None, 0.5)]


def sampled_rows(checks):
    """Rows and verdict of bound points run with mismatch, worst over the samples of each point."""
    rows = []
    passed_all = True
    for label, value, out, bench, rules in checks:
        try:
            found = by_point(runs(out, bench))
        except FileNotFoundError as error:
            rows.append([label, f"{value:g}", bench, "", "", "", f"fails: {error}"])
            passed_all = False
            continue
        for point, values in sorted(found.items()):
            passed, shown, reasons = judge(worst(values, rules), rules)
            if len(values) != SAMPLES:
                passed = False
                reasons = "; ".join(filter(None, [reasons, f"{len(values)} of {SAMPLES} samples"]))
            rows.append([label, f"{value:g}", bench, point, str(len(values)), shown,
                         "passes" if passed else f"fails: {reasons}"])
            passed_all = passed_all and passed
    return rows, passed_all


def bound_text(value, word):
    return f"{value:g} ns" if value is not None else f"none: no swept {word} passes"


def record(tree):
    search = (tree / "benches" / "search.sp").read_text()
    write = (tree / "benches" / "write_hold.sp").read_text()
    droop = (tree / "benches" / "droop.sp").read_text()
    search_title = search.splitlines()[0]
    write_title = write.splitlines()[0]
    droop_title = droop.splitlines()[0]

    # variant decks
    slow = []
    fast = []
    for high in HIGH_TIMES:
        add_bench(tree, f"clock_high_{tag(high)}_write_hold",
                  variant(write, f"{write_title}, CLK high {high:g} ns", high=high,
                          source="benches/write_hold.sp"))
        add_bench(tree, f"clock_high_{tag(high)}_search",
                  variant(search, f"{search_title}, CLK high {high:g} ns", high=high,
                          source="benches/search.sp"))
        slow += [f"clock_high_{tag(high)}_write_hold", f"clock_high_{tag(high)}_search"]
        fast.append(f"clock_high_{tag(high)}_search")
    for low in LOW_TIMES:
        add_bench(tree, f"clock_low_{tag(low)}_write_hold",
                  variant(write, f"{write_title}, CLK low {low:g} ns", low=low,
                          source="benches/write_hold.sp"))
        add_bench(tree, f"clock_low_{tag(low)}_search",
                  variant(search, f"{search_title}, CLK low {low:g} ns after an evaluation",
                          low=low, prior=True, source="benches/search.sp"))
        slow += [f"clock_low_{tag(low)}_write_hold", f"clock_low_{tag(low)}_search"]
    add_bench(tree, "clock_long_high_droop",
              droop_probes(variant(droop, f"{droop_title}, CLK high {LONG_HIGH:g} ns",
                                   high=LONG_HIGH, source="benches/droop.sp"), DROOP_TIMES))
    add_bench(tree, "clock_long_low_write_hold",
              variant(write, f"{write_title}, CLK low {LONG_LOW:g} ns", low=LONG_LOW,
                      source="benches/write_hold.sp"))
    add_bench(tree, "clock_long_low_search",
              variant(search, f"{search_title}, CLK low {LONG_LOW:g} ns after an evaluation",
                      low=LONG_LOW, prior=True, source="benches/search.sp"))
    fast += ["clock_long_high_droop", "clock_long_low_write_hold", "clock_long_low_search"]

    # runs
    slow_out = sim(tree, "clock_ss_cold", slow, "ss_cold", ["temp=-40,125"])
    fast_out = sim(tree, "clock_ff_hot", fast, "ff_hot")

    # least high
    points = []
    for high in HIGH_TIMES:
        points += [(high, slow_out, f"clock_high_{tag(high)}_write_hold", WRITE_RULES),
                   (high, slow_out, f"clock_high_{tag(high)}_search", SEARCH_RULES),
                   (high, fast_out, f"clock_high_{tag(high)}_search", SEARCH_RULES)]
    high_rows, high_verdicts = sweep_table(points)
    least_high = least_passing(high_verdicts)

    # least low
    points = []
    for low in LOW_TIMES:
        points += [(low, slow_out, f"clock_low_{tag(low)}_write_hold", WRITE_RULES),
                   (low, slow_out, f"clock_low_{tag(low)}_search", SEARCH_RULES)]
    low_rows, low_verdicts = sweep_table(points)
    least_low = least_passing(low_verdicts)

    # greatest high, from the droop and MATCH of one long evaluation
    droop_rows = []
    droop_points = []
    match_points = []
    ml_droops = []
    try:
        values = runs(fast_out, "clock_long_high_droop")[0][1]
    except FileNotFoundError as error:
        values = None
        droop_rows.append(["", "", "", "", f"fails: {error}"])
    for high in DROOP_TIMES if values is not None else []:
        name = probe_name(high)
        ml_droop = values.get(f"ml_droop_{name}_mv")
        m2_droop = values.get(f"m2_droop_{name}_mv")
        hit = values.get(f"hit_{name}_frac")
        miss = values.get(f"miss_{name}_frac")
        reasons = []
        if ml_droop is None or m2_droop is None:
            reasons.append(f"no droop at {high:g} ns")
        elif m2_droop > DROOP_MAX:
            reasons.append(f"M2 droop above {DROOP_MAX:g} mV")
        if hit is None or miss is None:
            reasons.append("MATCH not read")
        elif not (hit > 0.5 and miss < 0.5):
            reasons.append("MATCH wrong")
        ml_droops.append(ml_droop)
        droop_points.append((high, not reasons))
        match_points.append((high, hit is not None and miss is not None and hit > 0.5 and miss < 0.5))
        droop_rows.append([f"{high:g}",
                           f"{ml_droop:.4g}" if ml_droop is not None else "",
                           f"{m2_droop:.4g}" if m2_droop is not None else "",
                           f"{hit:.3f} / {miss:.3f}" if hit is not None and miss is not None else "",
                           "passes" if not reasons else "fails: " + "; ".join(reasons)])
    greatest_high = greatest_passing(droop_points)
    wrong_match = first_failing(match_points)
    ml_note = ""
    read = [value for value in ml_droops if value is not None]
    if read and len(read) == len(ml_droops) and max(read) - min(read) < 1.0:
        ml_note = (f" The ML figure stays at {max(read):.4g} mV at every high time, because "
                   "it is the fall of ML from its peak after precharge release back to VDD, so "
                   "it bounds no high time and the result is judged on M2 and MATCH.")
    droop_row_passes = greatest_passing(
        [(high, ml is not None and ml <= DROOP_MAX and passed)
         for (high, passed), ml in zip(droop_points, ml_droops)])

    # greatest low
    long_rows = []
    long_passed = True
    for bench, rules in (("clock_long_low_write_hold", WRITE_RULES),
                         ("clock_long_low_search", SEARCH_RULES)):
        found, passed = rows_of(fast_out, bench, rules, f"{LONG_LOW:g}")
        long_rows += found
        long_passed = long_passed and all(passed)

    # the bounds again with mismatch
    checks = []
    for label, value, kind in (("Least CLK high", least_high, "high"),
                               ("Least CLK low", least_low, "low")):
        if value is not None:
            checks += [(label, value, f"clock_{kind}_{tag(value)}_write_hold", WRITE_RULES),
                       (label, value, f"clock_{kind}_{tag(value)}_search", SEARCH_RULES)]
    if checks:
        out = sim(tree, "clock_samples_ss_cold", [bench for _, _, bench, _ in checks], "ss_cold",
                  ["temp=-40,125"], samples=SAMPLES)
        checks = [(label, value, out, bench, rules) for label, value, bench, rules in checks]
    if greatest_high is not None:
        out = sim(tree, "clock_samples_ff_hot", ["clock_long_high_droop"], "ff_hot",
                  samples=SAMPLES)
        checks.append(("Greatest CLK high", greatest_high, out, "clock_long_high_droop",
                       droop_rules(greatest_high)))
    mismatch_rows, mismatch_passed = sampled_rows(checks)

    sections = [
        ("1. Least CLK high time",
         "Every high phase of write_hold and search.sp is shortened with the low "
         "phases kept at 2.5 ns, and a high time passes when every run below passes "
         f"(errors 0 with wl_end_to_clk_ns of at least {WL_END_MIN:g} ns, match_errors 0).",
         ["High time (ns)", "Bench", "Point", "Figures", "Result"], high_rows),
        ("2. Greatest CLK high time",
         f"The droop deck holds both its evaluations for {LONG_HIGH:g} ns at ff_hot. The "
         "droop of the miss word's ML is read in the first and that of the hit word's M2 "
         "in the second, each at the high time below after its own CLK rise, with MATCH "
         f"(hit / miss, as fractions of VDD). The droop limit is {DROOP_MAX:g} mV."
         + ml_note,
         ["High time (ns)", "ML droop (mV)", "M2 droop (mV)", "MATCH hit / miss", "Result"],
         droop_rows),
        ("3. Least CLK low time",
         "Every low phase after an evaluation is shortened with the high phases kept at "
         "2.5 ns. The search variant adds an evaluation of the previous key ahead of the "
         "searched one, so M2 and the replica must recharge in the low phase. Inputs "
         "change at CLK falling, or 1.25 ns after it where that leaves 1.0 ns of setup, "
         "so the sweep stops at 1.0 ns.",
         ["Low time (ns)", "Bench", "Point", "Figures", "Result"], low_rows),
        ("4. Greatest CLK low time",
         f"One run of each bench at ff_hot holds every low phase after an evaluation for "
         f"{LONG_LOW:g} ns, and MATCH is read just before the next rise.",
         ["Low time (ns)", "Bench", "Point", "Figures", "Result"], long_rows),
    ]
    wrong = (f"MATCH first reads wrong at {wrong_match:g} ns of CLK high"
             if wrong_match is not None else
             f"MATCH reads correctly through {max(DROOP_TIMES):g} ns of CLK high")
    bounds = [
        ["Least CLK high", bound_text(least_high, "high time"),
         "write_hold at ss_cold -40 and 125 C, search at ss_cold and ff_hot"],
        ["Greatest CLK high", bound_text(greatest_high, "high time"),
         f"M2 droop within {DROOP_MAX:g} mV at ff_hot, {wrong}"],
        ["Greatest CLK high, ML droop included", bound_text(droop_row_passes, "high time"),
         f"the droop row's figure, ML and M2, within {DROOP_MAX:g} mV at ff_hot"],
        ["Least CLK low", bound_text(least_low, "low time"),
         "write_hold and search at ss_cold -40 and 125 C, 1.0 ns input setup"],
        ["Greatest CLK low",
         f"at least {LONG_LOW:g} ns" if long_passed else f"under {LONG_LOW:g} ns",
         "write_hold and search at ff_hot"],
    ]
    sections += [
        ("5. Bounds", "The bounds below follow from the runs above.",
         ["Bound", "Value", "From"], bounds),
        ("6. Bounds with mismatch",
         f"The write_hold and search variants at the least high and low times are run again "
         f"at ss_cold, -40 and 125 C, and the droop variant at ff_hot, each with {SAMPLES} "
         "fixed-seed mismatch samples. Each row gives the worst figures over the samples of "
         "one point, judged as above, and the droop row judges M2 and MATCH at the greatest "
         "high time.",
         ["Bound", "Value (ns)", "Bench", "Point", "Samples", "Worst figures", "Result"],
         mismatch_rows),
    ]
    complete = all(bound is not None for bound in (least_high, greatest_high, least_low)) \
        and long_passed and mismatch_passed
    return sections, complete


def main():
    started = time.monotonic()
    made = commit()
    try:
        tree = copy_tree("clock")
        subprocess.run(["make", "layout"], cwd=tree, check=True, capture_output=True)
        sections, complete = record(tree)
        body = "\n\n".join(f"## {title}\n\n{intro}\n\n{table(header, rows)}"
                           for title, intro, header, rows in sections)
        status = "complete" if complete else "a bound is missing or fails with mismatch"
    except (KeyError, FileNotFoundError, ValueError, subprocess.CalledProcessError) as error:
        body = f"The record stopped: {error}"
        complete = False
        status = "failed"
    minutes = (time.monotonic() - started) / 60
    text = (f"# clock record\n\nMade by `make record-clock` (python/record_clock.py) at commit "
            f"{made}, on the {netlist(ROOT)}, with `signoff sim`, without mismatch except in "
            f"section 6 ({SAMPLES} fixed-seed samples), in "
            f"{minutes:.0f} minutes. The variant decks are the committed benches with CLK "
            f"retimed, and every time of their inputs and measures moved with its CLK edge. "
            f"Status: {status}.\n\n{body}\n")
    RECORD.write_text(text)
    print(text)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
