import math
import multiprocessing

from purl_tiles import tech

from . import batch

# A size is scored only where a step of one grid point in W or L moves the
# on- and off-currents by less than these factors at every corner
ON_RATIO = 1.25
OFF_RATIO = 2.0


class ScreenError(RuntimeError):
    pass


def neighbours(point):
    """The point and its grid neighbours in W and L that the kit allows."""
    kind, w, l = point
    _, _, w_min, l_min = tech.MODELS[kind]
    step = tech.GRID
    found = [point]
    for dw, dl in ((-step, 0), (step, 0), (0, -step), (0, step)):
        if w + dw >= w_min and l + dl >= l_min:
            found.append((kind, w + dw, l + dl))
    return found


def deck(points):
    """On- and off-current of every (type, w, l) in POINTS at |VDS| = VDD."""
    lines = ["* sizer grid screen", "{header}", "Vdd vdd 0 {vdd}".format(vdd=batch.VDD)]
    for index, (kind, w, l) in enumerate(points):
        model, polarity = tech.MODELS[kind][:2]
        size = f"w={tech.um(w):g} l={tech.um(l):g}"
        if polarity == "n":
            lines += [f"Von{index} don{index} vdd 0", f"Voff{index} doff{index} vdd 0",
                      f"Xon{index} don{index} vdd 0 0 {model} {size}",
                      f"Xoff{index} doff{index} 0 0 0 {model} {size}"]
        else:
            lines += [f"Von{index} don{index} 0 0", f"Voff{index} doff{index} 0 0",
                      f"Xon{index} don{index} 0 vdd vdd {model} {size}",
                      f"Xoff{index} doff{index} vdd vdd vdd {model} {size}"]
    return "\n".join(lines) + "\n.end\n"


def _currents(ng, count):
    ng.command("op")
    result = []
    for index in range(count):
        on = abs(ng.vector(f"i(von{index})")[0])
        off = abs(ng.vector(f"i(voff{index})")[0])
        result.append((on, off))
    return result


def _measure(points, corner, folder):
    """{point: (on, off)} at CORNER; a deck that fails is split until the
    points that break the model stand alone, and those map to None."""
    try:
        values = batch.run_one(_currents, corner, 0, deck(points), len(points), folder)
        return dict(zip(points, values))
    except batch.BatchError:
        if len(points) == 1:
            return {points[0]: None}
        half = len(points) // 2
        return {**_measure(points[:half], corner, folder),
                **_measure(points[half:], corner, folder)}


def _job(job):
    points, corner, folder = job
    return _measure(points, corner, folder)


def screen(points, folder, workers=None):
    """{(type, w, l): None if accepted, else the reason it is refused}."""
    wanted = sorted({near for point in points for near in neighbours(point)})
    jobs = [(wanted, corner, f"{folder}/screen_{corner}") for corner in batch.CORNERS]
    with multiprocessing.get_context("fork").Pool(workers or len(jobs)) as pool:
        measured = dict(zip(batch.CORNERS, pool.map(_job, jobs, chunksize=1)))
    verdicts = {}
    for point in points:
        verdicts[point] = judge(point, {corner: {near: measured[corner][near]
                                                 for near in neighbours(point)}
                                        for corner in batch.CORNERS})
    return verdicts


def judge(point, currents):
    """The reason POINT is refused, or None. CURRENTS maps each corner to
    {size: (on, off) or None} for the point and its neighbours."""
    if not currents:
        raise ScreenError(f"{point}: no corner measured")
    for corner, table in currents.items():
        if point not in table:
            raise ScreenError(f"{point}: not measured at {corner}")
        for near, value in table.items():
            if value is None:
                return f"the model fails at {near[0]} W {near[1]} L {near[2]} nm ({corner})"
            if not all(math.isfinite(v) and v > 0 for v in value):
                return f"no current at {near[0]} W {near[1]} L {near[2]} nm ({corner})"
        on, off = table[point]
        for near, (near_on, near_off) in table.items():
            if near == point:
                continue
            for name, a, b, limit in (("on", on, near_on, ON_RATIO),
                                      ("off", off, near_off, OFF_RATIO)):
                ratio = max(a, b) / min(a, b)
                if ratio > limit:
                    return (f"{name}-current jumps {ratio:.3g} times from W {point[1]} L "
                            f"{point[2]} to W {near[1]} L {near[2]} nm at {corner}")
    return None
