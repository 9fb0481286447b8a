"""Channel model: gain, offset, threshold and noise from the blocks' own figures."""
import math
from dataclasses import dataclass, field


@dataclass
class Channel:
    """Block figures at one corner, in volts and electrons.

    The signal path is linear from the jot to the latch input:
        VS - VR   = column_gain * ctia_gain * q + sum(offset_terms)
        AP - AN   = read_gain * (VS - VR) - threshold_gain * (THP - THN) + preamp_offset
    and the latch decides 1 when AP - AN exceeds latch_trip.
    """
    column_gain: float             # V per e- at COL, the jot's FD gain times its follower
    ctia_gain: float               # VS - VR per volt at COL, Cin/Cf with the finite loop gain
    read_gain: float               # AP - AN per volt of VS - VR, CDS transfer k times the preamp
    threshold_gain: float          # AP - AN per volt of THP - THN
    preamp_offset: float           # AP - AN with both inputs at VCM
    latch_trip: float              # AP - AN at which the latch trips
    offset_terms: dict = field(default_factory=dict)   # VS - VR at no charge, by cause
    noise_terms: dict = field(default_factory=dict)    # variance at VS - VR, by cause

    @property
    def vo_per_e(self):
        return self.column_gain * self.ctia_gain

    @property
    def offset_vo(self):
        return sum(self.offset_terms.values())

    def threshold_e(self, pins):
        """Charge at which AP - AN reaches the latch trip, for THP - THN = pins."""
        at_latch = self.latch_trip + self.threshold_gain * pins - self.preamp_offset
        return (at_latch / self.read_gain - self.offset_vo) / self.vo_per_e

    def pins_for(self, threshold_e):
        """THP - THN that puts the threshold at the given charge."""
        at_latch = self.read_gain * (threshold_e * self.vo_per_e + self.offset_vo)
        return (at_latch - self.latch_trip + self.preamp_offset) / self.threshold_gain

    def threshold_parts_e(self, pins):
        """The threshold split into the pins' share, each offset term and the quantizer's."""
        parts = {"pins": self.threshold_gain * pins / self.read_gain / self.vo_per_e,
                 "quantizer": (self.latch_trip - self.preamp_offset) / self.read_gain / self.vo_per_e}
        for name, value in self.offset_terms.items():
            parts[name] = -value / self.vo_per_e
        return parts

    def noise_e(self):
        return math.sqrt(sum(self.noise_terms.values())) / self.vo_per_e

