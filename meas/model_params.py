"""Model parameters from the block decks of the model bench (benches/model/, benches/noise.sp,
benches/offset.sp)."""

import math

from meas import noise, offset, settle, wrdata
from meas.wave import rising_edges, value_at
from meas.wrdata import DataError

# switched and integrating capacitors of each integrator, in unit capacitors
INT1_SWITCHED, INT1_INTEGRATING = 8.0, 20.0     # Cin1 + Cfb1, Cint1
INT2_SWITCHED, INT2_INTEGRATING = 7.0, 8.0      # Cin2 + Cfb2, Cint2
MIN_GAIN_DB = 20.0
CMP_SAMPLE_DELAY = 0.4e-6   # after the strobe, before the next one (1 us)


def leak(gain_db, switched, integrating):
    """Share of the state lost a clock by an integrator whose OTA has DC gain gain_db."""
    if not math.isfinite(gain_db) or gain_db < MIN_GAIN_DB:
        raise DataError(f"OTA DC gain of {gain_db} dB")
    if switched <= 0.0 or integrating <= 0.0:
        raise DataError("capacitors must be positive")
    return switched / integrating / 10.0 ** (gain_db / 20.0)


def settle_errors(data):
    """Unsettled share of int1's and int2's step at the end of the first phi2 after reset."""
    int1_pct = settle.settle_error(data)[0]
    renamed = dict(data)
    renamed["x1_a"] = wrdata.column(data, "x2_a")
    renamed["x1_b"] = wrdata.column(data, "x2_b")
    int2_pct = settle.settle_error(renamed)[0]
    return int1_pct / 100.0, int2_pct / 100.0


def comparator_trips(data):
    """Comparator trip points (V) going up and going down from the triangle deck.

    The input rises to its top and falls back; y is read after each strobe. The trip of each
    direction lies midway between the input at the last strobe before y changed and at the
    strobe where it did.
    """
    time = wrdata.column(data, "time")
    phc = wrdata.column(data, "phc")
    y = wrdata.column(data, "y")
    vdiff = wrdata.column(data, "vdiff")
    top = max(phc)
    if top < 0.5:
        raise DataError("phc never goes high")
    strobes = [t for t in rising_edges(time, phc, top / 2) if t + CMP_SAMPLE_DELAY <= time[-1]]
    if len(strobes) < 8:
        raise DataError(f"{len(strobes)} strobes")
    inputs = [value_at(time, vdiff, t) for t in strobes]
    decisions = [value_at(time, y, t + CMP_SAMPLE_DELAY) > top / 2 for t in strobes]
    peak = max(range(len(inputs)), key=lambda k: inputs[k])

    def trip(first, last, to_value):
        for k in range(first + 1, last + 1):
            if decisions[k] == to_value and decisions[k - 1] != to_value:
                return (inputs[k] + inputs[k - 1]) / 2.0
        raise DataError(f"y never goes to {int(to_value)} on the {'rising' if to_value else 'falling'} input")

    if decisions[0] or not decisions[peak] or decisions[-1]:
        raise DataError("y is not 0, 1, 0 at the start, top and end of the triangle")
    up = trip(0, peak, True)
    down = trip(peak, len(inputs) - 1, False)
    return up, down


def comparator_offset_hysteresis(data):
    up, down = comparator_trips(data)
    return (up + down) / 2.0, up - down


def noise_sigma(phi1_data, phi2_data, temperature_c):
    """Input-referred noise, V rms differential a sample, and its density in uV/rtHz."""
    phases = {}
    for phase, data in (("phi1", phi1_data), ("phi2", phi2_data)):
        phases[phase] = noise.weighted_variance(wrdata.column(data, "frequency"), wrdata.column(data, f"s_{phase}"))
    variances = noise.input_variances(phases["phi1"], phases["phi2"], temperature_c)
    return math.sqrt(sum(variances.values())), noise.density_uv_rthz(variances)


def input_offset(data):
    """Input offset, V, positive acting as vip > vin."""
    return offset.offset_mv(offset.samples(data)) / 1e3
