from dataclasses import dataclass

from purl_tiles import tech
from purl_tiles.primitives.contacts import diff_licon
from purl_tiles.primitives.shapes import box

HALF_LICON = tech.LICON_SIZE // 2
# From a contact centre to the nearest gate edge
CONTACT_TO_GATE = HALF_LICON + tech.LICON_GATE_SPACE
# From an end contact centre to the end of the diffusion
CONTACT_TO_END = HALF_LICON + tech.LICON_DIFF_ENCLOSURE_END


@dataclass(frozen=True)
class Gate:
    bottom: int
    length: int

    @property
    def top(self):
        return self.bottom + self.length


def stack(cell, x, width, contacts, gates):
    """A vertical diffusion strip from x to x + width, with licons at the
    contact heights and channels under the gates. A gate is one transistor, or
    several in series where no contact lies between them. Poly beyond the
    diffusion is drawn by the caller, who knows where each gate leads.
    Returns the channel boxes."""
    if width < tech.FET_WIDTH_MIN:
        raise ValueError(f"diffusion width {width} nm is under diff/tap.2")
    items = sorted([(y, "contact") for y in contacts] + [(g.bottom, "gate") for g in gates])
    if items[0][1] != "contact" or items[-1][1] != "contact":
        raise ValueError("a stack must begin and end with a contact")
    by_bottom = {g.bottom: g for g in gates}
    previous = None
    for y, kind in items:
        if kind == "gate":
            gate = by_bottom[y]
            if previous is not None and gate.bottom - previous < CONTACT_TO_GATE:
                raise ValueError(f"gate at {gate.bottom} is too close to the contact at {previous}")
            previous = gate.top
        else:
            if previous is not None and y - previous < CONTACT_TO_GATE:
                raise ValueError(f"contact at {y} is too close to the gate ending at {previous}")
            previous = y
    bottom = items[0][0] - CONTACT_TO_END
    top = items[-1][0] + CONTACT_TO_END
    box(cell, tech.DIFF, x, bottom, x + width, top)
    centre = x + width // 2
    for y in contacts:
        diff_licon(cell, centre, y)
    channels = []
    for gate in gates:
        box(cell, tech.POLY, x, gate.bottom, x + width, gate.top)
        channels.append((x, gate.bottom, x + width, gate.top))
    return channels
