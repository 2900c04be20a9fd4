#!/usr/bin/env python3
"""Table of the model against the transistors, from the model bench's run folders."""

import argparse
import csv
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("testmode_measure", ROOT / "scripts" / "testmode.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)
_spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
results = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(results)

LIMITS = ROOT / "signoff" / "coqpip.limits.toml"

# figure, model name, transistor name, digits
FIGURES = [
    ("Zt at 100 MHz (dBohm)", "zt_db", "transistor_zt_db", 2),
    ("-3 dB bandwidth (GHz)", "bw_ghz", "transistor_bw_ghz", 2),
    ("bandwidth without coils (GHz)", "bw_nocoil_ghz", "transistor_bw_nocoil_ghz", 2),
    ("BWER", "bwer", "transistor_bwer", 2),
    ("peaking (dB)", "peaking_db", "transistor_peaking_db", 2),
    ("input noise to 7.5 GHz (uA)", "irn_ua", "transistor_irn_ua", 2),
    ("test-mode error (dB)", "testmode_error_db", None, 2),
]
ERRORS = ["bw_error_pct", "bwer_error_pct"]

# test-mode budget terms, name and digits
TERMS = [
    ("quantization, first pass (%)", "testmode_quantization1_pct", 1),
    ("quantization, second pass (%)", "testmode_quantization2_pct", 1),
    ("driver curvature (%)", "testmode_curvature_pct", 2),
    ("DC against 100 MHz gain (%)", "testmode_dc_gain_pct", 2),
    ("worst-case sum (%)", "testmode_bound_pct", 1),
    ("bound (dB)", "testmode_bound_db", 2),
    ("model test-mode error (dB)", "testmode_error_db", 2),
]


class TableError(Exception):
    pass


def read_run(sim, corner):
    path = Path(sim) / "spec" / "model" / corner / "model.txt"
    if not path.exists():
        return None
    try:
        values = measure.read(path.read_text())
    except measure.Invalid as problem:
        raise TableError(f"{path}: {problem}") from None
    needed = [name for _, model, transistor, _ in FIGURES for name in (model, transistor) if name] + ERRORS
    needed += [name for _, name, _ in TERMS]
    missing = [name for name in needed if name not in values]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return values


def testmode_errors(corners_sim):
    """testmode.error_db of a corners run, by corner."""
    path = Path(corners_sim) / "spec" / "values.csv" if corners_sim else None
    found = {}
    if path and path.exists():
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                if row.get("row") == "testmode":
                    found[row["where"]] = float(row["value"])
    return found


def table(sim, corners_sim=None, corners=None):
    if corners is None:
        corners = read_corners(LIMITS)
    runs = {corner: read_run(sim, corner) for corner in corners}
    measured = testmode_errors(corners_sim)
    lines = ["| Figure | " + " | ".join(f"{corner} model | {corner} transistors" for corner in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for label, model, transistor, digits in FIGURES:
        cells = []
        for corner in corners:
            values = runs[corner]
            if values is None:
                cells += ["not run", "not run"]
                continue
            cells.append(f"{values[model]:.{digits}f}")
            if transistor:
                cells.append(f"{values[transistor]:.{digits}f}")
            else:
                cells.append(f"{measured[corner]:.{digits}f}" if corner in measured else "not run")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    errors = ["| Row figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in ERRORS:
        cells = ["not run" if runs[corner] is None else f"{runs[corner][name]:.2f}" for corner in corners]
        errors.append(f"| model.{name} | " + " | ".join(cells) + " |")
    terms = ["| Test-mode term | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, name, digits in TERMS:
        cells = ["not run" if runs[corner] is None else f"{runs[corner][name]:.{digits}f}" for corner in corners]
        terms.append(f"| {label} | " + " | ".join(cells) + " |")
    missing = [corner for corner in corners if runs[corner] is None]
    return "\n".join(lines) + "\n", "\n".join(errors) + "\n", "\n".join(terms) + "\n", missing, bool(measured)


def read_corners(path):
    try:
        return results.read_corners(path)
    except (results.ResultsError, OSError, ValueError) as problem:
        raise TableError(str(problem)) from None


def run_names(sim, corners_sim, quoted):
    """The model run's name, and the corners run's where its figures are quoted."""
    try:
        model = results.run_id(sim)
        corners = results.run_id(corners_sim) if quoted else None
    except results.ResultsError as problem:
        raise TableError(str(problem)) from None
    return model, corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sim", required=True, help="output folder of signoff sim ... model")
    parser.add_argument("--corners", help="output folder of make corners, for testmode.error_db")
    parser.add_argument("--output", help="Markdown file to write")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file whose corners the table shows")
    arguments = parser.parse_args(argv)
    try:
        figures, errors, terms, missing, quoted = table(arguments.sim, arguments.corners,
                                                        read_corners(arguments.limits))
        model_run, corners_run = run_names(arguments.sim, arguments.corners, quoted)
    except TableError as problem:
        print(f"model_table: {problem}", file=sys.stderr)
        return 1
    print(figures + "\n" + errors + "\n" + terms, end="")
    corners_text = (f"The transistors' test-mode error is testmode.error_db from run {corners_run} of make corners."
                    if corners_run else "No make corners run is quoted, so the transistors' test-mode error "
                                        "reads not run.")
    if arguments.output:
        Path(arguments.output).write_text(
            "# Model against transistors\n\n"
            "<!-- generated by scripts/model_table.py from the runs of make model; do not edit -->\n\n"
            "The model is the front end's small-signal network, fitted at each corner to block runs of the "
            "extracted cells and compared with the whole front end as the ac and noise benches run it. "
            "The transistors' bandwidth without coils comes from the same front end with every coil's L "
            f"removed and its series resistance kept. The model's figures are from run {model_run} of make "
            f"model. {corners_text}\n\n"
            + figures + "\nThe rows require each error to be at most 10% at every corner.\n\n" + errors
            + "\n## Test-mode bound\n\n"
            "The model runs the tester's two passes on its own out(code) and reports the error of the "
            "second estimate against its transimpedance at 100 MHz. Beside that error, it works out the "
            "terms of the test-mode budget from its own figures at each corner. Quantization is 1/N for "
            "the N codes between a pass's thresholds. The driver's curvature is the secant slope of "
            "out(code) between the second pass's thresholds against its slope at code 8, both from the "
            "driver's DC transfer. The gain term sets the DC transimpedance with the servo in hold against "
            "the transimpedance at 100 MHz. The worst-case sum takes the second pass's quantization, since "
            "its estimate is the result. The bound in dB is -20 log10(1 - sum), since an estimate that "
            "reads low loses more decibels than one that reads high by the same share.\n\n"
            "The model has an exact 16 uA LSB, an ideal comparator and a servo whose output stays put in "
            "hold, so the LSB mirror, the comparator's offset change between thresholds and the charge that "
            "hold injects are not in the sum. The bound is therefore not a worst case for the chip.\n\n"
            + terms)
    if missing:
        print(f"model_table: no model run at {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
