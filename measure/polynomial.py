import numpy as np

from datafile import MeasureError
from spectrum import Spectrum


def signed_harmonic(output, order):
    """Magnitude of a harmonic, signed by its part in phase with the fundamental.

    A polynomial gives every harmonic in phase with the fundamental or against
    it. The held output of the switch also carries a part in quadrature, which
    a polynomial cannot hold, so the magnitude is kept and the HD2 and HD3 of
    the polynomial match those of the record.
    """
    turn = output.phasor(1) / abs(output.phasor(1))
    harmonic = output.phasor(order) / turn**order
    return abs(harmonic) if harmonic.real >= 0 else -abs(harmonic)


def polynomial_terms(source, output, cycles, common_mode):
    """Offset, gain error, quadratic and cubic terms of output against source.

    Both records hold the same whole number of cycles of one sine about the
    common mode, sampled at the same instants.
    """
    source = Spectrum(np.asarray(source) - common_mode, cycles)
    output = Spectrum(np.asarray(output) - common_mode, cycles)
    amplitude = source.amplitude(1)
    if amplitude == 0 or output.amplitude(1) == 0:
        raise MeasureError("no fundamental in the source or the output record")

    quadratic = 2 * signed_harmonic(output, 2) / amplitude**2
    cubic = 4 * signed_harmonic(output, 3) / amplitude**3
    gain = (output.amplitude(1) - 0.75 * cubic * amplitude**3) / amplitude
    return {
        "offset": output.mean - quadratic * amplitude**2 / 2,
        "gain_error": gain - 1,
        "quadratic": quadratic,
        "cubic": cubic,
    }
