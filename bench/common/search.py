"""Band and trim choice"""

import math

REFERENCE_HZ = 250e6
SEARCH_WINDOW = 64
GAIN_WINDOW = 256
TAPS = {"low": 0.29, "mid": 0.465, "high": 0.64}

# The trim table keeps Icp*R*Kvco/N constant for a 3.7 MHz crossover: with Icp = 1.5 uA*(trim+4)
# tracking vdd/R, trim + 4 = 2*pi*3.7 MHz * 1.024 us * 0.35*0.70 V / (1.5 uA * 8.2 kOhm) / delta.
TRIM_CONSTANT = 2 * math.pi * 3.7e6 * (GAIN_WINDOW / REFERENCE_HZ) * (TAPS["high"] - TAPS["low"]) * 0.70 / (1.5e-6 * 8.2e3)


def window_count(oscillator_hz, divide, cycles):
    """Divided-clock edges in a window of reference cycles."""
    return math.floor(oscillator_hz / divide * cycles / REFERENCE_HZ)


def trim_from_delta(delta):
    if delta <= 0:
        return 15
    return min(15, max(0, round(TRIM_CONSTANT / delta) - 4))


def calibrate(frequency_at, divide):
    """Pick band and trim as the sequencer does, from frequency_at(band, tap) in Hz.

    Returns a dict with band, trim, delta, fail and the counts seen.
    """
    counts = []

    def count(band, tap, cycles):
        value = window_count(frequency_at(band, tap), divide, cycles)
        counts.append((band, tap, cycles, value))
        return value

    # search bits from the MSB at the middle tap
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if count(trial, "mid", SEARCH_WINDOW) <= SEARCH_WINDOW:
            band = trial
    if band == 0:
        count(0, "mid", SEARCH_WINDOW)

    # compare with the next band up
    if band < 15:
        below = count(band, "mid", SEARCH_WINDOW)
        above = count(band + 1, "mid", SEARCH_WINDOW)
        if abs(above - SEARCH_WINDOW) < abs(below - SEARCH_WINDOW):
            band += 1

    # gain counts, one re-count toward the target from the outer fifth
    for attempt in range(2):
        low = count(band, "low", GAIN_WINDOW)
        high = count(band, "high", GAIN_WINDOW)
        delta = high - low
        position = (GAIN_WINDOW - low) / delta if delta > 0 else 0.5
        if attempt == 0 and position < 0.2 and band > 0:
            band -= 1
        elif attempt == 0 and position > 0.8 and band < 15:
            band += 1
        else:
            break

    fail = (band == 15 and high < GAIN_WINDOW) or (band == 0 and low > GAIN_WINDOW)
    return {"band": band, "trim": trim_from_delta(delta), "delta": delta, "low_count": low,
            "high_count": high, "fail": fail, "counts": counts}
