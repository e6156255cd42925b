#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
OUT = Path("build/crossings")
BLOCKS = ("bias", "enable", "error_amp", "soft_start", "current_limit")
SYSTEM = ("startup", "iq", "psrr", "function", "loadstep")
FIGURE = re.compile(r"([a-z_]\w*(?:\([\w.]+\))?)\s+=\s+(\S+)(?:\s+(?:from|at)=.*)?", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error\b.*)", re.IGNORECASE)


def copy_block_decks(out):
    """Copy each block bench without its .temp line, which signoff refuses because it sets the temperature itself.

    The copies sit two levels below the root, so their ../../cells includes still resolve.
    """
    for block in BLOCKS:
        lines = (ROOT / "benches" / "blocks" / f"{block}.sp").read_text().splitlines()
        kept = [line for line in lines if not re.match(r"\s*\.temp\b", line, re.IGNORECASE)]
        (ROOT / out / f"{block}.sp").write_text("\n".join(kept) + "\n")


def read_figures(path):
    """Every 'name = number' line of a log, with the values of each name in the order printed."""
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.fullmatch(line.rstrip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        figures.setdefault(match[1].lower(), []).append(value)
    return figures


def read_errors(path):
    if not path.is_file():
        return []
    return [match[1] for line in path.read_text(errors="replace").splitlines() if (match := ERROR.match(line))]


def collect(runs, bench, corner):
    """Figures and error lines of one run folder. A run with no folder or no figures has failed."""
    folder = runs / "spec" / bench / corner
    if not folder.is_dir():
        return {}, ["no run folder"]
    # A system bench prints its figures through scripts/measure.py alone.
    log = folder / ("post.log" if bench in SYSTEM else "run.log")
    figures = read_figures(log) if log.is_file() else {}
    errors = read_errors(folder / "run.log") + read_errors(folder / "post.log")
    if not figures and not errors:
        errors = ["no figures printed"]
    return figures, errors


def format_values(values):
    return " / ".join(f"{value:.5g}" for value in values)


def table(results, benches, corners):
    """A markdown table of every figure, a row each, and the list of failed runs."""
    lines = ["| Bench | Figure | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    failures = []
    for bench in benches:
        names = []
        for corner in corners:
            figures, errors = results[bench, corner]
            names += [name for name in figures if name not in names]
            failures += [f"{bench} at {corner}: {error}" for error in errors[:3]]
        for name in names:
            cells = []
            for corner in corners:
                figures, _ = results[bench, corner]
                cells.append(format_values(figures[name]) if name in figures else "failed")
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
        if not names:
            lines.append(f"| {bench} | (none) | " + " | ".join("failed" for _ in corners) + " |")
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block and system benches once at each crossing.")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--corner", help="these corners of the configuration, with commas between them")
    parser.add_argument("--bench", help="these benches, with commas between them")
    arguments = parser.parse_args(argv)

    configured = [corner["name"] for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]]
    corners = arguments.corner.split(",") if arguments.corner else configured
    benches = arguments.bench.split(",") if arguments.bench else list(BLOCKS + SYSTEM)
    unknown = [name for name in corners if name not in configured] + [name for name in benches if name not in BLOCKS + SYSTEM]
    if unknown:
        print(f"error: unknown corner or bench: {', '.join(unknown)}", file=sys.stderr)
        return 2

    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    copy_block_decks(OUT)
    runs = OUT / "runs"
    command = ["signoff", "sim", CONFIG, *benches, "-j", str(arguments.jobs), "--corner", ",".join(corners), "--out", str(runs)]
    print("$ " + " ".join(command), flush=True)

    # One ngspice thread a run, so that -j alone sets the load.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(ROOT / OUT / "sim.log", "w") as log:
        try:
            process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment, cwd=ROOT)
        except FileNotFoundError:
            print("error: signoff is not installed", file=sys.stderr)
            return 1
        for line in process.stdout:
            print(line, end="", flush=True)
            log.write(line)
        status = process.wait()

    results = {(bench, corner): collect(ROOT / runs, bench, corner) for bench in benches for corner in corners}
    markdown, failures = table(results, benches, corners)
    if failures:
        markdown += (f"\nFailed or incomplete (signoff's messages are in {OUT / 'sim.log'}):\n\n"
                     + "".join(f"- {failure}\n" for failure in failures))
    (ROOT / OUT / "table.md").write_text(markdown)
    print()
    print(markdown, end="")
    print(f"\nwritten to {OUT / 'table.md'}")
    if status != 0:
        print(f"error: signoff sim exited with {status}", file=sys.stderr)
    return 1 if status != 0 or failures else 0


if __name__ == "__main__":
    sys.exit(main())
