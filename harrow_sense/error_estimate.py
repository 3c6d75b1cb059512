# ---------------------------------------------------------------------------
# error_estimate.py  sensing error rate against TMR
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

# ---------------------------------------------------------------------------
# Junction model constants (models/mtj.va)
# ---------------------------------------------------------------------------

V_HALF         = 0.5       # V, bias at which TMR halves
POLARIZATION_A = 2.0e-5    # K^-1.5
T_REFERENCE    = 298.15    # K
TMR_VARIATION  = 0.03      # share of TMR, applied to the antiparallel junction


class EstimateError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Junction
# ---------------------------------------------------------------------------

def tmr_at_temperature(tmr, celsius):
    """TMR of the junction model at a temperature, clipped at its 25 C value when cold."""
    polarization_ref = math.sqrt(tmr / (2.0 + tmr))
    polarization_0 = polarization_ref / (1.0 - POLARIZATION_A * T_REFERENCE**1.5)
    polarization = polarization_0 * (1.0 - POLARIZATION_A * (celsius + 273.15)**1.5)
    return min(tmr, 2.0 * polarization**2 / (1.0 - polarization**2))


def tmr_at_bias(tmr, volts):
    return tmr / (1.0 + (volts / V_HALF)**2)


def read_signals(tmr, volts, celsius=25.0, variation=TMR_VARIATION):
    """(r_blp - r_bln) / r_bln of a stored 1 and of a stored 0, as fractions.

    A stored 1 puts the antiparallel junction on BLP. The variation lowers
    the antiparallel junction's TMR, the worse direction for both data.
    The oxide variation is common to the pair and cancels in the ratio.
    """
    if tmr <= 0.0 or volts < 0.0 or not 0.0 <= variation < 1.0:
        raise EstimateError(f"TMR {tmr}, bias {volts} V and variation {variation} are out of range")
    effective = tmr_at_bias(tmr_at_temperature(tmr, celsius) * (1.0 - variation), volts)
    return effective, -effective / (1.0 + effective)


# ---------------------------------------------------------------------------
# Error rates
# ---------------------------------------------------------------------------

@dataclass
class Rates:
    stored_0: float
    stored_1: float

    @property
    def mean(self):
        return (self.stored_0 + self.stored_1) / 2.0


def normal_rates(tmr, volts, mean_pct, sigma_pct, celsius=25.0, variation=TMR_VARIATION):
    """Error rates for an offset drawn from a normal distribution, in % of R_P.

    Q is 1 where the relative difference exceeds the offset, so a stored 1
    fails above its signal and a stored 0 below its own.
    """
    if not sigma_pct > 0.0:
        raise EstimateError(f"offset sigma {sigma_pct} is not positive")
    signal_1, signal_0 = (100.0 * value for value in read_signals(tmr, volts, celsius, variation))
    scale = sigma_pct * math.sqrt(2.0)
    return Rates(stored_0=0.5 * math.erfc((mean_pct - signal_0) / scale),
                 stored_1=0.5 * math.erfc((signal_1 - mean_pct) / scale))


def sample_rates(tmr, volts, offsets_pct, celsius=25.0, variation=TMR_VARIATION):
    """Error rates as the share of measured offsets that would read wrong."""
    if not offsets_pct:
        raise EstimateError("no offset samples")
    signal_1, signal_0 = (100.0 * value for value in read_signals(tmr, volts, celsius, variation))
    count = len(offsets_pct)
    return Rates(stored_0=sum(offset < signal_0 for offset in offsets_pct) / count,
                 stored_1=sum(offset > signal_1 for offset in offsets_pct) / count)


def equivalent_sigma(rate, tmr, volts=0.0, celsius=25.0, variation=0.0):
    """Offset sigma (% of R_P, zero mean) whose mean error rate is `rate`."""
    if not 0.0 < rate < 0.5:
        raise EstimateError(f"error rate {rate} is not between 0 and 0.5")
    low, high = 1e-3, 1e4
    for _ in range(200):
        middle = math.sqrt(low * high)
        if normal_rates(tmr, volts, 0.0, middle, celsius, variation).mean < rate:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def tmr_grid(first=0.10, last=1.50, step=0.01):
    count = round((last - first) / step)
    return [first + step * index for index in range(count + 1)]
