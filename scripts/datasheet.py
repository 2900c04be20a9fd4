#!/usr/bin/env python3
"""doc/datasheet.md from its template and the runs of make corners, mc, model, eye10g and testmode."""
import argparse
import hashlib
import re
import sys
from pathlib import Path

import results_table as results
from results_table import ResultsError
from testmode import FIRST_DV_MV, LEAST_CODES, SECOND_CODES
from model_table import FIGURES as MODEL
from typical import figure

ROOT = Path(__file__).resolve().parents[1]

# the logic and flow benches run no deck, so their run is named by what they read
LOGIC_SOURCES = ["rtl/*.sv", "tb/*.sv", "tb/*.sh", "flow/*"]

# figure, label, digits
PSR = [("psr_100mhz_db", "out over vdd at 100 MHz (dB)", 2), ("psr_1ghz_db", "out over vdd at 1 GHz (dB)", 2)]
EYE10G = [("eye_mv", "eye opening (mV)", 1), ("bit_errors", "bit errors at the eye centre", 0)]

def source_id(patterns, root=ROOT):
    files = sorted(path for pattern in patterns for path in root.glob(pattern) if path.is_file())
    if not files:
        raise ResultsError("no logic or flow sources to name the run by")
    digest = hashlib.sha256()
    for path in files:
        digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:12]


def figures_table(spec, bench, rows, heading, corners):
    lines = [f"| {heading} | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name, label, digits in rows:
        cells = [f"{figure(spec / bench / corner, name):.{digits}f}" for corner in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def model_table(spec, corner_values, corners):
    lines = ["| Figure | From | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for label, model_name, transistor_name, digits in MODEL:
        cells = [f"{figure(spec / 'model' / corner, model_name):.{digits}f}" for corner in corners]
        lines.append(f"| {label} | model | " + " | ".join(cells) + " |")
        if transistor_name:
            cells = [f"{figure(spec / 'model' / corner, transistor_name):.{digits}f}" for corner in corners]
            lines.append(f"| {label} | extracted core | " + " | ".join(cells) + " |")

    # the transistors' test-mode error is the testmode row of make corners
    errors = {entry["where"].split()[0]: entry["value"] for entry in corner_values if entry["row"] == "testmode"}
    missing = [corner for corner in corners if corner not in errors]
    if missing:
        raise ResultsError("no testmode figure at " + ", ".join(missing))
    lines.append("| test-mode error (dB) | extracted core and RTL | "
                 + " | ".join(f"{errors[corner]:.2f}" for corner in corners) + " |")
    return lines


def rows_table(limits, runs, corners):
    """Every row of the limits, worst figure at each corner, from the first run that has it."""
    lines = ["| Row | Limit | " + " | ".join(corners) + " | From | Status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for name, row in limits.items():
        figures = {}
        source = None
        for values, label in runs:
            entries = [entry for entry in values if entry["row"] == name]
            if not entries:
                continue
            source = label(name)
            for entry in entries:
                corner = entry["where"].split()[0]
                value = entry["value"]
                figures[corner] = value if corner not in figures else results.worse(row, figures[corner], value)
            break
        cells = []
        missed = []
        for corner in corners:
            if corner not in row.get("corners", corners):
                cells.append("-")
            elif corner not in figures:
                cells.append("no figure")
                missed.append(corner)
            else:
                cells.append(f"{figures[corner]:.4g}")
                if not results.meets(row, figures[corner]):
                    missed.append(corner)
        status = "missed at " + ", ".join(missed) if missed else "met"
        if row.get("stretch"):
            status = "stretch, " + status
        lines.append(f"| {name} | {results.limit_text(row)} | " + " | ".join(cells)
                     + f" | {source or 'not run'} | {status} |")
    return lines


def open_items(path):
    lines = ["| Item | Reason |", "|---|---|"]
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.partition("  ")
        if not reason.strip():
            raise ResultsError(f"{path}: no reason for {key}")
        lines.append(f"| {key.strip()} | {reason.strip()} |")
    if len(lines) == 2:
        return ["None."]
    return lines


def check_readme_run(doc, ident):
    text = Path(doc).read_text() if Path(doc).is_file() else ""
    if f"run {ident}" not in text:
        raise ResultsError(f"{doc} is not from run {ident}, which the datasheet reads; run its make target again")


def build(args):
    limits = results.read_limits(args.limits)
    names = results.read_corners(args.limits)
    corners = Path(args.corners) / "spec"
    mc = Path(args.mc) / "spec"
    model = Path(args.model) / "spec"
    eye10g = Path(args.eye10g) / "spec"
    logic = Path(args.logic) / "spec"

    ident = {
        "corners": results.run_id(args.corners),
        "mc": results.run_id(args.mc),
        "model": results.run_id(args.model),
        "eye10g": results.run_id(args.eye10g),
        "logic": source_id(LOGIC_SOURCES),
    }
    check_readme_run(args.corners_doc, ident["corners"])
    check_readme_run(args.mismatch_doc, ident["mc"])

    kind = results.netlist_kind(args.corners)[0]

    def logic_label(name):
        return "routed sequencer" if name.startswith("flow") else "RTL in Icarus"

    runs = [
        (results.read_values(corners / "values.csv"), lambda name: kind),
        (results.read_values(mc / "values.csv"), lambda name: f"{kind}, {args.samples} samples"),
        (results.read_values(model / "values.csv"), lambda name: f"model against {kind}"),
        (results.read_values(logic / "values.csv"), logic_label),
    ]
    mc_values = runs[1][0]

    runs_text = "\n".join([
        "| Run | Name | What it ran |", "|---|---|---|",
        f"| `make corners` | {ident['corners']} | ac, noise, eye, servo, replica, startup and testmode at the corners ({', '.join(names)}) |",
        f"| `make mc` | {ident['mc']} | ac and testmode over {args.samples} mismatch samples at ss_cold |",
        f"| `make model` | {ident['model']} | the model bench at the corners |",
        f"| `make eye10g` | {ident['eye10g']} | the eye at 10 Gb/s at the corners |",
        f"| `make datasheet` (logic and flow) | {ident['logic']} | the sequencer's Icarus benches and its stock flow |",
        "",
        "A run's name is a hash of the decks and netlists that it simulated, and for the logic and flow "
        "a hash of the RTL, benches and flow files.",
    ])
    fields = {
        "generated": ("Generated by scripts/datasheet.py from doc/datasheet.in.md and the runs named below "
                      "(`make datasheet`); do not edit."),
        "runs": runs_text,
        "rows": "\n".join(rows_table(limits, runs, names)),
        "stages": "\n".join(figures_table(corners, "ac", [(name, label, 2) for name, label in results.GAINS],
                                            "Gain at 100 MHz (dB)", names)),
        "psr": "\n".join(figures_table(corners, "ac", PSR, "Supply rejection", names)),
        "eye10g": "\n".join(figures_table(eye10g, "eye10g", EYE10G, "10 Gb/s", names)),
        "mismatch": "\n".join(results.mismatch_table(mc_values, limits, mc, args.samples)),
        "model": "\n".join(model_table(model, runs[0][0], names)),
        "open": "\n".join(open_items(args.pending)),
        "first_dv": str(FIRST_DV_MV),
        "second_codes": str(SECOND_CODES),
        "least_codes": str(LEAST_CODES),
    }

    template = Path(args.template).read_text()
    used = set(re.findall(r"\{\{(\w+)\}\}", template))
    if used != set(fields):
        raise ResultsError(f"{args.template}: fields {sorted(used ^ set(fields))} do not match the generator's")
    for key, text in fields.items():
        template = template.replace("{{" + key + "}}", text)
    return template


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--limits", default="signoff/coqpip.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--corners", default="build/corners")
    parser.add_argument("--mc", default="build/mc")
    parser.add_argument("--model", default="build/model")
    parser.add_argument("--eye10g", default="build/eye10g")
    parser.add_argument("--logic", default="build/logic_flow")
    parser.add_argument("--corners-doc", default="doc/corners.md")
    parser.add_argument("--mismatch-doc", default="doc/mismatch.md")
    parser.add_argument("--samples", type=int, default=40)
    args = parser.parse_args(argv)
    try:
        text = build(args)
    except (ResultsError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
