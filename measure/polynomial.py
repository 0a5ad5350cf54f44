import numpy as np

from datafile import MeasureError
from spectrum import Spectrum


def in_phase_harmonic(output, order):
    """Part of a harmonic in phase with the fundamental, or against it.

    A polynomial gives every harmonic in phase with the fundamental or against
    it. A part in quadrature comes from the block's dynamics, which a
    polynomial cannot hold, so it is left out. Beside the larger in-phase
    harmonic of the switch, a buffer harmonic in quadrature adds only in
    power, so leaving it out is right to first order, where its magnitude
    with a sign would not be.
    """
    turn = output.phasor(1) / abs(output.phasor(1))
    return (output.phasor(order) / turn**order).real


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

    quadratic = 2 * in_phase_harmonic(output, 2) / amplitude**2
    cubic = 4 * in_phase_harmonic(output, 3) / amplitude**3
    gain = (output.amplitude(1) - 0.75 * cubic * amplitude**3) / amplitude
    return {
        "offset": output.mean - quadratic * amplitude**2 / 2,
        "gain_error": gain - 1,
        "quadratic": quadratic,
        "cubic": cubic,
    }
