import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/python')
sys.path[:0] = [KIT, os.path.join(KIT, 'pycell4klayout-api/source/python')]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GDS = os.path.join(ROOT, 'build/gds/int1.gds')
PNG = os.path.join(ROOT, 'doc/plots/int1_layout.png')
LYP = os.path.join(KIT, '..', 'tech', 'sg13g2.lyp')
NETLISTS = [os.path.join(ROOT, 'spice/int1.spice')] + [
    os.path.join(ROOT, 'build/netlist', name + '.spice')
    for name in ('ota1', 'chopper', 'bootsw', 'hvnand2', 'hvinv')]

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0),
    'pSD': (14, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0),
    'Metal3': (30, 0), 'NWell': (31, 0), 'ThickGateOx': (44, 0), 'Via3': (49, 0),
    'Metal4': (50, 0), 'Metal4.pin': (50, 2), 'Via4': (66, 0), 'Metal5': (67, 0),
    'TopVia1': (125, 0), 'TopMetal1': (126, 0),
}

GRID = 0.005
TRACK = 0.6        # pitch of M3 tracks and M4 risers
FINGER_MAX = 4.0   # widest finger, so that every row stays low
INSTANCE_MAX = 30  # um of fingers in one PCell, so that N+ stays within 20 um of a tie (LU.b)
GAP = 0.6          # between devices of one row
WELL_GAP = 3.6     # between NWells on different nets (NW.b1 and the PCell's 0.62 um margins)
TIE_EVERY = 12.0
UNIT_X = 21.0   # pitch of the capacitor slots; the row pitch follows the tracks between rows
MIDDLE = (13 * UNIT_X + 18.2) / 2   # axis of the array, between slots 6 and 7
SUMMING = {'BP', 'BN', 'VGA', 'VGB', 'OIP', 'OIN', 'OIP/r', 'OIN/r'}   # charge put on these nets ends on Cf1
# ota1's outputs and what they must not kick; CMC moves with the output common mode and must
# not kick BN, which sets the tail and the sinks
OUTPUT = {'OOP', 'OON', 'xota.BPC', 'xota.BNC', 'xota.XP', 'xota.XN', 'xota.CMC', 'xota.BN'}
TWINS = [('OOP', 'OON'), ('xota.XP', 'xota.XN')]
# The input chopper joins each of OIP and OIN to both sides, so in the mirrored rows the part
# of each right of the axis is wired as a net of its own (OIP/r, OIN/r), which joins the rest
# below them through a riser of its own.
SPLIT = ('OIP', 'OIN')
MIRRORED = [('BP', 'BN'), ('VGA', 'VGB'), ('OIP', 'OIN/r'), ('OIN', 'OIP/r'), ('V1P', 'V1N'),
            ('xota.XP', 'xota.XN'), ('xota.FP', 'xota.FN'), ('VINP', 'VINN'), ('REFL', 'REFH'), ('REFHB', 'REFLB'),
            ('xbap.GATE', 'xban.GATE'), ('xbap.X', 'xban.X'), ('xbap.STACK', 'xban.STACK'),
            ('xbbp.GATE', 'xbbn.GATE'), ('xbbp.X', 'xbbn.X'), ('xbbp.STACK', 'xbbn.STACK'), ('TAP', 'TAN'), ('TBP', 'TBN'), ('OOP', 'OON'),
            ('xbap.BOOT', 'xban.BOOT'), ('xbap.BOTTOM', 'xban.BOTTOM'), ('xbbp.BOOT', 'xbbn.BOOT'),
            ('xbbp.BOTTOM', 'xbbn.BOTTOM'), ('xota.SPA', 'xota.SNA'), ('xota.SPB', 'xota.SNB')]
# The switches of the summing nodes, each P-side device with its N-side twin, from the outer
# end of the row to the axis.
SUMMING_SWITCHES = {
    'nmos': [('xchin.XM3', 'xchin.XM1'), ('xchin.XM7', 'xchin.XM5'), ('xmrsan', 'xmrsbn'),
             ('xmbp2', 'xmbn2'), ('xmbp1', 'xmbn1')],
    'pmos': [('xchin.XM8', 'xchin.XM6'), ('xchin.XM4', 'xchin.XM2'), ('xmrsap', 'xmrsbp')]}
# The switches of the sampling nodes, and the bootstrapped input switches, the same way
SAMPLING_SWITCHES = {
    'nmos': [('xmzapn', 'xmzann'), ('xmzbpn', 'xmzbnn'), ('xmlap', 'xmhan'), ('xmlbp', 'xmhbn')],
    'pmos': [('xmzapp', 'xmzanp'), ('xmzbpp', 'xmzbnp'), ('xmhap', 'xmlan'), ('xmhbp', 'xmlbn')]}
BOOTSTRAPPED = [('xbap.', 'xban.'), ('xbbp.', 'xbbn.')]
EXTRA_TWINS = [('xbap.XCB', 'xban.XCB'), ('xbbp.XCB', 'xbbn.XCB'), ('xota.XC1', 'xota.XC2'), ('xota.XC3', 'xota.XC4')]


# NETLIST

def read_subckts():
    subckts = {}
    for path in NETLISTS:
        lines = []
        for raw in open(path):
            raw = raw.rstrip('\n')
            if raw.startswith('+') and lines:
                lines[-1] += ' ' + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith('*'):
                continue
            key = words[0].lower()
            if key == '.subckt':
                current = {'ports': words[2:], 'elements': []}
                subckts[words[1]] = current
            elif key.startswith('.ends'):
                current = None
            elif current is not None and key.startswith('x'):
                nets = [w for w in words[1:] if '=' not in w]
                params = dict(w.lower().split('=') for w in words[1:] if '=' in w)
                current['elements'].append((words[0], nets[:-1], nets[-1], params))
    return subckts


def value(text):
    scale = {'u': 1.0, 'n': 1e-3, 'p': 1e-6}
    match = re.match(r'([0-9.eE+-]+)([unp]?)', text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def flatten(subckts, name, prefix='', mapping=None):
    mapping = mapping or {}
    devices = []
    for element, nets, model, params in subckts[name]['elements']:
        nets = [mapping.get(n, prefix + n) for n in nets]
        if model in subckts:
            inner = dict(zip(subckts[model]['ports'], nets))
            devices += flatten(subckts, model, prefix + element + '.', inner)
        elif model in ('sg13_hv_nmos', 'sg13_hv_pmos'):
            devices.append({'name': prefix + element, 'kind': model[-4:], 'd': nets[0], 'g': nets[1],
                            's': nets[2], 'b': nets[3], 'w': value(params['w']), 'l': value(params['l']),
                            'm': int(params.get('m', 1)), 'ng': int(params.get('ng', 1))})
        elif model == 'rhigh':
            devices.append({'name': prefix + element, 'kind': 'rhigh', 'a': nets[0], 'b': nets[1],
                            'w': value(params['w']), 'l': value(params['l'])})
        elif model == 'cap_cmim':
            devices.append({'name': prefix + element, 'kind': 'cmim', 'top': nets[0], 'bottom': nets[1],
                            'w': value(params['w']), 'l': value(params['l'])})
        # the drawn wiring replaces the cparasitic wire loads
    return devices


# DRAWING PRIMITIVES

class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('int1')
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (round(v / GRID) * GRID for v in (x0, y0, x1, y1))
        self.top.shapes(self.index[layer]).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, 'SG13_dev', params)
        if cell is None:
            raise SystemExit('no PCell ' + name)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def shapes_of(self, cell, layer):
        dbu = self.layout.dbu
        return [s.box.to_dtype(dbu) for s in cell.shapes(self.layout.layer(*LAYERS[layer])).each()
                if s.is_box()]

    def via(self, layer, x, y, below, above):
        half = 0.095
        self.box(layer, x - half, y - half, x + half, y + half)
        for metal in (below, above):
            self.box(metal, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def label(self, text, x, y):
        self.box('Metal4.pin', x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.index['Metal4.pin']).insert(pya.DText(text, pya.DTrans(x, y)))
        self.top.shapes(self.index['Metal4']).insert(pya.DText(text, pya.DTrans(x, y)))


# CHANNELS AND RISERS
# A channel is a band of horizontal M3 tracks. Each terminal reaches its net's track by a
# vertical M2 stub, or by an M5 strip in the capacitor array. Nets that leave a channel,
# and every port, go on through a vertical M4 riser near their terminals.

class Channel:
    def __init__(self, name, metal='Metal2'):
        self.name = name
        self.metal = metal
        self.taps = []     # (net, x, y_from)
        self.y0 = None
        self.tracks = {}
        self.rows = 0
        self.mirrored = False
        self.joins = set()   # nets with a track here but no terminal

    def add(self, net, x, y_from):
        self.taps.append((net, x, y_from))

    def nets(self):
        return sorted({net for net, _, _ in self.taps} | self.joins)

    def height(self):
        return 1.0 + TRACK * max(1, self.rows or len(self.nets()))

    def track_y(self, net):
        return self.y0 + 0.5 + TRACK * self.tracks[net]


# DEVICES

def fold(device):
    per_unit = max(1, math.ceil(device['w'] / FINGER_MAX - 1e-9)) if device['ng'] == 1 else device['ng']
    # more fingers until each is on the grid, so that the drawn width is exact
    while device['ng'] == 1 and abs(device['w'] / per_unit / GRID - round(device['w'] / per_unit / GRID)) > 1e-6:
        per_unit += 1
    finger = round(device['w'] / per_unit, 3)
    fingers = per_unit * device['m']
    pitch = device['l'] + 0.38
    most = max(1, int(INSTANCE_MAX // pitch))
    pieces = []
    while fingers:
        count = min(most, fingers)
        pieces.append((finger, count))
        fingers -= count
    return pieces


class Row:
    def __init__(self, kind, devices, wells=False):
        self.kind = kind
        self.devices = devices
        self.wells = wells
        self.items = []    # ('mos', device, finger, count, x, mirrored) or ('tie', net, x)
        self.left = 0.0
        self.width = 0.0
        self.height = 0.0

    def pieces(self):
        for entry in self.devices:
            if isinstance(entry, tuple):
                # a matched pair, one finger an instance, in the order ABBA
                first, second = entry
                fingers = [f for f, count in fold(first) for _ in range(count)]
                for index, finger in enumerate(fingers):
                    pair = (first, second) if index % 2 == 0 else (second, first)
                    for device in pair:
                        yield device, finger, 1
            else:
                for finger, count in fold(entry):
                    yield entry, finger, count

    def plan(self):
        x = 0.0
        last_tie = -1e9
        body = None
        for device, finger, count in self.pieces():
            if device['b'] != body and body is not None:
                x += WELL_GAP - GAP
            if device['b'] != body or x - last_tie > TIE_EVERY:
                self.items.append(('tie', device['b'], x))
                last_tie = x
                x += 1.0 + GAP
            body = device['b']
            self.items.append(('mos', device, finger, count, x, False))
            self.height = max(self.height, finger)
            x += count * (device['l'] + 0.38) + 0.3 + GAP
        self.items.append(('tie', body, x))
        self.width = x + 1.0
        self.height = max(self.height, 1.0)


class MirrorRow(Row):
    # The P-side devices are placed left of the array's axis and their N-side twins as the
    # mirror image, so that each summing node's wiring is the mirror of its twin's.
    def __init__(self, kind, pairs):
        super().__init__(kind, [first for first, _ in pairs])
        self.twins = {first['name']: second for first, second in pairs}
        self.bodies = {first['b']: second['b'] for first, second in pairs}

    def plan(self):
        super().plan()
        inner = self.items[-1][1]
        gap = GAP if self.bodies.get(inner, inner) == inner else WELL_GAP
        offset = MIDDLE - gap / 2 - self.width
        items = []
        for item in self.items:
            if item[0] == 'tie':
                _, net, x = item
                items += [('tie', net, x + offset), ('tie', self.bodies.get(net, net), 2 * MIDDLE - x - offset - 1.0)]
            else:
                _, device, finger, count, x, _ = item
                footprint = count * (device['l'] + 0.38) + 0.3
                items += [('mos', device, finger, count, x + offset, False),
                          ('mos', self.twins[device['name']], finger, count, 2 * MIDDLE - x - offset - footprint, True)]
        self.items = sorted(items, key=lambda item: item[-2] if item[0] == 'mos' else item[2])
        self.left = offset
        self.width = 2 * (MIDDLE - offset)


def draw_row(drawing, row, y, below, above):
    if row.kind == 'rhigh':
        draw_resistors(drawing, row, y, below, above)
        return
    extents = []   # (x0, x1, body) of every tie and device
    for item in row.items:
        if item[0] == 'tie':
            _, net, x = item
            drawing.box('Activ', x, y, x + 1.0, y + 1.0)
            drawing.box('Cont', x + 0.42, y + 0.42, x + 0.58, y + 0.58)
            drawing.box('Metal1', x + 0.35, y + 0.35, x + 0.65, y + 0.65)
            if row.kind == 'nmos':
                drawing.box('pSD', x - 0.1, y - 0.1, x + 1.1, y + 1.1)
            drawing.via('Via1', x + 0.5, y + 0.5, 'Metal1', 'Metal2')
            below.add(net, x + 0.5, y + 0.5)
            extents.append((x, x + 1.0, net))
            continue
        _, device, finger, count, x, mirrored = item
        cell = drawing.pcell('nmosHV' if row.kind == 'nmos' else 'pmosHV',
                             {'w': '%.3fu' % (finger * count), 'l': '%.3fu' % device['l'], 'ng': count}, x, y)
        stripes = sorted(drawing.shapes_of(cell, 'Metal1'), key=lambda b: b.left)
        polys = sorted(drawing.shapes_of(cell, 'GatPoly'), key=lambda b: b.left)
        top = y + finger
        for index, stripe in enumerate(stripes):
            order = len(stripes) - 1 - index if mirrored else index
            net = device['s'] if order % 2 == 0 else device['d']
            xs = x + stripe.center().x
            drawing.via('Via1', xs, y + 0.155, 'Metal1', 'Metal2')
            below.add(net, xs, y + 0.155)
        left, right = x + polys[0].left, x + polys[-1].right
        drawing.box('GatPoly', left, top + 0.17, right, top + 0.48)
        for poly in polys:
            xc = x + poly.center().x
            drawing.box('Cont', xc - 0.08, top + 0.25, xc + 0.08, top + 0.41)
        first, last = x + polys[0].center().x, x + polys[-1].center().x
        drawing.box('Metal1', first - 0.13, top + 0.20, last + 0.13, top + 0.46)
        xg = x + polys[(len(polys) - 1) // 2 if mirrored else len(polys) // 2].center().x
        drawing.via('Via1', xg, top + 0.40, 'Metal1', 'Metal2')
        above.add(device['g'], xg, top + 0.40)
        extents.append((x, x + stripes[-1].right, device['b']))
    drawing.box('ThickGateOx', row.left - 0.8, y - 0.8, row.left + row.width + 0.8, y + row.height + 0.8)
    if row.kind == 'pmos':
        groups = []
        for x0, x1, net in sorted(extents):
            if groups and groups[-1][0] == net:
                groups[-1][2] = max(groups[-1][2], x1)
            else:
                groups.append([net, x0, x1])
        for net, x0, x1 in groups:
            drawing.box('NWell', x0 - 0.62, y - 0.62, x1 + 0.62, y + row.height + 0.62)
        runs = []
        for item in row.items:
            if item[0] == 'mos':
                _, device, finger, count, x, _ = item
                x1 = x + count * (device['l'] + 0.38) + 0.3
                if runs and runs[-1][1] >= x - GAP - 0.01:
                    runs[-1][1] = x1
                else:
                    runs.append([x, x1])
        for x0, x1 in runs:
            drawing.box('pSD', x0 - 0.18, y - 0.4, x1 + 0.18, y + row.height + 0.4)


# RESISTORS
# The rhigh bars lie on their side in two lines, the chain of VR in the lower one. The lower
# line is tapped from the channel below and the upper line from the channel above.

RES_GAP = 2.0     # between bars, end to end and line to line
RES_LINE = 4
RES_HEADS = 1.22  # the PCell's contact heads at both ends
RES_SIDES = 0.4   # and its implant margins across the bar


class ResistorRow:
    kind = 'rhigh'

    def __init__(self, devices):
        self.devices = devices
        self.items = []    # (device, x, line)
        self.width = 0.0
        self.height = 0.0

    def plan(self):
        for index, device in enumerate(self.devices):
            line, column = divmod(index, RES_LINE)
            x = 1.0 + line * RES_GAP + column * (device['l'] + RES_HEADS + RES_GAP)
            self.items.append((device, x, line))
            self.width = max(self.width, x + device['l'] + RES_HEADS + 1.0)
            self.height = (line + 1) * (device['w'] + RES_SIDES) + line * RES_GAP


def draw_resistors(drawing, row, y, below, above):
    for device, x, line in row.items:
        cell = drawing.layout.create_cell('rhigh', 'SG13_dev', {
            'w': '%.3fu' % device['w'], 'l': '%.3fu' % device['l'], 'b': 0})
        if cell is None:
            raise SystemExit('no PCell rhigh')
        # turned a quarter, the bar runs along x from its first terminal
        bottom = y + line * (device['w'] + RES_SIDES + RES_GAP)
        turned = cell.dbbox().transformed(pya.DTrans(pya.DTrans.R270))
        trans = pya.DTrans(pya.DTrans.R270, pya.DPoint(x - turned.left, bottom - turned.bottom))
        drawing.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        pads = sorted((trans * box for box in drawing.shapes_of(cell, 'Metal1')), key=lambda b: b.left)
        channel = below if line == 0 else above
        for net, pad in zip((device['a'], device['b']), pads):
            xc, yc = pad.center().x, pad.center().y
            drawing.via('Via1', xc, yc, 'Metal1', 'Metal2')
            channel.add(net, xc, yc)


# CAPACITOR ARRAY

def cap_slots(devices):
    by_name = {d['name']: d for d in devices}
    sampling = {
        'AP': ['xcap1', 'xcap2'], 'BP': ['xcbp1', 'xcbp2'],
        'AN': ['xcan1', 'xcan2'], 'BN': ['xcbn1', 'xcbn2']}
    # Each side takes its own half of the array, and the N side is the mirror image of the P
    # side, so that every wire of one side has a twin on the other. Within a side, halves A and B
    # and the feedback units share one centroid.
    half = [['F', 'F', 'A', 'B', 'F', 'F'], ['F', 'F', 'B', 'A', 'F', 'F']]
    taken = {key: list(names) for key, names in sampling.items()}
    feedback = {'P': ['xcfa%d' % i for i in range(1, 9)], 'N': ['xcfb%d' % i for i in range(1, 9)]}
    slots = {}
    for row in range(2):
        for column, key in enumerate(half[row]):
            for side, slot in (('P', column + 1), ('N', 12 - column)):
                name = feedback[side].pop(0) if key == 'F' else taken[key + side].pop(0)
                slots[(row + 2, slot)] = by_name[name]
    dummy = {'name': 'dummy', 'kind': 'cmim', 'top': 'VSS', 'bottom': 'VSS', 'w': 18.2, 'l': 18.2}
    for row in range(1, 5):
        for column in range(14):
            slots.setdefault((row, column), dummy)
    # the bootstrap and CMFB capacitors take the row nearest their transistors
    # and one larger than a slot goes beyond the last column
    extras = [d for d in devices if d['kind'] == 'cmim' and '.' in d['name']]
    small = {d['name']: d for d in extras if d['w'] < UNIT_X - 2.0}
    names = set(small)
    column = 0
    for first, second in EXTRA_TWINS:
        if first in small and second in small:
            slots[(0, column)] = small.pop(first)
            slots[(0, 13 - column)] = small.pop(second)
            column += 1
    for device in small.values():
        slots[(0, column)] = device
        column += 1
    column = 14
    for device in (d for d in extras if d['name'] not in names):
        slots[(0, column)] = device
        column += math.ceil((device['w'] + 3.0) / UNIT_X)
    return slots


def draw_caps(drawing, slots, y_base, pitch, gaps):
    for (row, column), device in sorted(slots.items()):
        width, height = device['w'], device['l']
        mirrored = 7 <= column <= 13
        x = 2 * MIDDLE - (13 - column) * UNIT_X - width if mirrored else column * UNIT_X
        y = y_base + row * pitch
        drawing.pcell('cmim', {'w': '%.2fu' % device['w'], 'l': '%.2fu' % device['l']}, x, y)
        # bottom plate: an M5 strip down into the gap below
        gaps[row].add(device['bottom'], x + 1.5 if mirrored else x + width - 1.5, ('down', y - 0.6))
        # Top plate: a TopMetal1 tab onto an M5 island in the gap above. A plate taller than a
        # slot has its tab beyond the gaps that it covers, so its strip goes on to the next one.
        tx = x + width - 2.5 if mirrored else x + 2.5
        above = row + 1 + math.ceil((height - 18.8) / pitch)
        drawing.box('TopMetal1', tx - 0.82, y + height - 0.4, tx + 0.82, y + height + 1.9)
        drawing.box('TopVia1', tx - 0.21, y + height + 1.06, tx + 0.21, y + height + 1.48)
        gaps[above].add(device['top'], tx, ('up', y + height + 0.96))


def draw_cap_strips(drawing, gap):
    for net, x, (direction, y_from) in gap.taps:
        yt = gap.track_y(net)
        if direction == 'down':
            drawing.box('Metal5', x - 0.5, y_from, x + 0.5, yt - 0.3)
        else:
            drawing.box('Metal5', x - 0.5, y_from, x + 0.5, yt + 0.3)
        drawing.via('Via4', x, yt, 'Metal4', 'Metal5')
        drawing.via('Via3', x, yt, 'Metal3', 'Metal4')
        drawing.box('Metal4', x - 0.25, yt - 0.25, x + 0.25, yt + 0.25)  # M4.d area


# ROUTING

def split_sides(channels):
    for channel in channels:
        if channel.mirrored:
            channel.taps = [(net + '/r' if net in SPLIT and x > MIDDLE else net, x, y_from)
                            for net, x, y_from in channel.taps]
    # each part joins the rest of its net in the last channel below the mirrored rows
    [c for c in channels if not c.mirrored][-1].joins = set(SPLIT)


def riser_names(channel, net):
    # OIP/r and OIN/r join their nets below the mirrored rows, and the mirror riser of a
    # common net (NET/m) lands only in the mirrored rows and the array
    names = [net] + [net + '/r'] * (net in SPLIT and not channel.mirrored)
    return names + [net + '/m'] * (channel.mirrored or channel.metal == 'Metal5')


def span(channel, net, risers):
    # Both halves of a differential net run over the same length, so that each has the
    # same ground capacitance and passes the same neighbours.
    names = {net}
    for first, second in TWINS:
        if net in (first, second) and first in channel.nets() and second in channel.nets() \
                and not channel.mirrored:
            names = {first, second}
    xs = [x for n, x, _ in channel.taps if n in names]
    xs += [risers[r] for n in names for r in riser_names(channel, n) if r in risers]
    # a net common to both sides of a mirrored row runs as far to one side as to the other
    if channel.mirrored and not any(net in pair for pair in MIRRORED):
        xs += [2 * MIDDLE - x for x in xs]
    return min(xs), max(xs)


def assign_tracks(channels, risers):
    # Left-edge packing. A summing-node net keeps two free tracks on either side along
    # its length, so that no clock runs beside it. Between capacitor rows and in the mirrored
    # rows the two nets of a pair share one track, each on its own side of the axis.
    for channel in channels:
        rows = []
        nets = channel.nets()
        twins = {}
        if channel.metal == 'Metal5' or channel.mirrored:
            for first, second in MIRRORED:
                if first in nets and second in nets and \
                        span(channel, first, risers)[1] < MIDDLE < span(channel, second, risers)[0]:
                    twins[first], twins[second] = second, first
        order = sorted(nets, key=lambda n: span(channel, n, risers))
        if channel.metal == 'Metal5':
            # The summing nodes take the lowest tracks, nearest the top plates that they serve,
            # in an order that couples each side only to itself and VGA to VGB. VSS runs between
            # them and the bottom plates, a free track away, so that every summing node has the
            # same capacitance to ground.
            if twins.get('BP') == 'BN' and twins.get('VGA') == 'VGB':
                fixed = [['BP', 'BN'], ['VGA', 'VGB']]
            else:
                fixed = [[n] for n in ('BP', 'VGA', 'VGB', 'BN') if n in order]
            fixed += [[], ['VSS']] if 'VSS' in order else []
            for index, group in enumerate(fixed):
                for net in group:
                    channel.tracks[net] = index
                rows.append([(-1e9, 1e9, False)])
        for net in order:
            if net in channel.tracks:
                continue
            group = [net] + ([twins[net]] if net in twins else [])
            quiet = net in SUMMING or net in OUTPUT

            def clashes(index, guarded, start, end):
                if not 0 <= index < len(rows):
                    return False
                return any(a - TRACK - 0.3 < end and start < b + TRACK + 0.3 and (guarded or q)
                           for a, b, q in rows[index])

            def fits(index):
                for member in group:
                    start, end = span(channel, member, risers)
                    if clashes(index, True, start, end) or \
                            any(clashes(index + k, quiet, start, end) for k in (-2, -1, 1, 2)):
                        return False
                return True

            index = 0
            while not fits(index):
                index += 1
            while index >= len(rows):
                rows.append([])
            for member in group:
                start, end = span(channel, member, risers)
                rows[index].append((start, end, quiet))
                channel.tracks[member] = index
        channel.rows = len(rows)


def place_risers(channels, gaps, ports, forbidden):
    # Each riser goes near the middle of its net's terminals, on a free M4 slot. A riser
    # that reaches the capacitor array keeps clear of the via stacks there, and a summing
    # node's runs in a gap between two columns of capacitors, never under another net's
    # plate. A summing-node riser keeps ten free slots on either side. The two nets of a
    # mirrored pair in the array rise at mirror images of each other about its axis.
    terminals = {}
    for channel in channels + gaps:
        for net, x, _ in channel.taps:
            terminals.setdefault(net, []).append(x)
    spans = {}
    for channel in channels + gaps:
        for net in channel.nets():
            spans[net] = spans.get(net, 0) + 1
    nets = sorted(n for n in terminals if spans[n] > 1 or n in ports)
    nets += [p for p in ports if p not in nets]
    capped = {n for g in gaps for n in g.nets()}
    mirrored = {n for c in channels if c.mirrored for n in c.nets()}
    twins = {first: second for first, second in MIRRORED
             if ({first, second} <= capped or {first, second} <= mirrored) and {first, second} <= set(nets)}
    paired = set(twins) | set(twins.values())
    taken = set()
    risers = {}

    left = min(x for xs in terminals.values() for x in xs) + 0.5
    order = sorted(nets, key=lambda n: (n not in SUMMING, n not in paired, n not in OUTPUT, n not in mirrored,
                                        -len(terminals.get(n, []))))
    for net in order:
        if net in risers or net in twins.values():
            continue
        xs = sorted(terminals.get(net, [0.0]))
        target = round(xs[len(xs) // 2] / TRACK)
        guard = 10 if net in SUMMING else 3 if net in OUTPUT else 0
        twin = twins.get(net)
        if net in mirrored and net not in paired:
            # A net common to both sides gets a second riser, the mirror image of its first,
            # so that what one crosses on one side the other crosses on the other.
            twin = net + '/m'
        if twin:
            target = min(target, round((2 * MIDDLE - target * TRACK) / TRACK), round((MIDDLE - 2.0) / TRACK))
        for step in range(4000):
            slot = target + (step + 1) // 2 * (1 if step % 2 else -1)
            x = slot * TRACK
            places = [x] + [2 * MIDDLE - x] * bool(twin)
            if twin and x > MIDDLE - 1.0:
                continue
            near = range(-max(guard, 1), max(guard, 1) + 1)
            if x < min(0.5, left) or any(round(p / TRACK) + k in taken for p in places for k in near):
                continue
            if net in SUMMING and net in capped and abs((x - 19.8) / UNIT_X - round((x - 19.8) / UNIT_X)) > 0.01:
                continue
            if net in capped and any(abs(p - f) < 0.8 for f in forbidden for p in places):
                continue
            break
        else:
            raise SystemExit('no free riser slot for ' + net)
        for p, name in zip(places, [net, twin]):
            taken.update(round(p / TRACK) + k for k in range(-guard, guard + 1))
            risers[name] = p
    return risers


def draw_channel(drawing, channel, risers):
    for net in channel.nets():
        yt = channel.track_y(net)
        xs = span(channel, net, risers)
        # Tracks are as wide as the via pads, so that two pads leave no notch, and long
        # enough for M3.d.
        x0, x1 = min(xs) - 0.145, max(xs) + 0.145
        if x1 - x0 < 0.6:
            x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
        drawing.box('Metal3', x0, yt - 0.145, x1, yt + 0.145)
        for name in riser_names(channel, net):
            if name in risers:
                drawing.via('Via3', risers[name], yt, 'Metal3', 'Metal4')
    if channel.metal != 'Metal2':
        return
    for net, x, y_from in channel.taps:
        yt = channel.track_y(net)
        drawing.box('Metal2', x - 0.1, min(y_from, yt), x + 0.1, max(y_from, yt))
        drawing.via('Via2', x, yt, 'Metal2', 'Metal3')


# OTA

# The core of ota1 is drawn in mirrored rows about the array's axis, its OUTP side (OOP, XP, FP)
# left and its OUTN side right, so that each output passes the cascode bias and the folding
# nodes as its twin does. A device common to both sides is split in halves, one each side. The
# servo devices serve neither side and take rows of their own below the core, where no output
# runs. Any device added to ota1 later goes to the end of a servo row.
OTA_CORE = [
    ('nmos', [('XMN4', 'XMN3'), ('XMN2', 'XMN1'), ('XMC2', 'XMC1')]),
    ('nmos', [('XMS1N', 'XMS2N'), ('XMS3N', 'XMS4N'), ('XMS5N', 'XMS6N'), ('XMS7N', 'XMS8N'),
              ('XMB2', 'XMB2'), ('XMI2', 'XMI1'), ('XMT', 'XMT')]),
    ('pmos', [('XMS1P', 'XMS2P'), ('XMS3P', 'XMS4P'), ('XMS5P', 'XMS6P'), ('XMS7P', 'XMS8P'),
              ('XMC4', 'XMC3'), ('XMP2', 'XMP1'), ('XMB1', 'XMB1'), ('XMB0', 'XMB0')])]
OTA_SERVO = [('nmos', ['XMA3', 'XMA1', 'XMA2', 'XMRC', 'XMRS']), ('pmos', ['XMA4', 'XMA5', 'XMA6', 'XMRP'])]


def ota_rows(devices):
    ota = {d['name'][5:]: d for d in devices if d['name'].startswith('xota.') and d['kind'] in ('nmos', 'pmos')}
    used = set()
    core = []
    for kind, names in OTA_CORE:
        pairs = []
        for first, second in names:
            if first == second:
                device = ota[first]
                if device['m'] % 2:
                    raise SystemExit('%s has an odd m and cannot be split in halves' % device['name'])
                half = dict(device, m=device['m'] // 2)
                pairs.append((half, half))
            else:
                pairs.append((ota[first], ota[second]))
            used.update((first, second))
        core.append(MirrorRow(kind, pairs))
    servo = []
    for kind, names in OTA_SERVO:
        servo.append(Row(kind, [ota[n] for n in names if n in ota]))
        used.update(names)
    for name, device in ota.items():
        if name not in used:
            servo[device['kind'] == 'pmos'].devices.append(device)
    resistors = sorted((d for d in devices if d['name'].startswith('xota.') and d['kind'] == 'rhigh'),
                       key=lambda d: int(re.sub(r'\D', '', d['name'])))
    return servo + [ResistorRow(resistors)] + core


# BLOCK

def main():
    subckts = read_subckts()
    ports = subckts['int1']['ports']
    devices = flatten(subckts, 'int1')
    mos = [d for d in devices if d['kind'] in ('nmos', 'pmos')]
    boot = [d for d in mos if re.match(r'xb[ab][pn]\.', d['name'])]
    by_name = {d['name']: d for d in mos}

    def pairs_of(table, kind):
        return [(by_name[first], by_name[second]) for first, second in table[kind]]

    bootstrapped = {kind: [(d, by_name[second + d['name'][len(first):]])
                           for first, second in BOOTSTRAPPED for d in boot
                           if d['name'].startswith(first) and d['kind'] == kind] for kind in ('nmos', 'pmos')}
    paired = {name for table in (SUMMING_SWITCHES, SAMPLING_SWITCHES)
              for pairs in table.values() for pair in pairs for name in pair}
    rest = [d for d in mos if not d['name'].startswith('xota.') and d not in boot and d['name'] not in paired]
    # The bootstrapped switches sit below the OTA, away from the summing-node switches,
    # because their inner nets swing by more than the supply.
    rows = [MirrorRow(kind, bootstrapped[kind]) for kind in ('nmos', 'pmos')] + ota_rows(devices) + [
        Row('nmos', [d for d in rest if d['kind'] == 'nmos']),
        Row('pmos', [d for d in rest if d['kind'] == 'pmos'])] + [
        MirrorRow(kind, pairs_of(table, kind)) for table in (SAMPLING_SWITCHES, SUMMING_SWITCHES)
        for kind in ('nmos', 'pmos')]
    for row in rows:
        row.plan()

    # channels below (sources and drains) and above (gates) each row
    drawing = Drawing()
    channels = []
    pairs = []
    for index, row in enumerate(rows):
        below, above = Channel('sd%d' % index), Channel('g%d' % index)
        below.mirrored = above.mirrored = isinstance(row, MirrorRow)
        pairs.append((below, above))
        channels += [below, above]

    # the rows are drawn once the channel heights are known
    slots = cap_slots(devices)
    gaps = [Channel('cap%d' % i, metal='Metal5') for i in range(6)]
    probe = Drawing()
    for row, (below, above) in zip(rows, pairs):
        draw_row(probe, row, 0.0, below, above)
    split_sides(channels)
    draw_caps(probe, slots, 0.0, 30.0, gaps)

    forbidden = [x for gap in gaps for _, x, _ in gap.taps]
    risers = place_risers(channels, gaps, ports, forbidden)
    assign_tracks(channels + gaps, risers)

    for channel in channels + gaps:
        channel.taps = []
    y = 0.0
    for row, (below, above) in zip(rows, pairs):
        below.y0 = y
        y += below.height() + 1.0
        draw_row(drawing, row, y, below, above)
        y += row.height + 1.2
        above.y0 = y
        y += above.height() + 1.6
    split_sides(channels)
    y_caps = y + 1.0 + max(g.height() for g in gaps) + 1.0
    pitch = 18.8 + 1.5 + max(g.height() for g in gaps) + 1.0
    draw_caps(drawing, slots, y_caps, pitch, gaps)
    gaps[0].y0 = y_caps - 0.6 - gaps[0].height()
    for row in range(1, 6):
        gaps[row].y0 = y_caps + (row - 1) * pitch + 18.8 + 1.5
    for channel in channels + gaps:
        draw_channel(drawing, channel, risers)
    for gap in gaps:
        draw_cap_strips(drawing, gap)

    # Port risers run down to the lower edge, which keeps the clocks out of the capacitor
    # array, and carry their labels there.
    lowest = min(c.y0 for c in channels if c.mirrored)
    for net, x in risers.items():
        main = net[:-2] if net.endswith('/m') else net
        ys = [c.track_y(n) for c in channels + gaps for n in c.tracks if main in riser_names(c, n)]
        y0 = -1.0 if main in ports else min(ys)
        y1 = max(ys) if ys else 1.0
        if net != main:
            y0 = max(y0, lowest)
        drawing.box('Metal4', x - 0.1, y0 - 0.145, x + 0.1, y1 + 0.145)
        if net in ports and net == main:
            drawing.label(net, x, y0)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    plot(GDS)
    outline = drawing.top.dbbox()
    print('int1: %d devices, %.1f x %.1f um' % (len(devices), outline.width(), outline.height()))


def plot(path):
    view = pya.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 900, 720)


if __name__ == '__main__':
    main()
