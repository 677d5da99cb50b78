import os
import re
import pya

SCHEMATIC = 'cells/hatch_pwr.sp'
GDS = 'build/gds/hatch_pwr.gds'
PNG = 'doc/hatch_pwr.png'
LYP = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')

# OUTLINE (um)
HEIGHT = 200.0                   # 250 wide
AXIS = 125.0                     # A half left, B half its mirror
UNIT = 64.5                      # flying unit
PITCH_X, PITCH_Y = 68.6, 67.1    # 2.9 um and 1.4 um between bottom plates, all the outline allows
ARRAY_X, ARRAY_Y = 47.6, 0.6     # lower left MIM corner of unit (0, 0)
GAP_X = 40.8                     # drop column of the small MIMs, left of the array
GAP_TA = 45.0                    # drop column of TA

# LAYERS
LAYERS = dict(
    activ=(1, 0), gatpoly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0),
    metal1=(8, 0), via1=(19, 0), metal2=(10, 0), metal2pin=(10, 2), via2=(29, 0),
    metal3=(30, 0), via3=(49, 0), metal4=(50, 0), via4=(66, 0), metal5=(67, 0),
    topvia1=(125, 0), topmetal1=(126, 0), topvia2=(133, 0), topmetal2=(134, 0),
    metal5text=(67, 25), topmetal2text=(134, 25))
POWER = {'VIN', 'VSS', 'VSTORE', 'foot', 'head', 'PA', 'PB', 'TA', 'TB'}
QUIET = {'VIN', 'VSS', 'VSTORE', 'foot', 'head', 'headp', 'PD', 'pd_n', 'pdv', 'SEG1', 'SEG0', 'seg1_n', 'well_a', 'well_b'}  # static each cycle

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell('hatch_pwr')
index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
DRAW = [False]                   # a first pass places devices only, to find each net's spine column
COLUMNS = []                     # spine columns (x, half width, rows) the phase A rows keep free
SPANS = {}                       # rows each phase A spine crosses
SPINE_X = {}                     # spine columns, known on the second pass
DROPS = {'BA': 'up', 'GA_N': 'up', 'well_a': 'up', 'PA': 'down'}   # where a phase A spine leaves its rows


def box(layer, x1, y1, x2, y2):
    if not DRAW[0]:
        return
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


TWINS = {'TA': 'TB', 'PA': 'PB', 'BA': 'BB', 'GA_N': 'GB_N', 'boost_a': 'boost_b', 'ba_n': 'bb_n',
         'gate_a0': 'gate_b0', 'gate_a1': 'gate_b1', 'lsa_m': 'lsb_m', 'gsa_mid': 'gsb_mid',
         'xpda': 'xpdb', 'xkpa': 'xkpb', 'xina': 'xinb', 'xrsa': 'xrsb', 'xcla': 'xclb', 'xkwa': 'xkwb',
         'xoa0': 'xob0', 'xoa1': 'xob1', 'xcba': 'xcbb', 'xcwa': 'xcwb', 'xcfa': 'xcfb'}
TWINS.update({b: a for a, b in list(TWINS.items())})
PREFIXES = ['ia', 'sa', 'xa', 'da', 'ua', 'psa', 'woa', 'pla', 'pua', 'axa', 'gia', 'lsa', 'lca', 'lba',
            'gsa', 'gla', 'bsa', 'pca', 'lna', 'lla']


def mirror(name):
    """The phase B twin of a phase A net or instance name, and the other way."""
    if name in TWINS:
        return TWINS[name]
    m = re.match(r'^(.*)_([ab])([mnb]?)$', name)
    if m:
        return '%s_%s%s' % (m.group(1), 'b' if m.group(2) == 'a' else 'a', m.group(3))
    return name


def twin_of(instance):
    if instance in TWINS:
        return TWINS[instance]
    for p in PREFIXES:
        for a, b in ((p, p[:-1] + 'b'), (p[:-1] + 'b', p)):
            if instance.startswith('x' + a):
                return 'x' + b + instance[len(a) + 1:]
    return instance


# SCHEMATIC (sizes are read, never restated)
def read_schematic():
    devices = {}
    for line in open(SCHEMATIC):
        line = line.split(';')[0].split()
        if not line or not line[0].startswith('X'):
            continue
        name = line[0].lower()
        params = dict(p.split('=') for p in line if '=' in p)
        words = [w for w in line[1:] if '=' not in w]
        devices[name] = dict(nets=words[:-1], model=words[-1], **params)
    return devices


DEVICES = read_schematic()
for name, dev in [d for d in DEVICES.items() if d[1]['model'].startswith('sg13_lv')]:
    twin = DEVICES.get(twin_of(name))
    assert twin is not None and twin['nets'] == [mirror(n) for n in dev['nets']], (name, dev['nets'], twin and twin['nets'])


# DEVICE GEOMETRY FROM THE KIT PCELLS
class Mos:
    """A kit PCell with its gate strap, contacts and the first vias to Metal2."""

    def __init__(self, name):
        dev = DEVICES[name]
        self.kind = 'pmos' if 'pmos' in dev['model'] else 'nmos'
        self.drain, self.gate, self.source, self.bulk = dev['nets']
        self.cell = layout.create_cell(self.kind, 'SG13_dev', {'w': dev['w'], 'l': dev['l'], 'ng': int(dev['ng'])})

        def shapes(layer):
            found = {(b.left, b.bottom, b.right, b.top) for b in
                     (s.dbbox() for s in self.cell.each_shape(layout.layer(*LAYERS[layer])))}
            return [pya.DBox(*b) for b in sorted(found)]
        activ = pya.DBox()
        for b in shapes('activ'):
            activ += b
        self.activ = activ
        self.fingers = shapes('gatpoly')
        self.strips = shapes('metal1')            # source and drain strips, alternating
        cont_top = max(b.top for b in shapes('cont'))
        self.strap = max(activ.top + 0.1, cont_top + 0.12)
        self.gate_x = activ.right + 0.45
        self.gate_y = self.strap + 0.2
        self.top = self.strap + 0.4
        self.width = self.gate_x + 0.6 - activ.left

    def place(self, x, y, flip, upside, tap_y):
        """Place with the active's left edge (or right, flipped) at x and its bottom
        (or top, upside down) at y; return the pins. A strip on the bulk's net drops
        on Metal1 to the tap; the others take their via at the end by the channel."""
        sx, sy = (-1 if flip else 1), (-1 if upside else 1)
        x0 = x - sx * self.activ.left
        X = lambda u: x0 + sx * u
        Y = lambda v: y + sy * v
        rotation, mirrored = {(False, False): (0, False), (True, False): (180, True),
                              (False, True): (0, True), (True, True): (180, False)}[(flip, upside)]
        if DRAW[0]:
            top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DCplxTrans(1, rotation, mirrored, x0, y)))
        for f in self.fingers:
            box('gatpoly', X(f.left), Y(min(f.top, self.strap)), X(f.right), Y(self.strap + 0.2))
        box('gatpoly', X(self.fingers[0].left), Y(self.strap), X(self.gate_x + 0.2), Y(self.strap + 0.4))
        square('cont', X(self.gate_x), Y(self.gate_y), 0.16)
        box('metal1', X(self.gate_x) - 0.13, Y(self.gate_y) - 0.18, X(self.gate_x) + 0.13, Y(self.gate_y) + 0.18)
        square('via1', X(self.gate_x), Y(self.gate_y), 0.19)
        pins = [(self.gate, X(self.gate_x), Y(self.gate_y))]
        for i, s in enumerate(self.strips):
            net = self.drain if i % 2 == 0 else self.source
            if net == self.bulk:
                box('metal1', X(s.left), Y(s.top), X(s.right), tap_y + 0.2)
                continue
            xc = X(s.center().x)
            yc = Y(s.top - 0.225 if s.height() > 0.9 else s.center().y)
            box('metal1', xc - 0.105, yc - 0.225, xc + 0.105, yc + 0.225)
            square('via1', xc, yc, 0.19)
            pins.append((net, xc, yc))
        return pins


# FLOOR PLAN: ROWS OF DEVICES, PHASE A FROM THE OUTER EDGE INWARD, B MIRRORED
# Each group is two lines, (kind, phase A instances, instances by the axis on its
# left, on its right), whose i-th devices share a column (None leaves it empty).
# A phase A instance by the axis gets its B twin mirrored across it.
def phase_shifters():
    return [('pmos', ['xia_p', 'xsa_3', 'xsa_4', 'xxa_p', 'xda_p1', 'xda_p2'], [], ['xpdn_p']),
            ('nmos', ['xia_n', 'xsa_1', 'xsa_2', 'xxa_n', 'xda_n1', 'xda_n2'], ['xpdv_n'], ['xpdn_n'])]


def power_devices():
    # the cross-coupled input switches and boost refresh by the axis, for short crossings
    return [('nmos', ['xpda'], ['xina', 'xrsa', 'xpca', 'xcla', 'xfoot'], []),
            ('pmos', ['xpua_l', 'xpua_s', 'xkpa', 'xaxa_p'], ['xhead', 'xhpc'], [])]


def drivers():
    return [('pmos', ['xua_p1', 'xua_p2', 'xpsa_p', 'xwoa_p2', 'xwoa_p1', 'xpla_p', None, 'xlna_p1', 'xlna_p2'],
             ['xpdv_p'], ['xs1n_p']),
            ('nmos', ['xua_n1', 'xua_n2', 'xpsa_n', 'xwoa_n2', 'xwoa_n1', 'xpla_n', 'xaxa_n', 'xlna_n1', 'xlna_n2'],
             ['xs1n_n'], [])]


def window_shifters():
    return [('nmos', ['xgia_n', 'xlsa_s2', 'xlsa_s1', 'xlsa_r1', 'xlsa_r2', 'xlca_n', 'xlba_n',
                      'xgsa_n1', 'xgsa_n2', None, 'xlla_n1', 'xlla_n2', 'xgla_n1'], [], []),
            ('pmos', ['xgia_p', None, 'xlsa_pc', 'xlsa_po', None, 'xlca_p', 'xlba_p',
                      'xgsa_p1', 'xgsa_p2', 'xoa0', 'xlla_p1', 'xlla_p2', 'xgla_p1', 'xoa1', 'xkwa', 'xbsa1', 'xbsa2'],
             [], [])]


# bottom to top: the power devices, the phase shifter, the drivers it feeds, the window shifter
GROUPS = [power_devices(), phase_shifters(), drivers(), window_shifters()]
CENTER_SPAN = 13.0               # shared spines on the axis
GAP = 1.6                        # between one pair of lines and the next


def group_positions(group, row):
    """A common x for the i-th devices of a group's two lines, stepping over spine columns."""
    positions, x, bulks = {}, 1.0, [None, None]
    for i in range(max(len(spec[1]) for spec in group)):
        names = [spec[1][i] if i < len(spec[1]) else None for spec in group]
        mos = [Mos(n) if n else None for n in names]
        step = 0.8 if i == 0 else 0.0                  # tap via column
        for k, m in enumerate(mos):
            if m is not None and group[k][0] == 'pmos' and bulks[k] is not None and m.bulk != bulks[k]:
                step = 3.2                             # next well and its tap via column
        x += step
        width = max(m.width for m in mos if m is not None)
        moved = True
        while moved:
            moved = False
            for c, h, spans in COLUMNS:
                if row in spans and x - 0.6 < c + h and x + width > c - h:
                    x, moved = c + h + 0.9, True
        for k, m in enumerate(mos):
            if m is not None:
                positions[names[k]] = x
                bulks[k] = m.bulk
        x += width
    return positions


class Line:
    """One line of devices, phase A from the outer edge inward, B mirrored, shared ones by the axis."""

    def __init__(self, kind, a_side, left, right, positions, dev_y, tap_y, upside):
        self.kind, self.dev_y, self.tap_y, self.upside = kind, dev_y, tap_y, upside
        self.mos, self.pins, self.segments, self.extents = {}, [], [], []
        end = self.side([n for n in a_side if n], positions, False)
        self.side([n for n in a_side if n], positions, True)
        width = lambda names: sum(Mos(n).width + 2.4 for n in names)
        if left:
            x = AXIS - CENTER_SPAN / 2 - width(left)
            assert x > end, ('center left overlaps', left)
            self.center(left, x)          # phase A devices among them get their B twin mirrored
        if right:
            last = self.center(right, AXIS + CENTER_SPAN / 2)
            assert last < 2 * AXIS - end, ('center right overlaps', right)
        self.height = max(m.top for m in self.mos.values())
        self.taps()

    def add(self, name, x, flip):
        m = Mos(name)
        self.mos[name] = m
        self.pins += m.place(x, self.dev_y, flip, self.upside, self.tap_y)
        return m

    def side(self, names, positions, flip, shared=False):
        """Devices at their column x (or its mirror); a new well and tap at a bulk change."""
        spans = []
        for name in names:
            x = positions[name]
            m = self.add(name if not flip else twin_of(name), x if not flip else 2 * AXIS - x, flip)
            if not flip and not shared:
                self.extents.append((x, x + m.width))
            if spans and (self.kind == 'nmos' or spans[-1][2] == m.bulk):
                spans[-1][1] = x + m.width
            else:
                spans.append([x - 0.8, x + m.width, m.bulk])
        for x1, x2, bulk in spans:
            x1, x2 = (x1, x2) if not flip else (2 * AXIS - x2, 2 * AXIS - x1)
            self.segments.append((x1, x2, bulk, flip))
        return max(s[1] for s in spans)

    def center(self, names, x):
        positions = {}
        for name in names:
            positions[name] = x + 0.8
            x += Mos(name).width + 2.4
        self.side(names, positions, False, True)
        twins = [n for n in names if twin_of(n) != n]
        if twins:
            self.side(twins, positions, True, True)
        return x

    def taps(self):
        active = max(m.activ.top for m in self.mos.values())
        far = self.dev_y - active if self.upside else self.dev_y + active
        for x1, x2, bulk, flip in self.segments:
            y = self.tap_y
            box('activ', x1, y, x2, y + 0.4)
            box('metal1', x1, y + 0.05, x2, y + 0.35)
            n = int((x2 - x1 - 0.3) / 0.5)
            for i in range(n):
                square('cont', x1 + 0.25 + i * 0.5, y + 0.2, 0.16)
            if self.kind == 'nmos':
                box('psd', x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.5)
            else:
                box('nwell', x1 - 0.35, min(y, far) - 0.35, x2 + 0.35, max(y + 0.4, far) + 0.35)
            xv = x1 + 0.35 if not flip else x2 - 0.35
            box('metal1', xv - 0.105, y + 0.05, xv + 0.105, y + 0.35)
            square('via1', xv, y + 0.2, 0.19)
            self.pins.append((bulk, xv, y + 0.2))


class Row:
    """A group's two lines facing one channel: the lower line gates up, the upper
    hung upside down, so an inverter's drains and gates meet across the channel."""

    def __init__(self, y0, group, positions):
        lower, upper = group
        self.lines = [Line(*lower, positions, y0 + 1.0, y0, False)]
        self.channel = y0 + 1.0 + self.lines[0].height + 0.6
        drawing = DRAW[0]
        DRAW[0] = False                  # a trial of the upper line, for its nets and columns
        trial = Line(*upper, positions, 0.0, 0.6, True)
        DRAW[0] = drawing
        # wide tracks for the plates and for the rails of the large devices here
        self.heavy = {'PA', 'PB', 'TA', 'TB'} | {n for m in list(self.lines[0].mos) + list(trial.mos)
                                                 for n in DEVICES[m]['nets'][::2] if float(DEVICES[m]['w'][:-1]) >= 16}
        cy = self.assign(self.lines[0].pins, trial.pins)
        dev_y = cy + 0.3 + trial.height
        self.lines.append(Line(*upper, positions, dev_y, dev_y + 0.6, True))
        self.mos = dict(self.lines[0].mos, **self.lines[1].mos)
        self.pins = self.lines[0].pins + self.lines[1].pins
        self.top = dev_y + 1.0
        self.bands = [(y0 + 0.3, self.channel - 0.9), (cy + 0.6, self.top - 0.3)]

    def assign(self, low, high):
        """A channel track per net; returns the channel's top. Where a lower and an
        upper pin share a column, the lower one's track must lie below."""
        pins = low + high
        nets = sorted({p[0] for p in pins})
        # a phase A net and its B twin share a track when each stays in its half
        groups, taken = [], set()
        for net in nets:
            if net in taken:
                continue
            twin = mirror(net)
            groups.append([net, twin] if twin != net and twin in nets and halves(pins, net, twin) else [net])
            taken.update(groups[-1])
        of = {n: i for i, g in enumerate(groups) for n in g}
        below = {i: set() for i in range(len(groups))}
        for n1, x1, _ in low:
            for n2, x2, _ in high:
                if abs(x1 - x2) < 0.45 and of[n1] != of[n2]:
                    below[of[n2]].add(of[n1])
        # a switching net's track lies nearest the line that holds most of its pins,
        # the quiet nets' in the middle, which only their own risers cross
        pull = lambda i: sum(1 for p in low if p[0] in groups[i]) - sum(1 for p in high if p[0] in groups[i])
        rank = lambda i: -pull(i) * weight(groups[i][0])
        # a track shares the level below it where their spans stay apart (left-edge packing)
        def span(n):
            xs = [p[1] for p in pins if p[0] == n] + ([SPINE_X[n]] if n in SPINE_X else [])
            return min(xs) - 0.4, max(xs) + 0.4
        self.tracks, self.widths, levels, done = {}, {}, [], {}
        while len(done) < len(groups):
            ready = [i for i in range(len(groups)) if i not in done and below[i] <= set(done)]
            assert ready, ('columns cross in the channel', [groups[i] for i in range(len(groups)) if i not in done])
            apart = [i for i in ready if not (done and mirror(groups[i][0]) in groups[last])]
            i = last = min(apart or ready, key=rank)     # twins on two tracks swing apart: keep them apart
            w = max(track_width(n, self.heavy) for n in groups[i])
            spans = [span(n) for n in groups[i]]
            # a switching track joins only the top level; a quiet one the lowest that fits
            floor = max([done[j] + 1 for j in below[i]] + [0 if weight(groups[i][0]) == 0 else len(levels) - 1, 0])
            fits = [k for k in range(floor, len(levels)) if levels[k][1] == w
                    and all(b < a2 or b2 < a for a, b in spans for a2, b2 in levels[k][2])]
            if fits:
                levels[fits[0]][2].extend(spans)
            else:
                y = (levels[-1][0] + levels[-1][1] / 2 + 0.35 if levels else self.channel) + w / 2
                levels.append((y, w, spans))
            done[i] = fits[0] if fits else len(levels) - 1
            for n in groups[i]:
                self.tracks[n] = levels[done[i]][0]
                self.widths[n] = track_width(n, self.heavy)
        cy = levels[-1][0] + levels[-1][1] / 2 + 0.35
        return cy


def weight(net):
    """Share of a switching node's energy per unit of wiring: swing squared, VSTORE-level nets 1."""
    if net in QUIET or net in ('BA', 'BB', 'GA_N', 'GB_N'):
        return 0.0
    if net in ('PA', 'PB', 'TA', 'TB', 'ba_n', 'bb_n') or net.split('_')[0] in ('pul', 'aux', 'boost', 'gon'):
        return 0.25
    return 1.0


# WIRING: A TRACK PER NET IN EACH ROW'S CHANNEL, SPINES BETWEEN ROWS
def track_width(net, heavy):
    return 0.6 if net in heavy else 0.2


def draw_rows():
    rows, y = [], 0.6
    for group in GROUPS:
        rows.append(Row(y, group, group_positions(group, len(rows))))
        y = rows[-1].top + GAP
    assert y < HEIGHT - 0.5, ('rows overflow', y)
    return rows


def halves(pins, net, twin):
    # a spine counts as a pin: a net used in both halves has its spine on the axis
    a = [p[1] for p in pins if p[0] == net] + [SPINE_X[n] for n in (net,) if n in SPINE_X]
    b = [p[1] for p in pins if p[0] == twin] + [SPINE_X[n] for n in (twin,) if n in SPINE_X]
    return (max(a) < AXIS - 0.5 and min(b) > AXIS + 0.5) or (max(b) < AXIS - 0.5 and min(a) > AXIS + 0.5)


def draw_tracks(rows, spines):
    for row in rows:
        for net, y in row.tracks.items():
            xs = [p[1] for p in row.pins if p[0] == net]
            last = None
            for x, yp in sorted((p[1], p[2]) for p in row.pins if p[0] == net):
                box('metal2', x - 0.1, min(yp, y) - 0.15, x + 0.1, max(yp, y) + 0.15)
                if last is not None and x - last < 0.45:
                    box('metal2', last, y - 0.15, x, y + 0.15)      # two risers in one column share a via
                else:
                    square('via2', x, y, 0.19)
                    last = x
            if net in spines:
                xs.append(spines[net].x)
                spines[net].reach(y)
                square('via2', spines[net].x, y, 0.19)
            w = row.widths[net]
            box('metal3', min(xs) - 0.15, y - w / 2, max(xs) + 0.15, y + w / 2)


class Spine:
    def __init__(self, net, x):
        self.net, self.x, self.ys = net, x, []

    def reach(self, y):
        self.ys.append(y)

    def draw(self):
        w = 0.2 if self.net not in POWER else 0.6
        box('metal2', self.x - w / 2, min(self.ys) - 0.2, self.x + w / 2, max(self.ys) + 0.2)


def plan_spines(rows, extra):
    """Spine columns for every net that leaves its row: a phase A net at the median
    of its pins (its twin mirrored), shared and cross-coupled nets on the axis."""
    seen, xs = {}, {}
    for i, row in enumerate(rows):
        for net in row.tracks:
            seen.setdefault(net, set()).add(i)
        for p in row.pins:
            xs.setdefault(p[0], []).append(p[1])
    nets = sorted(n for n in seen if len(seen[n]) > 1 or n in extra)
    half = lambda n: 0.3 if n in POWER else 0.1
    shared = [p[1] for row in rows for p in row.pins if AXIS - CENTER_SPAN / 2 - 20 < p[1] < AXIS]
    inner = min(shared)                   # the shared devices left of the axis
    phase = []
    for net in nets:
        twin = mirror(net)
        if twin != net and twin in nets and not net.startswith('boost') and max(xs[net]) < AXIS:
            a = sorted(xs[net])
            phase.append((a[len(a) // 2], net))
    # each column pushes the devices right of it in its rows, so it moves with them;
    # a port's or a well's column stays free up to the top edge, a plate's down to
    # its drop in the lowest row, the others' over the whole height
    # a column through the power devices takes the nearest gap between them, which
    # they are too wide to step over
    edges = []
    for x1, x2 in sorted(e for line in rows[0].lines for e in line.extents):
        if edges and x1 < edges[-1]:
            edges[-1] = max(edges[-1], x2)
        else:
            edges.append(x2)
    order = []
    for ideal, net in phase:
        lo, hi = min(seen[net]), max(seen[net])
        if net in extra:
            lo, hi = {'up': (lo, len(rows) - 1), 'down': (0, hi)}.get(DROPS.get(net), (0, len(rows) - 1))
        if lo == 0:
            ideal = min((e + 0.6 + half(net) for e in edges), key=lambda g: abs(g - ideal))
        order.append((ideal, net, set(range(lo, hi + 1))))
    spines, placed = {}, []
    for ideal, net, spans in sorted(order):
        shift = sum(2 * h + 1.5 for _, h, r in placed if r & spans)
        x = ideal + shift
        near = lambda x: [c + h + 0.61 + half(net) for c, h, _ in placed if abs(x - c) < h + 0.6 + half(net)]
        while near(x):
            x = max(near(x))
        assert x < inner - 1.5, ('phase spine reaches the shared devices', net, x)
        spines[net] = Spine(net, x)
        spines[mirror(net)] = Spine(mirror(net), 2 * AXIS - x)
        placed.append((x, half(net), spans))
        SPANS[net] = spans
    xc = AXIS - CENTER_SPAN / 2 + 0.3
    for net in nets:
        if net not in spines:
            spines[net] = Spine(net, xc + half(net))
            xc += 2 * half(net) + 0.5
    assert xc < AXIS + CENTER_SPAN / 2, ('shared spines overflow', xc)
    return spines


class Bands:
    """Metal3 lanes over the devices of each line, and over the rows, for drops onto spines."""

    def __init__(self, rows):
        self.bands = [band for row in rows for band in row.bands] + [(rows[-1].top, HEIGHT - 1.0)]
        self.used = {i: [] for i in range(len(self.bands))}

    def lane(self, y_lo, y_hi, x1, x2, clear=0.75):
        x1, x2 = min(x1, x2), max(x1, x2)
        for i, band in enumerate(self.bands):
            lo, hi = max(band[0] + 0.3, y_lo), min(band[1] - 0.3, y_hi)
            y = lo
            while y <= hi:
                if all(abs(y - yy) > max(c, clear) or x2 < a - 0.6 or x1 > b + 0.6 for yy, a, b, c in self.used[i]):
                    self.used[i].append((y, x1, x2, clear))
                    return y
                y += 0.1
        raise AssertionError(('no lane', y_lo, y_hi, x1, x2))


def wire(spine, x, y):
    """Metal3 lane from a drop at (x, y) to a spine."""
    box('metal3', min(x, spine.x) - 0.25, y - 0.15, max(x, spine.x) + 0.25, y + 0.15)
    square('via2', spine.x, y, 0.19)
    box('metal2', spine.x - 0.1, y - 0.25, spine.x + 0.1, y + 0.25)
    spine.reach(y)


def stack(x, y, upper):
    """Vias from Metal3 at (x, y) up to TopMetal2, Metal4 or Metal5."""
    box('metal3', x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    square('via3', x, y, 0.19)
    square('metal4', x, y, 0.5)
    if upper == 'metal4':
        return
    square('via4', x, y, 0.19)
    square('metal5', x, y, 1.2 if upper != 'metal5' else 0.5)
    if upper == 'metal5':
        return
    square('topvia1', x, y, 0.42)
    square('topmetal1', x, y, 2.0)
    square('topvia2', x, y, 0.9)
    square('topmetal2', x, y, 2.0)


# FLYING CAPACITORS: 3 x 3 PINWHEEL AROUND AN EMPTY MIDDLE
# Each phase has two pairs of touching units, point-symmetric about the middle
# site, so both centroids sit on it. A pair's plates join across their gap, and
# the two pairs through the middle: no plate wire of one phase meets a unit of
# the other. Bottom plates join on Metal5, top plates on TopMetal2;
# where TA and TB cross in the middle, TB dips to TopMetal1.
PHASE_A = ((0, 0), (1, 0), (1, 2), (2, 2))
PHASE_B = ((2, 0), (2, 1), (0, 1), (0, 2))


def unit(x, y, w, l=None):
    cell = layout.create_cell('cmim', 'SG13_dev', {'w': '%gu' % w, 'l': '%gu' % (l or w)})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def label(layer, net, x, y):
    if DRAW[0]:
        top.shapes(index[layer]).insert(pya.DText(net, x, y))


def flying_capacitors(bands, spines):
    site = lambda c, r: (ARRAY_X + PITCH_X * c, ARRAY_Y + PITCH_Y * r)
    for c, r in PHASE_A + PHASE_B:
        unit(*site(c, r), UNIT)
    x0, y0 = site(0, 0)
    x2, y2 = site(2, 2)
    left, right = x0 + 2.0, x2 + UNIT - 2.0
    bottom, ceiling = y0 + 2.0, y2 + UNIT - 2.0
    mx, my = site(1, 1)[0] + UNIT / 2, site(1, 1)[1] + UNIT / 2
    # bottom plates: Metal5 bridges within a pair, and PA's strip through the middle
    box('metal5', x0 + UNIT, y0 + 20.0, site(1, 0)[0], y0 + 44.0)
    box('metal5', site(1, 2)[0] + UNIT, y2 + 20.0, x2, y2 + 44.0)
    box('metal5', mx - 1.0, site(1, 0)[1] + UNIT, mx + 1.0, site(1, 2)[1])
    box('metal5', x0 + 20.0, site(0, 1)[1] + UNIT, x0 + 44.0, site(0, 2)[1])
    box('metal5', x2 + 20.0, site(2, 0)[1] + UNIT, x2 + 44.0, site(2, 1)[1])
    label('metal5text', 'PA', mx, my + 20.0)
    label('metal5text', 'PB', x0 + 32.0, site(0, 2)[1] - 0.5)
    # TA: along the bottom pair, up the middle, along the top pair
    box('topmetal2', GAP_TA - 1.0, bottom - 1.0, mx + 1.0, bottom + 1.0)
    box('topmetal2', mx - 1.0, bottom - 1.0, mx + 1.0, ceiling + 1.0)
    box('topmetal2', mx - 1.0, ceiling - 1.0, right + 1.0, ceiling + 1.0)
    for c, r in PHASE_A:
        x = {0: left + 4.0, 1: mx, 2: right - 4.0}[c]
        square('topvia2', x, bottom if r == 0 else ceiling, 0.9)
    label('topmetal2text', 'TA', mx, my)
    # TB: down the left pair, across the middle, down the right pair
    box('topmetal2', left - 1.0, my - 1.0, left + 1.0, ceiling + 1.0)
    box('topmetal2', right - 1.0, bottom - 1.0, right + 1.0, my + 1.0)
    box('topmetal2', left - 1.0, my - 1.0, mx - 3.5, my + 1.0)
    box('topmetal2', mx + 3.5, my - 1.0, right + 1.0, my + 1.0)
    box('topmetal1', mx - 5.5, my - 1.0, mx + 5.5, my + 1.0)
    square('topvia2', mx - 4.5, my, 0.9)
    square('topvia2', mx + 4.5, my, 0.9)
    for c, r in PHASE_B:
        x = left if c == 0 else right
        y = {0: bottom + 4.0, 1: my, 2: ceiling - 4.0}[r]
        square('topvia2', x, y, 0.9)
    label('topmetal2text', 'TB', mx + 30.0, my)
    # each bottom plate drops from its lower pair straight onto its devices' spine;
    # PB's join across the middle runs on Metal4 above the device rows
    for net, x in (('PA', left + 3.0), ('PB', 2 * AXIS - left - 3.0)):
        y = bands.lane(y0 + 1.0, y0 + UNIT - 8.0, spines[net].x, x, 1.8)
        stack(x, y, 'metal5')
        wire(spines[net], x, y)
    yc = bands.lane(max(my - 25.0, bands.bands[-1][0] + 1.5), my + 25.0, left + 4.0, right - 4.0, 1.8)
    box('metal4', left + 4.0, yc - 0.75, right - 4.0, yc + 0.75)
    for x in (left + 6.0, right - 6.0):
        square('via4', x, yc, 0.19)
    # drops of the top plates to their spines
    ta = spines['TA']
    y = bands.lane(bottom - 3.0, bottom + 60.0, GAP_TA, ta.x, 1.8)
    box('topmetal2', GAP_TA - 1.0, min(y, bottom) - 1.0, GAP_TA + 1.0, max(y, bottom) + 1.0)
    stack(GAP_TA, y, 'topmetal2')
    wire(ta, GAP_TA, y)
    tb = spines['TB']
    xd = mx + 18.0
    y = bands.lane(my - UNIT / 2 + 3.0, my + UNIT / 2 - 3.0, xd, tb.x, 1.8)
    box('topmetal2', xd - 1.0, y - 1.0, xd + 1.0, my + 1.0)
    stack(xd, y, 'topmetal2')
    wire(tb, xd, y)


# BOOST AND WELL CAPACITORS: A COLUMN LEFT OF THE ARRAY
def small_capacitors(bands, spines):
    y = 1.0
    for name in ('xcba', 'xcbb', 'xcwa', 'xcwb'):
        dev = DEVICES[name]
        side, height = float(dev['w'].rstrip('u')), float(dev['l'].rstrip('u'))
        top_net, bottom_net = dev['nets'][:2]
        unit(1.6, y, side, height)
        # top plate out on TopMetal2 to the drop column
        yl = bands.lane(y + 2.0, y + height - 2.0, GAP_X, spines[top_net].x)
        square('topvia2', 1.6 + side - 4.0, yl, 0.9)
        box('topmetal2', 1.6 + side - 5.0, yl - 1.0, GAP_X + 1.0, yl + 1.0)
        stack(GAP_X, yl, 'topmetal2')
        wire(spines[top_net], GAP_X, yl)
        # bottom plate down under its own plate
        xb = 1.6 + side / 2
        yl = bands.lane(y + 2.0, y + height - 2.0, xb, spines[bottom_net].x)
        stack(xb, yl, 'metal5')
        wire(spines[bottom_net], xb, yl)
        y += height + 2.2


# PORTS ON THE TOP EDGE
def ports(spines):
    for net in ('VIN', 'VSTORE', 'VSS', 'PD', 'BA', 'BB', 'GA_N', 'GB_N', 'SEG1', 'SEG0'):
        s = spines[net]
        s.reach(HEIGHT - 0.2)
        box('metal2pin', s.x - 0.1, HEIGHT - 0.6, s.x + 0.1, HEIGHT)
        top.shapes(index['metal2pin']).insert(pya.DText(net, s.x, HEIGHT - 0.3))


def main():
    extra = {'PA', 'PB', 'TA', 'TB', 'aux_a', 'aux_b', 'boost_a', 'boost_b', 'well_a', 'well_b',
             'VIN', 'VSTORE', 'VSS', 'PD', 'BA', 'BB', 'GA_N', 'GB_N', 'SEG1', 'SEG0'}
    spines = plan_spines(draw_rows(), extra)
    SPINE_X.update({n: sp.x for n, sp in spines.items()})
    COLUMNS.extend(sorted((sp.x, 0.3 if n in POWER else 0.1, SPANS[n]) for n, sp in spines.items() if n in SPANS))
    DRAW[0] = True
    rows = draw_rows()
    draw_tracks(rows, spines)
    bands = Bands(rows)
    flying_capacitors(bands, spines)
    small_capacitors(bands, spines)
    ports(spines)
    for s in spines.values():
        s.draw()
    drawn = sum(len(r.mos) for r in rows)
    # flat, without the PCells' pin shapes; ports are the labels on the top edge
    top.flatten(True)
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype == 2 and (info.layer, info.datatype) != LAYERS['metal2pin']:
            top.shapes(li).clear()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print('devices = %d' % drawn)
    print('rows_top_um = %.1f' % rows[-1].top)
    print('outline = %s' % top.dbbox())
    snapshot()


def snapshot():
    """Floor plan picture: the via arrays of the MIM plates and text layers hidden."""
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    hidden = {129, 63, 51, 40, 125, 133}
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if props.source_layer in hidden:
            props.visible = False
            view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1000, 800)


main()
