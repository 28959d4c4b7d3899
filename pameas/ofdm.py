import numpy as np

from .errors import MeasurementError

SUBCARRIERS = 64
USED = np.r_[-26:0, 1:27]
PREFIX = 16
QAM16 = np.array([-3.0, -1.0, 1.0, 3.0]) / np.sqrt(10)


def _envelope(samples, name="samples"):
    samples = np.asarray(samples)
    if samples.ndim != 1 or samples.size == 0:
        raise MeasurementError(f"{name} must be a non-empty vector")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError(f"{name} hold NaN or infinite values")
    return samples.astype(complex)


def ofdm_signal(symbols, seed, oversample=4, transition=16):
    """16-QAM on the 52 used subcarriers of a 64-point IFFT, with cyclic prefix.

    Returns the complex envelope at `oversample` times 20 MHz, scaled so that every
    subcarrier's mean power is 1/52, and the transmitted constellation points as
    (symbols, 52). Each symbol is extended cyclically and shaped by a raised-cosine
    edge of `transition` samples that overlaps the next symbol's prefix; the record
    wraps around, so it is periodic.
    """
    if symbols < 1 or oversample < 1 or int(oversample) != oversample:
        raise MeasurementError(f"need one or more symbols and a whole oversampling, not {symbols}, {oversample}")
    size = SUBCARRIERS * oversample
    prefix = PREFIX * oversample
    if not 0 <= transition <= prefix:
        raise MeasurementError(f"a transition of {transition} samples does not fit the prefix of {prefix}")
    generator = np.random.default_rng(seed)
    data = generator.choice(QAM16, (symbols, USED.size)) + 1j * generator.choice(QAM16, (symbols, USED.size))
    grid = np.zeros((symbols, size), dtype=complex)
    grid[:, USED % size] = data
    body = np.fft.ifft(grid, axis=1) * size / np.sqrt(USED.size)

    length = size + prefix
    extended = np.concatenate([body[:, -prefix:], body, body[:, :transition]], axis=1)
    shape = np.ones(length + transition)
    if transition:
        edge = np.sin(np.pi / 2 * (np.arange(transition) + 0.5) / transition) ** 2
        shape[:transition] = edge
        shape[-transition:] = edge[::-1]
    record = np.zeros(symbols * length, dtype=complex)
    for index in range(symbols):
        positions = (index * length + np.arange(length + transition)) % record.size
        np.add.at(record, positions, extended[index] * shape)
    return record, data


def ofdm_demodulate(samples, symbols, oversample=4):
    """Constellation points of the used subcarriers, as (symbols, 52), scaled as ofdm_signal writes them."""
    samples = _envelope(samples)
    size = SUBCARRIERS * oversample
    prefix = PREFIX * oversample
    if samples.size != symbols * (size + prefix):
        raise MeasurementError(f"{samples.size} samples do not make {symbols} symbols of {size + prefix}")
    body = samples.reshape(symbols, size + prefix)[:, prefix:]
    return np.fft.fft(body, axis=1)[:, USED % size] * np.sqrt(USED.size) / size


def evm(reference, received):
    """RMS error vector of `received` against `reference`, as a fraction of the reference's RMS.

    One complex gain, fitted by least squares, is removed first, as a receiver's
    equaliser would for a channel without memory.
    """
    reference = _envelope(np.ravel(reference), "reference points")
    received = _envelope(np.ravel(received), "received points")
    if reference.size != received.size:
        raise MeasurementError(f"{received.size} received points for {reference.size} reference points")
    power = np.vdot(reference, reference).real
    if power <= 0:
        raise MeasurementError("the reference points are all zero")
    gain = np.vdot(reference, received) / power
    if abs(gain) == 0:
        raise MeasurementError("the received points carry nothing of the reference")
    error = received / gain - reference
    return float(np.sqrt(np.vdot(error, error).real / power))


def spectrum(samples, rate, segment=256):
    """Power spectral density of a complex envelope, by Hann-windowed segments that overlap by half.

    Returns (frequency, density): frequency in Hz from -rate/2 upwards, density in
    power per Hz, so that density summed over all bins times rate / segment is the
    mean power of the samples.
    """
    samples = _envelope(samples)
    if rate <= 0:
        raise MeasurementError(f"sample rate must be positive, not {rate}")
    if int(segment) != segment or segment < 16 or samples.size < segment:
        raise MeasurementError(f"{samples.size} samples cannot fill a segment of {segment}")
    segment = int(segment)
    window = np.hanning(segment + 1)[:-1]
    starts = range(0, samples.size - segment + 1, segment // 2)
    power = np.zeros(segment)
    for start in starts:
        power += np.abs(np.fft.fft(samples[start:start + segment] * window)) ** 2
    density = np.fft.fftshift(power) / (len(starts) * rate * np.sum(window ** 2))
    frequency = (np.arange(segment) - segment // 2) * rate / segment
    return frequency, density


def band_power(frequency, density, low, high):
    """Power in the bins whose centres lie from `low` to `high` Hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("frequency and density must be vectors of the same length")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise MeasurementError("density must be finite and not negative")
    if not low < high:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is empty")
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise MeasurementError(f"no bin lies from {low:g} to {high:g} Hz")
    step = frequency[1] - frequency[0]
    if low < frequency[0] - step / 2 or high > frequency[-1] + step / 2:
        raise MeasurementError(f"band {low:g} to {high:g} Hz runs past the spectrum")
    return float(np.sum(density[inside]) * step)


def adjacent_channel(frequency, density, channel=9e6, adjacent=(11e6, 30e6)):
    """Power in the adjacent offsets below and above the channel, in dB relative to the channel.

    The channel spans -channel to +channel Hz, the adjacent bands adjacent[0] to
    adjacent[1] Hz either side. Returns lower_dbc, upper_dbc and worst_dbc.
    """
    main = band_power(frequency, density, -channel, channel)
    if main <= 1e-9 * np.sum(density) * (frequency[1] - frequency[0]):
        raise MeasurementError("the channel holds no power")
    lower = band_power(frequency, density, -adjacent[1], -adjacent[0])
    upper = band_power(frequency, density, adjacent[0], adjacent[1])
    floor = 1e-30 * main
    lower_dbc = 10 * np.log10(max(lower, floor) / main)
    upper_dbc = 10 * np.log10(max(upper, floor) / main)
    return {"lower_dbc": float(lower_dbc), "upper_dbc": float(upper_dbc), "worst_dbc": float(max(lower_dbc, upper_dbc))}
