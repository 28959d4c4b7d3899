from .backoff import Backoff, Limits, envelope_period, hold_backoff, mean_power_dbm, slope_at
from .balance import imbalance_pct, peak_swing
from .budget import port_power_w, resistor_loss_w
from .compression import gain_expansion, p1db, pin_at_pout, pin_within, value_at_backoff, value_at_pin
from .envelope import Step, StepTooSmall, step_time
from .errors import MeasurementError, WrdataError
from .imd import imd3_dbc, two_tone
from .load import parallel_resistance
from .ofdm import adjacent_channel, band_power, evm, ofdm_demodulate, ofdm_signal, spectrum
from .power import (available_power_dbm, dbm_to_watts, dc_power, gain_db, pae_pct,
                    source_peak_for, tone_power_dbm, watts_to_dbm)
from .ringdown import Decay, ring_decay
from .settling import Track, gain_track, settled_gain, settling_time
from .stability import MuMinimum, mixed_mode, mu, mu_min
from .tones import Window, common_period, cycle_window, resample, tone_phasor, window_mean
from .wrdata import Vectors, read_wrdata, s_matrix

__all__ = [
    "Backoff", "Decay", "Limits", "MeasurementError", "MuMinimum", "Step", "StepTooSmall", "Track", "Vectors", "Window",
    "WrdataError",
    "adjacent_channel", "available_power_dbm", "band_power", "common_period", "cycle_window",
    "dbm_to_watts", "dc_power", "envelope_period", "evm", "gain_db", "gain_track", "gain_expansion", "hold_backoff", "imbalance_pct", "imd3_dbc",
    "mean_power_dbm", "mixed_mode", "mu", "mu_min", "ofdm_demodulate", "ofdm_signal", "p1db", "pae_pct", "parallel_resistance", "peak_swing",
    "pin_at_pout", "pin_within", "port_power_w", "read_wrdata", "resample", "resistor_loss_w", "ring_decay", "s_matrix", "settled_gain",
    "settling_time", "slope_at", "source_peak_for",
    "spectrum", "step_time", "tone_phasor", "tone_power_dbm", "two_tone", "value_at_backoff", "value_at_pin",
    "watts_to_dbm", "window_mean",
]
