"""The one set of cycle times that every bench and view of the arrays uses.

At the array's ports every time is taken between 50 percent points: WE rises
and DIN is valid WE_SETUP_NS before the earlier word line, WE falls
WE_HOLD_NS after the later one, and WE stays low WE_LOW_NS between pulses.
The bitcell bench drives the bit lines themselves, as the driver leaves them
when the word lines rise.

A write cycle: BL and BLB take their write levels DATA_SETUP_NS before the
word lines rise, the word lines stay high for WL_PULSE_NS (50 percent to 50
percent), and BL and BLB keep their write levels DATA_HOLD_NS after both word
lines are low. BL is then precharged for PRECHARGE_NS before the next word
line rises. A read: PCHG_B rises (BL floats) as RWL starts to rise, and BL is
compared with VDD/2 STROBE_NS after RWL crosses 50 percent. A read returns a
value only if BL is at least READ_MARGIN_MV away from VDD/2.
"""

from dataclasses import dataclass, fields

EDGE_NS = 0.1
DATA_SETUP_NS = 0.5
WL_PULSE_NS = 50.0
DATA_HOLD_NS = 1.0
PRECHARGE_NS = 5.0
STROBE_NS = 40.0
READ_MARGIN_MV = 100.0
READ_DISTURB_NS = 10000.0

# ARRAY PORTS: every time between 50 percent points
MAX_EDGE_NS = 1.0             # 10 to 90 percent of WE, DIN, RWL, WWL and PCHG_B
WL_SKEW_NS = 0.5              # between RWL and WWL of one row
WE_SETUP_NS = 7.0             # WE up before the earlier word line
DIN_SETUP_NS = 1.0            # DIN valid before WE rises
WE_HOLD_NS = 1.0              # WE down after the later word line
DIN_HOLD_NS = 1.0             # DIN held after WE is down
WE_LOW_NS = 10.0              # WE down between two pulses
PCHG_LEAD_NS = 1.0            # PCHG_B up before WE rises
# BLB's edges are slow enough that time above VDD/10 can understate what M4
# passes into QB, so the driver's fraction is held this far under the
# fraction of the half-select bench
FRACTION_MARGIN = 0.01


class TimingError(ValueError):
    pass


@dataclass(frozen=True)
class WriteCycle:
    """One write cycle at the array's ports, in ns between 50 percent points."""
    edge: float = MAX_EDGE_NS
    skew: float = WL_SKEW_NS
    setup: float = WE_SETUP_NS
    din_setup: float = DIN_SETUP_NS
    wl_pulse: float = WL_PULSE_NS
    hold: float = WE_HOLD_NS
    din_hold: float = DIN_HOLD_NS
    we_low: float = WE_LOW_NS
    pchg_lead: float = PCHG_LEAD_NS

    @property
    def we_width(self):
        return self.setup + self.skew + self.wl_pulse + self.hold


@dataclass(frozen=True)
class ReadCycle:
    """One read at the array's ports: RWL and PCHG_B rise together PRECHARGE
    after WE or the last word line fell, and BL is strobed STROBE later, when
    RWL and PCHG_B fall again."""
    edge: float = MAX_EDGE_NS
    precharge: float = PRECHARGE_NS
    strobe: float = STROBE_NS
    pchg_lead: float = PCHG_LEAD_NS       # PCHG_B up before the next WE


def _times(cycle, kind):
    for field in fields(cycle):
        value = getattr(cycle, field.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value \
                or value < 0:
            raise TimingError(f"{kind} cycle: {field.name} = {value!r} is not a time")


def _refuse(kind, rules):
    broken = []
    for name, value, limit, most in rules:
        if (value > limit + 1e-9) if most else (value < limit - 1e-9):
            bound = "at most" if most else "at least"
            broken.append(f"{name} {value:g} ns, {bound} {limit:g} ns")
    if broken:
        raise TimingError(f"{kind} cycle refused: " + ", ".join(broken))


def check_read(cycle):
    """Refuse a read that breaks a rule of the array's ports."""
    _times(cycle, "read")
    _refuse("read", (
            ("edge", cycle.edge, MAX_EDGE_NS, True),
            ("precharge", cycle.precharge, PRECHARGE_NS, False),
            ("strobe", cycle.strobe, STROBE_NS, False),
            ("pchg_lead", cycle.pchg_lead, PCHG_LEAD_NS, False)))
    return cycle


def check_write(cycle):
    """Refuse a write cycle that breaks a rule of the array's ports."""
    _times(cycle, "write")
    _refuse("write", (
            ("edge", cycle.edge, MAX_EDGE_NS, True),
            ("skew", cycle.skew, WL_SKEW_NS, True),
            ("setup", cycle.setup, WE_SETUP_NS, False),
            ("din_setup", cycle.din_setup, DIN_SETUP_NS, False),
            ("hold", cycle.hold, WE_HOLD_NS, False),
            ("din_hold", cycle.din_hold, DIN_HOLD_NS, False),
            ("we_low", cycle.we_low, WE_LOW_NS, False),
            ("pchg_lead", cycle.pchg_lead, PCHG_LEAD_NS, False),
            ("precharge", cycle.we_low - cycle.pchg_lead, PRECHARGE_NS, False),
            ("we_width", cycle.we_width, we_max_ns(), True)))
    return cycle


def we_max_ns():
    """The widest WE pulse: setup, skew, the word-line pulse and hold."""
    return WE_SETUP_NS + WL_SKEW_NS + WL_PULSE_NS + WE_HOLD_NS


def blb_high_ns():
    """How long BLB sits at VDD in one write-0 cycle, edges included."""
    return DATA_SETUP_NS + WL_PULSE_NS + EDGE_NS + DATA_HOLD_NS + EDGE_NS


def write_cycle_ns():
    """The shortest back-to-back write cycle: data, pulse, hold and precharge."""
    return blb_high_ns() + PRECHARGE_NS


def blb_high_duty():
    """The fraction of the shortest write-0 cycle with BLB at VDD."""
    return blb_high_ns() / write_cycle_ns()
