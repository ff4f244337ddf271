import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from purl_tiles import netlist as topologies
from purl_tiles import tech

from . import timing
from .flatten import flat_subckt
from .rewrite import RewriteError, rewrite, without_drivers
from .spice import Ngspice, SpiceError, checked

ARRAY = "array_2x2_5t"
PEER_ARRAY = "array_2x2_6t"
ADDRESSED = "xr0c0"
OTHERS = ("xr0c1", "xr1c0", "xr1c1")
OPTIONS = ".option abstol=1e-15"

# LIMITS BY COUNT
SWEEP_STEP_V = 0.0005    # butterfly and forced-QB sweeps: VDD / 0.5 mV points
FLIP_COARSE_V = 0.002    # flip search: first sweep step
FLIP_BISECTIONS = 8      # flip search: halvings of the coarse bracket
DUTY_BISECTIONS = 30     # half-select: halvings of the BLB duty bracket
RETENTION_STEPS = 100    # retention check: continuation steps from the end state
ROTATED_POINTS = 4001    # butterfly: points on the rotated axis
DEADBAND_V = 1e-5        # butterfly: distances this small count as touching
# Largest time steps. The read pulse is 10 us of settled cell between two
# edges, and the solver keeps its own small steps at the edges, where the
# figures are made.
READ_STEP_NS = 5.0
WRITE_STEP_NS = 0.2


class BenchError(RuntimeError):
    pass


# NETLIST
def _top_node(port):
    lowered = port.lower()
    for prefix in ("blb", "bl", "rwl", "wwl", "wl"):
        if lowered.startswith(prefix + "[") and lowered.endswith("]"):
            return prefix + lowered[len(prefix) + 1:-1]
    named = {"vdd": "vdd", "vss": "vss", "pchg_b": "pchg_b", "qin": "qin", "qbin": "qbin",
             "vdd_cell": "vddc",
             "vss_cell": "vssc", "bl_cell": "blc", "blb_cell": "blbc",
             f"{ADDRESSED}_q": "q", f"{ADDRESSED}_qb": "qb"}
    # The bench leaves the write drivers out and drives the bit lines itself
    if lowered == "we" or (lowered.startswith("din[") and lowered.endswith("]")):
        return "0"
    if lowered not in named:
        raise BenchError(f"port {port} of the bench subcircuit has no node in the bench")
    return named[lowered]


# BUTTERFLY
def snm_from_curves(x, f1, f2):
    """Rotated-axis SNM of both lobes, in volts: (state 0, state 1).

    f1[i] is Q with QB gates at x[i]; f2[i] is QB with Q gates at x[i]. In the
    plane of Q across and QB up, curve 2 is (x, f2) and curve 1 is (f1, x).
    Along u = (Q - QB)/sqrt(2) the largest square of a lobe has its diagonal
    on v = (Q + QB)/sqrt(2), so a lobe's SNM is its largest v gap over
    sqrt(2). Curve 2 lies above curve 1 in the state-0 lobe. A lost state has
    no lobe and gets the negative of its closest approach.
    """
    x, f1, f2 = (np.asarray(checked(name, values)) for name, values
                 in (("x", x), ("f1", f1), ("f2", f2)))
    if not len(x) == len(f1) == len(f2) or len(x) < 3:
        raise BenchError(f"butterfly: curves of {len(x)}, {len(f1)} and {len(f2)} points")
    root = math.sqrt(2.0)
    u2, v2 = (x - f2) / root, (x + f2) / root
    u1, v1 = (f1 - x) / root, (f1 + x) / root
    order1 = np.argsort(u1)
    u1, v1 = u1[order1], v1[order1]
    if np.any(np.diff(u2) <= 0) or np.any(np.diff(u1) <= 0):
        raise BenchError("butterfly: a transfer curve is not monotonic on the rotated axis")
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not high > low:
        raise BenchError("butterfly: the two curves do not overlap on the rotated axis")
    u = np.linspace(low, high, ROTATED_POINTS)
    gap = np.interp(u, u2, v2) - np.interp(u, u1, v1)
    signs = np.where(gap > DEADBAND_V, 1, np.where(gap < -DEADBAND_V, -1, 0))
    marked = [(index, sign) for index, sign in enumerate(signs) if sign]
    down = [(a, b) for (a, sa), (b, sb) in zip(marked, marked[1:]) if sa > 0 > sb]
    up = [(a, b) for (a, sa), (b, sb) in zip(marked, marked[1:]) if sa < 0 < sb]
    if len(down) == 1:
        split = down[0][1]
        left, right = gap[:split], gap[split:]
        return float(left.max()) / root, float((-right).max()) / root
    if not down and len(up) == 1:
        split = up[0][1]
        q_at = (u[split] + np.interp(u[split], u2, v2)) / root
        side = gap[:split] if q_at > (x[0] + x[-1]) / 2 else gap[split:]
        return float(side.max()) / root, float((-side).max()) / root
    if not down and not up and marked:
        # One state only, its stable point at the end of the axis: the gap keeps
        # one sign, positive for a cell that holds only 0.
        return float(gap.max()) / root, float((-gap).max()) / root
    raise BenchError(f"butterfly undecided: {len(down)} metastable and {len(up)} "
                     f"stable crossings of the curves")


def last_crossing(times, values, start):
    """The last time at or after START where VALUES changes sign, or None."""
    found = None
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        a, b = values[index - 1], values[index]
        if (a < 0) != (b < 0):
            found = times[index - 1] + (times[index] - times[index - 1]) * a / (a - b)
    return found


def at_time(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            t0, t1 = times[index - 1], times[index]
            if t1 == t0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0)
    raise BenchError(f"the transient ends at {times[-1]:g} s, before {when:g} s")


def first_equilibrium(x, current, end=None):
    """The first x before END where the current into QB goes from positive to
    negative: a stable rest of QB. END is the index where the cell has left
    state 1, so a rest of the flipped cell is never taken for one of state 1."""
    for index in range(1, len(x) if end is None else end):
        a, b = current[index - 1], current[index]
        if a > 0 >= b:
            return x[index - 1] + (x[index] - x[index - 1]) * a / (a - b)
    return None


def duty_limit(x, phase_a, phase_b, end=None, bisections=DUTY_BISECTIONS):
    """The largest fraction of time in phase A that still leaves QB a rest in state 1."""
    def average(duty):
        return [duty * a + (1 - duty) * b for a, b in zip(phase_a, phase_b)]
    if first_equilibrium(x, average(1.0), end) is not None:
        return 1.0
    if first_equilibrium(x, average(0.0), end) is None:
        return 0.0
    low, high = 0.0, 1.0
    for _ in range(bisections):
        middle = (low + high) / 2
        if first_equilibrium(x, average(middle), end) is None:
            high = middle
        else:
            low = middle
    return low


# BENCH
# The addressed cell's gate inputs, each a source from its storage node, so
# that in a transient the gates load Q and QB as in the cell. With OPEN at 1
# both follow the sweep source X (the butterfly). Otherwise QIN is Q plus SQ
# times the noise source VN, and LAM moves it from Q_END to that (the
# retention check's continuation). The forcing switch ties QB to FX while
# FORCE is high.
LOOP = ("Bq qin q V = v(open)*(v(x) - v(q)) + (1-v(open))*(v(lam)*(v(qend) - v(q)) "
        "+ v(sq)*v(vn))",
        "Bqb qbin qb V = v(open)*(v(x) - v(qb)) + (1-v(open))*(v(lam)*(v(qbend) - v(qb)) "
        "+ v(sqb)*v(vn))",
        "Sf qb fx force 0 force_switch")
# Source of each control node, and its value unless an analysis sets it
CONTROLS = {"open": "Vopen", "x": "Vx", "sq": "Vsq", "sqb": "Vsqb", "vn": "Vn", "lam": "Vlam",
            "qend": "Vqend", "qbend": "Vqbend", "force": "Vforce", "fx": "Vf"}
# Nodes that the deck's .nodeset holds, each from a parameter
OTHER_NODES = tuple(f"xdut.{cell}_{node}" for cell in OTHERS for node in ("q", "qb"))
NODESET = ("q", "qb") + OTHER_NODES
# The forcing switch is 1 kOhm when on: the current through it then comes
# from a drop that double precision resolves to about 1e-18 A, where 1 Ohm
# left 1e-16 A of rounding in the half-select's femtoamp currents. Off, it
# leaves at most 1 aA on QB, and its source follows QB's held level.
SWITCHES = (".model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15",
            ".model force_switch sw vt=0.5 vh=0.1 ron=1e3 roff=1e18")


def closed(sign_q=0, sign_qb=0):
    """Loop controls: each gate input follows its storage node, plus the
    noise source times its sign."""
    return {"open": 0, "sq": sign_q, "sqb": sign_qb}


def settling(q, qb):
    """Loop controls of the retention check from the end state (Q, QB)."""
    return {"lam": 1, "qend": q, "qbend": qb}


@dataclass
class Written:
    """A write's transient: the last crossing of Q and QB, BL at the strobe,
    the value read back, the end state and the observation window, in ns and volts."""
    crossing: float
    bl_strobe: float
    read: int
    end: tuple
    window: float
    start: float


class Bench:
    """One deck around the rewritten array_2x2_5t, loaded once in the
    process's ngspice and biased by alter for each analysis.

    Cell state 1 is Q high and QB low. The hold bias is RWL = WWL = 0, BL
    at VDD through the bench's precharge switch and BLB at 0. The array's
    own precharge row stays off (PCHG_B at VDD) and loads BL. Its write
    drivers are left out of the bench's copy: with WE low they reach the
    cell only through the bit lines, which the bench drives itself, and
    their devices' mismatch would lengthen the deck's load. A schematic
    netlist is flattened first, which names its devices and cell nets as
    extraction does.

    A DC analysis starts from the deck's .nodeset, never from the end of
    the transient before it. Each analysis therefore names the state it
    starts from, and where that differs from the .nodeset in force the
    bench sets the .nodeset's parameters with alterparam and applies them
    with reset, which keeps the sample's mismatch but drops every alter.
    """

    ARRAY = ARRAY
    DRIVER = topologies.BLB_DRIVER
    # BL is driven through the precharge switch, so that it floats in a read
    DRIVERS = ("Spch bl0 bldrv pch 0 bench_switch",)
    BLB_SOURCE = "blb0"
    # The addressed cell's terminals that sit at VDD in hold
    SUPPLY = ("i(vlvdd)", "i(vlbl)")

    def __init__(self, header, netlist, vdd, ngspice=None, log=None):
        self.header = header
        self.vdd = float(vdd)
        array, cut, columns = without_drivers(flat_subckt(netlist, self.ARRAY))
        expected = columns * len(self.DRIVER.devices)
        if cut != expected:
            raise BenchError(f"{self.ARRAY}: {cut} devices of its write drivers found, "
                             f"expected {expected} ({columns} of {self.DRIVER.name})")
        self.sub = rewrite(array, cell=ADDRESSED, column=0)
        self.ng = ngspice if ngspice is not None else Ngspice()
        self.log = log if log is not None else sys.stderr
        line = next(line for line in self.sub.splitlines() if line.lower().startswith(".subckt"))
        ports = line.split()[2:]
        self.instance = ("Xdut " + " ".join(_top_node(port) for port in ports)
                         + f" {self.ARRAY}_bench")
        self.nodeset = None       # in force while this bench's deck is loaded
        self.loads = self.resets = 0
        self.functions = set()    # sources given a PWL since the last load or reset

    # DECK
    def deck(self, nodeset, extra=()):
        """The bench's one deck, every source at the hold bias, from NODESET."""
        lines = [f"* bitcell bench: {self.ARRAY}", f".include {self.header}", OPTIONS, self.sub,
                 self.instance,
                 f"Vvdd vdd 0 {self.vdd}", "Vvss vss 0 0",
                 "Vlvdd vdd vddc 0", "Vlvss vss vssc 0", "Vlbl bl0 blc 0", "Vlblb blb0 blbc 0",
                 *SWITCHES, *self.DRIVERS]
        lines += [f"V{node} {node} 0 DC {value:.12g}" for node, value in self.hold().items()]
        lines += LOOP
        lines += [f"{source} {node} 0 DC {value:.12g}"
                  for node, value in self._controls(nodeset, {}).items()
                  for source in (CONTROLS[node],)]
        values = self._nodeset_values(nodeset)
        lines.append(".param " + " ".join(f"ns{index}={value:.6g}"
                                          for index, value in enumerate(values)))
        lines.append(".nodeset " + " ".join(f"v({node})={{ns{index}}}"
                                            for index, node in enumerate(NODESET)))
        return "\n".join(lines + list(extra)) + "\n.end\n"

    def load(self, nodeset, extra=()):
        self.ng.load(self.deck(nodeset, extra))
        self.ng.circuit = self
        self.nodeset = dict(nodeset)
        self.loads += 1
        self.functions = set()

    def _nodeset_values(self, nodeset):
        if set(nodeset) != set(NODESET):
            raise BenchError(f"a nodeset of {sorted(nodeset)}, not of {list(NODESET)}")
        return [float(nodeset[node]) for node in NODESET]

    def _controls(self, nodeset, changes):
        controls = {"open": 0, "x": 0, "sq": 0, "sqb": 0, "vn": 0, "lam": 0, "qend": 0,
                    "qbend": 0, "force": 0, "fx": nodeset["qb"]}
        controls.update(changes)
        return controls

    def _setup(self, nodeset, sources=None, loop=None, transient=False):
        """Bias every source for the next analysis, which starts from NODESET.

        A value is a number, or for a transient a list of (ns, V) points.
        Every source is set each time, because reset drops the alters before it.
        """
        # Another bench in the same process may have loaded its own deck since
        if getattr(self.ng, "circuit", None) is not self:
            self.load(nodeset)
        elif nodeset != self.nodeset:
            for index, value in enumerate(self._nodeset_values(nodeset)):
                self.ng.command(f"alterparam ns{index}={value:.6g}")
            self.ng.command("reset")
            self.nodeset = dict(nodeset)
            self.resets += 1
            self.functions = set()
        bias = {f"v{node}": value for node, value in self.hold().items()}
        bias.update({f"v{node}": value for node, value in (sources or {}).items()})
        bias.update({CONTROLS[node].lower(): value
                     for node, value in self._controls(nodeset, loop or {}).items()})
        for source, value in bias.items():
            if isinstance(value, list):
                if not transient:
                    raise BenchError(f"{source}: a PWL source in a DC analysis")
                points = " ".join(f"{1e-9 * t:.9g} {v:.9g}" for t, v in value)
                self.ng.command(f"alter @{source}[pwl] = [ {points} ]")
                self.ng.command(f"alter {source} dc = {value[0][1]:.12g}")
                self.functions.add(source)
                continue
            self.ng.command(f"alter {source} dc = {value:.12g}")
            if transient and source in self.functions:
                self.ng.command(f"alter @{source}[pwl] = [ 0 {value:.12g} 1 {value:.12g} ]")

    def hold(self):
        vdd = self.vdd
        return {"bldrv": vdd, "pch": 1, "pchg_b": vdd, "bl1": vdd, "blb0": 0, "blb1": 0,
                "rwl0": 0, "rwl1": 0, "wwl0": 0, "wwl1": 0}

    def read_sources(self, word):
        return {"rwl0": word}

    def write_sources(self, bl, blb, word, read_word):
        return {"bldrv": bl, self.BLB_SOURCE: blb, "rwl0": read_word, "wwl0": word}

    def read_back(self, times, strobe):
        """The value that the read after a write returns, or None."""
        return read_value(at_time(times, self.ng.vector("bl0"), strobe), self.vdd)

    def state(self, stored, others=None):
        """Nodesets for the addressed cell in STORED and the others storing 1."""
        vdd = self.vdd
        nodes = {"q": vdd if stored else 0.0, "qb": 0.0 if stored else vdd}
        for cell in OTHERS:
            q, qb = (others or {}).get(cell, (vdd, 0.0))
            nodes[f"xdut.{cell}_q"], nodes[f"xdut.{cell}_qb"] = q, qb
        return nodes

    def _others_end(self):
        return {cell: (self.ng.vector(f"xdut.{cell}_q")[-1], self.ng.vector(f"xdut.{cell}_qb")[-1])
                for cell in OTHERS}

    # HOLD
    def butterfly(self):
        self._setup(self.state(1), loop={"open": 1})
        points = round(self.vdd / SWEEP_STEP_V)
        self.ng.command(f"dc vx 0 {self.vdd} {self.vdd / points}")
        x = self.ng.vector("x")
        snm0, snm1 = snm_from_curves(x, self.ng.vector("q"), self.ng.vector("qb"))
        return 1000 * snm0, 1000 * snm1

    def _flip_held(self, stored, end, steps):
        self.ng.command(f"dc vn 0 {end} {end / steps}")
        q, qb = self.ng.vector("q"), self.ng.vector("qb")
        sign = 1 if stored else -1
        return [sign * (a - b) > 0 for a, b in zip(q, qb)]

    def flip_search(self, stored):
        """DC noise-source flip search on the closed loop, in mV.

        QIN = Q + s*Vn and QBIN = QB - s*Vn with s pushing the cell out of its
        state. One coarse sweep brackets the flip; FLIP_BISECTIONS sweeps from
        zero, each to the middle of the bracket, halve it. A cell that has no
        solution in the state even without noise (the butterfly has no lobe
        there) has a margin of 0.
        """
        sign = -1 if stored else 1
        self._setup(self.state(stored), loop=closed(sign, -sign))
        coarse = round(self.vdd / FLIP_COARSE_V)
        held = self._flip_held(stored, self.vdd, coarse)
        if not held[0]:
            print(f"flip search: no solution in state {stored} without noise; margin 0",
                  file=self.log)
            return 0.0
        if all(held):
            raise BenchError(f"flip search: state {stored} held up to a noise of VDD")
        lost = held.index(False)
        low, high = (lost - 1) * FLIP_COARSE_V, lost * FLIP_COARSE_V
        for _ in range(FLIP_BISECTIONS):
            middle = (low + high) / 2
            steps = max(1, math.ceil(middle / FLIP_COARSE_V))
            if self._flip_held(stored, middle, steps)[-1]:
                low = middle
            else:
                high = middle
        return 1000 * (low + high) / 2

    # RETENTION
    def retention(self, q, qb, others):
        """Q and QB of the DC solution at the hold bias, solved from an end state.

        The .nodeset is set to the end state first. A plain operating point
        from it can still land on the metastable solution when the end state
        lies between the two. The loop is therefore closed by continuation:
        the gates first see the end state (QIN = Q_end, QBIN = QB_end, one
        solution), and RETENTION_STEPS DC steps of LAM from 1 to 0 move them
        to QIN = Q, QBIN = QB. Each step starts from the last, so the
        solution follows the end state's branch and drops to the other
        stable state only where that branch ends.
        """
        nodes = {"q": q, "qb": qb}
        for cell, (cq, cqb) in others.items():
            nodes[f"xdut.{cell}_q"], nodes[f"xdut.{cell}_qb"] = cq, cqb
        self._setup(nodes, loop=settling(q, qb))
        self.ng.command(f"dc vlam 1 0 {-1 / RETENTION_STEPS}")
        lam = self.ng.vector("lam")
        if abs(lam[-1]) > 1e-9:
            raise BenchError(f"retention check: the continuation ended at lam = {lam[-1]}")
        return self.ng.vector("q")[-1], self.ng.vector("qb")[-1]

    def held(self, stored, q, qb, others):
        rq, rqb = self.retention(q, qb, others)
        return 1000 * ((rq - rqb) if stored else (rqb - rq))

    # READ DISTURB
    def read_transient(self, stored):
        """(end state, highest rise of Q in mV) of a 10 us RWL pulse on a cell storing STORED."""
        vdd, edge = self.vdd, timing.EDGE_NS
        start = 1.0
        stop = start + edge + timing.READ_DISTURB_NS
        end = stop + edge + 5.0
        rwl = [(0, 0), (start, 0), (start + edge, vdd), (stop, vdd), (stop + edge, 0)]
        self._setup(self.state(stored), self.read_sources(rwl), transient=True)
        self.ng.command(f"tran 1n {end}n 0 {READ_STEP_NS}n")
        q, qb = self.ng.vector("q"), self.ng.vector("qb")
        return (q[-1], qb[-1], self._others_end()), 1000 * (max(q) - q[0])

    def read_disturb(self, stored):
        """(held differential, highest rise of Q) in mV after a 10 us RWL pulse."""
        end, bump = self.read_transient(stored)
        return self.held(stored, *end), bump

    # WRITE
    def write_transient(self, value):
        """A write of VALUE into a cell storing the other value, read back one
        precharge interval later in the same transient."""
        vdd, edge = self.vdd, timing.EDGE_NS
        bl_level, blb_level = (0.0, vdd) if value == 0 else (vdd, 0.0)
        t_data = 1.0
        t_wl = t_data + edge + timing.DATA_SETUP_NS
        t_wl_mid = t_wl + edge / 2
        t_wl_fall = t_wl + timing.WL_PULSE_NS
        t_release = t_wl_fall + edge + timing.DATA_HOLD_NS
        t_read = t_release + edge + timing.PRECHARGE_NS
        t_strobe = t_read + edge / 2 + timing.STROBE_NS
        t_read_fall = t_strobe + 1.0
        t_end = t_read_fall + edge + 1.0
        word = [(0, 0), (t_wl, 0), (t_wl + edge, vdd), (t_wl_fall, vdd), (t_wl_fall + edge, 0)]
        read_word = word + [(t_read, 0), (t_read + edge, vdd), (t_read_fall, vdd),
                            (t_read_fall + edge, 0)]
        blb_rest = self.hold()[self.BLB_SOURCE]
        sources = self.write_sources(
            [(0, vdd), (t_data, vdd), (t_data + edge, bl_level), (t_release, bl_level),
             (t_release + edge, vdd)],
            [(0, blb_rest), (t_data, blb_rest), (t_data + edge, blb_level),
             (t_release, blb_level), (t_release + edge, blb_rest)],
            word, read_word)
        sources["pch"] = [(0, 1), (t_read, 1), (t_read + 0.01, 0)]
        self._setup(self.state(1 - value), sources, transient=True)
        self.ng.command(f"tran 0.05n {t_end}n 0 {WRITE_STEP_NS}n")
        times = [1e9 * t for t in self.ng.vector("time")]
        q, qb = self.ng.vector("q"), self.ng.vector("qb")
        return Written(crossing=last_crossing(times, [a - b for a, b in zip(q, qb)], t_wl),
                       bl_strobe=at_time(times, self.ng.vector("bl0"), t_strobe),
                       read=self.read_back(times, t_strobe),
                       end=(q[-1], qb[-1], self._others_end()),
                       window=t_end - t_wl_mid, start=t_wl_mid)

    def write_time(self, value, written, held):
        """Write time in ns, or the end of the observation window if the write
        fails: no crossing, a wrong read-back or a state not held."""
        read_ok = written.read == value
        ok = written.crossing is not None and read_ok and held > 0
        print(f"{self.ARRAY} write {value}: crossing {written.crossing} ns, BL at strobe "
              f"{written.bl_strobe:.4f} V, read {'right' if read_ok else 'wrong'}, "
              f"held {held:.1f} mV", file=self.log)
        return (written.crossing - written.start) if ok else written.window

    def write(self, value):
        """Write time in ns, or the end of the observation window if the write fails."""
        written = self.write_transient(value)
        return self.write_time(value, written, self.held(value, *written.end))

    # HALF-SELECT
    def _forced_qb(self, sources):
        points = round(self.vdd / SWEEP_STEP_V)
        self._setup(self.state(1), sources, loop={"force": 1})
        self.ng.command(f"dc vf 0 {self.vdd} {self.vdd / points}")
        return self.ng.vector("fx"), self.ng.vector("q"), self.ng.vector("i(vf)")

    def halfselect_rest(self):
        """(Q and QB at the rest of a hold-1 cell under back-to-back write-0
        cycles on row 1, or a lost state if it has none; the largest BLB-high
        fraction of a cycle that still has a rest).

        QB moves by picoamps on a femtofarad, far slower than a cycle, so it
        settles where its cycle-averaged current is zero: phase A (BL low,
        BLB high, row 1 selected) for timing.blb_high_duty() of the shortest
        cycle and the hold bias for the rest.
        """
        vdd = self.vdd
        x, q_a, current_a = self._forced_qb({"bldrv": 0.0, "blb0": vdd, "rwl1": vdd, "wwl1": vdd})
        x_b, q_b, current_b = self._forced_qb({})
        if len(x) != len(x_b):
            raise BenchError("half-select: the two forced-QB sweeps differ in length")
        # i(vf) is the current from QB into the forcing source: the cells' current into QB.
        # State 1 holds while Q is above QB in both phases; past that the cell has flipped.
        end = next((index for index, (qb, qa, qh) in enumerate(zip(x, q_a, q_b))
                    if min(qa, qh) <= qb), len(x))
        duty = timing.blb_high_duty()
        average = [duty * a + (1 - duty) * b for a, b in zip(current_a, current_b)]
        qb_eq = first_equilibrium(x, average, end)
        rest = (0.0, vdd) if qb_eq is None else (at_time(x_b, q_b, qb_eq), qb_eq)
        return rest, duty_limit(x, current_a, current_b, end)

    def halfselect(self):
        """The held differential after the retention check from the rest (or
        from a lost state if there is none) and QB at the rest, in mV, and the
        largest BLB-high fraction of a cycle that still has a rest."""
        (q, qb), duty_max = self.halfselect_rest()
        others = {cell: (self.vdd, 0.0) for cell in OTHERS}
        return self.held(1, q, qb, others), 1000 * qb, duty_max

    # LEAKAGE
    def leakage(self, stored):
        """Power-supply leakage of the addressed cell in pA: the current that
        its terminals at VDD draw at the hold bias."""
        self._setup(self.state(stored))
        self.ng.command("op")
        return 1e12 * sum(self.ng.vector(name)[0] for name in self.SUPPLY)


class PeerBench(Bench):
    """The same deck around the rewritten array_2x2_6t. Its hold bias is
    WL = 0 with BL and BLB both at VDD through precharge switches, and a read
    raises WL with both lines precharged."""

    ARRAY = PEER_ARRAY
    DRIVER = topologies.WRITE_DRIVER_6T
    DRIVERS = ("Spch bl0 bldrv pch 0 bench_switch", "Spchb blb0 blbdrv pch 0 bench_switch")
    BLB_SOURCE = "blbdrv"
    SUPPLY = ("i(vlvdd)", "i(vlbl)", "i(vlblb)")

    def hold(self):
        vdd = self.vdd
        return {"bldrv": vdd, "blbdrv": vdd, "pch": 1, "pchg_b": vdd, "bl1": vdd, "blb1": vdd,
                "wl0": 0, "wl1": 0}

    def read_sources(self, word):
        return {"wl0": word}

    def write_sources(self, bl, blb, word, read_word):
        return {"bldrv": bl, self.BLB_SOURCE: blb, "wl0": read_word}

    def read_back(self, times, strobe):
        """A differential read returns a value only when BL and BLB each give it."""
        bl = read_value(at_time(times, self.ng.vector("bl0"), strobe), self.vdd)
        blb = read_value(at_time(times, self.ng.vector("blb0"), strobe), self.vdd)
        return bl if bl is not None and blb == 1 - bl else None


def read_value(bl, vdd):
    """The value that a read returns from BL at the strobe: 0 below VDD/2 by at
    least the read margin, 1 above it by at least the margin, else None."""
    margin = timing.READ_MARGIN_MV / 1000
    if bl < vdd / 2 - margin:
        return 0
    if bl > vdd / 2 + margin:
        return 1
    return None


# AREA
def leaf_area_um2(path, name):
    """Area of the one boundary box of cell NAME in the GDS file PATH."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BenchError(f"{path} cannot be read as GDS: {error}") from error
    if not layout.has_cell(name):
        raise BenchError(f"{path} has no cell {name}")
    cell = layout.cell(name)
    layer = layout.find_layer(*tech.BOUNDARY)
    shapes = [] if layer is None else list(cell.shapes(layer).each())
    if len(shapes) != 1 or not shapes[0].is_box():
        raise BenchError(f"{name} in {path} has {len(shapes)} boundary shapes, not one box")
    box = shapes[0].dbox
    return box.width() * box.height()


def areas(folder="build/gds"):
    """(area_5t_um2, area_6t_um2, area_ratio) from the two leaf boundaries."""
    area_5t = leaf_area_um2(f"{folder}/bitcell_5t.gds", "bitcell_5t")
    area_6t = leaf_area_um2(f"{folder}/bitcell_6t.gds", "bitcell_6t")
    return area_5t, area_6t, area_5t / area_6t


# FIGURES
def measure(bench, peer, area, nominal, log=sys.stderr):
    """Every figure of one run, as (name, value) pairs in print order.

    The analyses run grouped by the state they start from, so that the
    .nodeset changes as seldom as it can: those from state 1, then those
    from state 0, then the retention checks, each from its own end state.
    """
    # 5T FROM STATE 1
    leak_q1 = bench.leakage(1)
    snm0, snm1 = bench.butterfly()
    search1 = bench.flip_search(1) if nominal else None
    rest, duty_max = bench.halfselect_rest()
    read1, _ = bench.read_transient(1)
    written0 = bench.write_transient(0)

    # 5T FROM STATE 0
    leak_q0 = bench.leakage(0)
    search0 = bench.flip_search(0) if nominal else None
    read0, bump = bench.read_transient(0)
    written1 = bench.write_transient(1)

    # 5T RETENTION CHECKS
    held_read0 = bench.held(0, *read0)
    write1 = bench.write_time(1, written1, bench.held(1, *written1.end))
    held_read1 = bench.held(1, *read1)
    write0 = bench.write_time(0, written0, bench.held(0, *written0.end))
    held_halfselect = bench.held(1, *rest, {cell: (bench.vdd, 0.0) for cell in OTHERS})

    figures = [("snm0_mv", snm0), ("snm1_mv", snm1)]
    if nominal:
        figures += [("snm0_search_mv", search0), ("snm1_search_mv", search1),
                    ("snm_gap_mv", max(abs(search0 - snm0), abs(search1 - snm1)))]
    else:
        print("flip search left out: in a Monte Carlo sample no row reads snm_gap_mv", file=log)
    figures += [("read_held0_mv", held_read0), ("read_bump_mv", bump),
                ("read_held1_mv", held_read1), ("write0_ns", write0), ("write1_ns", write1),
                ("halfselect_held1_mv", held_halfselect), ("halfselect_qb_mv", 1000 * rest[1]),
                ("halfselect_duty_max", duty_max), ("leak_q0_pa", leak_q0),
                ("leak_q1_pa", leak_q1)]

    # THE 6T PEER
    peer_leak1 = peer.leakage(1)
    if nominal:
        peer_snm0, peer_snm1 = peer.butterfly()
        peer_read1, _ = peer.read_transient(1)
        peer_written0 = peer.write_transient(0)
    else:
        print("6T hold, read and write left out: in a Monte Carlo sample no row reads them",
              file=log)
    peer_leak0 = peer.leakage(0)
    if nominal:
        peer_read0, _ = peer.read_transient(0)
        peer_written1 = peer.write_transient(1)
        figures += [("peer_snm0_mv", peer_snm0), ("peer_snm1_mv", peer_snm1),
                    ("peer_read_held0_mv", peer.held(0, *peer_read0)),
                    ("peer_read_held1_mv", peer.held(1, *peer_read1)),
                    ("peer_write0_ns", peer.write_time(0, peer_written0,
                                                       peer.held(0, *peer_written0.end))),
                    ("peer_write1_ns", peer.write_time(1, peer_written1,
                                                       peer.held(1, *peer_written1.end)))]
    peer_leak = (peer_leak0 + peer_leak1) / 2
    if not peer_leak > 0:
        raise BenchError(f"the 6T's mean leakage is {peer_leak} pA, so no ratio can be formed")
    figures += [("peer_leak_pa", peer_leak), ("leak_ratio_q1", leak_q1 / peer_leak)]

    area_5t, area_6t, ratio = area
    figures += [("area_5t_um2", area_5t), ("area_6t_um2", area_6t), ("area_ratio", ratio)]
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    print(f"deck loads {bench.loads} ({bench.ARRAY}) and {peer.loads} ({peer.ARRAY}), "
          f"resets {bench.resets} and {peer.resets}", file=log)
    return figures


def main(environ=None, ngspice=None, out=sys.stdout, log=sys.stderr):
    environ = os.environ if environ is None else environ
    try:
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not environ.get(key)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        with open(environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
        area = areas()
        os.chdir(environ["SIGNOFF_DIR"])
        header, vdd = environ["SIGNOFF_HEADER"], environ["SIGNOFF_VDD"]
        bench = Bench(header, netlist, vdd, ngspice, log)
        peer = PeerBench(header, netlist, vdd, ngspice, log)
        figures = measure(bench, peer, area, nominal=not environ.get("SIGNOFF_SEED"), log=log)
    except (BenchError, SpiceError, RewriteError, OSError, ValueError) as error:
        print(f"bitcell bench failed: {error}", file=log)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
