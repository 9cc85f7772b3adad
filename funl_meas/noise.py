"""Noise figure at 290 K against a 50 ohm source, from ngspice .noise.

F is the total output noise over the part due to the source resistor alone, at T0 = 290 K (IEEE). ngspice's
inoise_spectrum is the output noise referred to the source EMF (onoise / |H|, H the EMF-to-output gain), so
F = inoise^2 / (4 k T0 Rs) when the source resistor is in the deck at 290 K, and F = 1 + inoise^2 / (4 k T0 Rs)
when the deck makes it noiseless (noisy=0) and inoise holds only the circuit's own noise.
"""
import numpy as np

from .ngdata import MeasError

K_BOLTZMANN = 1.380649e-23  # J/K (exact, SI 2019)
T0 = 290.0  # K, the noise figure's reference temperature


def _positive(name, x):
    x = float(x)
    if not np.isfinite(x) or x <= 0:
        raise MeasError(f"{name} = {x!r}: must be finite and > 0")
    return x


def source_psd(rs=50.0):
    """Open-circuit noise PSD of the source resistor at T0, V^2/Hz: 4 k T0 Rs."""
    return 4.0 * K_BOLTZMANN * T0 * _positive("rs", rs)


def nf_db_from_inoise(inoise, rs=50.0):
    """NF (dB) from inoise (V/sqrt(Hz), referred to the source EMF, source resistor at 290 K in the deck)."""
    return 10.0 * np.log10(_positive("inoise", inoise) ** 2 / source_psd(rs))


def nf_db_from_added_inoise(inoise_added, rs=50.0):
    """NF (dB) from inoise with the source resistor noiseless: F = 1 + inoise^2 / (4 k T0 Rs)."""
    x = float(inoise_added)
    if not np.isfinite(x) or x < 0:
        raise MeasError(f"inoise = {x!r}: must be finite and >= 0")
    return 10.0 * np.log10(1.0 + x ** 2 / source_psd(rs))


def nf_db_from_onoise(onoise, h_mag, rs=50.0):
    """NF (dB) as onoise^2 over the source's contribution at the output, 4 k T0 Rs |H|^2.

    onoise: total output noise, V/sqrt(Hz), source resistor at 290 K; h_mag: |EMF-to-output voltage gain|.
    """
    return 10.0 * np.log10(_positive("onoise", onoise) ** 2 / (source_psd(rs) * _positive("|H|", h_mag) ** 2))
