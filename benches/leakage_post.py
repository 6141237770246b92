#!/usr/bin/env python3
"""Array leakage from ngspice's device table"""
import math
import os
import sys

PARAMS = ("id", "vgs", "vds", "ibs", "ibd")


def fail(msg):
    print(f"leakage_post: {msg}", file=sys.stderr)
    sys.exit(1)


def read_show(path):
    # blocks of "device", "model" and one line a parameter, up to three devices a block
    try:
        with open(path) as f:
            lines = [line.split() for line in f if line.strip()]
    except OSError as err:
        fail(f"cannot read {path}: {err}")
    devices = []
    block = None
    for words in lines:
        key = words[0]
        if key.startswith("BSIM"):
            continue
        if key == "device":
            block = [{"name": name} for name in words[1:]]
            devices.extend(block)
            continue
        if block is None:
            fail(f"{path}: a line before the first device line: {' '.join(words)}")
        if len(words) != len(block) + 1:
            fail(f"{path}: {key} has {len(words) - 1} values for {len(block)} devices")
        for dev, value in zip(block, words[1:]):
            if key == "model":
                dev["model"] = value
                continue
            if key not in PARAMS:
                fail(f"{path}: unknown row {key}")
            try:
                dev[key] = float(value)
            except ValueError:
                fail(f"{path}: {key} of {dev['name']} is not a number: {value}")
            if not math.isfinite(dev[key]):
                fail(f"{path}: {key} of {dev['name']} is {value}")
    if not devices:
        fail(f"{path}: no devices")
    for dev in devices:
        missing = [k for k in ("model",) + PARAMS if k not in dev]
        if missing:
            fail(f"{path}: {dev['name']} lacks {', '.join(missing)}")
        if "pshort" in dev["model"]:
            dev["p"] = True
        elif "nshort" in dev["model"]:
            dev["p"] = False
        else:
            fail(f"{path}: {dev['name']} has model {dev['model']}, neither pshort nor nshort")
    return devices


def pfet_currents(devices, vdd):
    # an off PFET has its gate on one of its terminals, the one on VDDA; an on PFET of a
    # cell has its gate on the cell's low node, near the source line
    pfets = [d for d in devices if d["p"]]
    if not pfets:
        fail("no PFET in the device table")
    off = [d for d in pfets if min(abs(d["vgs"]), abs(d["vgs"] - d["vds"])) < vdd / 4]
    if 2 * len(off) != len(pfets):
        fail(f"{len(off)} of {len(pfets)} PFETs are off; a cell holding its state has one of two")
    channel = sum(abs(d["id"]) for d in off)
    junction = sum(abs(d["ibs"]) + abs(d["ibd"]) for d in pfets)
    return len(pfets), len(off), channel, junction


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set to a number")
    n, n_off, ch_vdd, _ = pfet_currents(read_show(os.path.join(folder, "show_vdd.txt")), vdd)
    n_hi, n_off_hi, ch_hi, junction_hi = pfet_currents(read_show(os.path.join(folder, "show_hi.txt")), vdd)
    if (n, n_off) != (n_hi, n_off_hi):
        fail(f"the two tables differ: {n_off} of {n} off, then {n_off_hi} of {n_hi}")
    if ch_vdd <= 0 or ch_hi <= 0:
        fail(f"channel current {ch_vdd} and {ch_hi} A: not both positive")
    print(f"pfets = {n}")
    print(f"pfets_off = {n_off}")
    print(f"ich_vdd_pa = {ch_vdd * 1e12:.6g}")
    print(f"ich_hi_pa = {ch_hi * 1e12:.6g}")
    print(f"ijunc_hi_pa = {junction_hi * 1e12:.6g}")
    print(f"cut_ratio = {ch_vdd / ch_hi:.6g}")


if __name__ == "__main__":
    main()
