#!/usr/bin/env python3
"""Draw an xschem schematic from a leaf cell's SPICE description.

The .cir file holds one .subckt of kit devices (X lines calling sg13_lv_nmos,
sg13_lv_pmos, rppd, rsil, rhigh or cap_cmim) and C lines for estimated wire
loads. Each device is placed on a grid with a net label on every pin, and the
comment after ';' on its line is written beside it.
"""
import re
import sys
from pathlib import Path

SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "rppd": ("sg13g2_pr/rppd.sym", [(0, -30), (0, 30)]),
    "rsil": ("sg13g2_pr/rsil.sym", [(0, -30), (0, 30)]),
    "rhigh": ("sg13g2_pr/rhigh.sym", [(0, -30), (0, 30)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [(0, -30), (0, 30)]),
    "capa": ("capa.sym", [(0, -30), (0, 30)]),
}
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
COLUMNS = 5
PITCH_X = 420
PITCH_Y = 260


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    return value * scale.get(suffix[:1], 1.0)


def junctions(width, fingers):
    # Same estimate as the kit's pre-layout default, written out so every MOS carries it.
    z1, z2 = 0.34e-6, 0.38e-6
    finger = max(width / fingers, 0.15e-6)
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return area, area, perimeter, perimeter
    source = finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2)
    drain = finger * z2 / 2 * fingers
    source_p = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2)
    drain_p = (finger + z2) * fingers
    return source, drain, source_p, drain_p


def parse(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    name, ports, devices, notes = None, [], [], []
    for line in lines:
        body, _, comment = line.partition(";")
        words = body.split()
        if not words:
            continue
        if words[0].startswith("*"):
            if name is None:
                notes.append(line.lstrip("* "))
            continue
        key = words[0].lower()
        if key == ".subckt":
            name, ports = words[1], words[2:]
        elif key == ".ends":
            break
        elif key.startswith("x"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            model = plain[-1]
            if model not in SYMBOLS:
                raise SystemExit(f"{path}: {words[0]} uses {model}, which is no kit device here")
            devices.append((words[0], plain[:-1], model, params, comment.strip()))
        elif key.startswith("c"):
            devices.append((words[0], words[1:3], "capa", {"value": words[3]}, comment.strip()))
        else:
            raise SystemExit(f"{path}: cannot draw '{line.strip()}'")
    if name is None:
        raise SystemExit(f"{path}: no .subckt")
    return name, ports, devices, notes


def attributes(instance, model, params, nets):
    if model == "capa":
        return f"name={instance} value={params['value']} m=1"
    prefix = instance[1:]
    fields = [f"name={prefix}", f"model={model}", "spiceprefix=X"]
    if model.startswith("sg13_lv"):
        width, length = params["w"], params["l"]
        fingers = int(params.get("ng", "1"))
        source, drain, source_p, drain_p = junctions(si(width), fingers)
        fields += [f"w={width}", f"l={length}", f"ng={fingers}", "m=1",
                   f"as={source:.4g}", f"ad={drain:.4g}", f"ps={source_p:.4g}", f"pd={drain_p:.4g}",
                   f'format="{MOS_FORMAT}"']
    elif model == "cap_cmim":
        fields += [f"w={params['w']}", f"l={params['l']}", "m=1"]
    else:
        fields += [f"w={params['w']}", f"l={params['l']}", f"b={params.get('b', '0')}", "m=1",
                   f"body={nets[2] if len(nets) > 2 else 'sub!'}"]
    return " ".join(fields)


def draw(path):
    name, ports, devices, notes = parse(path)
    out = ['v {xschem version=3.4.8RC file_version=1.3}', "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}: drawn by scripts/draw_schematic.py from cells/{Path(path).name}; edit that file}} "
               f"0 -160 0 0 0.4 0.4 {{}}")
    for row, note in enumerate(notes[:3]):
        out.append(f"T {{{note.replace('{', '(').replace('}', ')')}}} 0 {-120 + 30 * row} 0 0 0.3 0.3 {{}}")
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} {-300} {index * 40} 0 0 {{name=p{index} lab={port}}}")
    label = 0
    for index, (instance, nets, model, params, comment) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = 200 + (index // COLUMNS) * PITCH_Y
        symbol, pins = SYMBOLS[model]
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(instance, model, params, nets)}}}")
        for (dx, dy), net in zip(pins, nets):
            flip = 1 if dx >= 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
            label += 1
        if comment:
            text = comment.replace("{", "(").replace("}", ")")
            out.append(f"T {{{text}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    for source in sys.argv[1:]:
        target = Path(source).with_suffix(".sch")
        target.write_text(draw(source))
