from dataclasses import dataclass, field

import numpy as np

from model import ladder
from model.ladder import stamp
from model.opamp import OpAmp

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# INTEGRATOR CAPACITORS
# The specification's C1 to C5 at the nominal code, each one MIM capacitor a side.
CAPS = (5.748e-12, 4.143e-12, 8.562e-12, 4.143e-12, 5.748e-12)

# LEAD RESISTORS
# res_high_po pieces (w, l, count) in parallel on each side of each integrator.
LEAD_PIECES = ((4, 1.38, 3), (4, 2.14, 2), (4, 2.14, 3), (4, 2.14, 2), (4, 1.38, 3))


def res_high_po(width, length):
    """The kit's res_high_po at tt and 27 C: a head set by the width plus the body."""
    sheet = 325 * (1 + 0.514e-3 * (27 - 30))
    head = 345.8312 / (width - 0.001 + 0.1558)
    return head + sheet * (length + 0.247) / (width - 0.001)


LEADS = tuple(res_high_po(width, length) / count for width, length, count in LEAD_PIECES)

# LADDERS
# (source, target, runit): the ladder's P half runs from source to target and its N half
# from the mirror of source to the mirror of target. Node 2 is scaled down by 1.198 and
# the input ladder is R / 2 scaled by 0.918, as in circuits/chanfilter.spice.
LADDERS = (
    ("in", "inn", "sn1", 1136),
    ("d1", "op1", "sn1", 2500),
    ("21", "op2", "sn1", 2087),
    ("12", "on1", "sn2", 2995),
    ("32", "op3", "sn2", 2995),
    ("23", "on2", "sn3", 2087),
    ("43", "op4", "sn3", 2500),
    ("34", "on3", "sn4", 2500),
    ("54", "op5", "sn4", 2500),
    ("45", "on4", "sn5", 2500),
    ("d5", "op5", "sn5", 2500),
)

# ESTIMATED WIRE LOADS AND THE BENCH
# Only the op-amp outputs' run between the integrators is estimated. The summing nodes'
# wiring is the drawn ladders' own, inside the switch capacitance of the passives run.
WIRE_OUTPUT = 100e-15
SOURCE = 50.0          # a side
LOAD = 10e3            # differential
LOAD_CAP = 1e-12       # a side

# The switch width scales as 1 / runit, so ron scales as runit and the switch
# capacitance as 1 / runit. Both are measured on a runit=2500 ladder.
RON_AT = 2500


def mirror(name):
    swap = {"p": "n", "n": "p"}
    if name in ("inp", "inn"):
        return "in" + swap[name[2]]
    return name[0] + swap[name[1]] + name[2:]


@dataclass
class Passives:
    """Spreads of the kit's passives and the switch, from block runs at one corner."""

    res_scale: float = 1.0      # res_high_po against its value at tt, 27 C
    cap_scale: float = 1.0      # cap_mim_m3_1 against the specification's values
    ron: float = ladder.RON_FRACTION * RON_AT  # one switch of a runit=2500 ladder
    switch_fixed: float = 0.0   # switch drains at out, one half of a runit=2500 ladder
    switch_leg: float = 0.0     # each leg on at out, one half of a runit=2500 ladder
    temp: float = 27.0

    def __post_init__(self):
        if not self.res_scale > 0 or not self.cap_scale > 0 or self.ron < 0:
            raise ValueError(f"passive spreads must be positive: {self}")
        if self.switch_fixed < 0 or self.switch_leg < 0:
            raise ValueError(f"switch capacitances must not be negative: {self}")
        if not -273.15 < self.temp < 500:
            raise ValueError(f"temperature {self.temp} C is outside any kit's range")


@dataclass
class Filter:
    """Nodal model of the whole differential filter with its source and load."""

    opamps: tuple
    passives: Passives = field(default_factory=Passives)
    caps: tuple = CAPS
    leads: tuple = LEADS
    ladders: tuple = LADDERS
    source: float = SOURCE
    load: float = LOAD
    load_cap: float = LOAD_CAP
    wire_output: float = WIRE_OUTPUT
    ron_nominal: bool = True    # legs built 2R less the nominal switch, as drawn

    def __post_init__(self):
        if len(self.opamps) != 5 or not all(isinstance(amp, OpAmp) for amp in self.opamps):
            raise ValueError("the filter needs five op-amps")
        if len(self.caps) != 5 or min(self.caps) <= 0:
            raise ValueError(f"capacitors must be five positive values, not {self.caps}")
        if len(self.leads) != 5 or min(self.leads) < 0:
            raise ValueError(f"lead resistors must be five values, none negative, not {self.leads}")
        names = ["inp", "inn"]
        for stage in range(1, 6):
            for side in "pn":
                names += [f"o{side}{stage}", f"s{side}{stage}", f"l{side}{stage}"]
        names += ["dump" + entry[0] for entry in self.ladders]
        self.index = {name: position for position, name in enumerate(names)}
        self._ladders = {}

    # NETWORK
    def ladder_matrix(self, code, runit):
        key = (code, runit)
        if key not in self._ladders:
            ron = self.passives.ron * runit / RON_AT
            nominal = ladder.RON_FRACTION * runit if self.ron_nominal else 0.0
            self._ladders[key] = ladder.terminal_conductance(
                code, runit, res_scale=self.passives.res_scale, ron=ron, ron_nominal=nominal)
        return self._ladders[key]

    def ladder_halves(self, code):
        """Node numbers (in, summing node, dump) and terminal matrix of each ladder half."""
        node = self.index
        for name, source, target, runit in self.ladders:
            terminals = self.ladder_matrix(code, runit)
            dump = node["dump" + name]
            for start, end in ((source, target), (mirror(source), mirror(target))):
                yield [node[start], node[end], dump], terminals

    def conductance(self, code):
        """Frequency-independent part: ladders, leads, source and load."""
        ladder.check_code(code)
        size = len(self.index)
        g = np.zeros((size, size))
        node = self.index
        for ports, terminals in self.ladder_halves(code):
            g[np.ix_(ports, ports)] += terminals
        for stage, lead in enumerate(self.leads, start=1):
            for side in "pn":
                if lead > 0:
                    stamp(g, node[f"o{side}{stage}"], node[f"l{side}{stage}"], 1 / (lead * self.passives.res_scale))
                else:
                    stamp(g, node[f"o{side}{stage}"], node[f"l{side}{stage}"], 1e6)
        for side in "pn":
            if self.source > 0:
                stamp(g, node[f"in{side}"], None, 1 / self.source)
        if self.load > 0:
            stamp(g, node["op5"], node["on5"], 1 / self.load)
        return g

    def capacitance(self, code):
        size = len(self.index)
        c = np.zeros((size, size))
        node = self.index

        # Each leg that is on hangs its switch's channel and source junctions on the summing
        # node through ron (a few ps), so they are placed on the summing node with the drains.
        for name, source, target, runit in self.ladders:
            switches = ladder.switch_capacitance(code, self.passives.switch_fixed,
                                                 self.passives.switch_leg) * RON_AT / runit
            for end in (target, mirror(target)):
                stamp(c, node[end], None, switches)

        for stage, cap in enumerate(self.caps, start=1):
            cap *= self.passives.cap_scale
            stamp(c, node[f"sn{stage}"], node[f"lp{stage}"], cap)
            stamp(c, node[f"sp{stage}"], node[f"ln{stage}"], cap)
            for side in "pn":
                stamp(c, node[f"o{side}{stage}"], None, self.wire_output)
        for side in "pn":
            stamp(c, node[f"o{side}5"], None, self.load_cap)
        return c

    def system(self, code, freq):
        """Nodal admittance matrices, one a frequency, with each op-amp's Norton stage."""
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        if np.any(freq <= 0):
            raise ValueError("frequencies must be positive")
        omega = 2j * np.pi * freq
        y = self.conductance(code)[None, :, :] + omega[:, None, None] * self.capacitance(code)[None, :, :]
        node = self.index
        for stage, amp in enumerate(self.opamps, start=1):
            # inp = sp, inn = sn; each output takes gm / 2 of the differential input
            gm = amp.gm(freq) / 2
            outp, outn = node[f"op{stage}"], node[f"on{stage}"]
            inp, inn = node[f"sp{stage}"], node[f"sn{stage}"]
            y[:, outp, inp] -= gm
            y[:, outp, inn] += gm
            y[:, outn, inp] += gm
            y[:, outn, inn] -= gm
            for out in (outp, outn):
                y[:, out, out] += amp.yo(freq)

            # Only the input rows take the coupling to the outputs, because the fitted
            # Gm and Yo already hold its share at the outputs.
            for into, across in ((inp, outn), (inn, outp)):
                y[:, into, into] += omega * (amp.cin + amp.cx)
                y[:, into, across] -= omega * amp.cx
        return freq, y

    # RESPONSE
    def response(self, code, freq):
        """Differential output over the differential source EMF."""
        freq, y = self.system(code, freq)
        drive = np.zeros(len(self.index), dtype=complex)
        if self.source > 0:
            drive[self.index["inp"]] = 0.5 / self.source
            drive[self.index["inn"]] = -0.5 / self.source
        else:
            raise ValueError("the response needs a source resistance")
        volts = np.linalg.solve(y, np.broadcast_to(drive, (len(freq), len(drive)))[..., None])[..., 0]
        return volts[:, self.index["op5"]] - volts[:, self.index["on5"]]

    def gain_db(self, code, freq):
        return 20 * np.log10(np.abs(self.response(code, freq)))

    # NOISE
    def noise(self, code, freq):
        """Input-referred noise density, V/rtHz, and the op-amps' share of its power."""
        freq, y = self.system(code, freq)
        node = self.index
        select = np.zeros(len(node))
        select[node["op5"]], select[node["on5"]] = 1, -1

        # Adjoint: w[j] is the differential output per amp of current into node j.
        w = np.linalg.solve(np.swapaxes(y, 1, 2), np.broadcast_to(select, (len(freq), len(select)))[..., None])[..., 0]
        four_kt = 4 * BOLTZMANN * (self.passives.temp + KELVIN)

        # The noise currents of a resistive network at one temperature have the
        # correlation 4kT G at its terminals, so each ladder half adds w^H (4kT G) w.
        resistive = np.zeros(len(freq))
        for ports, terminals in self.ladder_halves(code):
            part = w[:, ports]
            resistive += four_kt * np.real(np.einsum("fi,ij,fj->f", part.conj(), terminals, part))
        for stage, lead in enumerate(self.leads, start=1):
            if lead > 0:
                for side in "pn":
                    across = w[:, node[f"o{side}{stage}"]] - w[:, node[f"l{side}{stage}"]]
                    resistive += four_kt / (lead * self.passives.res_scale) * np.abs(across) ** 2
        for side in "pn":
            resistive += four_kt / self.source * np.abs(w[:, node[f"in{side}"]]) ** 2
        if self.load > 0:
            resistive += four_kt / self.load * np.abs(w[:, node["op5"]] - w[:, node["on5"]]) ** 2

        # Each op-amp's input noise enters its Norton stage as gm / 2 into each output.
        amplifiers = np.zeros(len(freq))
        for stage, amp in enumerate(self.opamps, start=1):
            gm = amp.gm(freq) / 2
            across = w[:, node[f"op{stage}"]] - w[:, node[f"on{stage}"]]
            amplifiers += np.abs(gm * across) ** 2 * amp.vn(freq) ** 2

        # The same adjoint gives the response to the source's Norton currents.
        gain = np.abs(0.5 / self.source * (w[:, node["inp"]] - w[:, node["inn"]]))
        density = np.sqrt(resistive + amplifiers) / gain
        return density, amplifiers / (resistive + amplifiers)


def ideal_opamps(gm0=1e6):
    return tuple(OpAmp(gm0=gm0, pole_hz=1e12) for _ in range(5))


def prototype():
    """Ideal op-amps and ladders at the prototype's values, with the input resistor Rs / 2."""
    ladders = tuple((name, source, target, 1250 if name == "in" else runit)
                    for name, source, target, runit in LADDERS)
    return Filter(opamps=ideal_opamps(), passives=Passives(ron=0.0), leads=(0,) * 5,
                  ladders=ladders, source=1e-6, load=0, load_cap=0, wire_output=0,
                  ron_nominal=False)
