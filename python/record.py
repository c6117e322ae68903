#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# record.py    sweeps outside CI, written to doc/records
# ---------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/abecam.toml"
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.MULTILINE)

PULLDOWN_WIDTHS = ["0.20", "0.30", "0.40"]
PROCESS_CORNERS = ["ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SUPPLIES = ["1.08", "1.32"]
TEMPERATURES = ["-40", "125"]


def measures(text):
    """Measured figures of one ngspice log, name to value."""
    found = {}
    for name, value in MEASURE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise ValueError(f"unparsed measure {name} = {value}") from None
    return found


def point_name(path):
    """The corner and sweep point of a run folder, as signoff names it."""
    return path.parent.name


def collect(out, bench, wanted):
    """Figures of every run of one bench under a signoff sim folder."""
    rows = []
    logs = sorted((out / "spec" / bench).glob("*/run.log"))
    if not logs:
        raise FileNotFoundError(f"no runs of {bench} under {out}")
    for log in logs:
        values = measures(log.read_text(errors="replace"))
        missing = [name for name in wanted if name not in values]
        if missing:
            raise KeyError(f"{log}: no {', '.join(missing)}")
        rows.append((point_name(log), [values[name] for name in wanted]))
    return rows


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return head + (" with uncommitted changes" if dirty.strip() else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cells in rows:
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def figure(value):
    return f"{value:.4g}"


def sim(tree, out, bench, corner, at=(), samples=0):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "--out", str(out)]
    for item in at:
        command += ["--at", item]
    # A row missed makes signoff exit non-zero, and a record keeps misses, so
    # the runs are judged by the figures that collect() finds in their logs.
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    (out.parent / (out.name + ".log")).write_text(done.stdout + done.stderr)


def copy_tree(name):
    tree = ROOT / "build" / "record" / name
    if tree.exists():
        shutil.rmtree(tree)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.split()
    for file in files:
        target = tree / file
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / file, target)
    return tree


def set_pulldown(tree, width):
    """Every XOR pull-down, its replica drains and the replica pull-down at one width."""
    for name, pattern in (("cells/cam_xor.sp", r"^(X(?:PDN|RD) .*?)w=\S+"),
                          ("cells/ml_ctrl.sp", r"^(XRPD\w .*?)w=\S+")):
        path = tree / name
        text, count = re.subn(pattern, rf"\g<1>w={width}u", path.read_text(), flags=re.MULTILINE)
        if count == 0:
            raise ValueError(f"no pull-down in {name}")
        path.write_text(text)
    for name, constant in (("layout/bit_cells.py", "DEVICE_W"), ("layout/ml_ctrl.py", "RPD_W")):
        path = tree / name
        text, count = re.subn(rf"^({constant}\s*=\s*)\S+", rf"\g<1>{width}",
                              path.read_text(), flags=re.MULTILINE)
        if count == 0:
            raise ValueError(f"no {constant} in {name}")
        path.write_text(text)


def build(tree):
    if (tree / "layout" / "cam_word.py").exists():
        subprocess.run(["make", "layout"], cwd=tree, check=True, capture_output=True)


def netlist(tree):
    """The drawn leaf that the sweep simulates, from the configuration it runs."""
    with open(tree / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if not drawn:
        return "schematic cells"
    return "extracted " + " and ".join(drawn)


def record_pulldown():
    rows = []
    for width in PULLDOWN_WIDTHS:
        try:
            tree = copy_tree(f"pulldown_{width}")
            set_pulldown(tree, width)
            build(tree)
            sim(tree, tree / "build" / "droop", "droop", "ff_hot")
            sim(tree, tree / "build" / "delay", "delay", "ss_cold", ["temp=-40,125"])
            droop = collect(tree / "build" / "droop", "droop", ["droop_mv"])
            delay = collect(tree / "build" / "delay", "delay",
                            ["match_delay_ns", "evl_after_m2_ns"])
        except (RuntimeError, KeyError, FileNotFoundError, ValueError,
                subprocess.CalledProcessError) as error:
            rows.append([width, f"failed: {error}", "", "", "", ""])
            continue
        cells = [width, figure(droop[0][1][0])]
        for _, (match, lead) in delay:
            cells += [figure(match), figure(lead)]
        rows.append(cells)
    header = ["Pull-down width (um)", "Droop ff_hot (mV)",
              "Match delay ss -40 C (ns)", "EVL lead ss -40 C (ns)",
              "Match delay ss 125 C (ns)", "EVL lead ss 125 C (ns)"]
    return [("XOR pull-downs, their replica drains and the replica pull-down at one width, 0.13 um long", header, rows)]


CROSSING_BENCHES = [
    ("race", PROCESS_CORNERS, ["match_delay_ns", "hold_min_frac", "fall_max_frac",
                               "evl_after_m2_ns", "match_errors"]),
    ("cshare", ["ff_hot"], ["ml_min_frac", "cs_m1_margin_frac", "match_errors"]),
    ("droop", ["ff_hot"], ["droop_mv", "miss_m1_min"]),
]


def record_crossings():
    sections = []
    tree = copy_tree("crossings")
    build(tree)
    at = [f"vdd={','.join(SUPPLIES)}", f"temp={','.join(TEMPERATURES)}"]
    for bench, corners, wanted in CROSSING_BENCHES:
        rows = []
        for corner in corners:
            out = tree / "build" / f"{bench}_{corner}"
            sim(tree, out, bench, corner, at)
            for point, values in collect(out, bench, wanted):
                rows.append([point] + [figure(value) for value in values])
        sections.append((f"{bench} bench", ["Point"] + wanted, rows))
    return sections


DATASHEET_SUPPLIES = "vdd=1.08,1.2,1.32"
DATASHEET_TEMPERATURES = "temp=-40,27,125"
RACE_CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
RACE_SAMPLES = 40


def record_datasheet():
    sections = []
    tree = copy_tree("datasheet")
    build(tree)

    # match delay against supply and temperature
    rows = []
    for corner in ("tt", "ss_cold"):
        out = tree / "build" / f"delay_{corner}"
        sim(tree, out, "delay", corner, [DATASHEET_SUPPLIES, DATASHEET_TEMPERATURES])
        for point, values in collect(out, "delay", ["match_delay_ns"]):
            rows.append([point, figure(values[0])])
    sections.append(("Match delay, delay bench", ["Point", "match_delay_ns"], rows))

    # search energy against supply
    out = tree / "build" / "energy_tt"
    sim(tree, out, "energy", "tt", [DATASHEET_SUPPLIES])
    rows = [[point, figure(values[0])]
            for point, values in collect(out, "energy", ["search_energy_pj"])]
    sections.append(("Search energy, energy bench", ["Point", "search_energy_pj"], rows))

    # race levels over the mismatch samples
    rows = []
    wanted = ["hold_min_frac", "fall_max_frac", "evl_after_m2_ns"]
    for corner in RACE_CORNERS:
        out = tree / "build" / f"race_{corner}"
        sim(tree, out, "race", corner, samples=RACE_SAMPLES)
        for point, values in collect(out, "race", wanted):
            rows.append([point] + [figure(value) for value in values])
    sections.append((f"Race bench, {RACE_SAMPLES} mismatch samples a corner",
                     ["Point"] + wanted, rows))
    return sections


MISMATCH = {"datasheet": f"no mismatch except in the race bench ({RACE_SAMPLES} fixed-seed samples)"}

RECORDS = {"pulldown": record_pulldown, "crossings": record_crossings,
           "datasheet": record_datasheet}


def main(argv):
    if len(argv) != 2 or argv[1] not in RECORDS:
        sys.exit(f"usage: record.py {{{','.join(RECORDS)}}}")
    name = argv[1]
    made = commit()
    source = netlist(ROOT)
    try:
        sections = RECORDS[name]()
        body = "\n\n".join(f"## {title}\n\n{table(header, rows)}" for title, header, rows in sections)
        status = "complete"
    except (RuntimeError, KeyError, FileNotFoundError, ValueError,
            subprocess.CalledProcessError) as error:
        body = f"The sweep stopped: {error}"
        status = "failed"
    mismatch = MISMATCH.get(name, "no mismatch")
    text = (f"# {name} record\n\nMade by `make record-{name}` (python/record.py) at commit "
            f"{made}, on the {source}, with `signoff sim` and {mismatch}. Status: {status}.\n\n"
            f"{body}\n")
    (ROOT / "doc" / "records" / f"{name}.md").write_text(text)
    print(text)
    return 0 if status == "complete" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
