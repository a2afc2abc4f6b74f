# ==============================================================================
# plant.py    the lane as the logic sees it
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np

from . import ngspice
from .decks import TRIM_BITS, deck_head, rails, tie
from .ngspice import SimulationError


@dataclass
class Plant:
    """Comparator sign against trim code with cal set, and ring frequency against code and band.

    rings maps (ring, band), ring "a" or "b", to any table with hz(code).
    """
    trim_high: list
    rings: dict = field(default_factory=dict)

    def comparator_high(self, trim):
        if not 0 <= trim < len(self.trim_high):
            raise ValueError(f"trim code {trim} is outside 0..{len(self.trim_high) - 1}")
        return bool(self.trim_high[trim])

    def ring_hz(self, ring, code, band):
        try:
            table = self.rings[(ring, band)]
        except KeyError:
            raise ValueError(f"the plant has no table for ring {ring!r} in band {band}") from None
        return float(table.hz(code))


# ------------------------------------------------------------------------------
# Trim table
# ------------------------------------------------------------------------------

def trim_table(corner, pad="rpad pad 0 50\n"):
    """Comparator output at every trim code with cal set and the line low through 50 ohm."""
    folder = corner.folder / "trim"
    codes = range(1 << TRIM_BITS)
    deck = deck_head(corner, "comparator against trim code") + rails()
    deck += pad + "vrefs vrefs 0 '0.5*vdd+0.04'\nrref vrefs vref 2k\n"
    deck += "xterm pad vhigh 0 term\nxbias ven nbias vddrx 0 bias\n"
    deck += "xcomp pad vref vcal tp tn nbias out vddrx 0 comp\n"
    deck += "xtrim t0 t1 t2 t3 t4 t5 nbias tp tn vddrx 0 trimdac\n"
    deck += "cout out 0 2f\n" + tie("ven", 1) + tie("vcal", 1)
    deck += "".join(f"vt{bit} t{bit} 0 0\n" for bit in range(TRIM_BITS))
    deck += ".control\nset num_threads=1\n"
    for code in codes:
        for bit in range(TRIM_BITS):
            deck += f"alter vt{bit} dc = {corner.vdd if (code >> bit) & 1 else 0}\n"
        deck += f"op\nlet trim_out_{code} = v(out)\nprint trim_out_{code}\n"
    deck += ".endc\n.end\n"
    text = ngspice.run(deck, folder, "trim")
    outputs = ngspice.measures(text, [f"trim_out_{code}" for code in codes])
    return [bool(outputs[f"trim_out_{code}"] > corner.vdd / 2) for code in codes]


def flip_code(trim_high):
    """The first code past the comparator's single change of sign."""
    levels = np.asarray(trim_high, dtype=bool)
    flips = np.flatnonzero(levels[1:] != levels[:-1])
    if len(flips) != 1:
        raise SimulationError(f"the comparator output flips {len(flips)} times over the trim codes, not once")
    return int(flips[0] + 1)
