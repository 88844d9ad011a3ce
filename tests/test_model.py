import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import taitune as model  # noqa: E402

FREQUENCIES = [1.8e9, 2.0e9, 2.2e9, 2.4e9]


def two_port(y11, y12, y21, y22, points=4):
    y = np.zeros((points, 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1] = y11, y12, y21, y22
    return y


def differential(y2):
    """Four-port S (z0 50) of two antiphase copies of a per-side two-port."""
    y4 = np.zeros((len(y2), 4, 4), dtype=complex)
    # ports 1 inp, 2 inn, 3 outp, 4 outn; the common mode sees the same half circuit
    for (row, column), (side_row, side_column) in {(0, 0): (0, 0), (1, 1): (0, 0), (2, 2): (1, 1), (3, 3): (1, 1),
                                                   (2, 0): (1, 0), (3, 1): (1, 0), (0, 2): (0, 1), (1, 3): (0, 1)}.items():
        y4[:, row, column] = y2[:, side_row, side_column]
    eye = np.eye(4)
    return (eye - 50 * y4) @ np.linalg.inv(eye + 50 * y4)


def test_matched_node_has_no_reflection():
    assert abs(model.s22(1 / 50)) < 1e-12


def test_known_node_s22():
    # 100 ohm per side: (1 - 0.5)/(1 + 0.5) = 1/3
    assert model.s22(1 / 100) == pytest.approx(1 / 3)
    # 25 ohm per side reflects with the opposite sign
    assert model.s22(1 / 25) == pytest.approx(-1 / 3)
    # a susceptance of 1/50 gives -j, magnitude one
    assert model.s22(1j / 50) == pytest.approx(-1j)


def test_half_circuit_round_trip():
    y2 = two_port(0.021 + 0.003j, -0.004, -0.07 + 0.01j, 0.015 + 0.02j)
    assert np.allclose(model.half_circuit(differential(y2)), y2)


def test_output_admittance_of_feedback_stage():
    # gm 80 mS, Rf 200 ohm, source 50 ohm: Zout = (Rf + Rs)/(gm Rs + 1) = 250/5 = 50 ohm
    gm, rf = 0.08, 200.0
    y = two_port(1 / rf, -1 / rf, gm - 1 / rf, 1 / rf, points=1)[0]
    assert model.output_admittance(y) == pytest.approx(1 / 50)
    terms = model.technique(y, 2e9, model.Tank(1e-9, 0.0, math.inf))
    assert terms["gm_ms"] == pytest.approx(80)
    assert terms["rf_ohm"] == pytest.approx(200)
    assert terms["zout_ohm"] == pytest.approx(50)


def test_gain_of_known_two_port():
    # an ideal transconductor of 20 mS between 50 ohm ends: S21 = -2 gm Rs = -2 (6.02 dB)
    y = two_port(0, 0, 0.02, 0, points=1)[0]
    assert model.s21(y) == pytest.approx(-2.0)
    assert model.db(model.s21(y)) == pytest.approx(6.0206, abs=1e-3)


def test_superposition_of_band_and_code():
    band_step, code_step = 0.002 + 0.001j, 0.0005j
    runs = {}
    base = two_port(0.02, -0.005, -0.07, 0.01 + 0.002j)
    for band in model.BANDS:
        runs[band, 0] = base + band * band_step * np.array([[0, 0], [0, 1]])
    for code in model.CODES:
        runs[0, code] = base + code * code_step * np.array([[0, 0], [0, 1]])
    node = model.Node(FREQUENCIES, runs)
    y = node.at(3, 9, 2.4e9)
    assert y[1, 1] == pytest.approx(0.01 + 0.002j + 3 * band_step + 9 * code_step)
    assert y[1, 0] == pytest.approx(-0.07)


def test_node_refuses_missing_run():
    runs = {(band, 0): two_port(0.02, 0, 0, 0.02) for band in model.BANDS}
    runs.update({(0, code): two_port(0.02, 0, 0, 0.02) for code in range(15)})
    with pytest.raises(ValueError, match="missing"):
        model.Node(FREQUENCIES, runs)


def test_node_refuses_garbled_run():
    runs = {(band, 0): two_port(0.02, 0, 0, 0.02) for band in model.BANDS}
    runs.update({(0, code): two_port(0.02, 0, 0, 0.02) for code in model.CODES})
    runs[0, 7] = two_port(0.02, 0, 0, np.nan)
    with pytest.raises(ValueError):
        model.Node(FREQUENCIES, runs)
    runs[0, 7] = two_port(0.02, 0, 0, 0.02, points=3)
    with pytest.raises(ValueError):
        model.Node(FREQUENCIES, runs)


def test_node_refuses_frequency_not_run():
    runs = {(band, 0): two_port(0.02, 0, 0, 0.02) for band in model.BANDS}
    runs.update({(0, code): two_port(0.02, 0, 0, 0.02) for code in model.CODES})
    with pytest.raises(ValueError):
        model.Node(FREQUENCIES, runs).at(0, 0, 2.1e9)


def peaked(peak, width=4.0):
    codes = np.arange(16)
    return 0.35 / np.sqrt(1 + ((codes - peak) / width) ** 2)


@pytest.mark.parametrize("peak", range(16))
def test_bisection_finds_a_symmetric_peak(peak):
    assert model.replay(peaked(peak), 0.7, 0.0, 0.0) == peak


def test_bisection_matches_the_logic_on_its_probes():
    probes = []

    def a_larger(a, b):
        probes.append((a, b))
        return False

    # B always larger: the window climbs to the top
    assert model.bisection(a_larger) == 15
    assert probes == [(5, 9), (9, 13), (11, 15), (13, 15), (14, 15)]
    probes.clear()
    assert model.bisection(lambda a, b: probes.append((a, b)) or True) == 0
    assert probes == [(5, 9), (1, 5), (0, 2), (0, 1)]


def test_offset_moves_the_choice_the_right_way():
    curve = peaked(7.5)
    # a peak between codes 7 and 8: a small offset favouring hold A picks the lower code
    assert model.replay(curve, 0.7, +1e-3, 0.0) == 7
    assert model.replay(curve, 0.7, -1e-3, 0.0) == 8
    # the comparator's offset acts with the opposite sign
    assert model.replay(curve, 0.7, 0.0, -1e-3) == 7
    assert model.replay(curve, 0.7, 0.0, +1e-3) == 8


def test_offset_size_against_the_held_step():
    curve = peaked(8)
    step = 0.7 * (curve[8] - curve[7])
    # an offset below one code's held step leaves the choice, twice that moves it
    assert model.replay(curve, 0.7, 0.0, 0.5 * step) == 8
    assert model.replay(curve, 0.7, 0.0, 8 * step) > 8
    assert model.replay(curve, 0.7, 0.0, -8 * step) < 8


def test_replay_refuses_bad_input():
    with pytest.raises(ValueError):
        model.replay(peaked(5)[:15], 0.7, 0.0, 0.0)
    with pytest.raises(ValueError):
        model.replay(np.where(np.arange(16) == 3, np.nan, peaked(5)), 0.7, 0.0, 0.0)
    with pytest.raises(ValueError):
        model.replay(peaked(5), -0.7, 0.0, 0.0)
    with pytest.raises(ValueError):
        model.replay(peaked(5), 0.7, math.nan, 0.0)


def test_gain_loss():
    gains = np.array([1.0, 3.0, 2.5] + [0.0] * 13)
    assert model.gain_loss(gains, 2) == pytest.approx(0.5)
    assert model.gain_loss(gains, 1) == 0


def test_swing_from_gain():
    # a gain of two (S21 = -2) with 0.25 V open circuit per side gives 0.25 V at the output
    runs = {(band, 0): two_port(0, 0, 0.02, 0) for band in model.BANDS}
    runs.update({(0, code): two_port(0, 0, 0.02, 0) for code in model.CODES})
    node = model.Node(FREQUENCIES, runs)
    assert model.swing(node, 2, 0.25) == pytest.approx(np.full(16, 0.25))


def test_tank_read(tmp_path):
    path = tmp_path / "tank.spice"
    path.write_text(".subckt ta_tank outp outn avdd\nlp outp np 0.665n\nrsp np avdd 0.548\nrpp outp avdd 140\n.ends\n")
    tank = model.Tank.read(path)
    assert (tank.inductance, tank.series, tank.parallel) == pytest.approx((0.665e-9, 0.548, 140))
    reactance = 2 * math.pi * 2e9 * 0.665e-9
    assert tank.admittance(2e9) == pytest.approx(1 / 140 + (0.548 - 1j * reactance) / (0.548 ** 2 + reactance ** 2))
    path.write_text(".subckt ta_tank outp outn avdd\nlp outp np 0.665n\n.ends\n")
    with pytest.raises(ValueError):
        model.Tank.read(path)


def test_node_voltage_into_a_load():
    # an ideal transconductor of 20 mS with an open input: the whole source at its gate, 20 mA per volt into the load
    y = two_port(0, 0, 0.02, 0, points=1)[0]
    assert model.node_voltage(y, 1 / 50) == pytest.approx(-1.0)
    assert model.node_voltage(y, 1 / 100) == pytest.approx(-2.0)
    assert model.node_voltage(y, 1j / 50) == pytest.approx(1j)


def test_trapezoidal_warp():
    # the trapezoidal rule reads w as (2/h) tan(w h/2): at a twelfth of the period, tan(pi/12)/(pi/12)
    frequency = 2e9
    step = 1 / frequency / 12
    assert model.integration_warp("trap", step, frequency) == pytest.approx(math.tan(math.pi / 12) / (math.pi / 12))


def test_gear_warp():
    # second-order Gear reads w near w (1 + x^2/3) with x = w h, four times the trapezoidal rule's x^2/12
    frequency = 2e9
    x = 2 * math.pi / 48
    warp = model.integration_warp("gear", x / (2 * math.pi * frequency), frequency)
    assert warp - 1 == pytest.approx(x * x / 3, rel=0.02)
    assert warp == pytest.approx(1.0056774, abs=1e-7)
    # half the step, a quarter of the warp
    half = model.integration_warp("gear", x / 2 / (2 * math.pi * frequency), frequency)
    assert (half - 1) / (warp - 1) == pytest.approx(0.25, rel=0.01)


def test_warp_refuses_bad_input():
    with pytest.raises(ValueError):
        model.integration_warp("euler", 1e-11, 2e9)
    with pytest.raises(ValueError):
        model.integration_warp("gear", 1e-9, 2e9)
    with pytest.raises(ValueError):
        model.integration_warp("gear", math.nan, 2e9)


def resonant_node(frequencies, centre_code):
    """A node with 20 mS of gain, 1/60 S of loss and a tank that the array tunes to 2.0 GHz at centre_code."""
    inductance = 0.665e-9
    runs = {}
    base = 1 / (2 * math.pi * 2e9) ** 2 / inductance - centre_code * 0.3e-12
    for code in model.CODES:
        y22 = np.array([1 / 60 + 1j * (2 * math.pi * f * (base + code * 0.3e-12) - 1 / (2 * math.pi * f * inductance))
                        for f in frequencies])
        y = np.zeros((len(frequencies), 2, 2), dtype=complex)
        y[:, 0, 0], y[:, 1, 0], y[:, 1, 1] = 0.02, 0.02, y22
        runs[0, code] = y
    for band in model.BANDS:
        runs[band, 0] = runs[0, 0]
    return model.Node(frequencies, runs)


def test_seen_frequency_moves_the_code_down():
    # at a frequency 3 % high the tank needs 5.7 % less of its 9.52 pF, 0.55 pF or 1.8 codes of 0.3 pF
    node = resonant_node([2.0e9, 2.06e9], 8)
    assert model.replay(model.swing(node, 1, 0.25, 2.0e9), 0.7, 0.0, 0.0) == 8
    assert model.replay(model.swing(node, 1, 0.25, 2.06e9), 0.7, 0.0, 0.0) == 6


def test_load_capacitance_moves_the_code_down():
    # 0.6 pF in the load stands for two codes of the array
    node = resonant_node([2.0e9], 8)
    load = 1 / 50 + 2j * math.pi * 2e9 * 0.6e-12
    assert model.replay(model.swing(node, 1, 0.25, 2.0e9, load), 0.7, 0.0, 0.0) == 6
    load = 1 / 50 - 2j * math.pi * 2e9 * 0.6e-12
    assert model.replay(model.swing(node, 1, 0.25, 2.0e9, load), 0.7, 0.0, 0.0) == 10


def test_matched_load_leaves_the_code():
    node = resonant_node([2.0e9], 8)
    matched, rows = model.load_pull(node, node, 1, 0.25, 2.0e9, 2.0e9, 0.7, 0.0, 0.0, 1.0)
    assert matched == 8
    assert [row["code"] for row in rows] == [8] * 12
    assert all(row["moved"] == 0 for row in rows)
    # into 50 ohm the transducer gain is |S21|^2
    y = node.at(1, 8, 2.0e9)
    assert rows[0]["gain_db"] == pytest.approx(float(model.db(model.s21(y))))


def test_mismatched_load_moves_the_code():
    node = resonant_node([2.0e9], 8)
    matched, rows = model.load_pull(node, node, 1, 0.25, 2.0e9, 2.0e9, 0.7, 0.0, 0.0, 3.0)
    # phase 90 degrees: gamma = 0.5j, Y = (1 - 0.5j)/(1 + 0.5j)/50 = (0.6 - 0.8j)/50, an inductive load whose
    # -16 mS at 2.0 GHz the array makes up with 1.27 pF, four codes up; 270 degrees is its mirror
    assert rows[3]["moved"] == 4
    assert rows[9]["moved"] == -4
    # real loads of 150 and 16.7 ohm leave the node's susceptance, and the code, where they were
    assert rows[0]["moved"] == 0 and rows[6]["moved"] == 0


def test_transducer_gain_into_a_mismatch():
    # 20 mS transconductor, no output conductance: S22 = 1, so |1 - S22 G|^2 with G = 0.5 reads a quarter
    y = two_port(0, 0, 0.02, 0, points=1)[0]
    assert model.transducer_gain(y, 0.5) == pytest.approx(10 * math.log10(4 * 0.75 / 0.25))
    assert model.transducer_gain(y, -0.5) == pytest.approx(10 * math.log10(4 * 0.75 / 2.25))


def test_reflection_of_a_vswr():
    assert abs(model.reflection(2.0, 0.3)) == pytest.approx(1 / 3)
    assert model.reflection(1.5, 0.0) == pytest.approx(0.2)
    assert model.load_admittance(0.0) == pytest.approx(1 / 50)
    assert model.load_admittance(1 / 3) == pytest.approx(1 / 100)
    with pytest.raises(ValueError):
        model.reflection(0.5, 0.0)


def test_replay_refuses_a_residual():
    with pytest.raises(TypeError):
        model.replay(peaked(5), 0.7, 0.0, 0.0, np.zeros(16))


def test_interpolation_between_runs():
    # a cubic in frequency is met exactly, and a tank of 0.665 nH with 9 pF to within 1e-6 at 50 MHz spacing
    grid = np.linspace(1.8e9, 2.45e9, 14)
    runs = {}
    for state in [(band, 0) for band in model.BANDS] + [(0, code) for code in model.CODES]:
        y = np.zeros((len(grid), 2, 2), dtype=complex)
        y[:, 0, 0] = 1e-3 * (grid / 1e9) ** 3 - 2e-3 * grid / 1e9
        y[:, 1, 1] = 2j * np.pi * grid * 9e-12 + 1 / (2j * np.pi * grid * 0.665e-9)
        runs[state] = y
    node = model.Node(grid, runs).interpolated([2.0111e9, 2.4132e9])
    for index, frequency in enumerate([2.0111e9, 2.4132e9]):
        y = node.at(1, 7, frequency)
        assert y[0, 0] == pytest.approx(1e-3 * (frequency / 1e9) ** 3 - 2e-3 * frequency / 1e9, rel=1e-12)
        exact = 2j * np.pi * frequency * 9e-12 + 1 / (2j * np.pi * frequency * 0.665e-9)
        assert abs(y[1, 1] - exact) < 1e-6 * abs(2j * np.pi * frequency * 9e-12)


def test_interpolation_refuses_a_frequency_outside_the_runs():
    runs = {(band, 0): two_port(0.02, 0, 0, 0.02) for band in model.BANDS}
    runs.update({(0, code): two_port(0.02, 0, 0, 0.02) for code in model.CODES})
    with pytest.raises(ValueError):
        model.Node(FREQUENCIES, runs).interpolated([2.5e9])
