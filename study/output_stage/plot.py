#!/usr/bin/env python3
import argparse
import csv
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
COLOURS = {"first": "#1f77b4", "tail": "#d62728", "split": "#2ca02c", "control": "#9467bd", "chain": "#ff7f0e"}
WIDTH, HEIGHT = 640, 420
LEFT, RIGHT, TOP, BOTTOM = 70, 150, 30, 50


class PlotError(Exception):
    pass


def number(row, name):
    try:
        value = float(row[name])
    except (KeyError, ValueError) as error:
        raise PlotError(f"{row.get('label', '?')}: {name} is {row.get(name)!r}") from error
    if not math.isfinite(value):
        raise PlotError(f"{row['label']}: {name} is {value}")
    return value


def points(rows):
    """(topology, worst t90 ratio, worst speed-up, chosen) of every grid point that ran."""
    found = []
    for row in rows:
        if row["kind"] != "grid" or row["status"] != "ok":
            continue
        t90 = max(number(row, name) for name in row if name.startswith("t90_ratio_"))
        found.append((row["topology"], t90, number(row, "objective_pct"), "chosen" in row["chosen"].split()))
    if not found:
        raise PlotError("no grid point ran")
    return found


def frontier(found):
    """Points that no other point beats on both speed-up (higher) and t90 ratio (lower)."""
    best = []
    for topology, t90, speedup, _ in sorted(found, key=lambda item: (item[1], -item[2])):
        if not best or speedup > best[-1][1]:
            best.append((t90, speedup))
    return best


def svg(found, title):
    xs = [t90 for _, t90, _, _ in found]
    ys = [speedup for _, _, speedup, _ in found]
    x0, x1 = min(xs) - 0.05, max(xs) + 0.05
    y0, y1 = min(ys) - 2, max(ys) + 2

    def place(x, y):
        return (LEFT + (x - x0) / (x1 - x0) * (WIDTH - LEFT - RIGHT),
                HEIGHT - BOTTOM - (y - y0) / (y1 - y0) * (HEIGHT - TOP - BOTTOM))

    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" font-size="11">',
           f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
           f'<text x="{LEFT}" y="18" font-size="13">{title}</text>']

    # AXES
    bx0, by0 = place(x0, y0)
    bx1, by1 = place(x1, y1)
    out.append(f'<rect x="{bx0:.1f}" y="{by1:.1f}" width="{bx1 - bx0:.1f}" height="{by0 - by1:.1f}" fill="none" stroke="black"/>')
    for step in range(6):
        x = x0 + (x1 - x0) * step / 5
        y = y0 + (y1 - y0) * step / 5
        px, _ = place(x, y0)
        _, py = place(x0, y)
        out.append(f'<text x="{px:.1f}" y="{by0 + 15:.1f}" text-anchor="middle">{x:.2f}</text>')
        out.append(f'<text x="{bx0 - 6:.1f}" y="{py + 4:.1f}" text-anchor="end">{y:.1f}</text>')
    out.append(f'<text x="{(bx0 + bx1) / 2:.1f}" y="{HEIGHT - 12}" text-anchor="middle">worst t90 ratio to the twin</text>')
    out.append(f'<text transform="translate(16,{(by0 + by1) / 2:.1f}) rotate(-90)" text-anchor="middle">'
               'worst speed-up over the twin (%)</text>')
    if x0 < 1.25 < x1:
        px, _ = place(1.25, y0)
        out.append(f'<line x1="{px:.1f}" y1="{by0:.1f}" x2="{px:.1f}" y2="{by1:.1f}" stroke="grey" stroke-dasharray="4 3"/>')

    # FRONTIER AND POINTS
    line = " ".join(f"{place(x, y)[0]:.1f},{place(x, y)[1]:.1f}" for x, y in frontier(found))
    out.append(f'<polyline points="{line}" fill="none" stroke="black" stroke-width="1"/>')
    for topology, t90, speedup, chosen in found:
        px, py = place(t90, speedup)
        colour = COLOURS.get(topology, "black")
        ring = ' stroke="black" stroke-width="2"' if chosen else ""
        out.append(f'<circle cx="{px:.1f}" cy="{py:.1f}" r="{6 if chosen else 3}" fill="{colour}"{ring}/>')

    # LEGEND
    for index, topology in enumerate(sorted({item[0] for item in found})):
        y = TOP + 20 + 18 * index
        out.append(f'<circle cx="{WIDTH - RIGHT + 20}" cy="{y - 4}" r="4" fill="{COLOURS.get(topology, "black")}"/>')
        out.append(f'<text x="{WIDTH - RIGHT + 30}" y="{y}">{topology}</text>')
    y = TOP + 20 + 18 * len({item[0] for item in found})
    out.append(f'<text x="{WIDTH - RIGHT + 12}" y="{y}">large circle: chosen</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--results", default=str(HERE / "results.csv"))
    parser.add_argument("--out", default=str(HERE / "frontier.svg"))
    args = parser.parse_args()
    with open(args.results, newline="") as handle:
        rows = list(csv.DictReader(handle))
    Path(args.out).write_text(svg(points(rows), "Output-stage grid on RC-extracted layouts, tt and ss"))


if __name__ == "__main__":
    main()
