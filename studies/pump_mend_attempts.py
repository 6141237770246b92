#!/usr/bin/env python3
# Pump mend attempts on the extracted netlist
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile

LOCKED = ['tt', 'ss_cold', 'ff_hot', 'sf', 'fs']
KEYS = ['fwd_worst_mv', 'fwd_mv', 'fwd_fall_mv', 'fwd_low_mv', 'stress_worst_mv', 'iout_ua',
        'packet_mv', 'eff_pct', 'vnw_start_mv', 'settle_err_pct', 'held_periods']
DEVICE = re.compile(r'^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+) (.*) w=([\d.]+) l=([\d.]+)$')


def role(d, g, s, b):
    """Name a rectifier PMOS of the extracted pump by its terminals."""
    if b not in ('nwa', 'nwb'):
        return None
    fly, other = ('fa', 'fb') if b == 'nwa' else ('fb', 'fa')
    if g == 'VNW' and {d, s} == {b, fly}:
        return 'mw1'
    if g == fly and {d, s} == {b, 'VNW'}:
        return 'mw2'
    if g == other and {d, s} == {fly, 'VNW'}:
        return 'mo'
    return None


def lines_map(text, change):
    out = []
    for line in text.splitlines():
        m = DEVICE.match(line)
        out.extend(change(line, m) if m else [line])
    return '\n'.join(out) + '\n'


def low_threshold(roles):
    def change(line, m):
        x, d, g, s, b, model, geo, w, l = m.groups()
        if model == 'sky130_fd_pr__pfet_01v8' and role(d, g, s, b) in roles:
            return [f'{x} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8_lvt {geo} w={w} l=0.35']
        return [line]
    return lambda text: lines_map(text, change)


def gate_follower(scale, replace):
    # a well switch beside MW1 (or MW1 itself) with its gate on the other flying node
    def change(line, m):
        x, d, g, s, b, model, geo, w, l = m.groups()
        if role(d, g, s, b) != 'mw1':
            return [line]
        other = 'fb' if b == 'nwa' else 'fa'
        moved = f'{x}g {d} {other} {s} {b} {model} {geo} w={float(w) * scale:g} l={l}'
        return [moved] if replace else [line, moved]
    return lambda text: lines_map(text, change)


def slow_lift(text):
    # the second driver stage's pull-up at half width: slower lifting edges
    def change(line, m):
        x, d, g, s, b, model, geo, w, l = m.groups()
        if model == 'sky130_fd_pr__pfet_01v8' and g in ('da', 'db') and 'VDD' in (d, s):
            return [f'{x} {d} {g} {s} {b} {model} {geo} w={float(w) / 2:g} l={l}']
        return [line]
    return lines_map(text, change)


def scaled(roles, factor, length=None):
    # rectifier devices of ROLES at FACTOR times their width, junctions included, or at LENGTH
    def change(line, m):
        x, d, g, s, b, model, geo, w, l = m.groups()
        if role(d, g, s, b) not in roles:
            return [line]
        geo = ' '.join(f"{k}={float(v) * factor:g}" for k, v in (kv.split('=') for kv in geo.split()))
        return [f'{x} {d} {g} {s} {b} {model} {geo} w={float(w) * factor:g} l={length or l}']
    return lambda text: lines_map(text, change)


def second_stage(kind, factor):
    # the driver's second stage, NMOS pull-down or PMOS pull-up, at FACTOR times its width
    def change(line, m):
        x, d, g, s, b, model, geo, w, l = m.groups()
        rail = 'VSS' if kind == 'nfet' else 'VDD'
        if kind in model and g in ('da', 'db') and rail in (d, s) and {d, s} & {'ba', 'bb'}:
            geo = ' '.join(f"{k}={float(v) * factor:g}" for k, v in (kv.split('=') for kv in geo.split()))
            return [f'{x} {d} {g} {s} {b} {model} {geo} w={float(w) * factor:g} l={l}']
        return [line]
    return lambda text: lines_map(text, change)


def stress_other_gate(deck):
    # a follower gated by the other flying node adds its gate-to-well voltage to the stress
    old = 'max(abs(nwa-fa), abs(nwb-fb))'
    if deck.count(old) != 1:
        raise SystemExit('pump_mend_attempts: the run deck has no single stress term to extend')
    return deck.replace(old, 'max(max(abs(nwa-fa), abs(nwb-fb)), max(abs(nwa-fb), abs(nwb-fa)))')


ATTEMPTS = {
    'base': ('the pump as extracted', lambda t: t, None),
    'follower': ('a second well follower beside MW1, W=24, gate on the other flying node',
                 gate_follower(1.0, False), stress_other_gate),
    'mw1_gate': ('MW1 with its gate on the other flying node instead of VNW',
                 gate_follower(1.0, True), stress_other_gate),
    'slow_lift': ('second driver stage pull-up at half width (slower lift)', slow_lift, None),
    'lvt_mo': ('XMO low-threshold (pfet_01v8_lvt, L=0.35)', low_threshold({'mo'}), None),
    'lvt_mw1': ('MW1 low-threshold', low_threshold({'mw1'}), None),
    'lvt_mw': ('MW1 and MW2 low-threshold', low_threshold({'mw1', 'mw2'}), None),
    'lvt_all': ('XMO, MW1 and MW2 low-threshold', low_threshold({'mo', 'mw1', 'mw2'}), None),
    # variants around the chosen mend, run on its own extraction (--commit of the mend)
    'mo_wide': ('XMO 1.5 times as wide', scaled({'mo'}, 1.5), None),
    'mo_long': ('XMO at L=0.5', scaled({'mo'}, 1.0, '0.5'), None),
    'mw_narrow': ('MW1 and MW2 a third as wide', scaled({'mw1', 'mw2'}, 1 / 3), None),
    'drive_n_weak': ('second stage NMOS at two thirds of its width', second_stage('nfet', 2 / 3), None),
    'drive_p_strong': ('second stage PMOS at four thirds of its width', second_stage('pfet', 4 / 3), None),
}


def figures(log):
    values = {}
    for m in re.finditer(r'^(\w+)\s*=\s*([-+0-9.eE]+)\s*$', log, re.M):
        values[m.group(1)] = float(m.group(2))
    return values


def run_point(runs, init, work, attempt, point):
    _, edit, bench = ATTEMPTS[attempt]
    folder = os.path.join(work, attempt, point)
    shutil.copytree(os.path.join(runs, point), folder)
    path = os.path.join(folder, 'cells.spice')
    with open(path) as f:
        cells = f.read()
    changed = edit(cells)
    if attempt != 'base' and changed == cells:
        raise SystemExit(f'pump_mend_attempts: {attempt} changed nothing in {point}')
    with open(path, 'w') as f:
        f.write(changed)
    if bench:
        deck = os.path.join(folder, 'run.sp')
        with open(deck) as f:
            text = bench(f.read())
        with open(deck, 'w') as f:
            f.write(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=init)
    done = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=600)
    values = figures(done.stdout)
    missing = [k for k in KEYS if k not in values]
    if missing:
        raise SystemExit(f'pump_mend_attempts: {attempt} at {point} printed no {", ".join(missing)}')
    return point, values


def worst(res, key, points, pick):
    return pick((res[p][key], p) for p in points)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('out', help='the --out folder of signoff sim ... pump')
    ap.add_argument('-j', type=int, default=1)
    ap.add_argument('--attempts', default=','.join(list(ATTEMPTS)[:8]))
    ap.add_argument('--points', help='run folders to run, comma-separated (default: every one)')
    args = ap.parse_args()
    runs = os.path.join(args.out, 'spec', 'pump')
    init = os.path.join(args.out, 'spice')
    if not os.path.isdir(runs) or not os.path.isfile(os.path.join(init, '.spiceinit')):
        raise SystemExit(f'pump_mend_attempts: no pump runs under {args.out}')
    attempts = args.attempts.split(',')
    unknown = [a for a in attempts if a not in ATTEMPTS]
    if unknown:
        raise SystemExit(f'pump_mend_attempts: no attempt {", ".join(unknown)}')

    # one run a distinct deck: a locked corner that equals one of its crossings runs once
    decks = {}
    for point in sorted(os.listdir(runs)):
        with open(os.path.join(runs, point, 'run.sp')) as f:
            body = f.read().split('\n', 1)[1]
        decks.setdefault(body, []).append(point)
    if args.points:
        chosen = args.points.split(',')
        unknown = [p for p in chosen if not any(p in names for names in decks.values())]
        if unknown:
            raise SystemExit(f'pump_mend_attempts: no run folder {", ".join(unknown)}')
        decks = {body: [n for n in names if n in chosen] for body, names in decks.items()}
        decks = {body: names for body, names in decks.items() if names}
    points = [names[0] for names in decks.values()]
    alias = {name: names[0] for names in decks.values() for name in names}
    locked = [c for c in LOCKED if c in alias]
    if not args.points and len(locked) != len(LOCKED):
        raise SystemExit('pump_mend_attempts: a locked corner has no run')

    work = tempfile.mkdtemp(prefix='pump_mend_')
    print(f'# {len(points)} runs an attempt in {work}', file=sys.stderr)
    for attempt in attempts:
        with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
            res = dict(pool.map(lambda p: run_point(runs, init, work, attempt, p), points))
        every = sorted(alias)
        res = {name: res[alias[name]] for name in every}
        print(f'\n### {attempt}: {ATTEMPTS[attempt][0]}\n')
        print('| point | ' + ' | '.join(KEYS) + ' |')
        print('|---' * (len(KEYS) + 1) + '|')
        for p in every:
            print(f'| {p} | ' + ' | '.join(f'{res[p][k]:.2f}' for k in KEYS) + ' |')
        fwd = worst(res, 'fwd_worst_mv', every, max)
        fwd_locked = worst(res, 'fwd_worst_mv', locked, max) if locked else (float('nan'), 'none')
        stress = worst(res, 'stress_worst_mv', every, max)
        iout = worst(res, 'iout_ua', every, min)
        packet = worst(res, 'packet_mv', every, max)
        print(f'\n{attempt}: fwd_worst_mv = {fwd[0]:.2f} at {fwd[1]}; at the locked corners '
              f'{fwd_locked[0]:.2f} at {fwd_locked[1]}; stress_worst_mv = {stress[0]:.1f} at '
              f'{stress[1]}; iout_ua least {iout[0]:.3f} at {iout[1]}; packet_mv = {packet[0]:.2f} '
              f'at {packet[1]}')
        sys.stdout.flush()


if __name__ == '__main__':
    main()
