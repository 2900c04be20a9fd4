#!/usr/bin/env python3
"""Results tables from `make corners` and `make mc`, and README's block made from them."""
import argparse
import csv
import hashlib
import math
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
STAGES = [
    ("gain_in_db", "input (pd to g1, dBohm)"),
    ("gain1_db", "stage 1"),
    ("gain2_db", "stage 2"),
    ("gain3_db", "stage 3"),
    ("gain4_db", "stage 4"),
    ("gain_drv_db", "driver"),
    ("zt_db", "zt_db"),
    ("bw_ghz", "bw_ghz"),
]
BIAS = [
    ("gmrb", "g_m R_B of the reference device"),
    ("j_ua_um", "J (uA/um)"),
    ("vstar_v", "V*_ref (V)"),
    ("vsink_v", "vsink (V)"),
]


class ResultsError(Exception):
    pass


def run_id(sim):
    # a run is named by the decks and netlists that it simulated
    spec = Path(sim) / "spec"
    files = sorted(p for p in spec.rglob("*") if p.is_file() and p.suffix in (".sp", ".spice"))
    if not files:
        raise ResultsError(f"{spec}: no decks to name the run by")
    digest = hashlib.sha256()
    for path in files:
        digest.update(str(path.relative_to(spec)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:12]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: missing")
    with path.open(newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise ResultsError(f"{path}: not a sign-off values table")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise ResultsError(f"{path}: {row['row']} at {row['where']} has no number") from None
        if not math.isfinite(row["value"]):
            raise ResultsError(f"{path}: {row['row']} at {row['where']} is not finite")
    return rows


def read_limits(path):
    spec = tomllib.loads(Path(path).read_text())
    return {row["name"]: row for row in spec.get("spec", [])}


def worse(row, a, b):
    # the worse of two figures against the row's bar
    return min(a, b) if "min" in row else max(a, b)


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def netlist_kind(sim):
    # signoff writes CELL.schematic.spice for a cell simulated from its schematic, CELL.spice for
    # one extracted from its layout
    names = [p.name for p in (Path(sim) / "netlists").glob("*.spice")]
    if not names:
        raise ResultsError(f"{sim}: no netlists folder")
    drawn = sorted(n[:-len(".spice")] for n in names if not n.endswith(".schematic.spice"))
    if not drawn:
        return "schematic", "Every cell is simulated from its schematic."
    return "extracted core", (f"The drawn cells ({', '.join(drawn)}) are simulated from their extracted "
                              "layout, the others from their schematics.")


def corners_table(values, limits, kind="schematic"):
    figures = {}
    netlists = {}
    for entry in values:
        corner = entry["where"].split()[0]
        if corner not in CORNERS or "sample" in entry["where"]:
            continue
        row = limits.get(entry["row"])
        if row is None or "samples" in row:
            continue
        key = (entry["row"], corner)
        figures[key] = entry["value"] if key not in figures else worse(row, figures[key], entry["value"])
        netlists.setdefault(entry["row"], set()).add(kind)

    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Netlist | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, row in limits.items():
        if "samples" in row or name not in netlists:
            continue
        cells = []
        missed = []
        for corner in CORNERS:
            if corner not in row.get("corners", CORNERS):
                cells.append("-")
            elif (name, corner) not in figures:
                cells.append("no figure")
                missed.append(corner)
            else:
                value = figures[(name, corner)]
                cells.append(f"{value:.4g}")
                if not meets(row, value):
                    missed.append(corner)
        if row.get("stretch"):
            status = "stretch, missed at " + ", ".join(missed) if missed else "stretch, met"
        else:
            status = "missed at " + ", ".join(missed) if missed else "met"
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {', '.join(sorted(netlists[name]))} | {status} |")
    return lines


def read_figures(log, names):
    text = Path(log).read_text() if Path(log).is_file() else ""
    figures = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise ResultsError(f"{log}: no {name}")
        try:
            figures[name] = float(match.group(1))
        except ValueError:
            raise ResultsError(f"{log}: {name} is no number") from None
    return figures


def bench_table(spec, bench, rows, heading, digits):
    names = [name for name, _ in rows]
    columns = {corner: read_figures(spec / bench / corner / "run.log", names) for corner in CORNERS}
    lines = [f"| {heading} | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, label in rows:
        lines.append(f"| {label} | " + " | ".join(f"{columns[c][name]:.{digits}f}" for c in CORNERS) + " |")
    return lines


def sample_number(where):
    match = re.search(r"sample (\d+)", where)
    return int(match.group(1)) if match else None


def mismatch_table(values, limits, spec, samples):
    lines = ["| Row | Limit | Worst | Sample | Samples with a figure | Status |", "|---|---|---|---|---|---|"]
    for name in ("mc_zt", "mc_dc"):
        row = limits[name]
        entries = [e for e in values if e["row"] == name and sample_number(e["where"])]
        if not entries:
            raise ResultsError(f"no samples of {name}")
        worst = entries[0]
        for entry in entries[1:]:
            if worse(row, entry["value"], worst["value"]) != worst["value"]:
                worst = entry
        status = "met" if all(meets(row, e["value"]) for e in entries) and len(entries) == samples else "missed"
        lines.append(f"| {name} | {limit_text(row)} | {worst['value']:.4g} | {sample_number(worst['where'])} "
                     f"| {len(entries)} of {samples} | {status} |")

    # the test mode is not a locked row under mismatch: its record is read from each sample's log
    row = limits["testmode"]
    errors = {}
    misses = {}
    for number in range(1, samples + 1):
        folder = spec / "testmode" / f"ss_cold_sample_{number}"
        log = folder / "command.log"
        if not log.is_file():
            raise ResultsError(f"{log}: missing")
        text = log.read_text()
        match = re.search(r"^error_db\s*=\s*(\S+)", text, re.M)
        if match:
            errors[number] = float(match.group(1))
        else:
            reasons = re.findall(r"^testmode: (?:no figure, )?(.*)$", text, re.M)
            # the log's own path is left out, since the build folder is not kept
            misses[number] = reasons[-1].split(", see ")[0] if reasons else "no figure and no reason in the log"
    if errors:
        worst = max(errors, key=errors.get)
        worst_text = f"{errors[worst]:.3g} | {worst}"
    else:
        worst_text = "no figure | -"
    over = [n for n, e in errors.items() if not meets(row, e)]
    status = "met" if not over and not misses else f"missed in {len(over) + len(misses)} samples"
    lines.append(f"| testmode (record) | {limit_text(row)} | {worst_text} | {len(errors)} of {samples} | {status} |")
    for number, reason in sorted(misses.items()):
        lines.append(f"| | | no figure | {number} | | {reason} |")
    return lines


def corners_doc(sim, limits):
    spec = Path(sim) / "spec"
    values = read_values(spec / "values.csv")
    ident = run_id(sim)
    kind, sentence = netlist_kind(sim)
    lines = ["# Figures at the four corners", "",
             f"Generated by scripts/results_table.py from `make corners`, run {ident} (a hash of the decks and "
             "netlists that it simulated). Each figure is the worst at its corner, supply points "
             f"included, with no mismatch. {sentence}", ""]
    lines += corners_table(values, limits, kind)
    load = read_figures(spec / "eye" / "tt" / "run.log", ["load_mw"])["load_mw"]
    lines += ["", f"The power row is the front end's own supply. The receiver's 50 ohm termination draws "
              f"{load:.1f} mW more from its own supply at tt (load_mw of the eye bench of run {ident})."]
    lines += ["", f"Each stage's gain from the ac bench of run {ident}:", ""]
    lines += bench_table(spec, "ac", STAGES, "Gain at 100 MHz (dB)", 2)
    lines += ["", f"The bias from the replica bench of run {ident}:", ""]
    lines += bench_table(spec, "replica", BIAS, "Bias", 3)
    return "\n".join(lines) + "\n"


def mismatch_doc(sim, limits, samples):
    spec = Path(sim) / "spec"
    values = read_values(spec / "values.csv")
    ident = run_id(sim)
    lines = ["# Mismatch at ss_cold", "",
             f"Generated by scripts/results_table.py from `make mc`, run {ident} (a hash of the decks and "
             f"netlists that it simulated): the ac and testmode benches over {samples} fixed-seed "
             f"mismatch samples at ss_cold (slow, 1.08 V, 0 C), with the servo closed and no trim. "
             f"{netlist_kind(sim)[1]}", ""]
    lines += mismatch_table(values, limits, spec, samples)
    return "\n".join(lines) + "\n"


def readme_block(docs):
    lines = [BEGIN]
    for doc in docs:
        text = Path(doc).read_text() if Path(doc).is_file() else ""
        body = text.split("\n", 2)[2] if text.startswith("# ") else ""
        if "run " not in body:
            raise ResultsError(f"{doc}: missing or not generated; run make corners and make mc")
        lines += [f"From {doc}:", "", body.strip(), ""]
    lines.append(END)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["corners", "mc"])
    parser.add_argument("--sim", required=True, help="the folder that signoff sim wrote")
    parser.add_argument("--output", required=True)
    parser.add_argument("--limits", default="signoff/coqpip.limits.toml")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--docs", nargs="+", default=["doc/corners.md", "doc/mismatch.md"])
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        if args.what == "corners":
            text = corners_doc(args.sim, limits)
        else:
            text = mismatch_doc(args.sim, limits, args.samples)
        Path(args.output).write_text(text)

        readme = Path(args.readme).read_text()
        if readme.count(BEGIN) != 1 or readme.count(END) != 1:
            raise ResultsError(f"{args.readme}: needs exactly one results block")
        block = readme_block(args.docs)
    except (ResultsError, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    Path(args.readme).write_text(head + block + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
