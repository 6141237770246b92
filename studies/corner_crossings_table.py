#!/usr/bin/env python3
"""Corner crossings table"""
import argparse
import csv
import math
import os
import re
import sys
import tomllib

# figures of a bench's own lines shown beside its rows
FIGURE_TABLES = {"pump": re.compile(r"^(fwd|stress|vnw)|start")}

ROW = re.compile(r"^row (\S+), (met|missed|not measured): (.*)$")
ROW_BODY = re.compile(
    r"^(\S+)(?: ([^\s(]\S*))? \((.+?)\) at (.+?)"
    r"(?:; (\d+) values from (\S+) to (\S+?)(?:, (\d+) outside)?)?$")
FIGURE_LINE = re.compile(r"^(\S+) (\S+) temp=(\S+) vdd=(\S+)( mismatch)?: (.*)$")
PAIR = re.compile(r"^(\w+)=([^\s(]+(?:\(\w+ [^\s)]+\))?)$")
WHERE = re.compile(r"^(\S+) temp=(\S+) vdd=(\S+)(?:, (\w+) of (\d+) samples)?$")
TRAILER = re.compile(r"^Not a sign-off\. Extracted netlists; runs in \S+$")


class StudyError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as err:
        raise StudyError(f"cannot read {path}: {err}")


def load_config(path, seen=()):
    # follow includes from the project's root, as signoff does
    if path in seen:
        raise StudyError(f"{path} includes itself")
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as err:
        raise StudyError(f"{path}: {err}")
    corners, specs = {}, []
    includes = data.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        inner_corners, inner_specs = load_config(inc, seen + (path,))
        corners.update(inner_corners)
        specs.extend(inner_specs)
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    specs.extend(data.get("spec", []))
    return corners, specs


def read_plan(call_dir):
    plan = {}
    for line in read_text(os.path.join(call_dir, "call.txt")).splitlines():
        if line.strip():
            key, sep, value = line.partition("=")
            if not sep:
                raise StudyError(f"{call_dir}/call.txt: unparsed line {line!r}")
            plan[key.strip()] = value.strip()
    for key in ("bench", "corners", "samples", "temps", "vdds", "config"):
        if not plan.get(key):
            raise StudyError(f"{call_dir}/call.txt: no {key}")
    plan["corners"] = plan["corners"].split(",")
    plan["temps"] = [float(t) for t in plan["temps"].split(",")]
    plan["vdds"] = [float(v) for v in plan["vdds"].split(",")]
    plan["samples"] = int(plan["samples"])
    return plan


def point_key(corner, temp, vdd):
    return (corner, float(temp), float(vdd))


def limits_of(spec):
    return spec.get("min"), spec.get("max")


def limit_text(spec):
    low, high = limits_of(spec)
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return ", ".join(parts)


def misses(spec, value):
    # a lone max met only by a negative value is a miss, as signoff judges it
    low, high = limits_of(spec)
    if math.isnan(value):
        return True
    if low is not None and value < low:
        return True
    if high is not None and value > high:
        return True
    return low is None and high is not None and value < 0


def parse_row_body(name, status, body, spec):
    match = ROW_BODY.match(body)
    if not match:
        raise StudyError(f"unparsed row line for {name}: {body!r}")
    value, unit, limit, where, count, _, _, outside = match.groups()
    stated = dict(re.findall(r"at (least|most) (\S+?)(?:,|$)", limit))
    low, high = limits_of(spec)
    for word, bound in (("least", low), ("most", high)):
        if (word in stated) != (bound is not None) or (
                bound is not None and float(stated[word]) != float(bound)):
            raise StudyError(f"row {name}: printed limit '{limit}' is not the configuration's '{limit_text(spec)}'")
    if status == "met":
        outside_count = 0
    elif count is None:
        outside_count = 1
    else:
        outside_count = int(outside or 0)
    return {"name": name, "status": status, "worst": float(value), "unit": unit or "",
            "where": where, "count": int(count) if count else 1, "outside": outside_count}


def expected_rows(specs, bench, samples):
    rows = {}
    for spec in specs:
        figure = spec.get("figure", "")
        if figure.split(".")[0] != bench:
            continue
        if bool(spec.get("samples")) == (samples > 0):
            rows[spec["name"]] = spec
    return rows


def check_call(call_dir):
    """Read one signoff sim call; return its plan, rows, values and figure lines, or raise."""
    plan = read_plan(call_dir)
    corners, specs = load_config(plan["config"])
    for name in plan["corners"]:
        if name not in corners:
            raise StudyError(f"{call_dir}: corner {name} is not in {plan['config']}")
    wanted = expected_rows(specs, plan["bench"], plan["samples"])
    if not wanted:
        raise StudyError(f"{call_dir}: {plan['config']} has no row on bench {plan['bench']}")
    points = [point_key(c, t, v) for c in plan["corners"] for t in plan["temps"] for v in plan["vdds"]]

    rc_text = read_text(os.path.join(call_dir, "rc")).strip()
    if not re.fullmatch(r"\d+", rc_text):
        raise StudyError(f"{call_dir}: no exit status")
    rc = int(rc_text)

    # read every printed line; anything unknown stops the study
    rows, figures, mismatch_lines, trailer = {}, {}, set(), False
    for line in read_text(os.path.join(call_dir, "sim.out")).splitlines():
        if not line.strip():
            continue
        row = ROW.match(line)
        if row:
            name, status, body = row.groups()
            if status == "not measured":
                raise StudyError(f"{call_dir}: row {name} not measured: {body}")
            if name in rows:
                raise StudyError(f"{call_dir}: row {name} printed twice")
            spec = wanted.get(name)
            if spec is None:
                spec = next((s for s in specs if s["name"] == name), None)
                if spec is None:
                    raise StudyError(f"{call_dir}: row {name} is not in {plan['config']}")
                # the mismatch call also prints the bench's nominal rows, read in the call without samples
                parse_row_body(name, status, body, spec)
                continue
            rows[name] = parse_row_body(name, status, body, spec)
            continue
        if line.startswith("row "):
            raise StudyError(f"{call_dir}: unparsed row line: {line}")
        fig = FIGURE_LINE.match(line)
        if fig and fig.group(1) == plan["bench"]:
            _, corner, temp, vdd, mismatch, body = fig.groups()
            key = point_key(corner, temp, vdd)
            # signoff shows the first 30 figures of a run, and the figure tables need all of them
            if re.search(r" and \d+ more$", body):
                raise StudyError(f"{call_dir}: the figure line at {corner} temp={temp} vdd={vdd} is cut short: {body[-40:]}")
            pairs = {}
            for item in body.split(", "):
                pair = PAIR.match(item)
                if not pair:
                    raise StudyError(f"{call_dir}: run at {corner} temp={temp} vdd={vdd} gave no figures: {body}")
                pairs[pair.group(1)] = pair.group(2)
            if mismatch:
                mismatch_lines.add(key)
            else:
                if key in figures:
                    raise StudyError(f"{call_dir}: two figure lines at {corner} temp={temp} vdd={vdd}")
                figures[key] = pairs
            continue
        if TRAILER.match(line):
            trailer = True
            continue
        raise StudyError(f"{call_dir}: unrecognised line: {line}")

    if not trailer:
        raise StudyError(f"{call_dir}: no closing line on extracted netlists")
    if not rows:
        raise StudyError(f"{call_dir}: no row lines")
    missing = sorted(set(wanted) - set(rows))
    if missing:
        raise StudyError(f"{call_dir}: rows not printed: {', '.join(missing)}")
    if rc not in (0, 1) or (rc == 1 and not any(r["status"] == "missed" for r in rows.values())):
        raise StudyError(f"{call_dir}: signoff sim exited {rc}")
    lines_needed = mismatch_lines if plan["samples"] else set(figures)
    for key in points:
        if key not in lines_needed:
            raise StudyError(f"{call_dir}: no figure line at {key[0]} temp={key[1]:g} vdd={key[2]:g}")

    # one value a row and point, on the extracted netlists
    values = {name: {} for name in rows}
    try:
        with open(os.path.join(call_dir, "so", "spec", "values.csv"), newline="") as f:
            records = list(csv.DictReader(f))
    except OSError as err:
        raise StudyError(f"{call_dir}: no values: {err}")
    for record in records:
        name = record.get("row")
        if name not in values:
            continue
        where = WHERE.match(record.get("where") or "")
        if not where:
            raise StudyError(f"{call_dir}: values.csv: unparsed point {record.get('where')!r} of {name}")
        corner, temp, vdd, statistic, count = where.groups()
        key = point_key(corner, temp, vdd)
        if key not in points:
            raise StudyError(f"{call_dir}: values.csv: {name} at a point not asked for: {record['where']}")
        if key in values[name]:
            raise StudyError(f"{call_dir}: values.csv: {name} twice at {record['where']}")
        if plan["samples"] and (count is None or int(count) != plan["samples"]):
            raise StudyError(f"{call_dir}: values.csv: {name} at {record['where']}: not {plan['samples']} samples")
        if record.get("netlist") != "layout":
            raise StudyError(f"{call_dir}: values.csv: {name} at {record['where']} not on the extracted netlist")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise StudyError(f"{call_dir}: values.csv: {name} at {record['where']}: value {record.get('value')!r}")
        values[name][key] = (value, statistic)

    for name, row in rows.items():
        absent = [k for k in points if k not in values[name]]
        if absent:
            corner, temp, vdd = absent[0]
            raise StudyError(f"{call_dir}: {name} has no value at {len(absent)} points, first {corner} temp={temp:g} vdd={vdd:g}")
        own = sum(misses(wanted[name], v) for v, _ in values[name].values())
        if own != row["outside"]:
            raise StudyError(f"{call_dir}: {name}: {own} points read as missed against {row['outside']} in the row line")

    return {"plan": plan, "corners": corners, "specs": wanted, "rows": rows,
            "values": values, "figures": figures, "points": points}


def read_cost(call_dir):
    lines = read_text(os.path.join(call_dir, "time")).strip().splitlines()
    fields = lines[-1].split() if lines else []
    if len(fields) != 3:
        raise StudyError(f"{call_dir}: unparsed time line {lines[-1] if lines else ''!r}")
    wall, user, system = (float(x) for x in fields)
    return wall, user + system


def passives(corner):
    parts = [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    return ", ".join(parts) if parts else "nominal"


def where_text(where):
    match = WHERE.match(where)
    if not match:
        raise StudyError(f"unparsed point {where!r}")
    corner, temp, vdd, _, _ = match.groups()
    return f"{corner}, {float(temp):g} C, {float(vdd):g} V"


def number(value):
    return f"{value:.6g}"


def point_cells(corner_name, corners, key):
    corner = corners[corner_name]
    return [corner_name, corner["process"], passives(corner), f"{key[1]:g}", f"{key[2]:g}"]


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(row) + " |" for row in rows]
    return out


def write_table(kit_dir, kit, command, commit, date, cores, out_path):
    calls = sorted(d for d in os.listdir(kit_dir) if os.path.isdir(os.path.join(kit_dir, d)))
    if not calls:
        raise StudyError(f"{kit_dir}: no calls")
    results, costs, wall = [], [], 0.0
    for name in calls:
        path = os.path.join(kit_dir, name)
        results.append(check_call(path))
        call_wall, call_cores = read_cost(path)
        wall += call_wall
        costs.append(call_cores)
    core_seconds = sum(costs)

    seen_rows = set()
    for result in results:
        for name in result["rows"]:
            if name in seen_rows:
                raise StudyError(f"row {name} is read in two calls")
            seen_rows.add(name)

    kit_title = {"sky130": "SKY130", "sg13g2": "SG13G2"}.get(kit, kit)
    n_points = sum(len(r["points"]) for r in results)
    temps = sorted({k[1] for r in results for k in r["points"]})
    vdds = sorted({k[2] for r in results for k in r["points"]})
    own_lists = sorted({name for r in results for name, spec in r["specs"].items()
                        if name in r["rows"] and "corners" in spec})
    lines = [
        f"Generated by `{command}` at commit {commit} on {date}; do not edit it, rerun the command to refresh it.",
        "",
        f"# Corner crossings, {kit_title}",
        "",
        "Each bench below ran on the extracted netlists at every crossing of its corners with "
        f"{' and '.join(f'{t:g}' for t in temps)} C and VDD {' and '.join(f'{v:g}' for v in vdds)} V. "
        "A corner lends only its process and passives, because the study sets temperature and supply. "
        f"The study took {core_seconds:.0f} core-seconds (user and system time of its signoff sim calls, "
        f"extraction included) and {wall:.0f} s of wall time with -j {cores}, for {n_points} points.",
        "",
    ]
    if own_lists:
        lines += [f"Rows with their own corner list ({', '.join(own_lists)}) ran at every crossing too, "
                  "because the study's corner list replaces each row's.", ""]
    calls_table = []
    for result, cost in zip(results, costs):
        plan = result["plan"]
        calls_table.append([plan["bench"], str(plan["samples"]), ", ".join(plan["corners"]),
                            str(len(result["points"])), f"{cost:.0f}"])
    lines += table(["Bench", "Mismatch samples", "Corners", "Points", "Core-seconds"], calls_table)
    lines += ["", "## Summary", ""]
    summary = []
    for result in results:
        plan = result["plan"]
        for name, row in result["rows"].items():
            spec = result["specs"][name]
            missed = sum(misses(spec, v) for v, _ in result["values"][name].values())
            kind = " (stretch)" if spec.get("stretch") else ""
            samples = f", {plan['samples']} samples" if plan["samples"] else ""
            summary.append([name + kind, plan["bench"] + samples, limit_text(spec), row["unit"],
                            number(row["worst"]), where_text(row["where"]), f"{missed} of {len(result['points'])}"])
    lines += table(["Row", "Bench", "Limit", "Unit", "Worst", "Where", "Missed"], summary)

    for result in results:
        pattern = FIGURE_TABLES.get(result["plan"]["bench"])
        if pattern is None or result["plan"]["samples"]:
            continue
        names = []
        for key in result["points"]:
            names += [n for n in result["figures"][key] if pattern.search(n) and n not in names]
        if not names:
            raise StudyError(f"bench {result['plan']['bench']} printed none of its table's figures")
        rows = [point_cells(key[0], result["corners"], key) +
                [result["figures"][key].get(n, "none") for n in names] for key in result["points"]]
        lines += ["", f"## Figures of the {result['plan']['bench']} bench", ""]
        lines += table(["Corner", "Process", "Passives", "Temp (C)", "VDD (V)"] + names, rows)

    lines += ["", "## Rows at each point"]
    for result in results:
        for name, row in result["rows"].items():
            spec = result["specs"][name]
            unit = f" ({row['unit']})" if row["unit"] else ""
            rows = []
            for key in result["points"]:
                value, statistic = result["values"][name][key]
                shown = number(value) + (f" ({statistic})" if statistic else "")
                rows.append(point_cells(key[0], result["corners"], key) +
                            [shown, limit_text(spec), "missed" if misses(spec, value) else "met"])
            lines += ["", f"### {name}{unit}", ""]
            lines += table(["Corner", "Process", "Passives", "Temp (C)", "VDD (V)", "Value", "Limit", "Status"], rows)

    text = "\n".join(lines) + "\n"
    partial = out_path + ".partial"
    with open(partial, "w") as f:
        f.write(text)
    os.replace(partial, out_path)
    return results


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="what", required=True)
    check = sub.add_parser("check")
    check.add_argument("call_dir")
    write = sub.add_parser("write")
    write.add_argument("kit_dir")
    write.add_argument("--kit", required=True)
    write.add_argument("--command", required=True)
    write.add_argument("--commit", required=True)
    write.add_argument("--date", required=True)
    write.add_argument("--cores", required=True)
    write.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        if args.what == "check":
            result = check_call(args.call_dir)
            read_cost(args.call_dir)
            for name, row in result["rows"].items():
                print(f"  {name}: worst {number(row['worst'])} {row['unit']} at {row['where']}, "
                      f"{row['outside']} of {len(result['points'])} missed")
        else:
            write_table(args.kit_dir, args.kit, args.command, args.commit, args.date, args.cores, args.out)
            print(f"  wrote {args.out}")
    except StudyError as err:
        print(f"corner_crossings: FAIL {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
