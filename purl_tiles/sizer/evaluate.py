import math
import statistics

from purl_tiles import build
from purl_tiles.benches import timing

from . import analyses, batch, deck, rows

# Cells of one deck share every analysis's steps, so a cell that is hard to
# solve slows the rest: trials go four to a deck, copies of one sizing eight
DECK_CELLS = 4
COPY_DECK_CELLS = 8
SIGMA_MARGIN = 3.0
# Copies of one sizing count as equal where two of them agree this closely;
# a solver's own noise on equal cells stays some orders under it
COPY_TOLERANCE = 1e-6
# Tier 3 runs the corners where the shipped cells fail first
TIER3_CORNERS = ("ss", "fs", "sf", "tt", "ff")            # tier 3: mean less this many sigma must meet a worst-sample row
# The margin of write_read_16x2 saturates near 415 mV once BL is discharged,
# so its sigma says nothing: the sigma margin is taken on the read's delay
# after the write of 0 instead, which must stay within the strobe
SIGMA_FIGURE = {"margin_mv": ("read0_ns", "max", timing.STROBE_NS)}
# Tier 3 first screens a tier-2 trial with these copies at ss
SCREEN_COPIES = 24
SCREEN_CORNER = "ss"
# Figures that take two values, a pass and a flip or a missed write, for
# which a sigma says nothing: tier 3 asks that no copy miss their rows
BIMODAL = ("read_held0_mv", "read_held1_mv", "write0_ns", "write1_ns", "halfselect_held1_mv")


class EvaluateError(RuntimeError):
    pass


def peer_sizing(root="."):
    return build.read_sizings(root)["bitcell_6t"]


def chunks(items, size=DECK_CELLS):
    return [items[start:start + size] for start in range(0, len(items), size)]


def _deck_jobs(points, corner, seed, peer, faults, size=DECK_CELLS):
    jobs = []
    for group in chunks(points, size):
        entries = [deck.Entry(point.key(), point.sizing()) for point in group]
        kinds = len({entry.key for entry in entries}) if faults else 0
        peers = len(entries) if seed else 1
        text = deck.deck(entries, peer, peers, faults=faults)
        jobs.append((analyses.measure, corner, seed, text, (len(entries), kinds, peers)))
    return jobs


def nominal(points, folder, root=".", workers=None):
    """Tier 2: every point's figures at the five corners without mismatch,
    {point: {"corners": {corner: figures}, "fault_snm1": {corner: mV},
    "place": (deck, place)}}."""
    peer = peer_sizing(root)
    groups = chunks(list(points))
    jobs, order = [], []
    for corner in batch.CORNERS:
        for number, job in enumerate(_deck_jobs(list(points), corner, 0, peer, True)):
            jobs.append(job)
            order.append((corner, number))
    results = batch.run(jobs, workers, folder)
    found = {point: {"corners": {}, "fault_snm1": {}} for point in points}
    for (corner, number), (cells, fault_snm1) in zip(order, results):
        group = groups[number]
        kinds = list(dict.fromkeys(point.key() for point in group))
        for place, point in enumerate(group):
            found[point]["place"] = (number, place)
            if isinstance(cells[place], str):
                found[point].setdefault("error", f"{corner}: {cells[place]}")
                continue
            found[point]["corners"][corner] = cells[place]
            fault = fault_snm1[kinds.index(point.key())]
            if isinstance(fault, str):
                found[point].setdefault("fault_error", f"{corner}: {fault}")
            else:
                found[point]["fault_snm1"][corner] = fault
    return found


def copies(point, count, seed, folder, workers=None, row_list=None, stats=None, corners=None):
    """Tier 3: COUNT copies of POINT at each corner, in decks of DECK_CELLS
    copies; deck k draws its mismatch with seed SEED + k. The corners run in
    TIER3_CORNERS order, and where ROW_LIST is given the first corner that
    fails ends the tier. Returns {corner: [figures of each copy]}."""
    peer = peer_sizing()
    decks = chunks([point] * count, COPY_DECK_CELLS)
    found = {}
    for corner in corners or TIER3_CORNERS:
        jobs = []
        for number, group in enumerate(decks):
            jobs += _deck_jobs(group, corner, seed + number, peer, False, COPY_DECK_CELLS)
        results = batch.run(jobs, workers, f"{folder}/{corner}")
        found[corner] = []
        for cells, _ in results:
            failed = [cell for cell in cells if isinstance(cell, str)]
            if failed:
                raise EvaluateError(f"{corner}: a copy's butterfly cannot be read: {failed[0]}")
            check_copies(cells)
            found[corner] += cells
        if row_list is not None and not judge_copies(row_list, stats or [],
                                                     {corner: found[corner]})[0]:
            break
    return found


def screen_copies(points, folder, workers=None, count=SCREEN_COPIES, seed=2001,
                  corner=SCREEN_CORNER):
    """The first stage of tier 3 for several points at once: COUNT copies of
    each at CORNER, deck k of every point drawn with seed SEED + k.
    Returns {point: [figures of each copy]}."""
    peer = peer_sizing()
    jobs, owners = [], []
    for point in points:
        for number, group in enumerate(chunks([point] * count, COPY_DECK_CELLS)):
            jobs += _deck_jobs(group, corner, seed + number, peer, False, COPY_DECK_CELLS)
            owners.append(point)
    results = batch.run(jobs, workers, folder) if jobs else []
    found = {point: [] for point in points}
    for point, (cells, _) in zip(owners, results):
        failed = [cell for cell in cells if isinstance(cell, str)]
        if failed:
            found[point] = f"a copy's butterfly cannot be read: {failed[0]}"
            continue
        if isinstance(found[point], list):
            check_copies(cells)
            found[point] += cells
    return found


def check_copies(cells):
    """Copies of one sizing in one deck must differ, or the deck drew no mismatch."""
    if len(cells) < 2:
        raise EvaluateError("a deck of copies holds fewer than two")
    for name in ("snm0_mv", "snm1_mv"):
        values = sorted(cell[name] for cell in cells)
        for a, b in zip(values, values[1:]):
            if abs(b - a) <= COPY_TOLERANCE * max(abs(a), abs(b)):
                raise EvaluateError(f"copies give equal {name} ({a:.9g} and {b:.9g}): "
                                    f"the deck drew no mismatch")


def judge_nominal(row_list, result):
    """(tier-2 pass, {row: violation}) from one point's nominal figures."""
    found = rows.violations(row_list, result["corners"])
    return all(value <= 0 for value in found.values()), found


def judge_copies(row_list, stats, by_corner, margin=SIGMA_MARGIN):
    """Tier 3: (pass, {name: (worst figure, misses, mean, sigma)}) over the
    copies of every corner, with the reason of each row that fails."""
    summary, reasons = {}, []
    for row in row_list:
        for corner, cells in by_corner.items():
            values = [cell[row.figure] for cell in cells]
            if len(values) < 2:
                raise EvaluateError(f"{row.name} at {corner}: fewer than two copies")
            missed = [index for index, value in enumerate(values) if not row.met(value)]
            misses = len(missed)
            mean, sigma = statistics.mean(values), statistics.stdev(values)
            worst = (min if row.bound == "min" else max)(values)
            key = f"{row.name}@{corner}"
            summary[key] = {"worst": worst, "misses": misses, "mean": mean, "sigma": sigma}
            if misses:
                # Copies run in decks of COPY_DECK_CELLS in order, so an index names its deck and place
                summary[key]["missed"] = missed
                reasons.append(f"{key}: {misses} of {len(values)} copies miss")
            elif row.worst_sample and row.figure in SIGMA_FIGURE:
                figure, bound, limit = SIGMA_FIGURE[row.figure]
                other = [cell[figure] for cell in cells]
                mean, sigma = statistics.mean(other), statistics.stdev(other)
                edge = mean - margin * sigma if bound == "min" else mean + margin * sigma
                summary[key].update({f"{figure}_mean": mean, f"{figure}_sigma": sigma,
                                     "edge": edge})
                if (edge < limit) if bound == "min" else (edge > limit):
                    reasons.append(f"{key}: {figure} mean {mean:.4g} and {margin:g} sigma "
                                   f"({sigma:.3g}) pass {limit:g}")
            elif row.worst_sample and row.figure not in BIMODAL:
                edge = mean - margin * sigma if row.bound == "min" else mean + margin * sigma
                summary[key]["edge"] = edge
                if not row.met(edge):
                    reasons.append(f"{key}: mean {mean:.4g} less {margin:g} sigma "
                                   f"({sigma:.3g}) misses {row.limit:g}")
    for stat in stats:
        for corner, cells in by_corner.items():
            values = [cell[stat.figure] for cell in cells]
            mean, sigma = statistics.mean(values), statistics.stdev(values)
            value = mean if stat.statistic == "mean" else (sigma / mean if mean else math.inf)
            key = f"{stat.name}@{corner}"
            summary[key] = {"value": value}
            bad = value < stat.limit if stat.bound == "min" else value > stat.limit
            if bad:
                reasons.append(f"{key}: {stat.statistic} {value:.4g} against {stat.limit:g}")
    return not reasons, summary, reasons


def leakage_mean(by_corner, corner="tt"):
    """Mean leak_ratio_q1 over the copies at CORNER, or None where tier 3 stopped before it."""
    cells = by_corner.get(corner)
    return statistics.mean(cell["leak_ratio_q1"] for cell in cells) if cells else None
