import numpy as np
import pytest

from pameas import MeasurementError, mixed_mode, mu, mu_min, read_wrdata, s_matrix

SIDE = [0, 0, 1, 1]
POLARITY = [1, -1, 1, -1]


def single_ended(differential=None, common=None):
    """4-port S of a network whose differential and common-mode 2-ports are given.

    A differential wave (a_P - a_N)/sqrt(2) and a common one (a_P + a_N)/sqrt(2)
    spread each mode entry over the four pins of its two sides.
    """
    matrix = np.zeros((4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            if differential is not None:
                matrix[row, column] += (POLARITY[row] * POLARITY[column]
                                        * differential[SIDE[row]][SIDE[column]] / 2)
            if common is not None:
                matrix[row, column] += common[SIDE[row]][SIDE[column]] / 2
    return matrix


def amplifier(forward, reverse):
    return [[0.0, reverse], [forward, 0.0]]


def test_two_port_mu():
    # matched lossless unilateral: no load at port 2 can reflect back
    assert mu([[0, 0], [np.exp(-0.7j), 0]]) == np.inf
    assert mu([[0, 0], [np.exp(-0.7j), 0.5]]) == pytest.approx(2.0)
    assert mu([[0, np.exp(-0.3j)], [np.exp(-0.3j), 0]]) == pytest.approx(1.0)

    # loop gain above one
    assert mu(amplifier(4.0, 0.5)) == pytest.approx(0.5)
    assert mu([[1.2, 0], [1.0, 0.3]]) < 0

    values = mu(np.array([amplifier(4.0, 0.5), amplifier(2.0, 0.1)]))
    np.testing.assert_allclose(values, [0.5, 5.0])


def test_distance_to_unstable_loads():
    # mu is the distance from the origin of the load plane to the nearest load giving |S11'| >= 1
    s11 = 0.894 * np.exp(np.radians(-60.6) * 1j)
    s21 = 3.122 * np.exp(np.radians(123.6) * 1j)
    s12 = 0.020 * np.exp(np.radians(62.4) * 1j)
    s22 = 0.781 * np.exp(np.radians(-27.6) * 1j)
    radius = np.linspace(0, 1.5, 3001)[:, None]
    load = radius * np.exp(1j * np.linspace(0, 2 * np.pi, 721))[None, :]
    reflection = s11 + s12 * s21 * load / (1 - s22 * load)
    nearest = np.min(np.broadcast_to(radius, load.shape)[np.abs(reflection) >= 1])

    assert mu([[s11, s12], [s21, s22]]) == pytest.approx(nearest, abs=2e-3)
    assert nearest < 1


def test_pure_differential_amplifier():
    # outputs follow only the input difference
    gain = 3.0
    matrix = np.array([[0, 0, 0, 0],
                       [0, 0, 0, 0],
                       [gain / 2, -gain / 2, 0, 0],
                       [-gain / 2, gain / 2, 0, 0]], dtype=complex)
    sdd, sdc, scd, scc = mixed_mode(matrix)
    np.testing.assert_allclose(sdd, [[0, 0], [gain, 0]], atol=1e-12)
    np.testing.assert_allclose(scc, 0, atol=1e-12)
    np.testing.assert_allclose(sdc, 0, atol=1e-12)
    np.testing.assert_allclose(scd, 0, atol=1e-12)


def test_mode_that_carries_the_gain():
    frequency = np.array([1e9, 2e9])
    quiet = amplifier(0.0, 0.0)

    differential = np.stack([single_ended(amplifier(4.0, 0.5), quiet),
                             single_ended(amplifier(2.0, 0.1), quiet)])
    result = mu_min(frequency, differential)
    assert result.mode == "differential"
    assert result.mu == pytest.approx(0.5)
    assert result.frequency == 1e9

    common = np.stack([single_ended(quiet, amplifier(2.0, 0.1)),
                       single_ended(quiet, amplifier(4.0, 0.5))])
    result = mu_min(frequency, common)
    assert result.mode == "common"
    assert result.mu == pytest.approx(0.5)
    assert result.frequency == 2e9

    sdd, _, _, scc = mixed_mode(common[1])
    np.testing.assert_allclose(scc, amplifier(4.0, 0.5), atol=1e-12)
    np.testing.assert_allclose(sdd, 0, atol=1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_least_over_modes_and_frequency(swap):
    # differential mu 2.0, 0.8, 5.0 and common mu 4.0, 1.25, 0.625 over three frequencies
    frequency = np.array([1e9, 2e9, 3e9])
    differential = [amplifier(2.0, 0.25), amplifier(2.5, 0.5), amplifier(2.0, 0.1)]
    common = [amplifier(1.0, 0.25), amplifier(2.0, 0.4), amplifier(3.2, 0.5)]
    if swap:
        differential, common = common, differential
    stack = np.stack([single_ended(d, c) for d, c in zip(differential, common)])

    result = mu_min(frequency, stack)
    assert result.mu == pytest.approx(0.625)
    assert result.frequency == 3e9
    assert result.mode == ("differential" if swap else "common")

    result = mu_min(frequency[::-1], stack[::-1])
    assert result.mu == pytest.approx(0.625)
    assert result.frequency == 3e9

    result = mu_min(frequency[:2], stack[:2])
    assert result.mu == pytest.approx(0.8)
    assert result.frequency == 2e9
    assert result.mode == ("common" if swap else "differential")


def test_pin_swap_flips_differential_gain_only():
    generator = np.random.default_rng(11)
    matrix = 0.4 * (generator.normal(size=(4, 4)) + 1j * generator.normal(size=(4, 4)))
    matrix[2:, :2] *= 6
    swapped = matrix[[0, 1, 3, 2]][:, [0, 1, 3, 2]]

    sdd, _, _, scc = mixed_mode(matrix)
    sdd_swapped, _, _, scc_swapped = mixed_mode(swapped)
    assert sdd_swapped[1, 0] == pytest.approx(-sdd[1, 0])
    assert sdd_swapped[0, 0] == pytest.approx(sdd[0, 0])
    assert scc_swapped[1, 0] == pytest.approx(scc[1, 0])
    assert mu(sdd_swapped) == pytest.approx(mu(sdd))
    assert mu(scc_swapped) == pytest.approx(mu(scc))
    assert mu_min([2.44e9], swapped) == pytest.approx(mu_min([2.44e9], matrix))


def half_circuit(frequency, series, shunt_conductance):
    """S of a series resistor then a shunt to ground (1 pF and a conductance) in 50 ohm."""
    shunt = shunt_conductance + 2j * np.pi * frequency * 1e-12
    a, b, c, d = 1 + series * shunt, series, shunt, np.ones_like(shunt)
    denominator = a + b / 50 + c * 50 + d
    return np.stack([np.stack([(a + b / 50 - c * 50 - d), 2 * (a * d - b * c)], -1),
                     np.stack([2 * np.ones_like(a), (-a + b / 50 - c * 50 + d)], -1)], -2) \
        / denominator[:, None, None]


def test_ngspice_four_port(cases):
    # 25 ohm in each leg, 100 ohm across the outputs, 1 pF from each output to ground
    vectors = read_wrdata(cases / "pair_sp.txt")
    frequency = vectors["frequency"]
    matrix = s_matrix(vectors, 4)
    sdd, sdc, scd, scc = mixed_mode(matrix)

    np.testing.assert_allclose(sdd, half_circuit(frequency, 25.0, 1 / 50), atol=1e-6)
    np.testing.assert_allclose(scc, half_circuit(frequency, 25.0, 0.0), atol=1e-6)
    np.testing.assert_allclose(sdc, 0, atol=1e-6)
    np.testing.assert_allclose(scd, 0, atol=1e-6)

    # the series leg faces an open source, so the common mode sits on the boundary
    result = mu_min(frequency, matrix)
    assert result.mode == "common"
    assert result.mu == pytest.approx(1.0, abs=1e-6)
    assert np.all(mu(sdd) > 1.1)


def test_bad_shapes():
    with pytest.raises(MeasurementError, match="for 2 frequencies"):
        mu_min([1e9, 2e9], np.zeros((3, 4, 4)))
    with pytest.raises(MeasurementError, match="4, 4"):
        mixed_mode(np.zeros((2, 2)))
    with pytest.raises(MeasurementError, match="2, 2"):
        mu(np.zeros((4, 4)))
