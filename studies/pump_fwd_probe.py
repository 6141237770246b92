#!/usr/bin/env python3
# Pump forward-bias probe
import argparse
import re
import sys

JUNCTIONS = [("fa-nwa", "fa", "nwa", "A"), ("vnw-nwa", "vnw", "nwa", "A"),
             ("fb-nwb", "fb", "nwb", "B"), ("vnw-nwb", "vnw", "nwb", "B")]
NODES = ["fa", "fb", "nwa", "nwb", "vnw", "ba", "bb", "pha", "phb", "iout"]
PROBES = ["v(xp.fa)", "v(xp.fb)", "v(xp.nwa)", "v(xp.nwb)", "v(vnw)", "v(xp.ba)", "v(xp.bb)", "v(pha)", "v(phb)", "i(vm)"]
WELL_GROUPS = ("vss", "vnw", "own", "other", "rest")


def fail(message):
    sys.exit(f"pump_fwd_probe: {message}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


# Build a probe deck from a copy of the run deck
def make_deck(args):
    lines = read(args.run_deck).splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        fail(f"{args.run_deck}: expected one .control block")
    head, tail = lines[:starts[0]], lines[ends[0] + 1:]

    if args.cells:
        includes = [i for i, line in enumerate(head) if line.strip().lower() == ".include cells.spice"]
        if len(includes) != 1:
            fail(f"{args.run_deck}: expected one '.include cells.spice'")
        head[includes[0]] = f".include {args.cells}"

    if args.swap:
        head = swap_phases(head, args.run_deck)

    control = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    if args.start == "idle":
        control += [
            "set level = \"$&vnom\"",
            "alterparam rhold=1",
            "alterparam vhold=$level",
            "alterparam vstart=$level",
            "reset",
        ]
        if args.op_gmin:
            control += [f"option gmin={args.op_gmin}"]
        control += [
            "op",
            "foreach node fa fb nwa nwb",
            "  let s = v(xp.$node)",
            "  alterparam ic_$node=$&s",
            "end",
        ]
        if args.well_ic:
            control += [f"alterparam ic_nwa={args.well_ic}", f"alterparam ic_nwb={args.well_ic}"]
        # restore ngspice's default for the transient
        if args.op_gmin:
            control += ["option gmin=1e-12"]
        control += [
            "alterparam rhold=1e12",
            "reset",
        ]
    control += [
        f"tran {args.step} {args.stop} 0 {args.step}",
        f"wrdata {args.data} " + " ".join(PROBES),
        ".endc",
    ]
    with open(args.out, "w") as handle:
        handle.write("\n".join(head + control + tail) + "\n")


# Let PHB rise at t = 0 instead of PHA, so branch B lifts first
def swap_phases(head, name):
    pattern = {"vpa": re.compile(r"^VPA pha 0 (PULSE\(.*\))$", re.I),
               "vpb": re.compile(r"^VPB phb 0 (PULSE\(.*\))$", re.I)}
    found = {}
    for i, line in enumerate(head):
        for key, regex in pattern.items():
            match = regex.match(line.strip())
            if match:
                found[key] = (i, match.group(1))
    if len(found) != 2:
        fail(f"{name}: phase sources VPA and VPB not found")
    head = list(head)
    head[found["vpa"][0]] = f"VPA pha 0 {found['vpb'][1]}"
    head[found["vpb"][0]] = f"VPB phb 0 {found['vpa'][1]}"

    guess = re.compile(r"^\.nodeset v\(xp\.ba\)=0 v\(xp\.bb\)=\{vdd\} v\(xp\.da\)=\{vdd\} v\(xp\.db\)=0$", re.I)
    hits = [i for i, line in enumerate(head) if guess.match(line.strip())]
    if len(hits) != 1:
        fail(f"{name}: driver .nodeset line not found")
    head[hits[0]] = ".nodeset v(xp.ba)={vdd} v(xp.bb)=0 v(xp.da)=0 v(xp.db)={vdd}"
    return head


# Sort a wiring capacitor onto a well by its far node
def well_group(a, b):
    own = {"nwa": "fa", "nwb": "fb"}
    other = {"nwa": "fb", "nwb": "fa"}
    for well in ("nwa", "nwb"):
        if well in (a, b):
            far = b if a == well else a
            if far in ("vss", "vnw"):
                return well, far
            if far == own[well]:
                return well, "own"
            if far == other[well]:
                return well, "other"
            return well, "rest"
    return None, None


def wiring_lines(path):
    for line in read(path).splitlines():
        fields = line.split()
        if fields and re.match(r"^Cw\d+$", fields[0]):
            if len(fields) != 4:
                fail(f"{path}: unparsed capacitor line: {line}")
            try:
                value = float(fields[3])
            except ValueError:
                fail(f"{path}: unparsed value: {line}")
            yield line, fields, value
        else:
            yield line, fields, None


# Edit a copy of the extracted pump: wiring capacitors onto the wells, junctions, MW1's gate
def edit_cells(args):
    touched = {group: 0 for group in WELL_GROUPS}
    wiring = junctions = gates = 0
    result = []
    for line, fields, value in wiring_lines(args.cells):
        if value is not None:
            wiring += 1
            well, group = well_group(fields[1].lower(), fields[2].lower())
            if args.all_wiring:
                continue
            if group:
                touched[group] += 1
                if group in args.remove:
                    continue
                if group == "vss" and args.scale_vss != 1.0:
                    line = f"{fields[0]} {fields[1]} {fields[2]} {value * args.scale_vss:.6g}"
        elif fields and fields[0].startswith("X") and "pfet" in line and len(fields) > 5 \
                and fields[4].lower() in ("nwa", "nwb"):
            well = fields[4].lower()
            if args.no_junctions:
                junctions += 1
                line = re.sub(r"\b(ad|as|pd|ps)=[^ ]+", r"\1=0", line)
            if args.mw1_gate_drop is not None and fields[2].lower() == "vnw":
                gates += 1
                line = re.sub(r"^(\S+ \S+) \S+ ", rf"\1 mw1_gate_{well} ", line)
        result.append(line)

    if wiring == 0:
        fail(f"{args.cells}: no wiring capacitors (not an extracted netlist)")
    for group in args.remove:
        if touched[group] == 0 or (group != "rest" and touched[group] != 2):
            fail(f"{args.cells}: expected 2 well capacitors in group {group}, found {touched[group]}")
    if args.scale_vss != 1.0 and touched["vss"] != 2:
        fail(f"{args.cells}: expected 2 well capacitors to VSS, found {touched['vss']}")
    if args.no_junctions and junctions != 40:
        fail(f"{args.cells}: expected 40 rectifier PMOS fingers, found {junctions}")
    if args.mw1_gate_drop is not None:
        if gates != 12:
            fail(f"{args.cells}: expected 12 MW1 fingers with the gate on VNW, found {gates}")
        ends = [i for i, line in enumerate(result) if line.lower().startswith(".ends")]
        if len(ends) != 1:
            fail(f"{args.cells}: expected one .ends")
        result[ends[0]:ends[0]] = [f"Vmw1_{well} VNW mw1_gate_{well} {args.mw1_gate_drop}" for well in ("nwa", "nwb")]
    with open(args.out, "w") as handle:
        handle.write("\n".join(result) + "\n")


# Sum the wiring capacitance onto each well, by group
def groups(args):
    total = {(well, group): 0.0 for well in ("nwa", "nwb") for group in WELL_GROUPS}
    count = 0
    for line, fields, value in wiring_lines(args.cells):
        if value is not None:
            well, group = well_group(fields[1].lower(), fields[2].lower())
            if well:
                total[(well, group)] += value
                count += 1
    if count == 0:
        fail(f"{args.cells}: no wiring capacitors onto a well")
    for well in ("nwa", "nwb"):
        print(f"well={well} " + " ".join(f"{group}={1e15 * total[(well, group)]:.2f}" for group in WELL_GROUPS))


# Read the probe's wrdata file (one time column, then the probes)
def load(path):
    text = read(path).splitlines()
    if not text:
        fail(f"{path}: empty")
    header = text[0].split()
    if len(header) != 1 + len(PROBES) or header[0].lower() != "time":
        fail(f"{path}: unexpected header: {text[0]}")
    data = {name: [] for name in ["time"] + NODES}
    for number, line in enumerate(text[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            fail(f"{path}:{number}: expected {len(header)} columns: {line}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            fail(f"{path}:{number}: unparsed line: {line}")
        for name, value in zip(["time"] + NODES, values):
            data[name].append(value)
    if len(data["time"]) < 100:
        fail(f"{path}: only {len(data['time'])} points")
    if any(b < a for a, b in zip(data["time"], data["time"][1:])):
        fail(f"{path}: time is not monotonic")
    return data


# Find the rising or falling edges of a phase up to a point
def crossings(data, phase, index, rising=True):
    wave = data[phase]
    high = 0.5 * max(wave)
    if rising:
        return [i for i in range(1, index + 1) if wave[i - 1] < high <= wave[i]]
    return [i for i in range(1, index + 1) if wave[i - 1] >= high > wave[i]]


def peaks(args):
    data = load(args.data)
    time = data["time"]
    last = len(time) - 1
    fields = [f"label={args.label}"]

    # each junction's peak over the whole run
    results = []
    for name, high, low, branch in JUNCTIONS:
        difference = [h - l for h, l in zip(data[high], data[low])]
        index = max(range(len(difference)), key=difference.__getitem__)
        results.append((difference[index], name, branch, index))
        fields += [f"{name}_mv={1000 * difference[index]:.1f}", f"{name}_ns={1e9 * time[index]:.2f}"]

    # the worst junction, the edge before it and the nodes there
    value, name, branch, index = max(results)
    edges = [(time[i], "A") for i in crossings(data, "pha", index)] + [(time[i], "B") for i in crossings(data, "phb", index)]
    if not edges:
        fail(f"{args.data}: no phase edge before the peak")
    edge_time, lifting = max(edges)
    fly, other, well = ("fa", "fb", "nwa") if branch == "A" else ("fb", "fa", "nwb")
    fields += [f"worst={name}", f"worst_mv={1000 * value:.1f}", f"branch={branch}",
               f"worst_ns={1e9 * time[index]:.2f}", f"edge_ns={1e9 * edge_time:.1f}", f"lifting={lifting}",
               f"fly={data[fly][index]:.3f}", f"other={data[other][index]:.3f}", f"well={data[well][index]:.3f}",
               f"vnw={data['vnw'][index]:.3f}", f"iout_ua={1e6 * data['iout'][index]:.1f}",
               f"mw1_vsg={data[fly][index] - data['vnw'][index]:.3f}",
               f"xmo_vsg={data[fly][index] - data[other][index]:.3f}"]

    # the first lift: the branch whose phase rises at the start, up to its phase's fall
    first_a = crossings(data, "pha", last)
    first_b = crossings(data, "phb", last)
    if not first_a or not first_b:
        fail(f"{args.data}: both phases must rise within the run")
    branch = "A" if first_a[0] < first_b[0] else "B"
    phase = "pha" if branch == "A" else "phb"
    rise = min(first_a[0], first_b[0])
    falls = [i for i in crossings(data, phase, last, rising=False) if i > rise]
    if not falls:
        fail(f"{args.data}: the first phase does not fall within the run")
    fly, other, well = ("fa", "fb", "nwa") if branch == "A" else ("fb", "fa", "nwb")
    span = range(rise, falls[0])
    index = max(span, key=lambda i: data[fly][i] - data[well][i])
    follow = (data[well][index] - data[well][0]) / max(data[fly][index] - data[fly][0], 1e-6)
    early = [i for i in span if time[i] - time[rise] <= 5e-9]
    dip = min(early, key=lambda i: data[other][i])
    later = min(span, key=lambda i: abs(time[i] - time[rise] - 10e-9))
    fields += [f"first={branch}", f"first_mv={1000 * (data[fly][index] - data[well][index]):.1f}",
               f"first_ns={1e9 * time[index]:.2f}", f"first_fly={data[fly][index]:.3f}",
               f"first_other={data[other][index]:.3f}", f"first_well={data[well][index]:.3f}",
               f"first_vnw={data['vnw'][index]:.3f}", f"first_iout_ua={1e6 * data['iout'][index]:.1f}",
               f"first_follow={follow:.2f}", f"dip={data[other][dip]:.3f}", f"dip_ns={1e9 * time[dip]:.2f}",
               f"other_10ns={data[other][later]:.3f}"]

    fields += [f"{node}_0={data[node][0]:.3f}" for node in ("fa", "nwa", "nwb")]
    print(" ".join(fields))


# Write the study's tables
POINTS = {"sf_m40": "sf, -40 C, 1.26 V", "sf_cold": "sf_cold (sf, -40 C, 1.14 V, passives low)", "ss_cold": "ss_cold"}
RUNS_A = [("ext", "AB", "extracted, PHA first (as the bench)"), ("ext", "BA", "extracted, PHB first"),
          ("mw1", "AB", "extracted, MW1's gate 0.2 V below VNW"), ("sch", "AB", "schematic, PHA first")]
RUNS_B = [("sch", "schematic"), ("ext", "extracted"),
          ("no_vss", "well to VSS removed (x0)"), ("vss_half", "well to VSS x0.5"), ("vss_double", "well to VSS x2"),
          ("no_vnw", "well to VNW removed"), ("no_own", "own flying node to well removed"),
          ("no_other", "other flying node to well removed"), ("no_well_caps", "every wiring capacitor on a well removed"),
          ("no_wiring", "every wiring capacitor removed"),
          ("no_junctions", "rectifier PMOS junction areas zeroed (as in the schematic)"),
          ("no_junctions_caps", "junction areas zeroed and well capacitors removed"),
          ("ext_sch_wells", "extracted, wells started at the schematic's idle level"),
          ("sch_ext_wells", "schematic, wells started at the extracted idle level"),
          ("sch_gmin", "schematic, idle point solved at gmin 1e-15"),
          ("ext_gmin", "extracted, idle point solved at gmin 1e-15")]
RUNS_C = [("ext", "4 and 4 units"), ("xca", "XCA halved"), ("xcb", "XCB halved")]
JUNCTION_NAMES = {"fa-nwa": "FA - NWA", "vnw-nwa": "VNW - NWA", "fb-nwb": "FB - NWB", "vnw-nwb": "VNW - NWB"}


def fields_of(line):
    record = {}
    for field in line.split():
        key, sep, value = field.partition("=")
        if not sep:
            fail(f"unparsed field {field!r} in: {line}")
        record[key] = value
    return record


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report(args):
    probes = {}
    for line in read(args.peaks).splitlines():
        record = fields_of(line)
        probes[record["label"]] = record
    bench = {}
    for line in read(args.bench).splitlines():
        record = fields_of(line)
        bench[record["bench"]] = record
    wells = [fields_of(line) for line in read(args.groups).splitlines()]

    def get(label):
        if label not in probes:
            fail(f"no probe {label}")
        return probes[label]

    def worst(record):
        return f"{JUNCTION_NAMES[record['worst']]} {record['worst_mv']}"

    def edge(record):
        return f"{record['edge_ns']} ({record['lifting']} lifts)"

    def change(record, reference):
        return f"{float(record['worst_mv']) - float(reference['worst_mv']):+.1f}"

    def bench_figure(name, key):
        if name not in bench or key not in bench[name]:
            fail(f"no bench figure {key} for {name}")
        return bench[name][key]

    out = [
        "# Pump forward-bias cause",
        "",
        "Generated by studies/pump_fwd_cause.sh, do not edit. It was run on "
        f"{args.date} as `{args.command}` with the script of commit {args.script_commit}, and studies the "
        f"pump of commit {args.commit}. The whole study took {args.cost} core-seconds with {args.jobs} jobs.",
        "",
        "Each probe is a copy of the run deck of `signoff sim signoff/rbbgen_sky130.toml pump --samples 0 "
        "--corner C`, with the control block replaced by one start over the first two periods (200 ns) at a "
        "20 ps step. The idle start takes the operating point with VNW held at VDD, and the EN-falling start "
        "has VNW, both flying nodes and both wells at VDD. A peak is the largest of FA - NWA, VNW - NWA, "
        "FB - NWB and VNW - NWB, in mV, and its branch is that of the well. The edge is the last phase that "
        "rose before the peak. Times are in ns and voltages in V.",
        "",
        "## Wiring capacitance onto each well",
        "",
        "From the extracted pump at sf, -40 C, 1.26 V, in fF:",
        "",
        table(["Well", "VSS", "VNW", "Own flying node", "Other flying node", "Rest"],
              [[w["well"].upper(), w["vss"], w["vnw"], w["own"], w["other"], w["rest"]] for w in wells]),
        "",
        "## Junction, edge and branch",
        "",
    ]
    for point in ("sf_m40", "sf_cold"):
        rows = []
        for variant, order, name in RUNS_A:
            label = f"a.{point}.{variant}.fall.{order}"
            if label not in probes:
                continue
            r = probes[label]
            rows.append([name, worst(r), r["worst_ns"], edge(r), r["fa-nwa_mv"], r["fb-nwb_mv"], r["vnw-nwa_mv"],
                         r["vnw-nwb_mv"], r["fly"], r["other"], r["well"], r["vnw"], r["iout_ua"], r["mw1_vsg"],
                         r["xmo_vsg"], r["first_follow"], f"{r['dip']} at {r['dip_ns']}"])
        if not rows:
            fail(f"no probe of question a at {point}")
        out += [f"EN-falling start at {POINTS[point]}. The nodes are read at the worst peak, where the "
                "flying node and well are those of its branch and the other flying node is the gate of its "
                "output switch XMO. The well's follow is its rise over the flying node's rise from the start "
                "to the peak of the first lift. The falling node is the other branch's flying node in the "
                "first 5 ns:", "",
                table(["Run", "Worst", "At", "Edge", "FA - NWA", "FB - NWB", "VNW - NWA", "VNW - NWB",
                       "Flying node", "Other flying node", "Well", "VNW", "Pump current, uA", "MW1 Vsg",
                       "XMO Vsg", "Well's follow", "Falling node's low"], rows), ""]

    out += ["## Extracted capacitances", ""]
    for point in ("sf_m40", "sf_cold"):
        reference = {start: get(f"b.{point}.ext.{start}.AB") for start in ("idle", "fall")}
        rows = []
        for variant, name in RUNS_B:
            row = [name]
            for start in ("idle", "fall"):
                label = f"b.{point}.{variant}.{start}.AB"
                if label not in probes:
                    row += ["", "", "", "", ""] if start == "idle" else ["", "", ""]
                    continue
                r = probes[label]
                row += [worst(r), r["fa-nwa_mv"], change(r, reference[start])]
                if start == "idle":
                    row += [f"{r['fa_0']}, {r['nwa_0']}", r["first_follow"]]
            rows.append(row)
        out += [f"At {POINTS[point]}. The bench reads fwd_mv {bench_figure(point + '_ext', 'fwd_mv')} and "
                f"fwd_fall_mv {bench_figure(point + '_ext', 'fwd_fall_mv')} extracted, "
                f"{bench_figure(point + '_sch', 'fwd_mv')} and {bench_figure(point + '_sch', 'fwd_fall_mv')} "
                "from the schematic. The EN-falling start has FA and NWA at VDD. The well's follow is its rise "
                "over FA's rise from the start to the peak of A's first lift:", "",
                table(["Netlist", "Idle: worst", "Idle: FA - NWA", "Idle: worst against extracted",
                       "Idle: FA and NWA at the start", "Idle: well's follow", "EN-falling: worst",
                       "EN-falling: FA - NWA", "EN-falling: worst against extracted"], rows), ""]

    out += ["## Halved stage capacitor", "",
            "At ss_cold, with XCA or XCB halved in the schematic of a copy (4 MIM units to 2, as the "
            "capacitor fault does) and the pump extracted again. PHB first swaps the phase sources in the "
            "probe deck. The first lift is the flying node over its well in the branch that lifts first, up "
            "to its phase's fall, and the falling node is the other branch's flying node, the gate of the "
            "lifting branch's XMO. The bench's fwd_mv is the idle start over 20 periods and the held run, "
            "with PHA first.", ""]
    rows = []
    for variant, name in RUNS_C:
        for start in ("idle", "fall"):
            for order in ("AB", "BA"):
                r = get(f"c.ss_cold.{variant}.{start}.{order}")
                xmo = float(r["first_fly"]) - float(r["first_other"])
                drop = float(r["first_fly"]) - float(r["first_vnw"])
                rows.append([name, "idle" if start == "idle" else "EN-falling",
                             "PHA first" if order == "AB" else "PHB first", worst(r), r["worst_ns"], edge(r),
                             r["fa-nwa_mv"], r["fb-nwb_mv"], r["vnw-nwa_mv"], r["vnw-nwb_mv"],
                             f"{r['first']} {r['first_mv']} at {r['first_ns']}", f"{r['dip']} at {r['dip_ns']}",
                             r["other_10ns"], r["first_other"], f"{xmo:.3f}", f"{drop:.3f}", r["first_iout_ua"],
                             bench_figure(f"ss_cold_{variant}", "fwd_mv") if start == "idle" and order == "AB" else ""])
    out += [table(["Capacitors", "Start", "Phases", "Worst", "At", "Edge", "FA - NWA", "FB - NWB", "VNW - NWA",
                   "VNW - NWB", "First lift", "Falling node's low", "Falling node at 10 ns",
                   "Falling node at the first lift's peak", "XMO Vsg there", "Flying node - VNW there",
                   "Pump current there, uA", "Bench fwd_mv"], rows), ""]
    print("\n".join(out))


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="action", required=True)

    deck = commands.add_parser("deck")
    deck.add_argument("run_deck")
    deck.add_argument("out")
    deck.add_argument("--start", choices=("idle", "fall"), required=True)
    deck.add_argument("--cells")
    deck.add_argument("--swap", action="store_true")
    deck.add_argument("--well-ic")
    deck.add_argument("--op-gmin")
    deck.add_argument("--data", default="probe.txt")
    deck.add_argument("--step", default="20p")
    deck.add_argument("--stop", default="200n")

    cells = commands.add_parser("cells")
    cells.add_argument("cells")
    cells.add_argument("out")
    cells.add_argument("--remove", nargs="*", default=[], choices=WELL_GROUPS)
    cells.add_argument("--all-wiring", action="store_true")
    cells.add_argument("--scale-vss", type=float, default=1.0)
    cells.add_argument("--no-junctions", action="store_true")
    cells.add_argument("--mw1-gate-drop", type=float)

    peak = commands.add_parser("peaks")
    peak.add_argument("data")
    peak.add_argument("--label", required=True)

    group = commands.add_parser("groups")
    group.add_argument("cells")

    summary = commands.add_parser("report")
    summary.add_argument("peaks")
    summary.add_argument("bench")
    summary.add_argument("groups")
    for option in ("--commit", "--script-commit", "--date", "--cost", "--jobs", "--command"):
        summary.add_argument(option, required=True)

    args = parser.parse_args()
    {"deck": make_deck, "cells": edit_cells, "peaks": peaks, "groups": groups, "report": report}[args.action](args)


if __name__ == "__main__":
    main()
