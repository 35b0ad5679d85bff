# ============================================================================
# model.py    Behavioural model of the Fathar receiver
# ============================================================================

import dataclasses

from . import measure


# ----------------------------------------------------------------------------
# Rectifier
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Thevenin:
    """VRECT = open_circuit_v - resistance_ohm * I at one carrier amplitude and corner."""
    open_circuit_v: float
    resistance_ohm: float

    @classmethod
    def fit(cls, first, second):
        """From two settled (VRECT, output current) points."""
        return cls(*measure.thevenin(first, second))

    def vrect(self, current):
        return self.open_circuit_v - self.resistance_ohm * current

    def current(self, vrect):
        return (self.open_circuit_v - vrect) / self.resistance_ohm
