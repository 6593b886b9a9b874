from dataclasses import dataclass, field

import numpy as np

IN_BAND = (1e6, 12e6)  # the filter's band, where the loaded op-amp is fitted


@dataclass
class OpAmp:
    """Norton op-amp, differential: A(s) = Gm(s) / (Yo(s) + YL(s)) with YL the load a side.

    Gm(s) = gm0 / (1 + s / (2 pi pole_hz)) and Yo(s) = go + s co. The pole is fitted to
    the in-band points of the loaded runs, so gm0 * pole_hz is the in-band GBW into
    a conductance, which lies well above the unity-gain frequency of the open loop.
    Each input draws s cin to ground and s cx across to the opposite output.
    """

    gm0: float
    pole_hz: float
    go: float = 0.0
    co: float = 0.0
    cin: float = 0.0    # each input to ground
    cx: float = 0.0     # each input to the opposite output, negative for the same-side one
    vos: float = 0.0
    noise_freq: np.ndarray = field(default_factory=lambda: np.array([1.0]))
    noise_density: np.ndarray = field(default_factory=lambda: np.array([0.0]))

    def __post_init__(self):
        if not self.gm0 > 0 or not self.pole_hz > 0:
            raise ValueError(f"op-amp gm0 {self.gm0} and pole {self.pole_hz} Hz must be positive")
        if self.go < 0 or self.co < 0:
            raise ValueError(f"op-amp output conductance {self.go} and capacitance {self.co} must not be negative")
        if self.cin < 0:
            raise ValueError(f"op-amp input capacitance {self.cin} must not be negative")
        self.noise_freq = np.atleast_1d(np.asarray(self.noise_freq, dtype=float))
        self.noise_density = np.atleast_1d(np.asarray(self.noise_density, dtype=float))
        if self.noise_freq.shape != self.noise_density.shape or np.any(self.noise_density < 0):
            raise ValueError("op-amp noise needs one non-negative density for each frequency")

    def gm(self, freq):
        return self.gm0 / (1 + 1j * np.asarray(freq) / self.pole_hz)

    def yo(self, freq):
        return self.go + 2j * np.pi * np.asarray(freq) * self.co

    def gain(self, freq, load):
        """Differential gain into a load admittance of `load` a side."""
        return self.gm(freq) / (self.yo(freq) + load)

    def vn(self, freq):
        """Input noise density, V/rtHz, interpolated in log frequency."""
        freq = np.asarray(freq, dtype=float)
        if self.noise_freq.size == 1:
            return np.full(freq.shape, self.noise_density[0])
        return np.interp(np.log(freq), np.log(self.noise_freq), self.noise_density)

    def a0_db(self, load):
        return 20 * np.log10(self.gm0 / (self.go + load))

    def gbw_hz(self, load):
        return self.gm0 / (self.go + load) * self.pole_hz


def load_admittance(freq, resistance, cap_differential):
    """Admittance a side of a resistor to common mode and a differential capacitor."""
    return 1 / resistance + 2j * np.pi * np.asarray(freq) * 2 * cap_differential


def fit(freq, gain_one, load_one, gain_two, load_two, in_band=IN_BAND):
    """Gm(s), go and co from the complex gains into two loads at the same frequencies.

    At each frequency the two loads give Yo = (A2 Y2 - A1 Y1) / (A1 - A2) and
    Gm = A1 (Yo + Y1). gm0 is Gm at the lowest frequency, and the pole follows from
    a least-squares fit of Im(gm0 / Gm) = f / pole over the band.
    """
    freq = np.asarray(freq, dtype=float)
    gain_one, gain_two = np.asarray(gain_one), np.asarray(gain_two)
    load_one, load_two = np.asarray(load_one), np.asarray(load_two)
    if freq.ndim != 1 or freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise ValueError("the op-amp fit needs at least three rising frequencies")
    for name, values in (("gain into the first load", gain_one), ("gain into the second load", gain_two)):
        if values.shape != freq.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"the {name} has {values.size} finite points, not {freq.size}")
    if np.any(np.abs(gain_one - gain_two) < 1e-6 * np.abs(gain_one)):
        raise ValueError("the two loads give the same gain, so the output conductance is undefined")

    yo = (gain_two * load_two - gain_one * load_one) / (gain_one - gain_two)
    gm = gain_one * (yo + load_one)
    band = (freq >= in_band[0]) & (freq <= in_band[1])
    if np.count_nonzero(band) < 2:
        raise ValueError(f"fewer than two points between {in_band[0]:g} and {in_band[1]:g} Hz")

    if not gm[0].real > 0:
        raise ValueError(f"op-amp transconductance at {freq[0]:g} Hz is {gm[0]:.4g}, not positive")
    gm0 = abs(gm[0])
    phase_term = (gm0 / gm[band]).imag
    pole = np.sum(freq[band] ** 2) / np.sum(freq[band] * phase_term)
    if not pole > 0:
        raise ValueError("the fitted op-amp pole is not positive, the gain rises with frequency")
    go = max(float(np.mean(yo[band].real)), 0.0)
    co = max(float(np.mean(yo[band].imag / (2 * np.pi * freq[band]))), 0.0)
    return OpAmp(gm0=float(gm0), pole_hz=float(pole), go=go, co=co)


def fit_input(freq, gain_one, input_one, gain_two, input_two, in_band=IN_BAND):
    """cin and cx from the input admittance under two loads at the same frequencies.

    input_one and input_two are the current into the P input per volt of differential
    input. With A the differential gain, each is (Ya + Yb (1 + A)) / 2, where Ya is the
    input's own admittance and Yb its coupling to the opposite output. The two loads
    separate them at each frequency, and cin and cx are their mean capacitance over the band.
    """
    freq = np.asarray(freq, dtype=float)
    values = [np.asarray(value) for value in (gain_one, input_one, gain_two, input_two)]
    names = ("gain into the first load", "input admittance under the first load",
             "gain into the second load", "input admittance under the second load")
    for name, value in zip(names, values):
        if value.shape != freq.shape or not np.all(np.isfinite(value)):
            raise ValueError(f"the {name} has {value.size} finite points, not {freq.size}")
    gain_one, input_one, gain_two, input_two = values
    band = (freq >= in_band[0]) & (freq <= in_band[1])
    if np.count_nonzero(band) < 2:
        raise ValueError(f"fewer than two points between {in_band[0]:g} and {in_band[1]:g} Hz")
    if np.any(np.abs(gain_one - gain_two)[band] < 1e-6 * np.abs(gain_one[band])):
        raise ValueError("the two loads give the same gain, so the input coupling is undefined")

    coupling = 2 * (input_one - input_two) / (gain_one - gain_two)
    own = 2 * input_one - coupling * (1 + gain_one)
    omega = 2 * np.pi * freq[band]
    cin = float(np.mean(own[band].imag / omega))
    cx = float(np.mean(coupling[band].imag / omega))
    if not cin > 0:
        raise ValueError(f"op-amp input capacitance {cin:.4g} F is not positive")
    return cin, cx
