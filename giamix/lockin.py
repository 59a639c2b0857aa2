"""Digital lock-in on the modulator bitstream: sinc3 decimation, Hann window."""

import numpy as np

DECIMATION = 32
SINC_ORDER = 3


def read_bitstream(path):
    """Bits from a text file of 0 and 1 tokens, one clock each."""
    with open(path) as handle:
        tokens = handle.read().split()
    if not tokens:
        raise ValueError(f"{path}: no bits")
    bad = [token for token in tokens if token not in ("0", "1")]
    if bad:
        raise ValueError(f"{path}: {len(bad)} tokens are not bits, first {bad[0]!r}")
    return np.array([int(token) for token in tokens], dtype=np.int8)


def to_levels(bits):
    """Map bit 1 to +1 and bit 0 to -1."""
    return 2.0 * np.asarray(bits, dtype=float) - 1.0


def sinc3_decimate(levels, decimation=DECIMATION):
    """Cascaded integrator-comb filter of order 3, unity gain at DC.

    Output k is the filter output at input index (k + 1) * decimation - 1 for
    every k whose filter memory is full, so the first SINC_ORDER - 1 outputs
    are dropped. Returns the samples and the input index of the first one.
    """
    x = np.asarray(levels, dtype=float)
    for _ in range(SINC_ORDER):
        x = np.cumsum(x)
    picked = x[decimation - 1::decimation]
    for _ in range(SINC_ORDER):
        picked = np.diff(picked, prepend=0.0)
    picked = picked / decimation ** SINC_ORDER
    first = SINC_ORDER - 1
    return picked[first:], (first + 1) * decimation - 1


def sinc3_response(frequency, clock_hz, decimation=DECIMATION):
    """Magnitude of the decimator at frequency, relative to DC."""
    x = np.pi * frequency / clock_hz
    if x == 0:
        return 1.0
    return abs(np.sin(decimation * x) / (decimation * np.sin(x))) ** SINC_ORDER


def sinc3_delay(decimation=DECIMATION):
    """Group delay of the decimator in input clocks."""
    return SINC_ORDER * (decimation - 1) / 2.0


def hann(count):
    """Periodic Hann window, so bins two or more away from a tone see none of it."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def demodulate(samples, times, frequency, window=True):
    """Complex amplitude A*exp(j*phi) of A*cos(2*pi*f*t + phi) in samples.

    A zero frequency returns the mean. The Hann window is periodic over the
    record, so tones on other bins two or more bins away leave no trace.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 4:
        raise ValueError("record too short to demodulate")
    weights = hann(count) if window else np.ones(count)
    total = weights.sum()
    if frequency == 0:
        return complex(np.dot(weights, samples) / total)
    phasor = np.exp(-2j * np.pi * frequency * np.asarray(times))
    return 2.0 * np.dot(weights * samples, phasor) / total


def measure(bits, clock_hz, lead_in, record, frequencies, decimation=DECIMATION):
    """Tone amplitudes of the bitstream in +-1 units over record clocks after lead_in.

    Phases refer to the clock edge that starts the record. The decimator runs
    over the lead-in, so its memory is full when the record starts.
    """
    bits = np.asarray(bits)
    if len(bits) < lead_in + record:
        raise ValueError(f"bitstream has {len(bits)} bits, {lead_in + record} needed")
    if record % decimation or lead_in < SINC_ORDER * decimation:
        raise ValueError("record must be whole decimated samples after a lead-in of the filter length")
    levels = to_levels(bits[:lead_in + record])
    samples, first_index = sinc3_decimate(levels, decimation)
    indices = first_index + decimation * np.arange(len(samples))
    keep = (indices >= lead_in + decimation - 1) & (indices < lead_in + record)
    samples = samples[keep]
    times = (indices[keep] - sinc3_delay(decimation) - lead_in) / clock_hz
    result = {}
    for frequency in frequencies:
        value = demodulate(samples, times, frequency)
        result[frequency] = value / sinc3_response(frequency, clock_hz, decimation)
    return result


def rectangular(bits, clock_hz, lead_in, record, frequency):
    """Plain demodulation of the raw bits over the record, for comparison only."""
    levels = to_levels(np.asarray(bits)[lead_in:lead_in + record])
    times = np.arange(record) / clock_hz
    return demodulate(levels, times, frequency, window=False)
