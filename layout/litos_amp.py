import os
import sys

kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
os.environ.setdefault('KLAYOUT_PATH', kit)
sys.path.append(os.path.join(kit, 'python'))
sys.path.append(os.path.join(kit, 'python/pycell4klayout-api/source/python'))

import shutil
import tempfile

import klayout.db as db

# the kit's PCell library writes each device's preprocessed source to the temp
# folder under a fixed name and deletes it once loaded, so two builds at once
# delete each other's files; each build loads it from a folder of its own
_pcell_tmp = tempfile.mkdtemp(prefix='litos_pcells_')
tempfile.tempdir = _pcell_tmp
try:
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
finally:
    tempfile.tempdir = None
    shutil.rmtree(_pcell_tmp, ignore_errors=True)

# device sizes (um) and finger counts, as in spice/
UP_INPUT_P = (1.0, 0.4)
UP_INPUT_N = (0.5, 0.45)
UP_PULLDOWN = (2.0, 0.45)
UP_LATCH = (0.5, 0.8)
UP_DROP = (0.3, 2.0)
UP_DETECTOR = (0.3, 10.0)
UP_DETECTOR_SEGMENTS = 2
UP_HOLD = (0.5, 1.0)
UP_RESET = (1.0, 0.45)

DOWN_REPLICA = (0.3, 0.4)
DOWN_HOLD = (0.3, 0.4)
DOWN_ENABLE = (1.0, 0.45)
DOWN_TAIL = (15.0, 1.0)
DOWN_TAIL_FINGERS = 2
DOWN_PULLUP = (1.0, 1.0)
DOWN_LONG = (0.3, 10.0)
DOWN_STACK_SEGMENTS = 8
DOWN_ABSENT_SEGMENTS = 4
DOWN_OUTPUT_P = (1.0, 0.4)
DOWN_OUTPUT_N = (0.5, 0.45)
DOWN_DETECTOR = (1.0, 0.45)
DOWN_CLEAR = (1.0, 0.45)

DAC_UNIT = (1.5, 5.5)
DAC_SWITCH = (0.5, 0.45)
DAC_MAP = ['4342434104342434',
           '4342434D14342434']

TAIL = (64.0, 2.0)
TAIL_FINGERS = 8
PAIR = (80.0, 0.7)
PAIR_FINGERS = 8
PAIR_SHARED = 2
MIRROR = (12.0, 3.0)
MIRROR_FINGERS = 4
DRIVER = (1.0, 4.0)
LOAD = (2.0, 2.0)
MUX = (2.0, 0.45)
GATE_N = (10.0, 0.45)
GATE_P = (20.0, 0.4)
GATE_P_FINGERS = 2
HOLD = (10.0, 0.4)
FALL_REFERENCE = (1.0, 1.5)
FALL_SINK = (4.0, 1.0)
FALL_CLAMP = (4.0, 1.0)
FALL_CLAMP_FINGERS = 2
FALL_DIODE = (1.0, 1.0)
FALL_PULLDOWN = (16.0, 1.0)
FALL_PULLDOWN_FINGERS = 2
FALL_BOUND = (40.0, 1.0)
FALL_BOUND_FINGERS = 4
RISE_LOAD = (2.0, 2.0)
RISE_UNIT = (0.5, 19.25)
RISE_UNITS = 8
RISE_REPLICA = (1.0, 4.0)
RISE_CLAMP = (6.0, 0.5)
RISE_CLAMP_FINGERS = 2
RISE_DIODE = (0.5, 1.0)
RISE_PULLUP = (32.0, 1.0)
RISE_PULLUP_FINGERS = 4

# the gate swings about 250 times load_a, in antiphase, so the two are kept
# apart with the quiet nets between them
ERRAMP_ORDER = ['load_a', '', 'vss', '', 'load_b', '', 'ref', 'fbin', 'fb', 'tail', 'vk', 'vin', 'pbias', 'nbias',
                'vq', 'vr', 'run', 'runb', 'bound', 'fall', 'lift', 'out2', 'gate']

DIVIDER_UNIT = (1.0, 116.5)

BIAS_MIRROR = (20.0, 1.0)
BIAS_MIRROR_FINGERS = 2
BIAS_CASCODE = (20.0, 1.0)
BIAS_CASCODE_FINGERS = 2
BIAS_CHARGE_SINK = (2.0, 1.0)
BIAS_FILTER_SINK = (0.5, 1.0)
BIAS_DIODE_P = (4.0, 2.0)
BIAS_TAIL = (0.4, 2.0)
BIAS_PAIR_A = (4.0, 4.0)
BIAS_LOAD_A = (2.0, 4.0)
BIAS_PAIR_B = (2.0, 2.0)
BIAS_LOAD_B = (1.0, 2.0)
BIAS_SELECT = (1.0, 0.45)
BIAS_CHARGE = (1.0, 1.0)
BIAS_CHARGE_VLOGIC = (2.0, 1.0)
BIAS_CHARGE_MIRROR = (1.0, 2.0)
BIAS_SWITCH = (0.5, 0.45)
BIAS_DISCHARGE = (1.0, 1.0)
BIAS_LONG = (0.3, 10.0)
BIAS_DROP = (0.3, 2.0)
BIAS_HOLD = (0.5, 1.0)
BIAS_FIRST_INVERTER = (0.5, 2.0)
BIAS_SECOND_INVERTER = (0.5, 1.0)
BIAS_OUTPUT_P = (1.0, 0.4)
BIAS_OUTPUT_N = (0.5, 0.45)
BIAS_STRING_UNIT = (0.5, 100.0)
BIAS_STRING_UNITS = 56
BIAS_THRESHOLD_UNITS = 14
BIAS_FILTER_R = (0.5, 25.0)
BIAS_FILTER_C = (30.0, 30.0)
BIAS_REF_C = (26.0, 26.0)
BIAS_GOOD_C = (26.0, 26.0)
BIAS_READER_C = (7.0, 7.0)

# the comparator outputs carry a quarter of a microamp, so their wiring sets
# the detector's delay: their spines sit last, next to the rows, and the taps
# are kept a rail's width from the switching nodes
BIAS_ORDER = ['tf', 'tr', 'sense', 'tb', 'refd', 'ref', '', 'vss', 'ibias', 'nd', 'nbias', 'pk', 'pbias', 'vin', 'vlogic', '',
              'ldrop', 'lv1', 'lv2', 'lv3', 'lost_logic', 'bu', 'nobias', 'gl', 'rn', 'rd', 'vin_ok', 'okv', 'goodb',
              'good', 'cs', 'cv', 'cb', 'pc', 'na', '', 'tailb', 'loadb', 'db', '', 'taila', '', 'loada', '', 'da']

# drawing rules (um)
GAP = 0.8
RES_GAP = 0.6
CAP_GAP = 2.0
CAP_TAB = 2.0
TURNED_GAP = 1.1
TAP_PITCH = 15.0
TRACK = 0.3
TRACK_PITCH = 0.62
STUB = 0.26
VIA = 0.19
PAD = 0.31
SPINE = 0.3
SPINE_PITCH = 0.62
ROW_CLEAR = 1.4
RING = 0.4
RING_CLEAR = 1.2

# the bit nodes reach load_a and load_b through switches in triode, so their
# wiring loads the first stage: the array's tracks and spines are spaced out
DAC_TRACK_PITCH = 1.0

LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'metal1': (8, 0), 'psd': (14, 0),
    'nwell': (31, 0), 'tgo': (44, 0), 'via1': (19, 0), 'metal2': (10, 0),
    'via2': (29, 0), 'metal3': (30, 0), 'via3': (49, 0), 'metal4': (50, 0),
    'metal4_pin': (50, 2), 'metal4_text': (50, 25), 'via4': (66, 0), 'metal5': (67, 0),
    'topvia1': (125, 0), 'topmetal1': (126, 0),
}


def mos(kind, drain, gate, source, bulk, size, fingers=1, shared=1):
    # shared fingers sit in one PCell and share their diffusions
    width, length = size
    return [dict(kind=kind, d=drain, g=gate, s=source, b=bulk, w=width * shared / fingers, l=length, ng=shared)
            for _ in range(fingers // shared)]


def dummy(kind, rail, size):
    return mos(kind, rail, rail, rail, rail, size)


def resistor(bottom, top, size):
    width, length = size
    return [dict(kind='r', bottom=bottom, top=top, w=width, l=length)]


def capacitor(top, bottom, size):
    width, length = size
    return [dict(kind='c', top=top, bottom=bottom, w=width, l=length)]


def string(nodes, size):
    # a serpentine: each unit is turned against the last, so neighbours meet at one end
    units = []
    for index, (first, second) in enumerate(zip(nodes, nodes[1:])):
        units += resistor(first, second, size) if index % 2 == 0 else resistor(second, first, size)
    return units


TERMINAL_KEYS = ('s', 'd', 'g', 'b', 'top', 'bottom')


def item_nets(item):
    return [item[key] for key in TERMINAL_KEYS if key in item]


def local_nets(rows, ports):
    # a node between two neighbouring units alone is joined in metal1 at their ends
    count = {}
    for row in rows:
        for item in row['items']:
            for net in item_nets(item):
                count[net] = count.get(net, 0) + 1
    local = set()
    for row in rows:
        for first, second in zip(row['items'], row['items'][1:]):
            if first['kind'] != 'r' or second['kind'] != 'r':
                continue
            for side in ('top', 'bottom'):
                net = first[side]
                if net == second[side] and count[net] == 2 and net not in ports:
                    local.add(net)
    return local


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = 'sg13g2'
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, 'SG13_dev', params)
            activ = db.Region(cell.begin_shapes_rec(self.layer['activ'])).merged()
            metal = sorted((shape.bbox() for shape in db.Region(cell.begin_shapes_rec(self.layer['metal1'])).merged().each()),
                           key=lambda box: box.left)
            poly = sorted((shape.bbox() for shape in db.Region(cell.begin_shapes_rec(self.layer['poly'])).merged().each()),
                          key=lambda box: box.left)
            self.variants[key] = (cell, activ.bbox(), metal, poly)
        return self.variants[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def um(value):
    return '%gu' % round(value, 4)


def place_row(drawing, row, y):
    dbu = drawing.layout.dbu
    x = row['x']
    terminals = []
    extent = db.DBox()
    last_tap = None
    items = list(row['items'])
    if row.get('taps', True):
        items = [dict(kind='tap', net=row['tap_net'])] + items + [dict(kind='tap', net=row['tap_net'])]
    for index, item in enumerate(items):
        if item['kind'] in ('r', 'c'):
            bbox = place_passive(drawing, item, x, y, terminals)
            extent += bbox
            x = bbox.right + (RES_GAP if item['kind'] == 'r' else CAP_GAP)
            continue
        if item['kind'] == 'tap':
            params = {'w': '1u', 'l': '1u'} if row['type'] == 'p' else {}
            cell, activ, metal, _ = drawing.pcell('ntap1' if row['type'] == 'p' else 'ptap1', params)
            ax = x - activ.left * dbu
            drawing.place(cell, ax, y - activ.bottom * dbu)
            top = y + activ.height() * dbu
            centre = ax + activ.center().x * dbu
            pad = metal[0]
            drawing.box('metal1', ax + pad.left * dbu, y + pad.bottom * dbu, ax + pad.right * dbu, top + 0.45)
            terminals.append(('sd', item['net'], centre, top + 0.3))
            last_tap = centre
        else:
            assert item['kind'] == row['type'] and item['b'] == row['tap_net'], 'device off its well'
            model = 'pmosHV' if item['kind'] == 'p' else 'nmosHV'
            cell, activ, metal, poly = drawing.pcell(model, {'w': um(item['w']), 'l': um(item['l']), 'ng': str(item['ng'])})
            if row.get('turned'):
                bbox = place_turned(drawing, cell, activ, metal, poly, item, x, y, terminals)
                x = bbox.right + TURNED_GAP
                extent += bbox
                continue
            ax = x - activ.left * dbu
            ay = y - activ.bottom * dbu
            drawing.place(cell, ax, ay)
            top = y + activ.height() * dbu
            for position, strip in enumerate(metal):
                net = item['d'] if position % 2 else item['s']
                centre = ax + strip.center().x * dbu
                drawing.box('metal1', strip.left * dbu + ax, top - 0.1, strip.right * dbu + ax, top + 0.45)
                terminals.append(('sd', net, centre, top + 0.3))

            # gate contact below the channel
            for finger in poly:
                gate = ax + finger.center().x * dbu
                half = finger.width() * dbu / 2
                drawing.box('poly', gate - half, y, gate + half, y - 0.6)
                drawing.square('cont', gate, y - 0.42, 0.16)
                drawing.square('metal1', gate, y - 0.42, PAD)
                terminals.append(('g', item['g'], gate, y - 0.42))
        bbox = cell.dbbox().moved(db.DVector(ax, y - activ.bottom * dbu))
        extent += bbox
        x = ax + activ.right * dbu + GAP
        if row.get('taps', True) and item['kind'] != 'tap' and index < len(items) - 2:
            if row.get('spread_taps', True) and x - last_tap > TAP_PITCH:
                items.insert(index + 1, dict(kind='tap', net=row['tap_net']))

    # wells and thick oxide over the whole row
    if row['type'] not in ('n', 'p'):
        return terminals, extent
    oxide = extent.enlarged(0.3, 0.3)
    drawing.box('tgo', oxide.left, oxide.bottom, oxide.right, oxide.top)
    if row['type'] == 'p':
        well = extent.enlarged(0.62, 0.62)
        drawing.box('nwell', well.left, well.bottom, well.right, well.top)
    return terminals, extent


def place_passive(drawing, item, x, y, terminals):
    # rppd upright with its contact heads below and above; cmim with a bottom-plate tab
    # below and a top-plate tab above, each stepped down to metal2 for its stub
    if item['kind'] == 'r':
        cell = drawing.layout.create_cell('rppd', 'SG13_dev', {'w': um(item['w']), 'l': um(item['l'])})
    else:
        cell = drawing.layout.create_cell('cmim', 'SG13_dev', {'w': um(item['w']), 'l': um(item['l'])})
    box = cell.dbbox()
    ax, ay = x - box.left, y - box.bottom
    if item['kind'] == 'r':
        drawing.place(cell, ax, ay)
        centre = ax + item['w'] / 2
        terminals.append(('g', item['bottom'], centre, ay - 0.28))
        terminals.append(('sd', item['top'], centre, ay + item['l'] + 0.28))
        return box.moved(db.DVector(ax, ay))

    # the bottom plate's tab leaves the body below its lower edge
    ay += CAP_TAB
    drawing.place(cell, ax, ay)
    centre = ax + item['w'] / 2
    low = ay + box.bottom - CAP_TAB / 2
    drawing.box('metal5', centre - 0.5, ay + box.bottom, centre + 0.5, low - 0.5)
    drawing.box('metal4', centre - 0.3, low - 0.3, centre + 0.3, low + 0.3)
    step_down(drawing, centre, low)
    terminals.append(('g', item['bottom'], centre, low))
    high = ay + box.top + 1.2
    drawing.box('topmetal1', centre - 0.82, ay + item['l'] - 1.5, centre + 0.82, high + 0.82)
    drawing.square('topvia1', centre, high, 0.42)
    drawing.box('metal5', centre - 0.5, high - 0.5, centre + 0.5, high + 0.5)
    step_down(drawing, centre, high)
    terminals.append(('sd', item['top'], centre, high))
    return db.DBox(ax + box.left, y, ax + box.right, high + 0.82)


def step_down(drawing, x, y):
    drawing.square('via4', x, y, VIA)
    drawing.square('metal4', x, y, 0.6)
    drawing.square('via3', x, y, VIA)
    drawing.square('metal3', x, y, 0.6)
    drawing.square('via2', x, y, VIA)
    drawing.square('metal2', x, y, 0.6)


def place_turned(drawing, cell, activ, metal, poly, item, x, y, terminals):
    # channel upright: source below, drain above, gate contact on the left
    dbu = drawing.layout.dbu
    turn = db.DCplxTrans(1, 90, False, 0, 0)
    outline = activ.to_dtype(dbu).transformed(turn)
    trans = db.DCplxTrans(1, 90, False, x - outline.left, y - outline.bottom)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    outline = activ.to_dtype(dbu).transformed(trans)
    centre = outline.center().x
    source, drain = (strip.to_dtype(dbu).transformed(trans) for strip in metal)
    drawing.box('metal1', centre - 0.08, source.top, centre + 0.08, outline.bottom - 0.45)
    terminals.append(('g', item['s'], centre, outline.bottom - 0.3))
    drawing.box('metal1', centre - 0.08, drain.bottom, centre + 0.08, outline.top + 0.45)
    terminals.append(('sd', item['d'], centre, outline.top + 0.3))
    middle = outline.center().y
    drawing.box('poly', outline.left - 0.62, middle - 0.2, outline.left - 0.17, middle + 0.2)
    drawing.square('cont', outline.left - 0.42, middle, 0.16)
    drawing.square('metal1', outline.left - 0.42, middle, PAD)
    terminals.append(('g', item['g'], outline.left - 0.42, middle))
    return cell.dbbox().transformed(trans) + db.DBox(outline.left - 0.62, middle, outline.left, middle)


def draw(name, rows, ports, rings=(), order=()):
    drawing = Drawing(name)
    local = local_nets(rows, ports)
    nets = []
    for row in rows:
        for item in row['items']:
            for net in item_nets(item):
                if net not in nets and net not in local:
                    nets.append(net)
        if row.get('tap_net') and row['tap_net'] not in nets:
            nets.append(row['tap_net'])
    # spines follow order, then the ports, then the inner nets, and an empty name leaves a slot free
    rank = list(order) + [net for net in ports if net not in order]
    nets.sort(key=lambda net: rank.index(net) if net in rank else len(rank))
    slots = [net for net in rank if net == '' or net in nets] + [net for net in nets if net not in rank]
    spine_x = {net: index * SPINE_PITCH + SPINE / 2 for index, net in enumerate(slots) if net}
    ring_left = len(slots) * SPINE_PITCH + 0.6
    row_x = ring_left + (RING + RING_CLEAR if rings else 0.0)

    tracks = []
    y = 0.0
    ring_spans = {}
    bars = []
    for index, row in enumerate(rows):
        row['x'] = row_x
        ring = next((ring for ring in rings if index in ring['rows']), None)
        if ring and index == ring['rows'][0]:
            ring_spans[id(ring)] = [y]
            y += RING + RING_CLEAR
        if row.get('tie_below'):
            bars.append((ring, y + RING_CLEAR))
            y += RING + 2 * RING_CLEAR
        gate_nets = []
        for item in row['items']:
            if item['kind'] == 'tap':
                continue
            if item['kind'] in ('r', 'c'):
                below = (item['bottom'],)
            else:
                below = (item['g'], item['s']) if row.get('turned') else (item['g'],)
            for net in below:
                if net not in gate_nets and net not in local:
                    gate_nets.append(net)
        gate_nets.sort(key=nets.index)
        gate_tracks = {net: y + TRACK_PITCH * (position + 0.5) for position, net in enumerate(gate_nets)}
        y += TRACK_PITCH * len(gate_nets) + ROW_CLEAR
        terminals, extent = place_row(drawing, row, y)
        row['extent'] = extent
        joined = {}
        for kind, net, x, ty in terminals:
            if net in local:
                joined.setdefault((kind, net), []).append((x, ty))
        for ends in joined.values():
            # a step down the shorter unit's side where the two ends differ in height
            (x1, y1), (x2, y2) = sorted(ends, key=lambda end: -end[1])
            drawing.box('metal1', min(x1, x2) - 0.2, y1 - 0.15, max(x1, x2) + 0.2, y1 + 0.15)
            if y2 != y1:
                drawing.box('metal1', x2 - 0.15, y2, x2 + 0.15, y1)
        terminals = [terminal for terminal in terminals if terminal[1] not in local]
        y = extent.top + 0.9
        sd_nets = []
        for kind, net, x, _ in terminals:
            if kind == 'sd' and net not in sd_nets:
                sd_nets.append(net)
        pitch = row.get('pitch', TRACK_PITCH)
        positions, count = track_positions(sd_nets, slots)
        sd_tracks = {net: y + pitch * (position + 0.5) for net, position in positions.items()}
        y += pitch * count + 0.6

        # stubs from every terminal to its track
        reach = {}
        for kind, net, x, ty in terminals:
            track = (gate_tracks if kind == 'g' else sd_tracks)[net]
            drawing.square('via1', x, ty, VIA)
            drawing.square('metal1', x, ty, PAD)
            drawing.square('via2', x, track, VIA)
            end = track + (VIA / 2 + 0.06) * (1 if track > ty else -1)
            start = ty - (VIA / 2 + 0.06) * (1 if track > ty else -1)
            drawing.box('metal2', x - STUB / 2, start, x + STUB / 2, end)
            reach[(kind, net)] = max(reach.get((kind, net), 0.0), x)
        for (kind, net), right in reach.items():
            track = (gate_tracks if kind == 'g' else sd_tracks)[net]
            tracks.append((net, track))
            drawing.box('metal3', spine_x[net] - TRACK / 2, track - TRACK / 2, right + 0.2, track + TRACK / 2)
            drawing.square('via3', spine_x[net], track, VIA)

        if ring and index == ring['rows'][-1]:
            ring_spans[id(ring)].append(y)
            y += RING + RING_CLEAR

    # guard rings
    for ring in rings:
        bottom, top = ring_spans[id(ring)]
        right = max(rows[index]['extent'].right for index in ring['rows']) + RING_CLEAR
        draw_ring(drawing, ring, ring_left, bottom, right + RING, top + RING)
        for owner, bar in bars:
            if owner is ring:
                draw_strip(drawing, ring_left, bar, right + RING, bar + RING, ring['type'] == 'p')
        for net, track in tracks:
            if net == ring['net'] and bottom < track < top:
                x = ring_left + RING / 2
                drawing.square('via1', x, track, VIA)
                drawing.square('metal2', x, track, 0.4)
                drawing.square('via2', x, track, VIA)

    # spines and port labels
    for net in nets:
        ys = [track for track_net, track in tracks if track_net == net]
        bottom, top = min(ys) - TRACK / 2, max(ys) + TRACK / 2
        if top - bottom < 0.6:
            top = bottom + 0.6
        x = spine_x[net]
        drawing.box('metal4', x - SPINE / 2, bottom, x + SPINE / 2, top)
        if net in ports:
            drawing.box('metal4_pin', x - SPINE / 2, bottom, x + SPINE / 2, top)
            text = db.DText(net, db.DTrans(x, (bottom + top) / 2))
            drawing.top.shapes(drawing.layer['metal4_text']).insert(text)
            drawing.top.shapes(drawing.layer['metal4_pin']).insert(text)
    missing = set(ports) - set(nets)
    assert not missing, 'ports with no wire: %s' % sorted(missing)
    drawing.top.flatten(True)
    return drawing


def track_positions(names, slots):
    # an empty slot between two of the names leaves a track free between them
    positions = {}
    count = 0
    gap = False
    for net in slots:
        if net == '':
            gap = bool(positions)
        elif net in names:
            count += gap
            positions[net] = count
            count += 1
            gap = False
    return positions, count


def draw_ring(drawing, ring, left, bottom, right, top):
    inner = (left + RING, bottom + RING, right - RING, top - RING)
    implant = ring['type'] == 'p'
    for x1, y1, x2, y2 in ((left, bottom, right, inner[1]), (left, inner[3], right, top),
                           (left, inner[1], inner[0], inner[3]), (inner[2], inner[1], right, inner[3])):
        draw_strip(drawing, x1, y1, x2, y2, implant)
    if not implant:
        drawing.box('nwell', left - 0.62, bottom - 0.62, right + 0.62, top + 0.62)


def draw_strip(drawing, x1, y1, x2, y2, implant):
    drawing.box('activ', x1, y1, x2, y2)
    drawing.box('metal1', x1, y1, x2, y2)
    if implant:
        drawing.box('psd', x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    pitch = 0.5
    along_x = (x2 - x1) > (y2 - y1)
    length = (x2 - x1) if along_x else (y2 - y1)
    count = int((length - 0.6) / pitch)
    start = (length - (count - 1) * pitch) / 2
    for step in range(count):
        offset = start + step * pitch
        cx = x1 + offset if along_x else (x1 + x2) / 2
        cy = (y1 + y2) / 2 if along_x else y1 + offset
        drawing.square('cont', cx, cy, 0.16)


def upshift():
    detector = []
    nodes = ['drop'] + ['pull_%d' % index for index in range(1, UP_DETECTOR_SEGMENTS)] + ['pull']
    for source, drain in zip(nodes, nodes[1:]):
        detector += mos('p', drain, 'vlogic', source, 'vin', UP_DETECTOR)
    nodes = ['pull'] + ['lost_%d' % index for index in range(1, UP_DETECTOR_SEGMENTS)] + ['lost']
    for source, drain in zip(nodes, nodes[1:]):
        detector += mos('p', drain, 'vlogic', source, 'vin', UP_DETECTOR)
    rows = [
        dict(type='n', tap_net='vss', items=(
            mos('n', 'inb', 'in', 'vss', 'vss', UP_INPUT_N)
            + mos('n', 'outb', 'in', 'vss', 'vss', UP_PULLDOWN)
            + mos('n', 'out', 'inb', 'vss', 'vss', UP_PULLDOWN)
            + mos('n', 'lost', 'vlogic', 'vss', 'vss', UP_HOLD)
            + mos('n', 'out', 'lost', 'vss', 'vss', UP_RESET))),
        dict(type='p', tap_net='vlogic', items=mos('p', 'inb', 'in', 'vlogic', 'vlogic', UP_INPUT_P)),
        dict(type='p', tap_net='vin', items=(
            mos('p', 'out', 'outb', 'vin', 'vin', UP_LATCH)
            + mos('p', 'outb', 'out', 'vin', 'vin', UP_LATCH)
            + mos('p', 'drop', 'drop', 'vin', 'vin', UP_DROP)
            + detector)),
    ]
    return draw('litos_upshift', rows, ['vin', 'vss', 'vlogic', 'in', 'out', 'outb'])


def trimdac():
    switches = []
    for bit in range(4, -1, -1):
        switches += mos('n', 'load_a', 'b%d' % bit, 'd%d' % bit, 'vss', DAC_SWITCH)
        switches += mos('n', 'load_b', 'b%db' % bit, 'd%d' % bit, 'vss', DAC_SWITCH)
    rows = [dict(type='n', tap_net='vss', pitch=DAC_TRACK_PITCH, items=switches)]
    edge = dummy('n', 'vss', DAC_UNIT)
    columns = len(DAC_MAP[0]) + 2
    array = dict(type='n', tap_net='vss', taps=False, turned=True, pitch=DAC_TRACK_PITCH)
    rows.append(dict(array, items=edge * columns))
    for number, line in enumerate(DAC_MAP):
        units = []
        for symbol in line:
            if symbol == 'D':
                units += edge
            else:
                units += mos('n', 'd' + symbol, 'nbias', 'vss', 'vss', DAC_UNIT)

        # the ring alone leaves the middle of the array over 20 um from a
        # substrate tie, so a tie bar crosses the ring between the map rows
        rows.append(dict(array, items=edge + units + edge, tie_below=number == len(DAC_MAP) // 2))
    rows.append(dict(array, items=edge * columns))
    ring = dict(type='p', net='vss', rows=list(range(1, len(rows))))
    ports = ['vss', 'nbias', 'load_a', 'load_b', 'b4', 'b4b', 'b3', 'b3b', 'b2', 'b2b', 'b1', 'b1b', 'b0', 'b0b']
    order = ports + ['', 'd4', '', 'd3', '', 'd2', '', 'd1', '', 'd0']
    return draw('litos_trimdac', rows, ports, [ring], order)


def interleave(first, second):
    order = []
    for step, pair in enumerate(zip(first, second)):
        order += list(pair) if step % 2 == 0 else list(pair[::-1])
    return order


def erramp():
    mirror_a = mos('n', 'load_a', 'load_b', 'vss', 'vss', MIRROR, MIRROR_FINGERS)
    mirror_b = mos('n', 'load_b', 'load_b', 'vss', 'vss', MIRROR, MIRROR_FINGERS)
    mirror_dummy = dummy('n', 'vss', (MIRROR[0] / MIRROR_FINGERS, MIRROR[1]))
    mirror = interleave(mirror_a, mirror_b)
    middle = len(mirror) // 2
    pair_ref = mos('p', 'load_b', 'ref', 'tail', 'vin', PAIR, PAIR_FINGERS, PAIR_SHARED)
    pair_fb = mos('p', 'load_a', 'fbin', 'tail', 'vin', PAIR, PAIR_FINGERS, PAIR_SHARED)
    pair_dummy = dummy('p', 'vin', (PAIR[0] / PAIR_FINGERS, PAIR[1]))
    lift = ['vq'] + ['vq%d' % index for index in range(1, RISE_UNITS)] + ['vr']
    rows = [
        dict(type='r', taps=False, items=string(lift, RISE_UNIT)),
        dict(type='n', tap_net='vss', items=(
            mos('n', 'out2', 'load_a', 'vss', 'vss', DRIVER)
            + mos('n', 'vr', 'vr', 'vss', 'vss', RISE_REPLICA)
            + mos('n', 'load_a', 'vq', 'lift', 'vss', RISE_CLAMP, RISE_CLAMP_FINGERS, RISE_CLAMP_FINGERS)
            + mos('n', 'fbin', 'run', 'fb', 'vss', MUX)
            + mos('n', 'fbin', 'runb', 'ref', 'vss', MUX)
            + mos('n', 'out2', 'run', 'gate', 'vss', GATE_N)
            + mos('n', 'vk', 'nbias', 'vss', 'vss', FALL_SINK)
            + mos('n', 'fall', 'fall', 'vss', 'vss', FALL_DIODE)
            + mos('n', 'out2', 'fall', 'bound', 'vss', FALL_PULLDOWN, FALL_PULLDOWN_FINGERS, FALL_PULLDOWN_FINGERS)
            + mos('n', 'bound', 'nbias', 'vss', 'vss', FALL_BOUND, FALL_BOUND_FINGERS, FALL_BOUND_FINGERS))),
        # one tap at the centre keeps the mirror symmetric and the row within tie reach
        dict(type='n', tap_net='vss', spread_taps=False, items=(
            mirror_dummy + mirror[:middle] + [dict(kind='tap', net='vss')] + mirror[middle:] + mirror_dummy)),
        dict(type='p', tap_net='vin', taps=False, items=(
            pair_dummy + interleave(pair_ref, pair_fb) + pair_dummy
            + mos('p', 'load_a', 'vk', 'fall', 'vin', FALL_CLAMP, FALL_CLAMP_FINGERS, FALL_CLAMP_FINGERS))),
        dict(type='p', tap_net='vin', items=(
            mos('p', 'tail', 'pbias', 'vin', 'vin', TAIL, TAIL_FINGERS, TAIL_FINGERS)
            + mos('p', 'out2', 'pbias', 'vin', 'vin', LOAD)
            + mos('p', 'vq', 'pbias', 'vin', 'vin', RISE_LOAD)
            + mos('p', 'vk', 'vk', 'tail', 'vin', FALL_REFERENCE)
            + mos('p', 'gate', 'run', 'vin', 'vin', HOLD)
            + mos('p', 'out2', 'runb', 'gate', 'vin', GATE_P, GATE_P_FINGERS, GATE_P_FINGERS)
            + mos('p', 'lift', 'lift', 'vin', 'vin', RISE_DIODE)
            + mos('p', 'out2', 'lift', 'vin', 'vin', RISE_PULLUP, RISE_PULLUP_FINGERS, RISE_PULLUP_FINGERS))),
    ]
    ring = dict(type='n', net='vin', rows=[3])
    ports = ['vin', 'vss', 'pbias', 'nbias', 'ref', 'fb', 'out2', 'gate', 'load_a', 'load_b', 'run', 'runb']
    return draw('litos_erramp', rows, ports, [ring], ERRAMP_ORDER)


def downshift():
    def series(kind, top, gate, bottom, bulk, nodes):
        # segments from top to bottom, each drain on the node above
        chain = [top] + nodes + [bottom]
        devices = []
        for drain, source in zip(chain, chain[1:]):
            devices += mos(kind, drain, gate, source, bulk, DOWN_LONG)
        return devices

    stack = ['stack%d' % index for index in range(1, DOWN_STACK_SEGMENTS)]
    absent = ['absent%d' % index for index in range(1, DOWN_ABSENT_SEGMENTS)]
    rows = [
        dict(type='n', tap_net='vss', items=(
            mos('n', 'tail', 'nbias', 'vss', 'vss', DOWN_TAIL, DOWN_TAIL_FINGERS, DOWN_TAIL_FINGERS)
            + mos('n', 'stage', 'en', 'tail', 'vss', DOWN_ENABLE)
            + mos('n', 'out', 'buffered', 'vss', 'vss', DOWN_OUTPUT_N)
            + mos('n', 'out', 'absent', 'vss', 'vss', DOWN_CLEAR)
            + mos('n', 'absent', 'vin', 'vss', 'vss', DOWN_DETECTOR))),

        # the 0.3/10 um segments stand upright, side by side
        dict(type='n', tap_net='vss', turned=True, items=(
            series('n', 'inverted', 'stage', 'vss', 'vss', stack)
            + series('n', 'buffered', 'inverted', 'vss', 'vss', ['bufn']))),
        dict(type='p', tap_net='vin', turned=True, items=(
            mos('p', 'stage', 'in', 'vin', 'vin', DOWN_REPLICA)
            + mos('p', 'stage', 'en', 'vin', 'vin', DOWN_HOLD)
            + mos('p', 'inverted', 'stage', 'vin', 'vin', DOWN_PULLUP)
            + series('p', 'buffered', 'inverted', 'vin', 'vin', ['bufp']))),
        dict(type='p', tap_net='vlogic', turned=True, items=(
            mos('p', 'out', 'buffered', 'vlogic', 'vlogic', DOWN_OUTPUT_P)
            + series('p', 'absent', 'vss', 'vlogic', 'vlogic', absent))),
    ]
    return draw('litos_downshift', rows, ['vin', 'vss', 'vlogic', 'nbias', 'in', 'en', 'out'])


def divider_units():
    # a b b a between dummies, all upright, so both halves share one centroid
    unit = DIVIDER_UNIT
    return (resistor('vss', 'vss', unit) + resistor('vout', 'upper', unit) + resistor('fb', 'lower', unit)
            + resistor('vss', 'lower', unit) + resistor('fb', 'upper', unit) + resistor('vss', 'vss', unit))


def divider():
    rows = [dict(type='r', taps=False, items=divider_units())]
    ring = dict(type='p', net='vss', rows=[0])
    return draw('litos_divider', rows, ['vout', 'fb', 'vss'], [ring])


def bias():
    # vin divider and the ref threshold, one array of equal units between dummies
    unit = BIAS_STRING_UNIT
    taps = {41: 'tf', 42: 'tr'}
    nodes = ['vin'] + [taps.get(index, 'd%d' % index) for index in range(1, BIAS_STRING_UNITS)] + ['vss']
    threshold = (['vlogic'] + ['t%d' % index for index in range(1, 8)] + ['tb']
                 + ['t%d' % index for index in range(9, BIAS_THRESHOLD_UNITS)] + ['vss'])
    edge = resistor('vss', 'vss', unit)
    strings = edge + string(nodes, unit) + string(threshold, unit) + edge

    passives = (capacitor('nbias', 'vss', BIAS_FILTER_C) + resistor('nd', 'nbias', BIAS_FILTER_R)
                + resistor('refd', 'ref', BIAS_FILTER_R) + capacitor('refd', 'vss', BIAS_REF_C)
                + capacitor('good', 'vss', BIAS_GOOD_C) + capacitor('rd', 'vlogic', BIAS_READER_C))

    # diode, pbias branch and nobias sink interleaved a b c c b a, the two cascodes
    # outside them the same way, and the small sinks at the ends
    diode = mos('n', 'nd', 'nd', 'vss', 'vss', BIAS_MIRROR, BIAS_MIRROR_FINGERS)
    branch = mos('n', 'pk', 'nbias', 'vss', 'vss', BIAS_MIRROR, BIAS_MIRROR_FINGERS)
    nobias = mos('n', 'nobias', 'nbias', 'vss', 'vss', BIAS_MIRROR, BIAS_MIRROR_FINGERS)
    stacked = mos('n', 'ibias', 'ibias', 'nd', 'vss', BIAS_CASCODE, BIAS_CASCODE_FINGERS)
    cascode = mos('n', 'pbias', 'ibias', 'pk', 'vss', BIAS_CASCODE, BIAS_CASCODE_FINGERS)
    mirror_dummy = dummy('n', 'vss', (BIAS_MIRROR[0] / BIAS_MIRROR_FINGERS, BIAS_MIRROR[1]))
    mirror = (mirror_dummy + mos('n', 'cs', 'nbias', 'vss', 'vss', BIAS_CHARGE_SINK)
              + stacked[:1] + cascode[:1] + diode[:1] + branch[:1] + nobias[:1] + [dict(kind='tap', net='vss')]
              + nobias[1:] + branch[1:] + diode[1:] + cascode[1:] + stacked[1:]
              + mos('n', 'good', 'nbias', 'vss', 'vss', BIAS_FILTER_SINK) + mirror_dummy)

    loads = (dummy('n', 'vss', BIAS_LOAD_A) + mos('n', 'loada', 'loada', 'vss', 'vss', BIAS_LOAD_A)
             + mos('n', 'da', 'loada', 'vss', 'vss', BIAS_LOAD_A) + dummy('n', 'vss', BIAS_LOAD_A)
             + mos('n', 'loadb', 'loadb', 'vss', 'vss', BIAS_LOAD_B)
             + mos('n', 'db', 'loadb', 'vss', 'vss', BIAS_LOAD_B) + dummy('n', 'vss', BIAS_LOAD_B))
    logic_n = (mos('n', 'pc', 'da', 'cb', 'vss', BIAS_CHARGE)
               + mos('n', 'na', 'da', 'vss', 'vss', BIAS_DISCHARGE)
               + mos('n', 'cb', 'db', 'cv', 'vss', BIAS_CHARGE)
               + mos('n', 'cv', 'vlogic', 'cs', 'vss', BIAS_CHARGE_VLOGIC)
               + mos('n', 'tr', 'goodb', 'sense', 'vss', BIAS_SELECT)
               + mos('n', 'tf', 'okv', 'sense', 'vss', BIAS_SELECT)
               + mos('n', 'good', 'na', 'vss', 'vss', BIAS_SWITCH)
               + mos('n', 'good', 'lost_logic', 'vss', 'vss', BIAS_SWITCH)
               + mos('n', 'lost_logic', 'vlogic', 'vss', 'vss', BIAS_HOLD)
               + mos('n', 'good', 'nobias', 'vss', 'vss', BIAS_SWITCH)
               + mos('n', 'goodb', 'good', 'vss', 'vss', BIAS_FIRST_INVERTER)
               + mos('n', 'okv', 'goodb', 'vss', 'vss', BIAS_SECOND_INVERTER)
               + mos('n', 'vin_ok', 'rd', 'vss', 'vss', BIAS_OUTPUT_N))
    long_n = (mos('n', 'good', 'tr', 'gl', 'vss', BIAS_LONG) + mos('n', 'gl', 'tr', 'vss', 'vss', BIAS_LONG)
              + mos('n', 'rd', 'okv', 'rn', 'vss', BIAS_LONG) + mos('n', 'rn', 'okv', 'vss', 'vss', BIAS_LONG))

    # pbias diode beside the tails it feeds, then each pair between dummies
    tails = (dummy('p', 'vin', BIAS_DIODE_P) + mos('p', 'pbias', 'pbias', 'vin', 'vin', BIAS_DIODE_P)
             + mos('p', 'taila', 'pbias', 'vin', 'vin', BIAS_TAIL) + mos('p', 'tailb', 'pbias', 'vin', 'vin', BIAS_TAIL)
             + mos('p', 'na', 'pbias', 'vin', 'vin', BIAS_TAIL) + dummy('p', 'vin', BIAS_DIODE_P))
    pairs = (dummy('p', 'vin', BIAS_PAIR_A) + mos('p', 'loada', 'sense', 'taila', 'vin', BIAS_PAIR_A)
             + mos('p', 'da', 'refd', 'taila', 'vin', BIAS_PAIR_A) + dummy('p', 'vin', BIAS_PAIR_A)
             + mos('p', 'loadb', 'refd', 'tailb', 'vin', BIAS_PAIR_B)
             + mos('p', 'db', 'tb', 'tailb', 'vin', BIAS_PAIR_B) + dummy('p', 'vin', BIAS_PAIR_B))
    logic_p = (mos('p', 'pc', 'pc', 'vin', 'vin', BIAS_CHARGE_MIRROR)
               + mos('p', 'good', 'pc', 'vin', 'vin', BIAS_CHARGE_MIRROR)
               + mos('p', 'goodb', 'good', 'vin', 'vin', BIAS_FIRST_INVERTER)
               + mos('p', 'okv', 'goodb', 'vin', 'vin', BIAS_SECOND_INVERTER))
    long_p = (mos('p', 'ldrop', 'ldrop', 'vin', 'vin', BIAS_DROP)
              + mos('p', 'lv1', 'vlogic', 'ldrop', 'vin', BIAS_LONG)
              + mos('p', 'lv2', 'vlogic', 'lv1', 'vin', BIAS_LONG)
              + mos('p', 'lv3', 'vlogic', 'lv2', 'vin', BIAS_LONG)
              + mos('p', 'lost_logic', 'vlogic', 'lv3', 'vin', BIAS_LONG)
              + mos('p', 'bu', 'nbias', 'vin', 'vin', BIAS_LONG)
              + mos('p', 'nobias', 'nbias', 'bu', 'vin', BIAS_LONG))
    reader = (mos('p', 'rd', 'vss', 'vlogic', 'vlogic', BIAS_LONG)
              + mos('p', 'vin_ok', 'rd', 'vlogic', 'vlogic', BIAS_OUTPUT_P))

    # the comparators' nmos and pmos halves in neighbouring rows, at the spine end
    rows = [
        dict(type='r', taps=False, items=strings),
        dict(type='c', taps=False, items=passives),
        dict(type='n', tap_net='vss', spread_taps=False, items=mirror),
        dict(type='n', tap_net='vss', items=long_n),
        dict(type='n', tap_net='vss', items=loads + logic_n),
        dict(type='p', tap_net='vin', items=pairs + tails + logic_p),
        dict(type='p', tap_net='vin', items=long_p),
        dict(type='p', tap_net='vlogic', items=reader),
    ]
    ring = dict(type='p', net='vss', rows=[0])
    ports = ['vin', 'vss', 'vlogic', 'ibias', 'ref', 'pbias', 'nbias', 'vin_ok']
    return draw('litos_bias', rows, ports, [ring], BIAS_ORDER)


CELLS = {'litos_upshift': upshift, 'litos_trimdac': trimdac, 'litos_erramp': erramp, 'litos_downshift': downshift,
         'litos_divider': divider, 'litos_bias': bias}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, build in CELLS.items():
        drawing = build()
        drawing.layout.write(os.path.join(folder, name + '.gds'))
        box = drawing.top.dbbox()
        print('%s %.2f x %.2f um' % (name, box.width(), box.height()))


if __name__ == '__main__':
    main(sys.argv[1] if len(sys.argv) > 1 else 'build/gds')
