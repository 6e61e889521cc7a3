"""Loop-gain measurement: phase margin, unity gain and DC gain."""

import numpy as np
import pytest

from ifcounter.measure import MeasureError
from ifcounter.measure.loop import LEVELS_PCT, curve, loop_figures, main


def two_pole(dc_gain, first_pole, second_pole):
    """Loop gain A0/((1 + s/p1)(1 + s/p2)) on the deck's grid."""
    frequency = np.logspace(0, 9, 181)
    gain = dc_gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def exact_margin(dc_gain, first_pole, second_pole):
    """Phase margin and unity-gain frequency of the same loop, solved on a fine grid."""
    frequency = np.logspace(0, 9, 200001)
    gain = dc_gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    k = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[k])), frequency[k]


def test_known_margin():
    print("checking a two-pole loop against its solved margin")
    margin, unity = exact_margin(200, 1e3, 300e3)
    figures = loop_figures({2: two_pole(200, 1e3, 300e3)})
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_khz"] == pytest.approx(unity / 1e3, rel=0.02)
    assert figures["dc_gain_db"] == pytest.approx(46.02, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_level_is_taken(order):
    print(f"checking the worst margin is picked, order {order}")
    poor = two_pole(300, 1e3, 250e3)
    good = two_pole(100, 1e3, 2e6)
    curves = dict(zip((2, 100)[::order], (poor, good)[::order]))
    figures = loop_figures(curves)
    assert figures["pm_deg"] == pytest.approx(exact_margin(300, 1e3, 250e3)[0], abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(40.0, abs=0.01)


def test_positive_feedback_fails():
    print("checking that a loop of the wrong sign is refused")
    frequency, gain_db, phase_deg = two_pole(200, 1e3, 300e3)
    with pytest.raises(MeasureError):
        loop_figures({2: (frequency, gain_db, phase_deg + 180)})


def test_no_unity_crossing_fails():
    print("checking that a loop gain that never reaches unity is refused")
    frequency, gain_db, phase_deg = two_pole(1e9, 1e10, 1e11)
    with pytest.raises(MeasureError):
        loop_figures({2: (frequency, gain_db, phase_deg)})


def injection_table(dc_gain, first_pole, second_pole, source_ohm, load_farad):
    """Injection ratios of a two-pole loop whose break sees a resistive source and a capacitive load.

    The forward path is an ideal gain behind source_ohm, and the load is load_farad, so the true
    loop gain is the forward gain times Z2 / (Z1 + Z2).
    """
    frequency = np.logspace(0, 9, 181)
    s = 2j * np.pi * frequency
    forward = dc_gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    source = np.full_like(s, source_ohm)
    load = 1 / (s * load_farad)
    voltage_ratio = forward + source / load
    current_ratio = (load + forward * load) / source
    true_gain = forward * load / (source + load)
    columns = {
        "frequency": frequency,
        "tv_re": voltage_ratio.real, "tv_im": voltage_ratio.imag,
        "ti_re": current_ratio.real, "ti_im": current_ratio.imag,
    }
    return columns, true_gain


def test_middlebrook_rule_recovers_loop_gain():
    print("checking the combined injections against the true loop gain of a loaded break")
    columns, true_gain = injection_table(200, 1e3, 300e3, 1e6, 0.25e-12)
    frequency, gain_db, phase_deg = curve(columns)
    assert np.allclose(gain_db, 20 * np.log10(np.abs(true_gain)), atol=1e-6)
    assert np.allclose(phase_deg, np.degrees(np.unwrap(np.angle(true_gain))), atol=1e-6)


def test_voltage_ratio_alone_is_not_taken():
    print("checking that a loaded break makes the voltage ratio alone read a different gain")
    columns, true_gain = injection_table(200, 1e3, 300e3, 1e6, 0.25e-12)
    voltage_ratio = columns["tv_re"] + 1j * columns["tv_im"]
    assert np.max(np.abs(voltage_ratio / true_gain - 1)) > 0.5
    assert np.max(np.abs(np.abs(voltage_ratio / true_gain) - 1)) > 0.1


def test_rule_is_symmetric_and_sign_is_checked():
    print("checking that the rule treats both ratios alike and refuses a voltage ratio of the wrong sign")
    columns, true_gain = injection_table(200, 1e3, 300e3, 1e6, 0.25e-12)
    right = loop_figures({2: curve(columns)})
    swapped = dict(columns, tv_re=columns["ti_re"], tv_im=columns["ti_im"], ti_re=columns["tv_re"], ti_im=columns["tv_im"])
    assert loop_figures({2: curve(swapped)})["pm_deg"] == pytest.approx(right["pm_deg"], abs=1e-6)
    flipped = dict(columns, tv_re=-columns["tv_re"], tv_im=-columns["tv_im"])
    with pytest.raises(MeasureError):
        loop_figures({2: curve(flipped)})


def test_levels_from_tables(tmp_path, monkeypatch, table, capsys):
    print("checking that the bench tables give the worst level's margin")
    for level in LEVELS_PCT:
        columns, _ = injection_table(200 if level != 5 else 400, 1e3, 300e3, 1e6, 0.25e-12)
        table(f"loop_{level}.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    out = capsys.readouterr().out
    expected = loop_figures({5: curve(injection_table(400, 1e3, 300e3, 1e6, 0.25e-12)[0])})["pm_deg"]
    assert f"pm_deg = {expected:.6g}" in out


def test_missing_level_fails(tmp_path, monkeypatch, table):
    print("checking that a missing level fails")
    for level in LEVELS_PCT[:-1]:
        columns, _ = injection_table(200, 1e3, 300e3, 1e6, 0.25e-12)
        table(f"loop_{level}.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        main()


def test_garbled_table_fails(tmp_path, monkeypatch):
    print("checking that a garbled table fails")
    for level in LEVELS_PCT:
        (tmp_path / f"loop_{level}.dat").write_text("frequency tv_re tv_im ti_re ti_im\n1 40 x 1 1\n2 39 -1 1 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        main()
