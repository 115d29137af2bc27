"""S-parameter figures"""

import numpy as np
import skrf

GHZ = 1e9
GAIN_BAND = (6 * GHZ, 16 * GHZ)
RIPPLE_BAND = (6.5 * GHZ, 15.5 * GHZ)
MATCH_BAND = (7 * GHZ, 14 * GHZ)
STABILITY_BAND = (0.5 * GHZ, 40 * GHZ)
BELOW_BAND = (0.5 * GHZ, 6 * GHZ)
TONE = 10 * GHZ
Z0 = 50.0


class MeasurementError(Exception):
    pass


def load(path):
    """A two-port read from a Touchstone file."""
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({error})") from error
    if network.nports != 2 or len(network.f) < 2:
        raise MeasurementError(f"{path}: expected a two-port over a sweep, got {network.nports} ports at {len(network.f)} points")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: S-parameters hold nan or inf")
    return network


def window(frequency, band):
    """Mask of the points inside band, which the sweep must cover."""
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"sweep {frequency[0]/GHZ:g} to {frequency[-1]/GHZ:g} GHz does not cover {low/GHZ:g} to {high/GHZ:g} GHz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 3:
        raise MeasurementError(f"fewer than three points from {low/GHZ:g} to {high/GHZ:g} GHz")
    return inside


def at(frequency, values, where):
    """A complex value interpolated at one frequency inside the sweep."""
    if not frequency[0] <= where <= frequency[-1]:
        raise MeasurementError(f"{where/GHZ:g} GHz is outside the sweep")
    return np.interp(where, frequency, values.real) + 1j * np.interp(where, frequency, values.imag)


def db(values):
    return 20 * np.log10(np.abs(values))


def two_port(frequency, s):
    """A two-port on 50 ohm from a sweep in Hz and S with shape (points, 2, 2)."""
    return skrf.Network(f=np.asarray(frequency, float), s=np.asarray(s, complex), z0=Z0, f_unit="Hz")


def network_figures(network):
    """The sp bench's figures from a two-port."""
    frequency, s = network.f, network.s
    s11, s21 = s[:, 0, 0], s[:, 1, 0]
    gain = db(s21)
    stable = window(frequency, STABILITY_BAND)
    reflection = at(frequency, s11, TONE)
    return {
        "s21_min_db": gain[window(frequency, GAIN_BAND)].min(),
        "s21_max_db": gain[window(frequency, GAIN_BAND)].max(),
        "ripple_db": np.ptp(gain[window(frequency, RIPPLE_BAND)]),
        "s11_max_db": db(s11)[window(frequency, MATCH_BAND)].max(),
        "k_min": network.stability[stable].min(),
        "delta_max": abs(np.linalg.det(s))[stable].max(),
        "s21_10g_db": db(at(frequency, s21, TONE)),
        "zin_re_10g": (Z0 * (1 + reflection) / (1 - reflection)).real,
        "s11_below_band_max": abs(s11)[window(frequency, BELOW_BAND)].max(),
    }


def figures(frequency, s):
    return network_figures(two_port(frequency, s))
