#!/usr/bin/env python3
"""Reduce the extracted array's well to capacitors and P+ junction diodes"""
import argparse
import os
import re
import subprocess
import sys

PFET = "sky130_fd_pr__pfet_01v8"
DIODE = "sky130_fd_pr__diode_pd2nw_05v5"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ReduceError(Exception):
    pass


def number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not m:
        raise ReduceError(f"not a number: {text}")
    return float(m.group(1)) * UNITS.get(m.group(2), 1.0)


def read_subckt(path, cell):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as err:
        raise ReduceError(f"cannot read {path}: {err}")
    text = re.sub(r"\n\+", " ", text)
    ports = None
    body = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
            continue
        if ports is not None:
            if words[0].lower() == ".ends":
                return ports, body
            body.append(words)
    if ports is None:
        raise ReduceError(f"{path}: no .subckt {cell}")
    raise ReduceError(f"{path}: .subckt {cell} has no .ends")


def reduce(ports, body, well, supply, ground):
    for net in (well, supply, ground):
        if net not in ports:
            raise ReduceError(f"{net} is not a port of the cell ({' '.join(ports)})")
    cap = {supply: 0.0, ground: 0.0}
    junction = {"source": [0.0, 0.0], "drain": [0.0, 0.0]}
    shapes = {}
    pfets = 0
    for words in body:
        name = words[0]
        kind = name[0].upper()
        if kind == "C":
            if len(words) != 4:
                raise ReduceError(f"capacitor line not understood: {' '.join(words)}")
            a, b, value = words[1], words[2], number(words[3])
            if well in (a, b) and a != b:
                other = b if a == well else a
                cap[supply if other == supply else ground] += value
        elif kind == "X":
            if len(words) < 6:
                raise ReduceError(f"device line not understood: {' '.join(words)}")
            model = words[5]
            if model != PFET:
                if well in words[1:5]:
                    raise ReduceError(f"{name} ({model}) touches {well}")
                continue
            d, g, s, b = words[1:5]
            if b != well:
                raise ReduceError(f"{name}: PFET body on {b}, not {well}")
            if g == well:
                raise ReduceError(f"{name}: gate on {well}")
            params = {}
            for word in words[6:]:
                if "=" not in word:
                    raise ReduceError(f"{name}: parameter not understood: {word}")
                key, value = word.split("=", 1)
                params[key.lower()] = number(value)
            for key in ("ad", "as", "pd", "ps"):
                if key not in params:
                    raise ReduceError(f"{name}: no {key}")
            for key in ("w", "l"):
                if key not in params:
                    raise ReduceError(f"{name}: no {key}")
            # the end on the supply first: Magic names either end the drain
            ends = [(params["as"], params["ps"]), (params["ad"], params["pd"])]
            if d == supply and s != supply:
                ends.reverse()
            elif s != supply:
                raise ReduceError(f"{name}: neither terminal on {supply}")
            for group, (area, perim) in zip(("source", "drain"), ends):
                junction[group][0] += area
                junction[group][1] += perim
            shape = (params["w"] * 1e6 if params["w"] < 1e-3 else params["w"],
                     params["l"] * 1e6 if params["l"] < 1e-3 else params["l"], *ends[0], *ends[1])
            shapes[shape] = shapes.get(shape, 0) + 1
            pfets += 1
        elif kind in "RLVIEFGHBDMQ":
            if well in words[1:3]:
                raise ReduceError(f"{name}: a {kind} element on {well} is not reduced")
        else:
            raise ReduceError(f"line not understood: {' '.join(words)}")
    if pfets == 0:
        raise ReduceError(f"no {PFET} on {well}")
    return cap, junction, shapes, pfets


def body_caps(shapes, workdir):
    """Charge that each PFET shape takes from the well beyond its junction diodes, off (gate
    and source on the supply, drain low) and on (gate low, both ends on the supply), while
    the well rises from VDD to 1.5 VDD at tt; as capacitances in F per device."""
    if not os.environ.get("PDK_ROOT"):
        raise ReduceError("PDK_ROOT is not set")
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.exists(lib):
        raise ReduceError("no sky130A model library under PDK_ROOT")
    os.makedirs(workdir, exist_ok=True)
    out = {}
    for i, (w, l, sa, sp, da, dp) in enumerate(sorted(shapes)):
        deck = f"""body charge of pfet_01v8 w={w} l={l}, off and on, against its diodes
.lib {lib} tt
.option method=gear
VB b 0 PWL(0 1.2 1u 1.8)
VS s 0 1.2
VL low 0 0.3
X1 low s s b1 {PFET} w={w} l={l} ad={da} pd={dp} as={sa} ps={sp}
VM1 b b1 0
X2 s low s b2 {PFET} w={w} l={l} ad={da} pd={dp} as={sa} ps={sp}
VM2 b b2 0
XD1 s b3 {DIODE} area={sa} perim={sp}
XD2 low b3 {DIODE} area={da} perim={dp}
VM3 b b3 0
XD3 s b4 {DIODE} area={sa + da} perim={sp + dp}
VM4 b b4 0
.control
tran 1n 1u
let n = length(time) - 1
let q1 = integ(i(vm1))
let q2 = integ(i(vm2))
let q3 = integ(i(vm3))
let q4 = integ(i(vm4))
let off_extra = (q1[n] - q3[n])/0.6
let on_extra = (q2[n] - q4[n])/0.6
print off_extra on_extra
.endc
.end
"""
        path = os.path.join(workdir, f"shape{i}.sp")
        with open(path, "w") as f:
            f.write(deck)
        try:
            run = subprocess.run(["ngspice", "-b", f"shape{i}.sp"], cwd=workdir, capture_output=True,
                                 text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as err:
            raise ReduceError(f"ngspice did not run: {err}")
        values = dict(re.findall(r"^(off_extra|on_extra) = (\S+)$", run.stdout, re.M))
        if run.returncode != 0 or set(values) != {"off_extra", "on_extra"}:
            raise ReduceError(f"ngspice failed on {path} (exit {run.returncode})")
        off, on = number(values["off_extra"]), number(values["on_extra"])
        if not (0 < off < 1e-14 and 0 < on < 1e-14):
            raise ReduceError(f"body capacitance {off:.3g} F off and {on:.3g} F on for {path}: not between 0 and 10 fF")
        out[(w, l, sa, sp, da, dp)] = (off, on)
    return out


def write(path, cell, source_name, well, supply, ground, cap, junction, pfets, extra):
    src_a, src_p = junction["source"]
    drn_a, drn_p = junction["drain"]
    lines = [
        f"* {cell}: the well of {source_name} reduced to capacitors and P+ junction diodes",
        f"* Generated by analysis/reduce_well.py from the extracted {source_name}; do not edit.",
        f"* {pfets} PFETs; a cell holds one drain high and one low, so half the drain area goes to {ground}.",
        f"* CBS and CBG: the PFETs' body charge beyond their diodes (gate edge and channel), off and on,",
        f"* from a tt simulation of one device of each shape with the well rising from VDD to 1.5 VDD.",
        f".subckt {cell} {well} {supply} {ground}",
        f"XDS {supply} {well} {DIODE} area={src_a:.6g} perim={src_p:.6g}",
        f"XDH {supply} {well} {DIODE} area={drn_a / 2:.6g} perim={drn_p / 2:.6g}",
        f"XDL {ground} {well} {DIODE} area={drn_a / 2:.6g} perim={drn_p / 2:.6g}",
        f"CS {well} {supply} {cap[supply]:.6g}",
        f"CG {well} {ground} {cap[ground]:.6g}",
        f"CBS {well} {supply} {extra[0]:.6g}",
        f"CBG {well} {ground} {extra[1]:.6g}",
        ".ends",
    ]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("netlist")
    ap.add_argument("output")
    ap.add_argument("--cell", default="sram8x8")
    ap.add_argument("--name", default="sram8x8_well")
    ap.add_argument("--well", default="VNW")
    ap.add_argument("--supply", default="VDDA")
    ap.add_argument("--ground", default="VSS")
    ap.add_argument("--workdir", default="build/reduce_well")
    args = ap.parse_args()
    try:
        ports, body = read_subckt(args.netlist, args.cell)
        cap, junction, shapes, pfets = reduce(ports, body, args.well, args.supply, args.ground)
        caps = body_caps(shapes, args.workdir)
    except ReduceError as err:
        print(f"reduce_well: {err}", file=sys.stderr)
        sys.exit(1)
    # half the devices of each shape are off (gate on the supply), half on
    extra = [sum(n / 2 * caps[k][0] for k, n in shapes.items()), sum(n / 2 * caps[k][1] for k, n in shapes.items())]
    write(args.output, args.name, args.cell, args.well, args.supply, args.ground, cap, junction, pfets, extra)
    print(f"reduce_well: {pfets} PFETs, {1e15 * (cap[args.supply] + cap[args.ground]):.1f} fF of wiring on {args.well}")


if __name__ == "__main__":
    main()
