from .errors import BenchError
from .spice import Corner, run_ngspice, read_wrdata, read_measures, mosfet_count
from .measure import (waveform, crossings, periods, frequency, phase_errors, average, mean_power_mw,
                      worst, fourier_amplitude, lock_error, frequency_error_ppm)
from .report import figure, run_bench
