import math

import numpy as np

import datafile
from datafile import MeasureError

POINTS_PER_CYCLE = 64
MIN_POINTS_PER_PERIOD = 200  # keeps interpolation HD3 under -90 dBc


class Spectrum:
    """Coherent FFT of uniform samples holding an integer number of signal cycles."""

    def __init__(self, samples, cycles):
        samples = np.asarray(samples, dtype=float)
        self.count = len(samples)
        self.cycles = int(cycles)
        if self.cycles != cycles or self.cycles < 1:
            raise MeasureError(f"cycles must be a positive integer, got {cycles}")
        if 2 * self.cycles >= self.count:
            raise MeasureError(f"{self.count} samples are too few for {self.cycles} cycles")
        self.bins = np.fft.rfft(samples) / self.count
        self.mean = float(np.mean(samples))
        self.amplitudes = 2 * np.abs(self.bins)
        self.amplitudes[0] /= 2
        if self.count % 2 == 0:
            self.amplitudes[-1] /= 2

    def harmonic_bin(self, order):
        index = (order * self.cycles) % self.count
        if index > self.count // 2:
            index = self.count - index
        return index

    def amplitude(self, order=1):
        return self.amplitudes[self.harmonic_bin(order)]

    def phasor(self, order=1):
        """Complex amplitude of a harmonic, its phase read at the first sample."""
        index = (order * self.cycles) % self.count
        value = 2 * self.bins[self.harmonic_bin(order)]
        # a harmonic folded past Nyquist shows up conjugated
        return np.conj(value) if index > self.count // 2 else value

    def phase(self):
        """Phase of the fundamental (cosine) at the first sample, radians."""
        return float(np.angle(self.bins[self.cycles]))

    def harmonic_dbc(self, order):
        return 20 * math.log10(self.amplitude(order) / self.amplitude(1))

    def sfdr_db(self):
        others = self.amplitudes.copy()
        others[0] = 0
        others[self.cycles] = 0
        return 20 * math.log10(self.amplitude(1) / others.max())

    def snr_db(self, harmonics=5):
        """Fundamental over every other bin but DC and harmonics 2 to `harmonics`."""
        others = self.amplitudes.copy()
        others[0] = 0
        for order in range(1, harmonics + 1):
            others[self.harmonic_bin(order)] = 0
        noise = np.sum(others**2)
        if noise == 0:
            raise MeasureError("the record holds no noise, so its SNR is unbounded")
        return 10 * math.log10(self.amplitude(1)**2 / noise)


# RESAMPLING

def check_window(time, start, stop, label="window"):
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"{label} {start:.6g} to {stop:.6g} s is not covered by the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")


def check_density(time, start, stop, period, points_per_period):
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    widest = np.diff(time[first:last + 1]).max() if last > first else stop - start
    if widest > period / points_per_period:
        raise MeasureError(
            f"too few points: time step of {widest:.3g} s in the window, "
            f"at most {period / points_per_period:.3g} s needed")


def uniform_samples(time, values, start, stop, count):
    grid = start + (stop - start) * np.arange(count) / count
    return np.interp(grid, time, values)


def waveform_spectrum(time, values, start, cycles, freq, points_per_period=MIN_POINTS_PER_PERIOD):
    """Spectrum of the window [start, start + cycles/freq) of a waveform on any time grid."""
    if freq <= 0:
        raise MeasureError(f"frequency must be positive, got {freq}")
    stop = start + cycles / freq
    check_window(time, start, stop)
    check_density(time, start, stop, 1 / freq, points_per_period)
    samples = uniform_samples(time, values, start, stop, POINTS_PER_CYCLE * cycles)
    return Spectrum(samples, cycles)


def tone_phasors(time, values, start, stop, freqs, points_per_period=32):
    """Single-bin DFT at each tone over [start, stop), which holds whole cycles of every tone."""
    duration = stop - start
    check_window(time, start, stop)
    cycles = [freq * duration for freq in freqs]
    for freq, count in zip(freqs, cycles):
        if count < 0.5 or abs(count - round(count)) > 1e-6 * max(count, 1.0):
            raise MeasureError(
                f"window {start:.6g} to {stop:.6g} s holds {count:.6g} cycles of "
                f"{freq:.6g} Hz, not a whole number")
    check_density(time, start, stop, 1 / max(freqs), points_per_period)

    count = 1 << math.ceil(math.log2(max(1024, POINTS_PER_CYCLE * max(cycles))))
    samples = uniform_samples(time, values, start, stop, count)
    index = np.arange(count)
    return np.array([
        2 / count * np.sum(samples * np.exp(-2j * np.pi * round(cycle) * index / count))
        for cycle in cycles])


# HELD SAMPLE FILES

def main():
    parser = datafile.ArgumentParser("SFDR of a record of held differential samples", data=False)
    parser.add_argument("file", help="held samples with columns time, outp and outn")
    parser.add_argument("--cycles", type=int, required=True, help="signal periods in the record")
    parser.add_argument("--snr", action="store_true", help="print the SNR too")
    args = parser.parse_args()

    held = datafile.read_columns(args.file, ["time", "outp", "outn"])
    result = Spectrum(held["outp"] - held["outn"], args.cycles)
    figures = {"sfdr_db": result.sfdr_db(), "hd3_dbc": result.harmonic_dbc(3)}
    if args.snr:
        figures["snr_db"] = result.snr_db()
    datafile.report(figures)


if __name__ == "__main__":
    datafile.run(main)
