# ----------------------------------------------------------------------------
# model_fit.py: stage, loop and limit fits of the behavioural model
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIDBAND_HZ    = 20e6
FIT_TOP       = 2.0
LOOP_TOP_HZ   = 10e6
ITERATIONS    = 60
CONVERGED     = 1e-12
LIMIT_SPAN    = 8.0
GOLDEN        = (np.sqrt(5.0) - 1.0) / 2.0


class FitError(Exception):
    """A response or sweep cannot be fitted or measured."""


# ----------------------------------------------------------------------------
# Fitted figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Section:
    """Second-order low-pass with a zero, gain (1 + s tz) / (1 + s / (w0 Q) + s^2 / w0^2)."""
    gain: float
    f0:   float
    q:    float
    tz:   float = 0.0

    def response(self, freq):
        freq = np.asarray(freq, dtype=float)
        s = 1j * freq / self.f0
        return self.gain * (1.0 + 2j * np.pi * freq * self.tz) / (1.0 + s / self.q + s * s)


@dataclass(frozen=True)
class Loop:
    """Closed offset loop around the forward path, (1 + s tau) / (1 + T0 + s tau)."""
    t0: float
    fc: float

    def response(self, freq):
        s = 1j * np.asarray(freq, dtype=float) / self.fc
        return (1.0 + s) / (1.0 + self.t0 + s)

    @property
    def lower_cutoff(self):
        return (1.0 + self.t0) * self.fc


# ----------------------------------------------------------------------------
# Reading wrdata
# ----------------------------------------------------------------------------

def read_table(path):
    """Header names and the numeric rows of an ngspice wrdata file."""
    path = Path(path)
    try:
        lines = path.read_text().rstrip().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise FitError(f"cannot read {path}: {getattr(exc, 'strerror', None) or exc}")
    if len(lines) < 3:
        raise FitError(f"{path}: {max(len(lines) - 1, 0)} data rows")

    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise FitError(f"{path}: line {number} has {len(fields)} fields, "
                           f"header has {len(header)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise FitError(f"{path}: line {number} is not numeric") from None

    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise FitError(f"{path}: line {row + 2}: {header[column]} is {data[row, column]}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path}: {header[0]} does not increase")
    return header, data


def real_columns(path, names):
    """Scale and one real column for each name."""
    header, data = read_table(path)
    columns = {}
    for name in names:
        count = header.count(name)
        if count != 1:
            raise FitError(f"{path}: column '{name}' appears {count} times, expected once")
        columns[name] = data[:, header.index(name)]
    return data[:, 0], columns


def complex_columns(path, names):
    """Scale and one complex column for each name, written as two columns."""
    header, data = read_table(path)
    columns = {}
    for name in names:
        where = [index for index, field in enumerate(header) if field == name]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise FitError(f"{path}: '{name}' is not one real and one imaginary column")
        columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
    return data[:, 0], columns


# ----------------------------------------------------------------------------
# Corner frequencies
# ----------------------------------------------------------------------------

def _crossing(freq, gain_db, level, index):
    """Frequency where gain_db passes level between index and index + 1, on log f."""
    fraction = (level - gain_db[index]) / (gain_db[index + 1] - gain_db[index])
    low, high = np.log(freq[index]), np.log(freq[index + 1])
    return float(np.exp(low + fraction * (high - low)))


def midband_gain_db(freq, response):
    if not freq[0] <= MIDBAND_HZ <= freq[-1]:
        raise FitError(f"sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz misses {MIDBAND_HZ:.3g} Hz")
    gain_db = 20 * np.log10(np.abs(response))
    return float(np.interp(np.log(MIDBAND_HZ), np.log(freq), gain_db))


def upper_cutoff(freq, response):
    """Last falling crossing of the midband gain less 3 dB."""
    gain_db = 20 * np.log10(np.abs(response))
    level = midband_gain_db(freq, response) - 3.0
    above = gain_db >= level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise FitError("response does not fall 3 dB below its midband gain")
    return _crossing(freq, gain_db, level, falls[-1])


def lower_cutoff(freq, response):
    """First rising crossing of the midband gain less 3 dB."""
    gain_db = 20 * np.log10(np.abs(response))
    level = midband_gain_db(freq, response) - 3.0
    above = gain_db >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise FitError("response does not rise from 3 dB below its midband gain")
    return _crossing(freq, gain_db, level, rises[0])


def worst_departure(freq, response, reference):
    """Largest |response / reference - 1| over the points given."""
    if len(freq) == 0:
        raise FitError("no points to compare")
    if np.any(reference == 0):
        raise FitError("reference response is zero")
    return float(np.max(np.abs(np.asarray(response) / np.asarray(reference) - 1.0)))


def bw_error_pct(model_bw, transistor_bw):
    """|model - transistors| in percent of the transistors' figure."""
    if not (np.isfinite(model_bw) and np.isfinite(transistor_bw)) or transistor_bw <= 0:
        raise FitError(f"bandwidths {model_bw:.4g} and {transistor_bw:.4g} Hz cannot be compared")
    return float(abs(model_bw - transistor_bw) / transistor_bw * 100)


# ----------------------------------------------------------------------------
# Stage sections
# ----------------------------------------------------------------------------

def _solve(matrix, target):
    stacked = np.vstack([matrix.real, matrix.imag])
    values = np.concatenate([target.real, target.imag])
    solution, _, rank, _ = np.linalg.lstsq(stacked, values, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError("fit matrix is rank deficient")
    return solution


def fit_section(freq, response, low, high, zero=False):
    """Second-order section fitted to a complex response between low and high,
    with a zero in its numerator when zero is set (tz, of either sign).

    Weighted linear least squares (Sanathanan-Koerner iteration) on the
    relative error, so every point of the band counts alike.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 6:
        raise FitError(f"{np.count_nonzero(band)} points between {low:.3g} and {high:.3g} Hz")
    if np.any(np.abs(response[band]) == 0):
        raise FitError("response is zero in the fit band")

    # frequency normalised to the band top for conditioning
    s = 1j * freq[band] / high
    h = response[band]
    denominator = np.ones_like(s)
    previous = None
    for _ in range(ITERATIONS):
        weight = 1.0 / np.abs(denominator * h)
        columns = [np.ones_like(s)] + ([s] if zero else []) + [-s * h, -s * s * h]
        solution = _solve(np.column_stack(columns) * weight[:, None], h * weight)
        gain, b1, a1, a2 = solution if zero else (solution[0], 0.0, *solution[1:])
        denominator = 1.0 + a1 * s + a2 * s * s
        current = np.array([gain, b1, a1, a2])
        if previous is not None and np.all(np.abs(current - previous)
                                           <= CONVERGED * np.maximum(np.abs(current), 1e-30)):
            break
        previous = current

    if a1 <= 0 or a2 <= 0:
        raise FitError(f"no stable second-order fit (a1 {a1:.3g}, a2 {a2:.3g})")
    w0 = 1.0 / np.sqrt(a2)
    tz = b1 / gain / (2 * np.pi * high)
    return Section(gain=float(gain), f0=float(w0 * high), q=float(np.sqrt(a2) / a1), tz=float(tz))


def stage_ratios(outputs):
    """Each stage's transfer: the first output over the source, then each over the last."""
    ratios = [np.asarray(outputs[0], dtype=complex)]
    for before, after in zip(outputs, outputs[1:]):
        if np.any(before == 0):
            raise FitError("a stage output is zero, so the next ratio is undefined")
        ratios.append(np.asarray(after, dtype=complex) / before)
    return ratios


# ----------------------------------------------------------------------------
# Offset loop
# ----------------------------------------------------------------------------

def fit_loop(freq, ratio, high=LOOP_TOP_HZ):
    """T0 and the RC corner from the response over its forward path, below high.

    ratio (1 + T0 + s tau) = 1 + s tau is linear in T0 and tau, weighted by the
    last fit as in fit_section.
    """
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    band = freq <= high
    if np.count_nonzero(band) < 6:
        raise FitError(f"{np.count_nonzero(band)} points below {high:.3g} Hz")
    s = 1j * freq[band] / high
    h = ratio[band]
    if np.any(h == 0):
        raise FitError("loop ratio is zero in the fit band")

    t0, tau = 0.0, 1.0
    for _ in range(ITERATIONS):
        weight = 1.0 / np.abs(h * (1.0 + t0 + s * tau))
        matrix = np.column_stack([h, (h - 1.0) * s]) * weight[:, None]
        new_t0, new_tau = _solve(matrix, (1.0 - h) * weight)
        done = (abs(new_t0 - t0) <= CONVERGED * max(abs(new_t0), 1.0)
                and abs(new_tau - tau) <= CONVERGED * abs(new_tau))
        t0, tau = new_t0, new_tau
        if done:
            break

    if t0 <= 0 or tau <= 0:
        raise FitError(f"no offset-loop high-pass in the response (T0 {t0:.3g})")
    return Loop(t0=float(t0), fc=float(high / tau))


# ----------------------------------------------------------------------------
# Limiting levels
# ----------------------------------------------------------------------------

def _tanh_error(level, x, y, gain):
    return float(np.sum((y - level * np.tanh(gain * x / level)) ** 2))


def fit_limit(x, y, gain):
    """Level L of y = L tanh(gain x / L), least squares over a DC sweep.

    The search runs over a span either side of the largest |y|; an optimum at
    either end means the stage does not limit over the sweep.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 5:
        raise FitError("sweep has too few points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("sweep holds a value that is not finite")
    peak = float(np.max(np.abs(y)))
    if peak == 0 or gain == 0:
        raise FitError("stage output does not move over the sweep")

    low, high = np.log(peak / LIMIT_SPAN), np.log(peak * LIMIT_SPAN)
    left = high - GOLDEN * (high - low)
    right = low + GOLDEN * (high - low)
    error_left = _tanh_error(np.exp(left), x, y, gain)
    error_right = _tanh_error(np.exp(right), x, y, gain)
    while high - low > 1e-7:
        if error_left <= error_right:
            high, right, error_right = right, left, error_left
            left = high - GOLDEN * (high - low)
            error_left = _tanh_error(np.exp(left), x, y, gain)
        else:
            low, left, error_left = left, right, error_right
            right = low + GOLDEN * (high - low)
            error_right = _tanh_error(np.exp(right), x, y, gain)

    level = float(np.exp((low + high) / 2))
    if not peak / LIMIT_SPAN * 1.01 < level < peak * LIMIT_SPAN / 1.01:
        raise FitError(f"stage does not limit over the sweep (peak {peak:.3g} V)")
    return level
