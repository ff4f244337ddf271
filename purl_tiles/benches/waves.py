from . import timing


class Wave:
    """A piecewise-linear input that switches between 0 and VDD with linear
    edges whose 10 to 90 percent take EDGE, each given by its 50 percent time."""

    def __init__(self, start, edge=timing.MAX_EDGE_NS):
        self.points = [(0.0, start)]
        self.ramp = edge / 0.8

    def to(self, at, level):
        if level == self.points[-1][1]:
            return self
        self.points += [(at - self.ramp / 2, self.points[-1][1]), (at + self.ramp / 2, level)]
        return self

    def source(self, name, node, digits=4):
        """A source line whose high level is the deck's parameter vsup, with
        times to DIGITS significant digits."""
        text = " ".join(f"{t:.{digits}g}n {'{vsup}' if level else 0}" for t, level in self.points)
        return f"V{name} {node} 0 PWL({text})"

    def pwl(self, vdd):
        """The PWL function with the high level at VDD volts."""
        return "PWL(" + " ".join(f"{t:.6g}n {vdd * level:g}" for t, level in self.points) + ")"


def write_cycle(waves, at, cycle):
    """WE rising at AT (50 percent), then the word lines, WE's fall and
    PCHG_B as CYCLE places them. Returns the time WE falls."""
    rise = at + cycle.setup
    fall = rise + cycle.wl_pulse
    we_fall = at + cycle.we_width
    waves["pchg_b"].to(at - cycle.pchg_lead, 1).to(we_fall, 0)
    waves["we"].to(at, 1).to(we_fall, 0)
    waves["rwl"].to(rise, 1).to(fall, 0)
    if "wwl" in waves:
        waves["wwl"].to(rise + cycle.skew, 1).to(fall + cycle.skew, 0)
    return we_fall
