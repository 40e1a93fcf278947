import numpy as np
import pytest

from jabfwd import divider

PERIOD = 125e-12


# WAVEFORM HELPERS

def toggles(triggers, delay, every=1):
    """Output transitions of a divider that toggles on every `every`-th trigger."""
    return np.asarray(triggers)[every - 1::every] + delay


def square(t, transitions, low, high, edge=4e-12):
    """Starts low and changes level at each transition, with linear edges centred on it."""
    points_t = [t[0]]
    points_v = [low]
    level = low
    for time in transitions:
        new = high if level == low else low
        points_t += [time - edge / 2, time + edge / 2]
        points_v += [level, new]
        level = new
    points_t.append(t[-1])
    points_v.append(level)
    return np.interp(t, points_t, points_v)


def write_chain(path, stop=20e-9, step=2e-12):
    """A chain trace with d1 30 ps, d2 40 ps, c2c 250 ps, t2 150 ps and fb 400 ps behind their clocks."""
    t = np.arange(0, stop, step)
    falls_in = (np.arange(int(stop / PERIOD)) + 0.5) * PERIOD
    d1 = toggles(falls_in, 30e-12)
    d2 = toggles(d1[1::2], 40e-12)
    c2c = d2 + 250e-12
    t2 = toggles(c2c[0::2], 150e-12)
    fb = toggles(t2[0::2], 400e-12, every=2)

    ck = 0.4 * np.sin(2 * np.pi * t / PERIOD)
    d1p = square(t, d1, 0.0, 0.3)
    d2p = square(t, d2, 0.0, 0.3)
    columns = {
        "time": t,
        "v(ckp)": 0.5 + ck / 2,
        "v(ckn)": 0.5 - ck / 2,
        "v(xchain.d1p)": 0.85 + d1p - 0.15,
        "v(xchain.d1n)": 0.85 - d1p + 0.15,
        "v(xchain.d2p)": 0.85 + d2p - 0.15,
        "v(xchain.d2n)": 0.85 - d2p + 0.15,
        "v(xchain.c2c)": square(t, c2c, 0.0, 1.0),
        "v(xchain.t2)": square(t, t2, 0.0, 1.0),
        "v(fb)": square(t, fb, 0.0, 1.0),
    }
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path / "divchain.dat", "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, table, fmt="%.9e")


LOG = """
i_div1              =  3.000000e-03 from=  1.000000e-08 to=  3.000000e-08
ib_div1             =  2.000000e-05 from=  1.000000e-08 to=  3.000000e-08
i_div2              =  1.500000e-03 from=  1.000000e-08 to=  3.000000e-08
ib_div2             =  2.000000e-05 from=  1.000000e-08 to=  3.000000e-08
i_c2c               =  2.000000e-04 from=  1.000000e-08 to=  3.000000e-08
ib_c2c              =  2.000000e-05 from=  1.000000e-08 to=  3.000000e-08
i_tspc2             =  5.000000e-05 from=  1.000000e-08 to=  3.000000e-08
i_div4              =  6.000000e-05 from=  1.000000e-08 to=  3.000000e-08
"""


# RATIO

def test_ratio_counts_input_cycles():
    inputs = np.arange(200) * 1e-9
    assert divider.ratio(inputs, inputs[3::32] + 0.2e-9) == 32
    assert divider.ratio(inputs, inputs[3::16] + 0.2e-9) == 16


def test_ratio_rejects_an_uneven_count():
    inputs = np.arange(200) * 1e-9
    outputs = np.delete(inputs[3::32], 2) + 0.2e-9
    with pytest.raises(ValueError, match="input cycles"):
        divider.ratio(inputs, outputs)


@pytest.mark.parametrize("outputs", [[], [5e-9], [5e-9, np.nan], [6e-9, 5e-9]])
def test_ratio_rejects_bad_edges(outputs):
    with pytest.raises(ValueError):
        divider.ratio(np.arange(100) * 1e-9, outputs)


# DUTY

def test_duty_of_a_known_square():
    t = np.arange(0, 20e-9, 1e-12)
    high = (t % 1e-9) < 0.3e-9
    assert divider.duty(t, high.astype(float), 0.5) == pytest.approx(0.3, abs=0.002)
    assert divider.duty(t, (~high).astype(float), 0.5) == pytest.approx(0.7, abs=0.002)


def test_duty_needs_cycles():
    t = np.arange(0, 1.5e-9, 1e-12)
    with pytest.raises(ValueError):
        divider.duty(t, ((t % 1e-9) < 0.5e-9).astype(float), 0.5)


def test_duty_rejects_a_glitch():
    t = np.arange(0, 5e-9, 1e-12)
    v = ((t % 1e-9) < 0.5e-9).astype(float)
    v[(t > 2.1e-9) & (t < 2.15e-9)] = 0.0
    with pytest.raises(ValueError, match="periods"):
        divider.duty(t, v, 0.5)


# DELAY

def test_stage_delay_from_the_latest_clock():
    clocks = np.arange(40) * 1e-9
    assert divider.stage_delay(clocks, clocks[1::2] + 0.2e-9) == pytest.approx(0.2e-9)
    assert divider.stage_delay(clocks, clocks[1::2] - 0.2e-9) == pytest.approx(0.8e-9)


def test_stage_delay_rejects_a_spread():
    clocks = np.arange(40) * 1e-9
    outputs = clocks[1::2] + np.where(np.arange(20) % 2, 0.1e-9, 0.7e-9)
    with pytest.raises(ValueError, match="spread"):
        divider.stage_delay(clocks, outputs)


def test_stage_delay_needs_a_following_edge():
    with pytest.raises(ValueError):
        divider.stage_delay([5e-9, 6e-9], [1e-9, 2e-9])


# WHOLE CHAIN

def test_figures_of_a_synthetic_chain(tmp_path):
    write_chain(tmp_path)
    results = divider.figures(tmp_path, LOG, 1.2, 0.5, settle=2e-9)

    assert results["divchain.ratio"] == 32
    assert results["divchain.div1_ratio"] == 2
    assert results["divchain.div2_ratio"] == 2
    assert results["divchain.c2c_duty_pct"] == pytest.approx(50, abs=0.5)
    assert results["divchain.delay_d1_ps"] == pytest.approx(30, abs=2)
    assert results["divchain.delay_d2_ps"] == pytest.approx(40, abs=2)
    assert results["divchain.delay_c2c_ps"] == pytest.approx(250, abs=2)
    assert results["divchain.delay_t2_ps"] == pytest.approx(150, abs=2)
    assert results["divchain.delay_fb_ps"] == pytest.approx(400, abs=2)
    assert results["divchain.delay_ps"] == pytest.approx(870, abs=5)
    assert results["divchain.power_div1_mw"] == pytest.approx(1.2 * 3.02, rel=1e-6)
    assert results["divchain.power_c2c_mw"] == pytest.approx(1.0 * 0.2 + 1.2 * 0.02, rel=1e-6)
    assert results["divchain.power_div4_mw"] == pytest.approx(1.0 * 0.06, rel=1e-6)


def test_figures_fail_on_a_missing_measure(tmp_path):
    write_chain(tmp_path)
    log = LOG.replace("i_tspc2", "i_other")
    with pytest.raises(ValueError, match="i_tspc2"):
        divider.figures(tmp_path, log, 1.2, 0.5, settle=2e-9)


def test_figures_fail_without_data(tmp_path):
    with pytest.raises(FileNotFoundError):
        divider.figures(tmp_path, LOG, 1.2, 0.5)
