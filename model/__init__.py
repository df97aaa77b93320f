"""Behavioural model of diverserailfilter, with every parameter taken from cell runs."""
from .distortion import filter_thd_db, fit_curve, fit_residual, invert, output_waveform, thd_db
from .filter import Biquad, Transconductor, gain_deviation_db
from .noise import band_noise, integrate, snr_db
from .spectrum import Spectrum, Table
