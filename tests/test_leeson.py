# ============================================================================
# test_leeson.py   tests of the Leeson phase noise estimate
# ============================================================================

import pytest

from lasquen import cli
from lasquen.leeson import leeson

# 2.45 GHz, Q 9.3, F 2, 1 mW, 300 K, 1 MHz offset, worked by hand:
# 10 log10(4 k 300 / 1e-3) = -167.807 and 10 log10(1 + 131.720^2) = 42.393
HAND_VALUE = -125.414


def test_hand_value():
    assert leeson(2.45e9, 1e6, 9.3, 2.0, 1e-3) == pytest.approx(HAND_VALUE, abs=0.005)


def test_scaling():
    base = leeson(2.45e9, 1e6, 9.3, 2.0, 1e-3)
    assert leeson(2.45e9, 1e6, 18.6, 2.0, 1e-3) == pytest.approx(base - 6.02, abs=0.01)
    assert leeson(2.45e9, 2e6, 9.3, 2.0, 1e-3) == pytest.approx(base - 6.02, abs=0.01)
    assert leeson(2.45e9, 1e6, 9.3, 2.0, 2e-3) == pytest.approx(base - 3.01, abs=0.01)
    assert leeson(2.45e9, 1e6, 9.3, 2.0, 1e-3, flicker_corner_hz=1e6) == pytest.approx(
        base + 3.01, abs=0.01)


def test_floor_far_from_carrier():
    # the resonator term vanishes, leaving 2 F k T / P
    assert leeson(2.45e9, 1e12, 9.3, 1.0, 1e-3, temp_k=290) == pytest.approx(
        -170.97, abs=0.01)


@pytest.mark.parametrize("change", [
    {"q_loaded": 0}, {"offset_hz": -1e6}, {"p_sig_w": 0}, {"noise_factor": 0.5},
    {"f0_hz": float("nan")}, {"flicker_corner_hz": -1.0},
])
def test_bad_input(change):
    arguments = dict(f0_hz=2.45e9, offset_hz=1e6, q_loaded=9.3, noise_factor=2.0,
                     p_sig_w=1e-3)
    arguments.update(change)
    with pytest.raises(ValueError):
        leeson(**arguments)


def test_cli(capsys):
    code = cli.main(["leeson", "--f0", "2.45e9", "--q", "9.3", "--noise-factor", "2",
                     "--power", "1e-3"])
    name, value = capsys.readouterr().out.split(" = ")
    assert code == 0
    assert name == "pn_1mhz_dbc"
    assert float(value) == pytest.approx(HAND_VALUE, abs=0.005)


def test_cli_bad_input(capsys):
    code = cli.main(["leeson", "--f0", "2.45e9", "--q", "-9.3", "--noise-factor", "2",
                     "--power", "1e-3"])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    assert "q_loaded" in output.err


def test_noise_factor_known_value():
    from lasquen.leeson import noise_factor
    rp = 300.0
    tank_only = 4 * 1.380649e-23 * 300.0 * rp
    assert noise_factor(3 * tank_only, rp, 300.0) == pytest.approx(3.0, rel=1e-9)
    assert noise_factor(tank_only, 2 * rp, 300.0) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("noise, rp", [(0.0, 300.0), (1e-17, 0.0), (float("nan"), 300.0)])
def test_noise_factor_rejects_bad_input(noise, rp):
    from lasquen.leeson import noise_factor
    with pytest.raises(ValueError):
        noise_factor(noise, rp)
