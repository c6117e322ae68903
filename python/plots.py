#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py    datasheet plots from doc/records/datasheet.md
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "records" / "datasheet.md"
PLOTS = ROOT / "doc" / "plots"
POINT = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)"
                   r"(?:_temp_(?P<temp>-?[\d.]+))?(?:_vdd_(?P<vdd>[\d.]+))?"
                   r"(?:_sample_(?P<sample>\d+))?$")

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------


def sections(text):
    """Tables of a record, by section title: a list of rows, each a dict."""
    found = {}
    title = None
    header = None
    for line in text.splitlines():
        if line.startswith("## "):
            title, header = line[3:].strip(), None
            continue
        if not line.startswith("|") or title is None:
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            found[title] = []
        elif set("".join(cells)) <= set("-:"):
            continue
        else:
            if len(cells) != len(header):
                raise ValueError(f"row of {len(cells)} cells under {len(header)} headings: {line}")
            found[title].append(dict(zip(header, cells)))
    return found


def point(name):
    """Corner, temperature, supply and sample of a signoff run folder name."""
    match = POINT.match(name)
    if not match:
        raise ValueError(f"unreadable point {name!r}")
    return (match.group("corner"),
            float(match.group("temp")) if match.group("temp") else None,
            float(match.group("vdd")) if match.group("vdd") else None,
            int(match.group("sample")) if match.group("sample") else None)


def table(found, prefix):
    for title, rows in found.items():
        if title.startswith(prefix):
            if not rows:
                raise ValueError(f"section {title!r} has no rows")
            return rows
    raise KeyError(f"no section starting {prefix!r} in the record")


def number(row, name):
    try:
        return float(row[name])
    except (KeyError, ValueError):
        raise ValueError(f"no number {name} in {row}") from None


def delay_curves(rows):
    """(corner, temp) to sorted (vdd, delay) points."""
    curves = {}
    for row in rows:
        corner, temp, vdd, _ = point(row["Point"])
        if temp is None or vdd is None:
            raise ValueError(f"delay point without temperature and supply: {row['Point']}")
        curves.setdefault((corner, temp), []).append((vdd, number(row, "match_delay_ns")))
    return {key: sorted(values) for key, values in curves.items()}


def energy_curve(rows):
    points = []
    for row in rows:
        _, _, vdd, _ = point(row["Point"])
        if vdd is None:
            raise ValueError(f"energy point without supply: {row['Point']}")
        points.append((vdd, number(row, "search_energy_pj")))
    return sorted(points)


def race_samples(rows):
    """Corner to sorted (sample, least held level, greatest falling level)."""
    corners = {}
    for row in rows:
        corner, _, _, sample = point(row["Point"])
        if sample is None:
            raise ValueError(f"race point without sample: {row['Point']}")
        corners.setdefault(corner, []).append(
            (sample, number(row, "hold_min_frac"), number(row, "fall_max_frac")))
    return {corner: sorted(values) for corner, values in corners.items()}


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------


def draw(found, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    style = {"figsize": (4.8, 3.2), "dpi": 110}

    # match delay
    figure, axes = pyplot.subplots(**style)
    for (corner, temp), values in sorted(delay_curves(table(found, "Match delay")).items()):
        axes.plot([v for v, _ in values], [d for _, d in values], marker="o",
                  label=f"{corner.split('_')[0]}, {temp:g} C")
    axes.axhline(1.5, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("match delay (ns)")
    axes.set_ylim(0.4, 1.6)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(folder / "match_delay.png")
    pyplot.close(figure)

    # search energy
    values = energy_curve(table(found, "Search energy"))
    figure, axes = pyplot.subplots(**style)
    axes.plot([v for v, _ in values], [e for _, e in values], marker="o", label="tt, 27 C")
    axes.axhline(2.0, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("search energy (pJ)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "search_energy.png")
    pyplot.close(figure)

    # race levels
    figure, axes = pyplot.subplots(**style)
    for corner, samples in sorted(race_samples(table(found, "Race bench")).items()):
        line, = axes.plot([s for s, _, _ in samples], [h for _, h, _ in samples],
                          marker=".", linewidth=0.6, label=corner.split("_")[0])
        axes.plot([s for s, _, _ in samples], [f for _, _, f in samples],
                  marker=".", linewidth=0.6, color=line.get_color())
    for level in (0.75, 0.25):
        axes.axhline(level, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("line level (VDD)")
    axes.set_title("held lines (upper), falling lines (lower)", fontsize=8)
    axes.set_ylim(-0.05, 1.05)
    axes.legend(fontsize=7, ncol=5, loc="center")
    figure.tight_layout()
    figure.savefig(folder / "race_margin.png")
    pyplot.close(figure)


def main(argv):
    record = Path(argv[1]) if len(argv) > 1 else RECORD
    try:
        found = sections(record.read_text())
        draw(found, PLOTS)
    except (OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
