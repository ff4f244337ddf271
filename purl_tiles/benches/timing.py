"""The one set of cycle times that every bench and view of the arrays uses.

A write cycle: BL and BLB take their write levels DATA_SETUP_NS before the
word lines rise, the word lines stay high for WL_PULSE_NS (50 percent to 50
percent), and BL and BLB keep their write levels DATA_HOLD_NS after both word
lines are low. BL is then precharged for PRECHARGE_NS before the next word
line rises. A read: PCHG_B rises (BL floats) as RWL starts to rise, and BL is
compared with VDD/2 STROBE_NS after RWL crosses 50 percent. A read returns a
value only if BL is at least READ_MARGIN_MV away from VDD/2.
"""

EDGE_NS = 0.1
DATA_SETUP_NS = 0.5
WL_PULSE_NS = 50.0
DATA_HOLD_NS = 1.0
PRECHARGE_NS = 5.0
STROBE_NS = 40.0
READ_MARGIN_MV = 100.0
READ_DISTURB_NS = 10000.0


def blb_high_ns():
    """How long BLB sits at VDD in one write-0 cycle, edges included."""
    return DATA_SETUP_NS + WL_PULSE_NS + EDGE_NS + DATA_HOLD_NS + EDGE_NS


def write_cycle_ns():
    """The shortest back-to-back write cycle: data, pulse, hold and precharge."""
    return blb_high_ns() + PRECHARGE_NS


def blb_high_duty():
    """The fraction of the shortest write-0 cycle with BLB at VDD."""
    return blb_high_ns() / write_cycle_ns()
