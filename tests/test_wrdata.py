import numpy as np
import pytest

from pameas import WrdataError, read_wrdata, s_matrix


def test_transient_columns(cases):
    vectors = read_wrdata(cases / "tone_tran.txt", required=["v(b)", "i(V1)"])
    time = vectors["time"]

    assert list(vectors) == ["time", "v(b)", "i(V1)"]
    assert np.all(np.diff(time) > 0)
    assert np.ptp(np.diff(time)) > 1e-12
    assert vectors["v(b)"][0] == pytest.approx(0.7)
    np.testing.assert_allclose(vectors["i(V1)"], -vectors["v(b)"] / 50, atol=1e-9)


def test_lookup_ignores_case(cases):
    vectors = read_wrdata(cases / "tone_tran.txt", required=["V(B)"])
    assert vectors["V(B)"] is vectors["v(b)"]
    assert "I(v1)" in vectors


def test_sp_complex_order(cases):
    vectors = read_wrdata(cases / "divider_sp.txt")
    frequency = vectors["frequency"]
    assert frequency.dtype == float
    assert vectors["S_2_1"].dtype == complex

    # series 25 ohm then 1 pF to ground, in 50 ohm
    z0 = 50.0
    series = 25.0
    shunt = 2j * np.pi * frequency * 1e-12
    a, b, c, d = 1 + series * shunt, series, shunt, 1.0
    denominator = a + b / z0 + c * z0 + d
    np.testing.assert_allclose(vectors["S_1_1"], (a + b / z0 - c * z0 - d) / denominator, atol=1e-6)
    np.testing.assert_allclose(vectors["S_2_1"], 2 / denominator, atol=1e-6)
    np.testing.assert_allclose(vectors["S_2_2"], (-a + b / z0 - c * z0 + d) / denominator, atol=1e-6)

    matrix = s_matrix(vectors, 2)
    assert matrix.shape == (4, 2, 2)
    np.testing.assert_array_equal(matrix[:, 1, 0], vectors["S_2_1"])
    np.testing.assert_array_equal(matrix[:, 0, 1], vectors["S_1_2"])


def test_repeated_scale_is_dropped(cases):
    single = read_wrdata(cases / "lowpass_ac.txt")
    repeated = read_wrdata(cases / "lowpass_ac_scales.txt")
    assert list(repeated) == ["frequency", "v(out)", "v(in)"]
    for name in single:
        np.testing.assert_array_equal(repeated[name], single[name])
    corner = 1 / (2 * np.pi * 1e3 * 1e-12)
    np.testing.assert_allclose(single["v(out)"], 1 / (1 + 1j * single["frequency"] / corner), atol=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="does not exist"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "is empty"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "no header"),
    ("short_row.txt", "line 3: 2 fields where the header names 3"),
    ("garbled_row.txt", "line 3: non-numeric"),
    ("nan_value.txt", "line 3: NaN"),
])
def test_bad_file(cases, name, message):
    with pytest.raises(WrdataError, match=message):
        read_wrdata(cases / name)


def test_missing_vector(cases):
    with pytest.raises(WrdataError, match=r"lacks v\(c\)"):
        read_wrdata(cases / "tone_tran.txt", required=["v(b)", "v(c)"])

    vectors = read_wrdata(cases / "tone_tran.txt")
    with pytest.raises(KeyError, match=r"no vector 'v\(c\)'"):
        vectors["v(c)"]

    with pytest.raises(WrdataError, match="S_1_2"):
        s_matrix(read_wrdata(cases / "tone_tran.txt"), 2)
