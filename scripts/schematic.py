# ----------------------------------------------------------------------
# schematic.py  xschem text writer for the leaf cells
# ----------------------------------------------------------------------
"""Write a leaf cell as an xschem schematic from its device list.

Every device pin gets a lab_pin label on its own coordinate, so nets are
named rather than drawn, and every device gets its reason text beside it.
Nets are given as d g s b for a MOSFET, p m b for a resistor and c0 c1 for
a capacitor.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------
# Symbols and pin offsets
# ----------------------------------------------------------------------

KIT = 'sky130_fd_pr'

PINS = {
    'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet': {'S': (20, -30), 'D': (20, 30), 'G': (-20, 0), 'B': (20, 0)},
    'res':  {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'mim':  {'c0': (0, -30), 'c1': (0, 30)},
    'capa': {'p': (0, -30), 'm': (0, 30)},
}

PORTS = ('ipin', 'opin', 'iopin')

# ----------------------------------------------------------------------
# Number formats
# ----------------------------------------------------------------------


def six_digits(value):
    return '%.6g' % value


def four_places(value):
    return ('%.4f' % value).rstrip('0').rstrip('.')


def five_places(value):
    return '%.5f' % value


def junction(width, fingers):
    """ad, as, pd, ps after the kit symbol's template, in um and um^2."""
    finger = width / fingers
    drains = int((fingers + 1) / 2)
    sources = int((fingers + 2) / 2)
    return (drains * finger * 0.29, sources * finger * 0.29,
            2 * drains * (finger + 0.29), 2 * sources * (finger + 0.29))


# ----------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------

COLUMNS = 5
PITCH_X = 900
PITCH_Y = 240


class Sheet:
    """One leaf schematic: banner, ports in order, then devices in rows.

    geometry and squares format ad/as/pd/ps and nrd/nrs. Each cell keeps
    the rounding it was first drawn with, so regenerating it leaves its
    netlist unchanged.
    """

    def __init__(self, cell, description, ports,
                 geometry=six_digits, squares=six_digits):
        words = len(description.split())
        assert words < 10, 'banner description has %d words' % words
        self.cell = cell
        self.description = description
        self.geometry = geometry
        self.squares = squares
        self.notes = []
        self.ports = []
        self.items = []
        self.pins = {}
        self.names = set()
        self.row = -1
        self.column = COLUMNS
        for index, (kind, net) in enumerate(ports):
            assert kind in PORTS, kind
            self._claim(-700, 40 * index, 'port %s' % net)
            self.ports.append((kind, net))

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------

    def note(self, text):
        """A line of explanation under the banner."""
        self.notes.append(text)

    def section(self, title=None):
        """Start a new row of devices, with an optional title above it."""
        self.row += 1
        self.column = 0
        if title:
            self.items.append('T {%s} -60 %d 0 0 0.3 0.3 {}'
                              % (title, self._y() - 110))

    def _y(self):
        return PITCH_Y * self.row

    def _place(self):
        if self.column >= COLUMNS:
            self.section()
        x, y = PITCH_X * self.column, self._y()
        self.column += 1
        return x, y

    def _claim(self, x, y, owner):
        assert (x, y) not in self.pins, \
            '%s shares %s with %s' % (owner, (x, y), self.pins[(x, y)])
        self.pins[(x, y)] = owner

    def _device(self, symbol, kind, name, nets, attributes, why):
        assert name not in self.names, 'duplicate device %s' % name
        assert why, 'no reason given for %s' % name
        self.names.add(name)
        x, y = self._place()
        self.items.append('C {%s} %d %d 0 0 {name=%s\n%s}'
                          % (symbol, x, y, name, '\n'.join(attributes)))
        for pin, (dx, dy) in PINS[kind].items():
            self._claim(x + dx, y + dy, '%s.%s' % (name, pin))
            flip = 0 if dx < 0 else 1
            self.items.append(
                'C {devices/lab_pin.sym} %d %d 0 %d '
                '{name=l%d sig_type=std_logic lab=%s}'
                % (x + dx, y + dy, flip, len(self.pins), nets[pin]))
        self.items.append('T {%s} %d %d 0 0 0.2 0.2 {}'
                          % (why, x + 130, y - 10))

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    def _mos(self, model, kind, name, d, g, s, b, w, l, nf, why):
        areas = junction(w, nf)
        ad, as_, pd, ps = (self.geometry(value) for value in areas)
        squares = self.squares(0.29 / w)
        attributes = ['W=%s' % six_digits(w), 'L=%s' % six_digits(l),
                      'nf=%d' % nf, 'mult=1',
                      'ad=%s' % ad, 'pd=%s' % pd, 'as=%s' % as_, 'ps=%s' % ps,
                      'nrd=%s nrs=%s' % (squares, squares),
                      'sa=0 sb=0 sd=0', 'model=%s' % model, 'spiceprefix=X']
        self._device('%s/%s.sym' % (KIT, model), kind, name,
                     dict(D=d, G=g, S=s, B=b), attributes, why)

    def nfet_01v8(self, name, d, g, s, b, w, l, nf=1, why=''):
        self._mos('nfet_01v8', 'nfet', name, d, g, s, b, w, l, nf, why)

    def nfet_01v8_lvt(self, name, d, g, s, b, w, l, nf=1, why=''):
        self._mos('nfet_01v8_lvt', 'nfet', name, d, g, s, b, w, l, nf, why)

    def pfet_01v8(self, name, d, g, s, b, w, l, nf=1, why=''):
        self._mos('pfet_01v8', 'pfet', name, d, g, s, b, w, l, nf, why)

    def res_high_po(self, name, p, m, b, w, l, why=''):
        attributes = ['W=%s' % six_digits(w), 'L=%s' % six_digits(l),
                      'model=res_high_po', 'spiceprefix=X', 'mult=1']
        self._device('%s/res_high_po.sym' % KIT, 'res', name,
                     dict(P=p, M=m, B=b), attributes, why)

    def cap_mim_m3_1(self, name, c0, c1, w, l, mf=1, why=''):
        attributes = ['model=cap_mim_m3_1 W=%s L=%s MF=%d spiceprefix=X'
                      % (six_digits(w), six_digits(l), mf)]
        self._device('%s/cap_mim_m3_1.sym' % KIT, 'mim', name,
                     dict(c0=c0, c1=c1), attributes, why)

    def wire_load(self, name, node, ground, value, why=''):
        """Plain capacitor for an estimated wire load, removed once drawn."""
        assert 'wire-load estimate' in why, 'label %s a wire-load estimate' % name
        self._device('devices/capa.sym', 'capa', name, dict(p=node, m=ground),
                     ['m=1 value=%s' % value], why)

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    def text(self):
        rule = '-' * 64
        source = 'xschem/source/%s.py' % self.cell
        lines = ['v {xschem version=3.4.5 file_version=1.2}',
                 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
                 'T {%s\n%s.sch  %s\nGenerated by %s, do not edit by hand.\n%s}'
                 ' -60 -620 0 0 0.4 0.4 {}'
                 % (rule, self.cell, self.description, source, rule)]
        for index, note in enumerate(self.notes):
            lines.append('T {%s} -60 %d 0 0 0.3 0.3 {}' % (note, -420 + 30 * index))
        for index, (kind, net) in enumerate(self.ports):
            lines.append('C {devices/%s.sym} -700 %d 0 0 {name=p%d lab=%s}'
                         % (kind, 40 * index, index + 1, net))
        return '\n'.join(lines + self.items) + '\n'

    def write(self):
        """Write xschem/CELL.sch, or the path given as first argument."""
        if len(sys.argv) > 1:
            path = Path(sys.argv[1])
        else:
            path = ROOT / 'xschem' / ('%s.sch' % self.cell)
        path.write_text(self.text())
