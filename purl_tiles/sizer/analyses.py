import math

from purl_tiles.benches import bitcell, timing

from . import column
from .batch import VDD, BatchError


class Run:
    """The analyses of one loaded batch deck, all on the one mismatch draw
    that the load made."""

    def __init__(self, ng, cells, faults, peers):
        self.ng = ng
        self.cells = [f"c{index}" for index in range(cells)]
        self.faults = [f"f{index}" for index in range(faults)]
        self.peers = [f"p{index}" for index in range(peers)]

    def alter(self, source, value):
        self.ng.command(f"alter {source} dc={value:.9g}")

    def offsets(self, **levels):
        """DC offsets of the shared inputs, in units of VDD, the rest at 0."""
        for name in ("we", "din", "pchg_b", "rwl", "wwl"):
            self.alter(f"v{name}_o", VDD * levels.get(name, 0))

    def vector(self, name):
        return self.ng.vector(name)

    # CONTINUATION
    def settle(self, states, steps=bitcell.RETENTION_STEPS):
        """The DC solution of every cell in STATES ({prefix: (q, qb)}) reached by
        moving its gates from that state to the closed loop. Cells not named
        start from the end state they were last given."""
        for prefix, (q, qb) in states.items():
            self.alter(f"vqe_{prefix}", q)
            self.alter(f"vqbe_{prefix}", qb)
        self.alter("vdrive", 1)
        self.ng.command(f"dc vlam 1 0 {-1 / steps}")
        self.alter("vdrive", 0)
        lam = self.vector("lam")
        if abs(lam[-1]) > 1e-9:
            raise BatchError(f"continuation ended at lam = {lam[-1]}")
        return {prefix: (self.vector(f"q_{prefix}")[-1], self.vector(f"qb_{prefix}")[-1])
                for prefix in states}

    @staticmethod
    def held(stored, state):
        q, qb = state
        return 1000 * ((q - qb) if stored else (qb - q))

    # WRITES
    def writes(self, schedule):
        self.offsets()
        for c in self.cells:
            self.alter(f"vqe_{c}", VDD)
            self.alter(f"vqbe_{c}", 0.0)
        self.ng.command(f"tran 0.05n {schedule.end}n 0 {bitcell.WRITE_STEP_NS}n")
        times = [1e9 * t for t in self.vector("time")]
        result = {c: {} for c in self.cells}
        ends = []
        for value, wl_mid, read_at, strobe, end in schedule.writes:
            for c in self.cells:
                q, qb = self.vector(f"q_{c}"), self.vector(f"qb_{c}")
                last = next(i for i, t in enumerate(times) if t >= end)
                crossing = bitcell.last_crossing(times[:last + 1],
                                                 [a - b for a, b in zip(q[:last + 1], qb[:last + 1])],
                                                 wl_mid - timing.MAX_EDGE_NS)
                line = self.vector(f"bl_{c}")
                bl = bitcell.at_time(times, line, strobe)
                margin = 1000 * ((VDD / 2 - bl) if value == 0 else (bl - VDD / 2))
                state = (bitcell.at_time(times, q, end), bitcell.at_time(times, qb, end))
                result[c][value] = {"crossing": crossing, "wl_mid": wl_mid, "margin": margin,
                                    "end": state, "window": end - wl_mid,
                                    "read": read_delay(times[:last + 1], line[:last + 1],
                                                       read_at)}
            ends.append(value)
        for value in ends:
            held = self.settle({c: result[c][value]["end"] for c in self.cells})
            for c in self.cells:
                entry = result[c][value]
                entry["held"] = self.held(value, held[c])
        figures = {}
        for c in self.cells:
            out = {}
            for value in (0, 1):
                entry = result[c][value]
                ok = entry["crossing"] is not None and entry["margin"] >= timing.READ_MARGIN_MV \
                    and entry["held"] > 0
                out[f"write{value}_ns"] = (entry["crossing"] - entry["wl_mid"]) if ok \
                    else entry["window"]
                out[f"write{value}_margin_mv"] = entry["margin"]
                out[f"write{value}_held_mv"] = entry["held"]
            out["margin_mv"] = min(out["write0_margin_mv"], out["write1_margin_mv"])
            out["read0_ns"] = result[c][0]["read"]
            figures[c] = out
        return figures

    # HOLD
    def butterflies(self, prefixes):
        self.offsets()
        self.alter("vopen", 1)
        self.alter("vdrive", 1)
        points = round(VDD / bitcell.SWEEP_STEP_V)
        self.ng.command(f"dc vx 0 {VDD} {VDD / points}")
        self.alter("vopen", 0)
        self.alter("vdrive", 0)
        x = self.vector("x")
        result = {}
        for prefix in prefixes:
            try:
                snm0, snm1 = bitcell.snm_from_curves(x, self.vector(f"q_{prefix}"),
                                                     self.vector(f"qb_{prefix}"))
            except bitcell.BenchError as error:
                result[prefix] = str(error)
            else:
                result[prefix] = (1000 * snm0, 1000 * snm1)
        return result

    # READ DISTURB
    def read_disturb(self):
        """Each cell from each stored state settled with RWL high and BL held
        at VDD, then its retention check at the hold bias."""
        result = {c: {} for c in self.cells}
        for stored in (0, 1):
            start = (VDD, 0.0) if stored else (0.0, VDD)
            self.offsets(rwl=1)
            read = self.settle({c: start for c in self.cells})
            self.offsets()
            held = self.settle(read)
            for c in self.cells:
                result[c][f"read_held{stored}_mv"] = self.held(stored, held[c])
                result[c][f"read_q{stored}_mv"] = 1000 * read[c][0]
        return result

    # HALF-SELECT
    def _forced(self, **levels):
        self.offsets(**levels)
        self.alter("vfen", 1)
        points = round(VDD / bitcell.SWEEP_STEP_V)
        self.ng.command(f"dc vx 0 {VDD} {VDD / points}")
        self.alter("vfen", 0)
        self.offsets()
        x = self.vector("x")
        return x, {c: (self.vector(f"q_{c}"), self.vector(f"i(vm_{c})")) for c in self.cells}

    def halfselect(self):
        x, phase_a = self._forced(we=1, din=-1, pchg_b=1)
        x_b, phase_b = self._forced()
        duty = timing.blb_high_duty()
        equilibria, result = {}, {}
        for c in self.cells:
            q_a, current_a = phase_a[c]
            q_b, current_b = phase_b[c]
            end = next((index for index, (qb, qa, qh) in enumerate(zip(x, q_a, q_b))
                        if min(qa, qh) <= qb), len(x))
            average = [duty * a + (1 - duty) * b for a, b in zip(current_a, current_b)]
            qb_eq = bitcell.first_equilibrium(x, average, end)
            if qb_eq is None:
                equilibria[c] = (0.0, VDD)
                qb_eq = VDD
            else:
                equilibria[c] = (bitcell.at_time(x_b, q_b, qb_eq), qb_eq)
            result[c] = {"halfselect_qb_mv": 1000 * qb_eq,
                         "halfselect_duty_max": bitcell.duty_limit(x, current_a, current_b, end)}
        held = self.settle(equilibria)
        for c in self.cells:
            result[c]["halfselect_held1_mv"] = self.held(1, held[c])
        return result

    # LEAKAGE
    def leakage(self):
        """Supply current in pA of each 5T storing 1 and of each peer in both states."""
        self.offsets()
        result = {}
        for stored in (1, 0):
            state = (VDD, 0.0) if stored else (0.0, VDD)
            self.settle({prefix: state for prefix in self.cells + self.peers})
            if stored:
                for c in self.cells:
                    result[c] = 1e12 * (self.vector(f"i(vsup_{c})")[-1]
                                        + self.vector(f"i(vsbl_{c})")[-1])
            for p in self.peers:
                current = 1e12 * sum(self.vector(f"i({name}_{p})")[-1]
                                     for name in ("vpsup", "vpbl", "vpblb"))
                result.setdefault(p, []).append(current)
        return result


def read_delay(times, bl, start):
    """ns from START, where RWL crosses 50 percent, to BL falling the read
    margin under VDD/2; the rest of the record where it never does."""
    level = VDD / 2 - timing.READ_MARGIN_MV / 1000
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if bl[index] < level <= bl[index - 1]:
            t0, t1 = times[index - 1], times[index]
            return t0 + (t1 - t0) * (bl[index - 1] - level) / (bl[index - 1] - bl[index]) - start
    return times[-1] - start


def measure(ng, argument):
    """Every figure of a loaded batch deck: {cell: figures}, {fault: snm1},
    and the peers' mean leakage."""
    cells, faults, peers = argument
    run = Run(ng, cells, faults, peers)
    # Where a transient is a load's first analysis, every later DC analysis
    # finds each cell leaking some 10 fA more, so the DC analyses come first
    leak = run.leakage()
    snm = run.butterflies(run.cells + run.faults)
    disturb = run.read_disturb()
    half = run.halfselect()
    figures = run.writes(column.schedule())
    peer_leak = [sum(leak[p]) / 2 for p in run.peers]
    errors = {}
    for index, c in enumerate(run.cells):
        if isinstance(snm[c], str):
            errors[index] = snm[c]
            continue
        figures[c].update(disturb[c])
        figures[c].update(half[c])
        figures[c]["snm0_mv"], figures[c]["snm1_mv"] = snm[c]
        figures[c]["leak_q1_pa"] = leak[c]
        peer = peer_leak[index % len(peer_leak)]
        if not peer > 0:
            raise BatchError(f"the 6T peer leaks {peer} pA")
        figures[c]["peer_leak_pa"] = peer
        figures[c]["leak_ratio_q1"] = leak[c] / peer
        for name, value in figures[c].items():
            if not math.isfinite(value):
                raise BatchError(f"{c}: {name} is {value}")
    # A cell whose butterfly cannot be read carries the reason in place of figures
    fault_snm1 = [snm[f] if isinstance(snm[f], str) else snm[f][1] for f in run.faults]
    return [errors.get(index, figures[c]) for index, c in enumerate(run.cells)], fault_snm1
