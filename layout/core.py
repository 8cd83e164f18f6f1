import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = globals().get('out') or (sys.argv[1] if len(sys.argv) > 1 else 'build/gds/ormvel_core.gds')
NETLISTS = globals().get('netlists') or os.path.join(ROOT, 'build', 'xschem')

# PLACEMENT TABLES
# A row lists its units left to right. ('XM1', 2) splits XM1 into two parallel units of half width,
# and ('dummy', 'XM1') is a unit of XM1's size with every terminal on the row's supply.
SCBA = {
    'ormvel_scba_a': ('mos', [
        ('nmos', ['XM3', 'XM5', 'XM12', 'XM10']),
        ('pmos', ['XM1', 'XM4', 'XM6', 'XM13', 'XM11', 'XM8']),
    ], ['a_p', 'VDD', 'a_q'], ['VSS', 'AP', 'APB', 'AQ', 'AQB', 'PP', 'PPB', 'PQ', 'PQB', 'RPB', 'RQB',
                               'VSS', 'IN', 'VSS', 'PRE', 'VSS'], [
        ['a_p', 'VSS', 'PRE', 'IN', 'VSS', 'a_q', 'VSS'],
        ['a_p', 'VDD', 'PRE', 'IN', 'VDD', 'a_q', 'VDD'],
    ]),
    'ormvel_scba_caps': ('array', [
        ['dummy', 'dummy', 'dummy', 'dummy', 'dummy'],
        ['dummy', 'XC2P1', 'XC1P', 'XC2P2', 'dummy'],
        ['dummy', 'XC2Q1', 'XC1Q', 'XC2Q2', 'dummy'],
        ['dummy', 'dummy', 'dummy', 'dummy', 'dummy'],
    ]),
    'ormvel_scba_x': ('mos', [
        ('pmos', ['XM2', 'XM7', 'XM14', 'XM9']),
    ], ['G'], ['x_p', 'VDD', 'x_q', 'VDD'], [
        ['x_p', 'VDD', 'G', 'VDD', 'x_q', 'VDD'],
    ]),
}

# In the switch block the phase spines come first and VSS guard spines stand between them, IN and
# PRE. In alphabetical order IN ran beside PP and AQB and PRE beside PQB and RPB, about 4 fF each
# over the block's height; in the minus attenuator IN is FB, so each pre-charge and hold edge
# kicked OUT by up to 0.7 mV in one path's periods and not in the other's.

# Leaf channels from the blocks upwards. A supply named between two nets is a shield track that is
# tied to every spine of that supply it crosses.
LEAF_CHANNEL = {
    'ormvel_scba': ['VDD', 'a_p', 'VDD', 'a_q', 'VDD', 'x_p', 'VDD', 'x_q', 'VDD'],
}

INPUT = {
    'ormvel_input_mos': ('mos', [
        ('nmos', [('dummy', 'XM1'), ('XM1', 2), ('XM2', 2), ('dummy', 'XM1'), 'XM0',
                  ('dummy', 'XM7'), ('XM7', 2), ('XM8', 2), ('dummy', 'XM7')]),
        ('pmos', [('dummy', 'XM3'), ('XM3', 2), ('XM4', 2), ('dummy', 'XM3'), 'XM5', 'XM6']),
    ], ['INN']),
    'ormvel_input_cap': ('caps', ['XC1']),
}

GAIN = {
    'ormvel_gain_mos': ('mos', [
        ('nmos', ['XM1']),
        ('pmos', ['XM2', 'XM3', 'XM4', 'XM5', 'XM6', 'XM7', 'XM8', 'XM9', 'XM10', 'XM11']),
    ]),
    'ormvel_gain_res': ('res', ['XR1']),
    'ormvel_gain_cap': ('caps', ['XC1']),
}

OUTPUT = {
    'ormvel_output_mos': ('mos', [
        ('nmos', ['XM4', 'XM5', 'XM7', 'XM1', 'XM17', 'XM19', 'XM21', 'XM23', 'XM25', 'XM9', 'XM11', 'XM14', 'XM16']),
        ('pmos', ['XM3', 'XM6', 'XM8', 'XM2', 'XM18', 'XM20', 'XM22', 'XM24', 'XM26', 'XM10', 'XM12', 'XM13', 'XM15']),
    ]),
    # 1.3 mm each: segments of at most 100 um side by side keep each to 16 (81.25 um, on the
    # drawing grid), where rows of 52 segments of 25 um made 208 devices in the extracted netlist.
    'ormvel_output_micro': ('res', ['XR9', 'XR10', 'XR11', 'XR12'], 100.0),
    'ormvel_output_res': ('res', ['XR1', 'XR2', 'XR3', 'XR4', 'XR5', 'XR6', 'XR7', 'XR8']),
    'ormvel_output_cap': ('caps', ['XC1', 'XC2']),
}

LEAVES = {'ormvel_scba': SCBA, 'ormvel_input': INPUT, 'ormvel_gain': GAIN, 'ormvel_output': OUTPUT}

# Leaves left to right; xatn is mirrored so that both G wires run the same way into the input pair.
ORDER = [('xoutput', False), ('xgain', False), ('xatp', False), ('xinput', False), ('xatn', True)]

# Channel tracks from the leaves upwards: G first and the phase lines last, with the supplies between.
# A name such as 'VSS/input' is a narrow shield track of that supply. INP beside FB across the whole
# core coupled 92 fF, so every pre-charge dip of the pin reached OUT, and the phase lines beside VCP
# kicked the cascodes' bias; both pairs now have a shield between them.
CHANNEL = [('GPOS', 'GNEG'), 'Z1', 'K', 'OUT', 'VSS', 'VDD', 'INP', 'VSS/input', 'FB', 'VSS/feedback',
           'FASTS', 'MICRO', 'VBN', 'VBP', 'VCP', 'VSS/bias',
           'RP', 'RPB', 'PP', 'PPB', 'AP', 'APB', 'GP', 'GPB', 'RQ', 'RQB', 'PQ', 'PQB', 'AQ', 'AQB', 'GQ', 'GQB']
SUPPLIES = ('VDD', 'VSS')

# LAYERS
LAYERS = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Metal2': (10, 0),
          'Via1': (19, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Metal3.pin': (30, 2), 'Metal3.text': (30, 25),
          'NWell': (31, 0), 'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0),
          'TopVia1': (125, 0), 'TopMetal1': (126, 0)}
VIA_SIZE = {'Cont': 0.16, 'Via1': 0.19, 'Via2': 0.19, 'Via3': 0.19, 'Via4': 0.19, 'TopVia1': 0.42}

PITCH = 1.0          # spine pitch on Metal4
SPINE = 0.4
STRAP = 0.2
GAP = 4.0            # between blocks and between leaves

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def via(cell, layer, x, y):
    half = VIA_SIZE[layer] / 2
    rect(cell, layer, x - half, y - half, x + half, y + half)


def track_width(net):
    return 0.8 if net in SUPPLIES else 0.3


def stack(nets, base):
    y, place = base, {}
    for net in nets:
        y += track_width(net) / 2
        place[net] = y
        y += track_width(net) / 2 + 0.45
    return place, y


# A supply that appears again further up the list is a shield track of signal width. With main off,
# every supply in the list is a shield.
def shielded_stack(nets, base, main=True):
    y, place, shields = base, {}, []
    for i, net in enumerate(nets):
        shield = net in SUPPLIES and (not main or net in nets[i + 1:])
        width = 0.3 if shield else track_width(net)
        y += width / 2
        if shield:
            shields.append((net, y))
        else:
            place[net] = y
        y += width / 2 + 0.45
    return place, shields, y


# NETLISTS
def value_um(text):
    text = text.lower()
    scale = {'u': 1, 'n': 1e-3, 'm': 1e3, 'p': 1e-6}
    match = re.fullmatch(r'([-+0-9.e]+)([unmp]?)', text)
    number, unit = float(match[1]), match[2]
    return number * scale[unit] if unit else number * 1e6


def read_spice(path):
    lines, subckts, current = [], {}, None
    for raw in open(path):
        raw = raw.split('$')[0].rstrip()
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:]
        elif raw and not raw.startswith('*'):
            lines.append(raw)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == '.subckt':
            current = subckts[words[1]] = {'ports': words[2:], 'devices': {}}
        elif head.startswith('.ends'):
            current = None
        elif current is not None and head.startswith('x'):
            params = dict(word.split('=', 1) for word in words if '=' in word)
            plain = [word for word in words[1:] if '=' not in word]
            current['devices'][words[0].upper()] = {'name': words[0].upper(), 'nodes': plain[:-1],
                                                     'model': plain[-1], 'params': params}
    return subckts


def leaf_netlist(name):
    subckt = read_spice(os.path.join(NETLISTS, name + '.spice'))[name]
    subckt['devices'] = {key: device for key, device in subckt['devices'].items()
                         if device['model'] != 'cparasitic'}
    for key, device in subckt['devices'].items():
        if float(device['params'].get('m', 1)) != 1:
            raise ValueError(f'{name}.{key}: m is not drawn, repeat the instance instead')
    return subckt


def size(device, key):
    return value_um(device['params'][key])


# PCELLS
_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, 'SG13_dev', {k: str(v) for k, v in params.items()})
    return _pcells[key]


def um(value):
    return '%gu' % round(value, 4)


def merged(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    region.merge()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))


def place(parent, child, x, y, mirror=False):
    trans = pya.DCplxTrans(1, 180 if mirror else 0, mirror, pya.DVector(snap(x), snap(y)))
    parent.insert(pya.DCellInstArray(child.cell_index(), trans))


# MOS BLOCK
def mos_units(row, devices):
    units = []
    for entry in row:
        if isinstance(entry, str):
            entry = (entry, 1)
        first, second = entry
        if first == 'dummy':
            ref = devices[second]
            units.append({'name': 'dummy', 'w': size(ref, 'w') / split_of(row, second), 'l': size(ref, 'l'),
                          'ng': int(ref['params'].get('ng', 1)), 'nodes': None})
        else:
            device = devices[first]
            for _ in range(second):
                units.append({'name': first, 'w': size(device, 'w') / second, 'l': size(device, 'l'),
                              'ng': int(device['params'].get('ng', 1)), 'nodes': device['nodes']})
    return units


def split_of(row, name):
    for entry in row:
        if isinstance(entry, tuple) and entry[0] == name:
            return entry[1]
    return 1


# Gate tracks below each row, source and drain tracks above it, and a tie on either side.
def mos_block(name, rows, devices, exported, right=(), first=(), bands=()):
    cell = layout.create_cell(name)
    built = []
    for index, (kind, row) in enumerate(rows):
        supply = 'VDD' if kind == 'pmos' else 'VSS'
        units = mos_units(row, devices)
        for unit in units:
            # the PCell leaves out the contacts of such a finger
            finger = unit['w'] / unit['ng']
            if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
                raise ValueError(f"{name}: a {unit['name']} finger of {finger:.4g} um is no multiple of 10 nm")
            device = pcell(kind, w=um(unit['w']), l=um(unit['l']), ng=unit['ng'])
            strips = [b for b in merged(device, 'Metal1') if b.bottom >= -0.001]
            fingers = merged(device, 'GatPoly')
            d, g, s, _ = unit['nodes'] or [supply] * 4
            # the gate contact moves down to clear the source and drain pads of a short finger
            unit.update(cell=device, strips=strips, fingers=fingers, gate=g, drop=max(0.0, 0.47 - strips[0].top),
                        pins=[(s if i % 2 == 0 else d, strip) for i, strip in enumerate(strips)])
        gate_nets = [supply] + [net for net in dict.fromkeys(unit['gate'] for unit in units) if net != supply]
        drain_nets = [net for net in dict.fromkeys(n for unit in units for n, _ in unit['pins']) if net != supply]
        drain_nets.append(supply)
        if index < len(bands):
            order = bands[index]
            if set(order) != set(drain_nets) or order[-1] != supply:
                raise ValueError(f'{name}: band order {order} does not cover {drain_nets}')
            drain_nets = order
        built.append((kind, supply, units, gate_nets, drain_nets))

    # spines for nets that leave the block or join tracks
    tracks = {}
    for _, _, _, gate_nets, drain_nets in built:
        for net in gate_nets + drain_nets:
            tracks[net] = tracks.get(net, 0) + 1
    spine_nets = [net for net in tracks if net in exported or tracks[net] > 1]
    spine_nets.sort(key=lambda net: (net in SUPPLIES, net not in exported, net))
    # a supply named twice in first gets a second spine there as a guard
    left = [net for net in first if net in spine_nets]
    left += [net for net in spine_nets if net not in right and net not in left]
    spine_x, guards = {}, []
    for i, net in enumerate(left):
        if net in spine_x:
            guards.append((net, 0.6 + i * PITCH))
        else:
            spine_x[net] = 0.6 + i * PITCH
    row_x = 0.6 + len(left) * PITCH + 0.8
    edge = row_x + max(row_end_of(units) for _, _, units, _, _ in built) + 0.8
    spine_x.update({net: edge + i * PITCH for i, net in enumerate(n for n in right if n in spine_nets)})
    spans = {net: [] for net in spine_nets}

    y = 0.0
    for kind, supply, units, gate_nets, drain_nets in built:
        tap = pcell('ntap1' if kind == 'pmos' else 'ptap1', w=um(snap(row_end_of(units))), l='1u')
        low_tap_y = y + 1.0
        place(cell, tap, row_x, low_tap_y)
        gate_y, top = stack(gate_nets, low_tap_y + 1.8)
        device_y = top + 0.9 + max(unit['drop'] for unit in units)
        x = row_x
        straps, drain_y = [], {}
        for unit in units:
            box = unit['cell'].dbbox()
            origin = x - box.left
            place(cell, unit['cell'], origin, device_y)
            # gate bar and contact under the active area
            first, last = unit['fingers'][0], unit['fingers'][-1]
            centre = origin + first.center().x
            gy, bar = device_y - 0.40 - unit['drop'], device_y + first.bottom + 0.025
            rect(cell, 'GatPoly', origin + first.left, bar, origin + last.right, gy - 0.15)
            rect(cell, 'GatPoly', centre - 0.15, bar, centre + 0.15, gy - 0.15)
            via(cell, 'Cont', centre, gy)
            rect(cell, 'Metal1', centre - 0.16, gy - 0.145, centre + 0.16, gy + 0.145)
            via(cell, 'Via1', centre, gy)
            straps.append((unit['gate'], centre, gy, gate_y))
            for net, strip in unit['pins']:
                cx, top_y = origin + strip.center().x, device_y + strip.top
                rect(cell, 'Metal1', cx - 0.16, top_y - 0.29, cx + 0.16, top_y)
                via(cell, 'Via1', cx, top_y - 0.145)
                straps.append((net, cx, top_y - 0.145, drain_y))
            x += box.width() + 1.0
        row_end = x - 1.0
        height = max(unit['strips'][0].top for unit in units)
        band, shields, _ = shielded_stack(drain_nets, device_y + height + 0.6)
        drain_y.update(band)
        top = max(drain_y.values()) + 0.4

        # substrate or well ties below the gate tracks and above the drain tracks
        tap_y = top + 0.8
        place(cell, tap, row_x, tap_y)
        taken = [strap[1] for strap in straps]
        for tx in frange(row_x + 0.5, row_end - 0.5, 4.0):
            if all(abs(tx - sx) > 0.8 for sx in taken):
                for ty, band in ((tap_y + 0.5, drain_y), (low_tap_y + 0.5, gate_y)):
                    via(cell, 'Via1', tx, ty)
                    straps.append((supply, tx, ty, band))
        if kind == 'pmos':
            rect(cell, 'NWell', row_x - 0.5, low_tap_y - 0.5, row_end + 0.5, tap_y + 1.5)

        # straps to the tracks
        for net, sx, sy, band in straps:
            ty = band[net]
            rect(cell, 'Metal2', sx - STRAP / 2, min(sy, ty) - 0.15, sx + STRAP / 2, max(sy, ty) + 0.15)
            via(cell, 'Via2', sx, ty)
        extent = []
        for band in (gate_y, drain_y):
            for net, ty in band.items():
                xs = [sx for n, sx, _, b in straps if n == net and b is band]
                if net in spine_x:
                    xs.append(spine_x[net])
                    via(cell, 'Via3', spine_x[net], ty)
                    spans[net].append(ty)
                for guard, gx in guards:
                    if guard == net:
                        via(cell, 'Via3', gx, ty)
                        xs.append(gx)
                half = track_width(net) / 2
                rect(cell, 'Metal3', min(xs) - 0.3, ty - half, max(xs) + 0.3, ty + half)
                if band is drain_y:
                    extent += [min(xs) - 0.3, max(xs) + 0.3]

        # shields between drain tracks
        for net, ty in shields:
            xs = extent + [spine_x[net]]
            via(cell, 'Via3', spine_x[net], ty)
            spans[net].append(ty)
            for guard, gx in guards:
                if guard == net:
                    via(cell, 'Via3', gx, ty)
            rect(cell, 'Metal3', min(xs) - 0.3, ty - 0.15, max(xs) + 0.3, ty + 0.15)
        y = tap_y + 2.0 if kind == 'nmos' else tap_y + 2.5

    top = y
    spines = []
    for net, ys in spans.items():
        upper = top if net in exported else max(ys) + 0.2
        rect(cell, 'Metal4', spine_x[net] - SPINE / 2, min(ys) - 0.2, spine_x[net] + SPINE / 2, upper)
        if net in exported:
            spines.append((net, spine_x[net]))
    for net, gx in guards:
        rect(cell, 'Metal4', gx - SPINE / 2, min(spans[net]) - 0.2, gx + SPINE / 2, top)
        spines.append((net, gx))
    return cell, spines, top


def row_end_of(units):
    return sum(unit['cell'].dbbox().width() + 1.0 for unit in units) - 1.0


def frange(start, stop, step):
    values, value = [], start
    while value <= stop + 1e-9:
        values.append(snap(value))
        value += step
    return values


# RESISTOR BLOCK
SEGMENT = 25.0       # longest straight rppd segment, unless a block names its own


# An even count of segments puts both ends of a resistor at the bottom, next to its tracks. Names
# given as a list of lists stand in rows, one above the other, each over its own tracks.
def res_block(name, names, devices, exported, segment_length=SEGMENT):
    cell = layout.create_cell(name)
    rows = names if isinstance(names[0], list) else [names]
    built = []
    for row in rows:
        groups = []
        for res in row:
            device = devices[res]
            length, width = size(device, 'l'), size(device, 'w')
            count = 2 * max(1, -(-int(round(length * 1000)) // int(2 * segment_length * 1000)))
            # each segment's length stays on the 5 nm drawing grid (polyres_drw_Offgrid)
            while round(length * 1000) % (5 * count) and count < 200:
                count += 2
            groups.append((device, width, length / count, count))
        nets = list(dict.fromkeys(net for device, *_ in groups for net in device['nodes'][:2]))
        built.append((groups, nets))

    # spines for nets that leave the block or join rows
    uses = {}
    for _, nets in built:
        for net in nets:
            uses[net] = uses.get(net, 0) + 1
    spine_nets = [net for net in uses if net in exported or uses[net] > 1]
    spine_x = {net: 0.6 + i * PITCH for i, net in enumerate(spine_nets)}
    spans = {net: [] for net in spine_nets}

    y = 0.5
    for groups, nets in built:
        band, top = stack(nets, y)
        base = top + 1.2
        x = 0.6 + len(spine_nets) * PITCH + 0.8
        straps = []
        for device, width, length, count in groups:
            segment = pcell('rppd', w=um(width), l=um(length), b='0')
            heads = merged(segment, 'Metal1')
            low, high = heads[0], heads[-1]
            pitch = segment.dbbox().width() + 0.6
            origin = x - segment.dbbox().left
            for i in range(count):
                place(cell, segment, origin + i * pitch, base)
            for i in range(count - 1):
                head = high if i % 2 == 0 else low
                rect(cell, 'Metal1', origin + i * pitch + head.left, base + head.bottom,
                     origin + (i + 1) * pitch + head.right, base + head.top)
            for net, i in ((device['nodes'][0], 0), (device['nodes'][1], count - 1)):
                cx, cy = origin + i * pitch + low.center().x, base + low.center().y
                via(cell, 'Via1', cx, cy)
                straps.append((net, cx, cy))
            x += count * pitch + 1.0
        for net, sx, sy in straps:
            rect(cell, 'Metal2', sx - STRAP / 2, band[net] - 0.15, sx + STRAP / 2, sy + 0.15)
            via(cell, 'Via2', sx, band[net])
        for net, ty in band.items():
            xs = [sx for n, sx, _ in straps if n == net]
            if net in spine_x:
                xs.append(spine_x[net])
                via(cell, 'Via3', spine_x[net], ty)
                spans[net].append(ty)
            rect(cell, 'Metal3', min(xs) - 0.3, ty - 0.15, max(xs) + 0.3, ty + 0.15)
        y = base + max(length for _, _, length, _ in groups) + 1.5

    top = y
    spines = []
    for net, ys in spans.items():
        upper = top if net in exported else max(ys) + 0.2
        rect(cell, 'Metal4', spine_x[net] - SPINE / 2, min(ys) - 0.2, spine_x[net] + SPINE / 2, upper)
        if net in exported:
            spines.append((net, spine_x[net]))
    return cell, spines, top


# CAPACITOR BLOCK
def cap_tabs(cell, x, y, side):
    rect(cell, 'Metal5', x - 3.1, y - 0.6, x, y + 2.5)
    via(cell, 'Via4', x - 1.9, y + 1.0)
    via(cell, 'Via4', x - 1.9, y + 1.6)
    bottom = (x - 1.9, y + 0.6)
    rect(cell, 'TopMetal1', x + side - 1.0, y + 1.0, x + side + 4.6, y + 3.0)
    rect(cell, 'Metal5', x + side + 2.0, y + 0.5, x + side + 5.2, y + 3.5)
    via(cell, 'TopVia1', x + side + 3.0, y + 2.0)
    via(cell, 'Via4', x + side + 4.5, y + 1.7)
    via(cell, 'Via4', x + side + 4.5, y + 2.3)
    top = (x + side + 4.5, y + 1.4)
    return top, bottom


def cap_block(name, names, devices, exported):
    cell = layout.create_cell(name)
    x, spines, height = 3.6, [], 0.0
    for cap in names:
        device = devices[cap]
        side = size(device, 'w')
        mim = pcell('cmim', w=um(side), l=um(size(device, 'l')))
        place(cell, mim, x, 1.0)
        height = max(height, 1.0 + size(device, 'l'))
        (tx, ty), (bx, by) = cap_tabs(cell, x, 1.0, side)
        spines += [(device['nodes'][0], tx, ty), (device['nodes'][1], bx, by)]
        x += side + 14.0
    top = height + 1.5
    for net, sx, sy in spines:
        rect(cell, 'Metal4', sx - SPINE / 2, sy, sx + SPINE / 2, top)
    return cell, [(net, sx) for net, sx, _ in spines], top


# CAPACITOR ARRAY
SPACE = 6.0          # between MIM units of the array
MARGIN = 5.0         # of the VDD bottom plate around the array


# Every unit but C1 sits on one VDD bottom plate. C1's bottom plate is an island of it with a tab into
# the gap beside it, and the joined top plates of a row drop to a second island in the same gap. Path P
# uses the gap on C1's left and path Q the one on its right, so the A and X spines of the two paths
# stay a unit apart and run up under the VDD plate wherever they pass the other row.
def array_block(name, rows, devices, exported):
    cell = layout.create_cell(name)
    units = [d for row in rows for d in row if d != 'dummy']
    side = size(devices[units[0]], 'w')
    mim = pcell('cmim', w=um(side), l=um(side))
    step = side + SPACE
    count_x, count_y = len(rows[0]), len(rows)
    width, height = count_x * step - SPACE, count_y * step - SPACE
    x0, y0 = MARGIN + 2.0, MARGIN
    islands, lanes = [], []
    for j, row in enumerate(rows):
        uy = y0 + j * step
        for i, unit in enumerate(row):
            ux = x0 + i * step
            place(cell, mim, ux, uy)
            if unit == 'dummy':
                tie_dummy(cell, ux, uy, side, i, j, count_x, count_y)
            elif size(devices[unit], 'w') != side or size(devices[unit], 'l') != side:
                raise ValueError(f'{unit}: every unit of the array must be {side} um square')
        live = [i for i, unit in enumerate(row) if unit != 'dummy']
        if not live:
            continue
        cy = uy + side / 2
        rect(cell, 'TopMetal1', x0 + live[0] * step + 1.0, cy - 5.0, x0 + live[-1] * step + side - 1.0, cy + 5.0)
        for i in live:
            top_net, bottom_net = devices[row[i]]['nodes'][:2]
            if bottom_net == 'VDD':
                continue
            ux = x0 + i * step
            if len(lanes) // 2 % 2 == 0:
                gap = lambda g: ux - SPACE + g
            else:
                gap = lambda g: ux + side + SPACE - g
            islands.append(pya.DBox(ux - 0.6, uy - 0.6, ux + side + 0.6, uy + side + 0.6))

            # bottom plate tab and lane next to C1
            islands.append(pya.DBox(gap(3.1), uy + 1.0, gap(SPACE), uy + 3.0))
            via(cell, 'Via4', gap(3.6), uy + 2.0)
            lanes.append((bottom_net, gap(3.6), uy + 2.0))

            # top plate drop and lane on the far side of the gap
            islands.append(pya.DBox(gap(1.2), cy - 1.5, gap(2.8), cy + 1.5))
            via(cell, 'TopVia1', gap(2.2), cy + 0.6)
            via(cell, 'Via4', gap(1.6), cy - 0.8)
            lanes.append((top_net, gap(1.6), cy - 0.8))
    holes = pya.Region()
    for island in islands:
        rect(cell, 'Metal5', island.left, island.bottom, island.right, island.top)
        holes.insert(island.enlarged(pya.DVector(1.0, 1.0)).to_itype(layout.dbu))
    plate = pya.Region(pya.DBox(x0 - MARGIN, y0 - MARGIN, x0 + width + MARGIN, y0 + height + MARGIN).to_itype(layout.dbu))
    cell.shapes(LAYER['Metal5']).insert(plate - holes)

    # VDD plate down to Metal4 at the left margin
    vx = x0 - MARGIN + 1.5
    for vy in frange(y0 + 2.0, y0 + height - 2.0, 10.0):
        via(cell, 'Via4', vx, vy)
    top = y0 + height + MARGIN + 1.0
    rect(cell, 'Metal4', vx - SPINE / 2, y0 + 1.5, vx + SPINE / 2, top)
    spines = [('VDD', vx)]
    for net, lx, ly in lanes:
        rect(cell, 'Metal4', lx - SPINE / 2, ly - 0.3, lx + SPINE / 2, top)
        spines.append((net, lx))
    return cell, spines, top


def tie_dummy(cell, ux, uy, side, i, j, count_x, count_y):
    c = side / 2
    if j == 0:
        rect(cell, 'TopMetal1', ux + c - 2.0, uy + 1.0, ux + c + 2.0, uy - 3.4)
        via(cell, 'TopVia1', ux + c, uy - 2.2)
    elif j == count_y - 1:
        rect(cell, 'TopMetal1', ux + c - 2.0, uy + side - 1.0, ux + c + 2.0, uy + side + 3.4)
        via(cell, 'TopVia1', ux + c, uy + side + 2.2)
    elif i == 0:
        rect(cell, 'TopMetal1', ux + 1.0, uy + c - 2.0, ux - 3.4, uy + c + 2.0)
        via(cell, 'TopVia1', ux - 2.2, uy + c)
    else:
        rect(cell, 'TopMetal1', ux + side - 1.0, uy + c - 2.0, ux + side + 3.4, uy + c + 2.0)
        via(cell, 'TopVia1', ux + side + 2.2, uy + c)


BUILDERS = {'mos': mos_block, 'res': res_block, 'caps': cap_block, 'array': array_block}


# ASSEMBLY
def place_parts(cell, parts):
    x, by_net = 0.0, {}
    for child, child_spines, top, mirror, netmap in parts:
        box = child.dbbox()
        origin = x + box.right if mirror else x - box.left
        place(cell, child, origin, -top, mirror=mirror)
        for net, sx in child_spines:
            by_net.setdefault(netmap.get(net, net), []).append(origin - sx if mirror else origin + sx)
        x += box.width() + GAP
    return by_net


def join(cell, net, xs, y, ends=()):
    for sx in xs:
        rect(cell, 'Metal4', sx - SPINE / 2, -0.01, sx + SPINE / 2, y + 0.2)
        via(cell, 'Via3', sx, y)
    span = list(xs) + list(ends)
    half = track_width(net) / 2
    rect(cell, 'Metal3', min(span) - 0.3, y - half, max(span) + 0.3, y + half)


# Z1 crosses the attenuator between the input and gain leaves, and every phase-line spine of that
# attenuator crossed its track. The r and g lines have no complement in the attenuator, so each
# edge put about 0.1 fF x 1.2 V onto Z1, whose fast capacitance is about 0.15 pF with Rc between
# it and K, and OUT moved by about 0.8 mV at every falling clock edge. Such a net runs on Metal2
# under a Metal3 cover of VSS, tied to every VSS spine that crosses it, with a gap at its own
# landings.
COVERED = ('Z1',)
LANDING = 0.4        # Metal3 pad where a covered net's spine comes down
COVER_GAP = 0.3      # Metal3 space between that pad and the cover


def covered_join(cell, net, xs, y, ground):
    half = track_width(net) / 2
    lo, hi = min(xs) - 0.3, max(xs) + 0.3
    for sx in xs:
        rect(cell, 'Metal4', sx - SPINE / 2, -0.01, sx + SPINE / 2, y + 0.2)
        rect(cell, 'Metal3', sx - LANDING / 2, y - LANDING / 2, sx + LANDING / 2, y + LANDING / 2)
        via(cell, 'Via3', sx, y)
        via(cell, 'Via2', sx, y)
    rect(cell, 'Metal2', lo, y - half, hi, y + half)
    edges = [lo - COVER_GAP - LANDING] + sorted(xs) + [hi + COVER_GAP + LANDING]
    for a, b in zip(edges, edges[1:]):
        start, stop = a + LANDING / 2 + COVER_GAP, b - LANDING / 2 - COVER_GAP
        if stop - start < 1.0:
            continue
        rect(cell, 'Metal3', start, y - half, stop, y + half)
        ties = [gx for gx in ground if start + SPINE / 2 <= gx <= stop - SPINE / 2]
        if not ties:
            raise ValueError(f'the cover of {net} between {start:.2f} and {stop:.2f} um crosses no VSS spine')
        for gx in ties:
            via(cell, 'Via3', gx, y)


def block_devices(kind, entries):
    if kind == 'mos':
        return [entry if isinstance(entry, str) else entry[0] for _, row in entries for entry in row]
    if kind == 'array' or kind == 'res' and isinstance(entries[0], list):
        return [entry for row in entries for entry in row]
    return list(entries)


def leaf(name, table):
    netlist = leaf_netlist(name)
    devices = netlist['devices']
    placed = [device for kind, entries, *_ in table.values() for device in block_devices(kind, entries)]
    missing = set(devices) - set(placed)
    unknown = set(placed) - set(devices) - {'dummy'}
    if missing or unknown:
        raise ValueError(f'{name}: placement tables miss {sorted(missing)} and name unknown {sorted(unknown)}')

    # a net leaves a block when it is a port or is used in another block
    users = {}
    for block, (kind, entries, *_) in table.items():
        for device in set(block_devices(kind, entries)) - {'dummy'}:
            for net in devices[device]['nodes'][:4 if kind == 'mos' else 2]:
                users.setdefault(net, set()).add(block)
    ports = set(netlist['ports'])
    cell = layout.create_cell(name)
    parts = []
    for block, (kind, entries, *extra) in table.items():
        exported = {net for net, blocks in users.items() if net in ports or len(blocks) > 1}
        child, spines, top = BUILDERS[kind](block, entries, devices, exported, *extra)
        parts.append((child, spines, top, False, {}))
    by_net = place_parts(cell, parts)
    inner = sorted(net for net in by_net if net not in ports)
    order = LEAF_CHANNEL.get(name, inner)
    if set(order) - set(SUPPLIES) != set(inner):
        raise ValueError(f'{name}: channel order {order} does not cover {inner}')
    box = cell.dbbox()
    level, shields, channel_top = shielded_stack(order, 1.0, main=False)
    top = channel_top + 1.0
    for net in inner:
        if len(by_net[net]) < 2:
            raise ValueError(f'{name}: net {net} leaves only one block')
        join(cell, net, by_net[net], level[net])
    for net, y in shields:
        for sx in by_net[net]:
            via(cell, 'Via3', sx, y)
        rect(cell, 'Metal3', box.left, y - 0.15, box.right, y + 0.15)
    exported_spines = []
    for net in sorted(ports & set(by_net)):
        for sx in by_net[net]:
            rect(cell, 'Metal4', sx - SPINE / 2, -0.01, sx + SPINE / 2, top)
            exported_spines.append((net, sx))
    return cell, exported_spines, top, netlist['ports']


def core():
    top_netlist = read_spice(os.path.join(ROOT, 'spice', 'ormvel_core.spice'))['ormvel_core']
    instances = {key.lower(): device for key, device in top_netlist['devices'].items()}
    cell = layout.create_cell('ormvel_core')
    leaves = {}
    parts = []
    for instance, mirror in ORDER:
        device = instances[instance]
        model = device['model']
        if model not in leaves:
            leaves[model] = leaf(model, LEAVES[model])
        child, spines, top, ports = leaves[model]
        netmap = dict(zip(ports, device['nodes']))
        parts.append((child, spines, top, mirror, netmap))
    by_net = place_parts(cell, parts)
    ports = top_netlist['ports']
    groups = [entry if isinstance(entry, tuple) else (entry,) for entry in CHANNEL]
    groups = [tuple(net for net in group if net.split('/')[0] in by_net or net in ports) for group in groups]
    nets = [net for group in groups for net in group]
    groups = [group for group in groups if group] + [(net,) for net in sorted(set(by_net) - set(nets))]
    nets = [net for group in groups for net in group]
    level, _ = stack([group[0] for group in groups], 1.0)
    for group in groups:
        if len(group) == 1:
            continue
        spans = sorted((min(by_net[net]), max(by_net[net])) for net in group)
        if any(a[1] + 1.0 > b[0] for a, b in zip(spans, spans[1:])):
            raise ValueError(f'tracks {group} overlap')
    for group in groups:
        level.update({net: level[group[0]] for net in group})
    left = -2.0
    for net in nets:
        xs = by_net.get(net.split('/')[0], [])
        ends = [left, left + 6.0] if net in ports or '/' in net else []
        if net in COVERED:
            covered_join(cell, net, xs, level[net], by_net['VSS'])
        else:
            join(cell, net, xs, level[net], ends)
        if net in ports:
            half = track_width(net) / 2
            rect(cell, 'Metal3.pin', left - 0.3, level[net] - half, left + 1.0, level[net] + half)
            cell.shapes(LAYER['Metal3.text']).insert(pya.DText(net, pya.DTrans(pya.DVector(left + 0.2, level[net]))))
    missing = set(ports) - set(nets)
    if missing:
        raise ValueError(f'ports with no track: {sorted(missing)}')
    return cell


top = core()
os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
top_index = top.cell_index()
for other in [c for c in layout.top_cells() if c.cell_index() != top_index]:
    other.delete()
layout.write(OUT)
print(f'{OUT}: ormvel_core {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um')
