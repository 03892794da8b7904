import math

import pytest

from klasize.blocks import opamp

TT = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27, "vdd": 1.2}


def device(gm=0.0, gds=0.0, ids=0.0, cgg=0.0, cdd=0.0, cjd=0.0, sid=0.0, sfl=0.0):
    return {"gm": gm, "gds": gds, "ids": ids, "cgg": cgg, "cdd": cdd, "cjd": cjd, "sid": sid, "sfl": sfl}


@pytest.fixture
def design():
    return opamp.load(opamp_path())


def opamp_path():
    from pathlib import Path
    return Path(__file__).resolve().parent / "cases" / "model_point.toml"


@pytest.fixture
def op():
    return {
        "M1": device(gm=100e-6, gds=1e-6, ids=5e-6, cdd=10e-15, cjd=10e-15, sid=4e-24),
        "M2": device(gm=100e-6, gds=1e-6, ids=5e-6, cdd=10e-15, cjd=10e-15, sid=4e-24),
        "M3": device(gm=50e-6, gds=1e-6, ids=5e-6, cgg=20e-15, cdd=10e-15, cjd=10e-15, sid=2e-24),
        "M4": device(gm=50e-6, gds=1e-6, ids=5e-6, cgg=20e-15, cdd=10e-15, cjd=10e-15, sid=2e-24),
        "M5": device(ids=10e-6),
        "M6": device(gm=1e-3, gds=5e-6, ids=60e-6, cgg=100e-15, cdd=20e-15, cjd=20e-15),
        "M7": device(gds=5e-6, ids=60e-6, cdd=10e-15, cjd=10e-15),
        "M8": device(ids=10e-6),
    }


def test_model_against_hand_calculation(design, op):
    figures = opamp.model(design, op, TT)

    # A0 = 100u/2u x 1m/10u = 5000
    assert figures["gain_db"] == pytest.approx(73.979, abs=0.01)
    # Cc = 20 x 20 um x 1.5 fF/um2 = 0.6 pF, GBW = 100u/(2 pi 0.6p)
    assert figures["gbw_mhz"] == pytest.approx(26.526, rel=0.005)
    # C1 = 100f + 20f + 20f = 140 fF, C2 = 2p + 40f + 20f = 2.06 pF
    assert figures["c1_ff"] == pytest.approx(140.0, rel=1e-6)
    assert figures["c2_ff"] == pytest.approx(2060.0, rel=1e-6)
    # p2 = 1m x 0.6p / (2 pi (0.14p x 2.06p + 0.6p x 2.2p)) = 59.37 MHz
    assert figures["p2_mhz"] == pytest.approx(59.37, rel=0.005)
    # gm6/(2 pi C2) = 77.26 MHz, and the zero gm6/(2 pi Cc) = 265.3 MHz
    assert figures["p2_simple_mhz"] == pytest.approx(77.26, rel=0.005)
    assert figures["z_mhz"] == pytest.approx(265.26, rel=0.005)
    # Rz = 10 um / 0.5 um x 260 = 5.2 kohm: 1/(0.6p (1k - 5.2k)) gives a left-half-plane zero at 63.2 MHz
    assert figures["z_rz_mhz"] == pytest.approx(-63.16, rel=0.005)
    # slew = min(10u/0.6p, 60u/2.6p) = 16.67 V/us
    assert figures["slew_vus"] == pytest.approx(16.667, rel=0.002)
    assert figures["idd_ua"] == pytest.approx(80.0, rel=1e-9)
    # sqrt(12e-24)/100u = 34.64 nV/rtHz
    assert figures["vn_nv"] == pytest.approx(34.64, rel=0.002)


def test_offset_model_against_hand_calculation(design, op):
    # M1 24 x 2 um: 3.9m/sqrt(48) = 0.5629 mV; M3 4 x 1 um: 2.2m/sqrt(4) = 1.1 mV at gm3/gm1 = 0.5
    # current factor: ID/gm = 50 mV, 0.5%/sqrt(48) and 0.33%/sqrt(4)
    device_sigma = math.sqrt(0.5629e-3 ** 2 + (0.5 * 1.1e-3) ** 2
                             + (0.05 * 0.005 / math.sqrt(48)) ** 2 + (0.05 * 0.0033 / 2) ** 2)
    expected = math.sqrt(2) * device_sigma
    assert opamp.offset_sigma(design, op) == pytest.approx(expected, rel=0.002)
    assert opamp.offset_sigma(design, op) * 1e3 == pytest.approx(1.120, abs=0.003)


def test_pole_zero_cancellation_value(design, op):
    figures = opamp.model(design, op, TT)
    # (1 + C2/Cc)/gm6 = (1 + 2.06/0.6)/1m = 4433 ohm
    assert figures["rz_cancel_simple_ohm"] == pytest.approx(4433.3, rel=0.002)
    # 1/gm6 + 1/(2 pi Cc p2) = 1000 + 4468 ohm
    assert figures["rz_cancel_ohm"] == pytest.approx(5468.0, rel=0.003)
