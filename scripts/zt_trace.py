#!/usr/bin/env python3
"""Zt at 100 MHz against each device group's own mismatch, one group at a time."""

import argparse
import math
import re
import subprocess
import sys
from collections import OrderedDict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

LEAVES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil")
RESISTOR_PARTS = ("rsh", "w", "l")


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_subckts(lines):
    subckts, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            (subckts[current] if current else top).append(words)
    return subckts, top


def instance_parts(words):
    positional = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    return words[0].lower(), positional[:-1], positional[-1].lower(), params


def flatten(subckts, words, path, cell, found):
    name, nets, model, params = instance_parts(words)
    here = f"{path}.{name}" if path else name
    if model in LEAVES:
        found.append((cell, here, name, nets, model, params))
    elif model in subckts:
        for inner in subckts[model]:
            flatten(subckts, inner, here, model, found)


def mismatch_figures(models):
    text = (models / "sg13g2_moslv_mismatch.lib").read_text()
    figures = {}
    for kind in ("nmos", "pmos"):
        for part in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"sg13g2_lv_{kind}_{part}_mm\s*=\s*(\S+)", text)
            figures[kind, part] = float(match.group(1))
    return figures


def group_devices(devices, cells):
    groups = OrderedDict()
    for cell, path, name, nets, model, params in devices:
        if cell not in cells:
            continue
        cell_path = path.rsplit(".", 1)[0]
        if model.startswith("sg13_lv"):
            drain, gate, source = nets[0].lower(), nets[1].lower(), nets[2].lower()
            ends = tuple(sorted((drain, source)))
            key = (cell_path, cell, model, gate, ends, params.get("w"), params.get("l"), params.get("ng", "1"))
        else:
            key = (cell_path, cell, model, tuple(sorted(n.lower() for n in nets[:2])), params.get("w"), params.get("l"))
        groups.setdefault(key, []).append((path, name, model, params))
    return groups


def group_label(key, members):
    cell, model = key[1], key[2]
    first = members[0][1]
    kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}.get(model, "r")
    if kind == "r":
        nets = "_".join(key[3])
    else:
        nets = "_".join(n for n in (key[3],) + key[4] if n not in ("vss", "vdd", "0"))
    stem = kind if re.fullmatch(r"x\d+", first) else first
    label = f"{cell}_{stem}_{nets}_x{len(members)}"
    return re.sub(r"[^a-z0-9_]", "_", label)


def resistor_steps(models_lib, corner_lib, geometries, folder):
    """Relative change of each resistor geometry for one sigma of each of its mismatch parts."""
    deck = ["resistor mismatch steps", corner_lib, ".temp 0"]
    for index, (model, w, l) in enumerate(geometries):
        deck += [f"v{index} a{index} 0 1", f"x{index} a{index} 0 0 {model} w={w} l={l}"]
    deck += [".control", "set num_threads=1"]
    for index in range(len(geometries)):
        deck += [f"alter @n.x{index}.nr1[sw_mman] = 1"] + [f"alter @n.x{index}.nr1[nsmm_{p}] = 0" for p in RESISTOR_PARTS]
    deck += ["op", "echo step nominal"] + [f"print i(v{i})" for i in range(len(geometries))]
    for part in RESISTOR_PARTS:
        deck += [f"alter @n.x{i}.nr1[nsmm_{part}] = 1" for i in range(len(geometries))]
        deck += ["op", f"echo step {part}"] + [f"print i(v{i})" for i in range(len(geometries))]
        deck += [f"alter @n.x{i}.nr1[nsmm_{part}] = 0" for i in range(len(geometries))]
    deck += [".endc", ".end"]
    path = folder / "resistors.sp"
    path.write_text("\n".join(deck) + "\n")
    log = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True).stdout
    currents, step = {}, None
    for line in log.splitlines():
        if line.startswith("step "):
            step = line.split()[1]
        match = re.match(r"i\(v(\d+)\) = (\S+)", line)
        if match:
            currents[step, int(match.group(1))] = float(match.group(2))
    sigma = {}
    for index, geometry in enumerate(geometries):
        nominal = currents["nominal", index]
        parts = [nominal / currents[part, index] - 1 for part in RESISTOR_PARTS]
        sigma[geometry] = (math.sqrt(sum(p * p for p in parts)), parts[0])
    return sigma


def perturbations(groups, figures, resistor_sigma):
    """Each task: label, the alters that apply one sigma of the group, and those that undo them."""
    tasks, labels = [], set()
    for key, members in groups.items():
        label = group_label(key, members)
        if label in labels:
            label += "_" + re.sub(r"[^a-z0-9]", "", f"w{members[0][3]['w']}l{members[0][3]['l']}")
        labels.add(label)
        count = len(members)
        model = key[2]
        if model.startswith("sg13_lv"):
            kind = model[-4:]
            w = parse_value(members[0][3]["w"]) * 1e6
            l = parse_value(members[0][3]["l"]) * 1e6
            multiplier = float(members[0][3].get("m", "1"))
            area = w * l * multiplier
            sigma_vt = figures[kind, "delvto"] / math.sqrt(area) / math.sqrt(count)
            sigma_beta = math.hypot(figures[kind, "factuo"] / math.sqrt(area), figures[kind, "dw"] * 1e6 / w) / math.sqrt(count)
            sigma_l = figures[kind, "dl"] / math.sqrt(count)
            names = [f"@n.{path}.n{model}" for path, *_ in members]
            tasks.append((f"{label}_vt", [f"alter {n}[delvto] = {sigma_vt:.6g}" for n in names],
                          [f"alter {n}[delvto] = 0" for n in names]))
            tasks.append((f"{label}_beta", [f"alter {n}[factuo] = {1 + sigma_beta:.6g}" for n in names],
                          [f"alter {n}[factuo] = 1" for n in names]))
            tasks.append((f"{label}_l", [f"alter {n}[l] = {l * 1e-6 + sigma_l:.6g}" for n in names],
                          [f"alter {n}[l] = {l * 1e-6:.6g}" for n in names]))
        else:
            geometry = (model, members[0][3]["w"], members[0][3]["l"])
            total, rsh_step = resistor_sigma[geometry]
            steps = total / abs(rsh_step) / math.sqrt(count)
            names = [f"@n.{path}.nr1" for path, *_ in members]
            apply = []
            for n in names:
                apply += [f"alter {n}[sw_mman] = 1", f"alter {n}[nsmm_w] = 0", f"alter {n}[nsmm_l] = 0",
                          f"alter {n}[nsmm_rsh] = {steps:.6g}"]
            tasks.append((f"{label}_r", apply, [f"alter {n}[nsmm_rsh] = 0" for n in names]))
    return tasks


def session(base, tasks, folder, name):
    control = [".control", "set num_threads=1", "set noaskquit"]
    for label, apply, undo in [("nominal", [], [])] + tasks:
        control += apply
        control += ["op", "ac lin 1 100e6 100e6", "let zt = db(v(out))", f"echo task {label}", "print zt",
                     "destroy all"]
        control += undo
    control += [".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text(base + "\n".join(control) + "\n")
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(log.stdout + log.stderr)
    results, label = {}, None
    for line in log.stdout.splitlines():
        if line.startswith("task "):
            label = line.split()[1]
        match = re.match(r"zt = (\S+)", line)
        if match and label:
            results[label] = float(match.group(1))
            label = None
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--out", default="build/zt_trace")
    parser.add_argument("--cells", default="bias,servo,input_term,first_stage,stage2,stage3,stage4,driver")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    out = Path(args.out)
    nominal = out / "nominal"
    subprocess.run(["signoff", "sim", "signoff/coqpip.toml", "ac", "--corner", args.corner, "--samples", "0",
                    "--out", str(nominal)], check=True, capture_output=True)
    run = nominal / "spec" / "ac" / args.corner
    lines = read_lines(run / "run.sp")
    (run / ".spiceinit").write_text((nominal / "spice" / ".spiceinit").read_text())

    # the bench's own deck without its control block, so every task sees the same circuit
    body, skip = [], False
    for line in lines:
        if line.lower().startswith(".control"):
            skip = True
        if not skip and line.lower().strip() != ".end":
            body.append(line)
        if line.lower().startswith(".endc"):
            skip = False
    base = "\n".join(body) + "\n"

    subckts, top = read_subckts(lines + read_lines(run / "cells.spice"))
    devices = []
    for words in top:
        flatten(subckts, words, "", "", devices)
    groups = group_devices(devices, set(args.cells.split(",")))

    library = next(l.split()[1] for l in lines if "cornerMOSlv.lib" in l)
    models = Path(library).parent
    corner_res = next(l for l in lines if "cornerRES.lib" in l)
    figures = mismatch_figures(models)
    geometries = sorted({(k[2], m[0][3]["w"], m[0][3]["l"]) for k, m in groups.items() if not k[2].startswith("sg13")})
    resistor_sigma = resistor_steps(models, corner_res, geometries, run)

    tasks = perturbations(groups, figures, resistor_sigma)
    chunks = [tasks[i::args.jobs] for i in range(args.jobs)]
    with ThreadPoolExecutor(args.jobs) as pool:
        parts = list(pool.map(lambda item: session(base, item[1], run, f"trace{item[0]}"), enumerate(chunks)))

    reference = parts[0]["nominal"]
    if any(abs(p["nominal"] - reference) > 1e-6 for p in parts):
        sys.exit("the sessions disagree on the nominal Zt")
    results = {}
    for part in parts:
        results.update(part)
    missing = [label for label, *_ in tasks if label not in results]
    if missing:
        sys.exit(f"no Zt for {', '.join(missing)}")

    print(f"zt_nominal_db = {reference:.4f}")
    contributions = {label: results[label] - reference for label, *_ in tasks}
    per_group = OrderedDict()
    for label, delta in contributions.items():
        group = label.rsplit("_", 1)[0]
        per_group[group] = per_group.get(group, 0.0) + delta * delta
    for label, delta in contributions.items():
        print(f"{label} = {delta:.5f}")
    for group, square in sorted(per_group.items(), key=lambda item: -item[1]):
        print(f"{group}_sigma_db = {math.sqrt(square):.5f}")
    print(f"zt_sigma_rss_db = {math.sqrt(sum(per_group.values())):.4f}")


if __name__ == "__main__":
    main()
