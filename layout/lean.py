import os
import re
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from clista.coupling import logical_lines  # noqa: E402

# Every coupling onto the summing nodes is kept, because an unequal one is an offset,
# and so is every coupling between two of the near nets (the plates of Cs1 and Cf1, the
# OTA outputs, ota1 and its bias). A near net keeps its couplings to other nets from
# 0.1 fF, and all other couplings are kept from 1 fF; the rest go to ground. Magic
# writes inner nets in lower case.
SUMMING = {'bp', 'bn', 'vga', 'vgb', 'oip', 'oin'}
NEAR = {'tap', 'tbp', 'tan', 'tbn', 'oop', 'oon', 'v1p', 'v1n', 'ib'}
NEAR_PREFIX = 'xota_'
NEAR_THRESHOLD = 0.1e-15
THRESHOLD = 1e-15
GROUND = 'VSS'
MOS = ('sg13_hv_nmos', 'sg13_hv_pmos', 'sg13_lv_nmos', 'sg13_lv_pmos')
SUMMED = ('ad', 'as', 'pd', 'ps')


def number(text):
    scale = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6}
    match = re.fullmatch(r'([-+0-9.eE]+)(meg|[fpnumk])?', text.lower())
    if not match:
        raise ValueError(f'not a number: {text}')
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def kept(a, b, value):
    nets = {a.lower(), b.lower()}
    if nets & SUMMING:
        return True
    near = [net in NEAR or net.startswith(NEAR_PREFIX) for net in nets]
    if all(near):
        return True
    if any(near):
        return value >= NEAR_THRESHOLD
    return value >= THRESHOLD


def read(path):
    with open(path) as handle:
        return logical_lines(handle.read())


def lean(lines):
    head, tail, others = None, None, []
    groups = defaultdict(list)
    couplings = defaultdict(float)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        key = words[0].lower()
        if key == '.subckt':
            head = line
        elif key.startswith('.ends'):
            tail = line
        elif key.startswith('c'):
            a, b, value = words[1], words[2], number(words[3])
            a, b = (GROUND if n == '0' else n for n in (a, b))
            if a != b:
                couplings[tuple(sorted((a, b)))] += value
        elif key.startswith('x'):
            nets = [w for w in words[1:] if '=' not in w]
            params = dict(w.split('=', 1) for w in words[1:] if '=' in w)
            model = nets.pop()
            if model in MOS:
                drain, gate, source, bulk = nets
                if drain > source:
                    drain, source = source, drain
                    params['ad'], params['as'] = params['as'], params['ad']
                    params['pd'], params['ps'] = params['ps'], params['pd']
                groups[(model, drain, gate, source, bulk, params['w'], params['l'])].append(params)
            elif model == 'cap_cmim' and nets[0] == nets[1]:
                continue   # dummy unit, shorted at both ends
            else:
                others.append(line)
        else:
            others.append(line)
    if head is None or tail is None:
        raise ValueError('no subcircuit')

    out = [head]
    for index, ((model, drain, gate, source, bulk, width, length), members) in enumerate(sorted(groups.items())):
        fingers = sum(int(p.get('m', 1)) for p in members)
        sums = {k: sum(number(p[k]) for p in members) / fingers for k in SUMMED}
        out.append(f'XM{index} {drain} {gate} {source} {bulk} {model} w={width} l={length} '
                   + ' '.join(f'{k}={sums[k]:.4g}' for k in SUMMED) + f' m={fingers} pre_layout=0')
    out += others

    ground = defaultdict(float)
    couples = []
    for (a, b), value in sorted(couplings.items()):
        if GROUND in (a, b):
            ground[b if a == GROUND else a] += value
        elif kept(a, b, value):
            couples.append((a, b, value))
        else:
            ground[a] += value
            ground[b] += value
    for index, (net, value) in enumerate(sorted(ground.items())):
        out.append(f'CG{index} {net} {GROUND} {value:.5g}')
    for index, (a, b, value) in enumerate(couples):
        out.append(f'CC{index} {a} {b} {value:.5g}')
    out.append(tail)
    return out


def main(source, target):
    out = lean(read(source))
    with open(target, 'w') as handle:
        handle.write('* int1, lean extraction written by layout/lean.py from Magic\'s netlist\n')
        handle.write('\n'.join(out) + '\n')


if __name__ == '__main__':
    main(*sys.argv[1:3])
