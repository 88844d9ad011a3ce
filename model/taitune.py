import math
import re
from pathlib import Path

import numpy as np

RS = 50.0
CODES = range(16)
BANDS = range(4)


def half_circuit(s4):
    """Two-port admittance of one side (inputs 1, 2 and outputs 3, 4, 50 ohm each) from its differential mode."""
    s4 = np.asarray(s4, dtype=complex)
    if s4.shape[-2:] != (4, 4):
        raise ValueError(f"expected (..., 4, 4) S-parameters, got {s4.shape}")
    a, b = np.array([1.0, -1.0, 0.0, 0.0]), np.array([0.0, 0.0, 1.0, -1.0])
    mode = np.stack([a, b]) / math.sqrt(2.0)
    sdd = mode @ s4 @ mode.T
    eye = np.eye(2)
    return (eye - sdd) @ np.linalg.inv(eye + sdd) / RS


class Node:
    """The output node of one side: the two-port of the core with its tank and detector, by band and code.

    Amplifier and array are shunt elements at one node, so Y(band, code) = Y(band, 0) + Y(0, code) - Y(0, 0).
    """

    def __init__(self, frequencies, runs):
        self.frequencies = np.asarray(frequencies, dtype=float)
        needed = [(band, 0) for band in BANDS] + [(0, code) for code in CODES]
        missing = [state for state in needed if state not in runs]
        if missing:
            raise ValueError(f"admittance runs missing for (band, code) {missing}")
        self.runs = {state: np.asarray(runs[state], dtype=complex) for state in needed}
        for state, y in self.runs.items():
            if y.shape != (len(self.frequencies), 2, 2) or not np.all(np.isfinite(y)):
                raise ValueError(f"run {state}: expected {len(self.frequencies)} finite 2x2 admittances")

    def y(self, band, code):
        return self.runs[band, 0] + self.runs[0, code] - self.runs[0, 0]

    def interpolated(self, frequencies):
        """The same node at other frequencies inside the runs' span, each admittance cubic in frequency."""
        result = {}
        for state, y in self.runs.items():
            result[state] = np.array([_cubic(self.frequencies, y, frequency) for frequency in frequencies])
        return Node(frequencies, result)

    def at(self, band, code, frequency):
        index = int(np.argmin(abs(self.frequencies - frequency)))
        if abs(self.frequencies[index] - frequency) > 1e-6 * frequency:
            raise ValueError(f"no run at {frequency:g} Hz")
        return self.y(band, code)[index]


def _cubic(frequencies, values, frequency):
    """Lagrange interpolation through the four runs nearest the frequency."""
    if len(frequencies) < 4 or not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:g} Hz is outside the runs, or there are fewer than four")
    nearest = sorted(np.argsort(abs(frequencies - frequency))[:4])
    total = 0
    for index in nearest:
        weight = np.prod([(frequency - frequencies[other]) / (frequencies[index] - frequencies[other])
                          for other in nearest if other != index])
        total = total + weight * values[index]
    return total


def output_admittance(y):
    """Yout with the input on 50 ohm: Yamp + Ytank + Yarray + Ydet seen from the output."""
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    return y22 - y12 * y21 / (y11 + 1 / RS)


def s22(yout):
    return (1 - RS * yout) / (1 + RS * yout)


def s21(y):
    y11, y21 = y[..., 0, 0], y[..., 1, 0]
    return -2 * y21 / RS / ((y11 + 1 / RS) * (output_admittance(y) + 1 / RS))


def db(x):
    return 20 * np.log10(np.abs(x))


def technique(y, frequency, tank):
    """gm, Rf and Zout = (Rf + Rs)/(gm Rs + 1), the rest of the node's loss, and its capacitance less the tank's."""
    y12, y21 = y[..., 0, 1], y[..., 1, 0]
    gm = float(np.real(y21 - y12))
    rf = float(-1 / np.real(y12))
    zout = (rf + RS) / (gm * RS + 1)
    yout = output_admittance(y)
    rest = float(np.real(yout) - 1 / zout)
    rp = 1 / rest if rest else math.inf
    capacitance = float(np.imag(yout - tank.admittance(frequency)) / (2 * math.pi * frequency))
    return {"gm_ms": gm * 1e3, "rf_ohm": rf, "zout_ohm": zout, "rp_ohm": rp, "c_pf": capacitance * 1e12}


class Tank:
    """One side of the lumped tank: L with its series loss, and the resistor across."""

    def __init__(self, inductance, series, parallel):
        self.inductance, self.series, self.parallel = inductance, series, parallel

    @classmethod
    def read(cls, path):
        text = Path(path).read_text()
        values = {}
        for name in ("lp", "rsp", "rpp"):
            found = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
            if not found:
                raise ValueError(f"{path}: no element {name}")
            values[name] = spice_number(found.group(1))
        return cls(values["lp"], values["rsp"], values["rpp"])

    def admittance(self, frequency):
        return 1 / (self.series + 2j * math.pi * frequency * self.inductance) + 1 / self.parallel


def spice_number(token):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", token.lower())
    if not found:
        raise ValueError(f"not a number: {token}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def node_voltage(y, load):
    """Output voltage per volt of open-circuit source (50 ohm), with the output on the load admittance."""
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    return -y21 / RS / ((y11 + 1 / RS) * (y22 + load) - y12 * y21)


def swing(node, band, tone, frequency=None, load=1 / RS):
    """Output peak per side at every code, from a tone of the given open-circuit peak per side.

    frequency is where the node is read (the band centre unless given), load the admittance on each output.
    """
    frequency = 1.8e9 + 0.2e9 * band if frequency is None else frequency
    return np.array([abs(node_voltage(node.at(band, code, frequency), load)) * tone for code in CODES])


def integration_warp(method, step, frequency):
    """Frequency at which a transient with a fixed step sees every reactance, over the true frequency.

    A capacitor integrated by the trapezoidal rule has the admittance (2/h)(1 - z^-1)/(1 + z^-1) C and by
    second-order Gear (3 - 4 z^-1 + z^-2)/(2h) C, with z = exp(j w h), and an inductor has the same operator as
    impedance. Both read as j w' C with w' a little above w, so the whole circuit answers as at w'. The small real
    part (a loss near 5e-4 of each reactance for Gear at a forty-eighth of the period) is left out.
    """
    x = 2 * math.pi * frequency * step
    if not (math.isfinite(x) and 0 < x < 1):
        raise ValueError(f"step {step} s is not a small part of the period at {frequency} Hz")
    z = np.exp(-1j * x)
    if method == "trap":
        operator = 2 * (1 - z) / (1 + z) / x
    elif method == "gear":
        operator = (3 - 4 * z + z * z) / (2 * x)
    else:
        raise ValueError(f"no warp known for integration method {method}")
    return float(np.imag(operator))


def reflection(vswr, phase):
    if not (math.isfinite(vswr) and vswr >= 1):
        raise ValueError(f"VSWR {vswr} is below 1")
    return (vswr - 1) / (vswr + 1) * np.exp(1j * phase)


def load_admittance(gamma):
    """Admittance per side of a load with the given reflection (50 ohm reference)."""
    return (1 - gamma) / (1 + gamma) / RS


def transducer_gain(y, gamma):
    """Gain from the 50 ohm source into a load of the given reflection."""
    gain = abs(s21(y)) ** 2 * (1 - abs(gamma) ** 2) / abs(1 - s22(output_admittance(y)) * gamma) ** 2
    return float(10 * np.log10(gain))


def bisection(a_larger):
    """The search of the calibration logic; a_larger(a, b) is the comparator's decision on holds A and B."""
    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        step = min(2, middle, 15 - middle)
        if a_larger(middle - step, middle + step):
            high = middle
        else:
            low = middle
    return low if a_larger(low, high) else high


def replay(swings, transfer, detector_offset, comparator_offset):
    """The code the loop chooses from a swing curve.

    Hold A less hold B is transfer times the swing difference plus the detector's offset (A less B at equal
    tone). The comparator reports A larger when that exceeds its own offset.
    """
    swings = np.asarray(swings, dtype=float)
    if swings.shape != (16,) or not np.all(np.isfinite(swings)):
        raise ValueError("a swing curve has one finite value for each of the 16 codes")
    if not (math.isfinite(transfer) and transfer > 0):
        raise ValueError(f"detector transfer {transfer} is not positive")
    for value in (detector_offset, comparator_offset):
        if not math.isfinite(value):
            raise ValueError("offset is not finite")
    held = transfer * swings

    def a_larger(a, b):
        return held[a] - held[b] + detector_offset > comparator_offset

    return bisection(a_larger)


def load_pull(node, seen, band, tone, frequency, seen_frequency, transfer, detector_offset, comparator_offset,
              vswr, phases=12):
    """The replayed calibration into loads of one VSWR at equally spaced phases.

    The loop sees the node at seen_frequency (the node runs in `seen`), and S22 and gain are read at frequency.
    For each phase: the code chosen, how far it moved from the code chosen into 50 ohm per side, the amplifier's
    own S22 (50 ohm reference) at that code in dB and the transducer gain into that load in dB.
    """
    def chosen(gamma):
        curve = swing(seen, band, tone, seen_frequency, load_admittance(gamma))
        return replay(curve, transfer, detector_offset, comparator_offset)

    matched = chosen(0.0)
    rows = []
    for index in range(phases):
        gamma = reflection(vswr, 2 * math.pi * index / phases)
        code = chosen(gamma)
        y = node.at(band, code, frequency)
        rows.append({"code": code, "moved": code - matched, "s22_db": float(db(s22(output_admittance(y)))),
                     "gain_db": transducer_gain(y, gamma)})
    return matched, rows


def gain_loss(gains, chosen):
    gains = np.asarray(gains, dtype=float)
    return float(np.max(gains) - gains[chosen])
