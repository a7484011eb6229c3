import numpy as np
import pytest

from dolmen import blockruns, conversion, measure
from tests.test_measure import ideal_bits

PERIOD = conversion.PERIOD
VDD = 1.2


def synthetic_run(vin, speed="fast", int1_on_ua=19.0, int1_off_ua=None, dout=None, drop=None):
    """Waveforms of one ideal conversion sampled every 10 ns, as the deck writes them."""
    s = conversion.SPEEDS[speed]
    m, reset = s["m"], s["reset"]
    time = np.arange(0, conversion.stop_time(speed), 10e-9)
    first = (2 + reset) * PERIOD
    bits = ideal_bits(vin, m)
    code = measure.coi2_code(bits, m) if dout is None else dout

    run = {"time": time}
    run["v(clk)"] = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    run["v(rst)"] = np.where(time < first, VDD, 0.0)
    cycle = np.floor((time - first) / PERIOD).astype(int)
    bit_wave = np.zeros_like(time)
    for k, b in enumerate(bits):
        # decision k is valid from the middle of cycle k to the middle of cycle k + 1
        held = (time >= first + (k + 0.5) * PERIOD) & (time < first + (k + 1.5) * PERIOD)
        bit_wave[held] = VDD * b
    run["v(bit)"] = bit_wave
    loaded = time >= first + m * PERIOD
    run["v(drdy)"] = np.where(loaded & (time < first + (m + 1) * PERIOD), VDD, 0.0)
    for i in range(conversion.DOUT_BITS):
        run[f"v(d{i})"] = np.where(loaded, VDD * ((code >> i) & 1), 0.0)
    for i in range(4):
        run[f"v(en{i})"] = np.full_like(time, VDD)
    run["v(xadc.yp)"] = 0.6 + 0.05 * np.sin(time / PERIOD)
    run["v(xadc.yn)"] = 0.6 - 0.05 * np.sin(time / PERIOD)
    current = np.full_like(time, int1_on_ua)
    if int1_off_ua is not None:
        current[(cycle >= m // 2)] = int1_off_ua
    run["i(vvdd1)"] = -1e-6 * current
    run["i(vvdda)"] = np.full_like(time, -4e-6)
    run["i(vvddd)"] = np.full_like(time, -2e-6)
    for pin, volts in (("vrefp", 1.0), ("vrefn", 0.2), ("vcm", 0.6)):
        run[f"v({pin})"] = np.full_like(time, volts)
        run[f"i(v{pin})"] = np.full_like(time, -1e-6 if pin == "vrefp" else 0.0)
    run["v(ibias)"] = np.full_like(time, 0.5)
    if drop:
        del run[drop]
    return run


def test_decodes_known_input():
    r = conversion.analyse(synthetic_run(0.25), "fast", VDD, 0.96)
    assert r["code"] == r["code_from_bits"]
    assert r["estimate"] == pytest.approx(0.25, abs=0.7e-3)
    assert r["x2_peak_mv"] == pytest.approx(100, rel=0.01)


@pytest.mark.parametrize("vin", [-0.7, 0.7])
def test_sign_of_estimate(vin):
    r = conversion.analyse(synthetic_run(vin), "fast", VDD, 0.96)
    assert r["estimate"] == pytest.approx(vin, abs=0.7e-3)


def test_dout_differing_from_bits_is_seen():
    r = conversion.analyse(synthetic_run(0.25, dout=1234), "fast", VDD, 0.96)
    assert r["code"] == 1234
    assert r["code_from_bits"] != 1234


def test_mean_current_and_power():
    # 19 uA for the first half of the integration cycles and before, 9.5 uA after
    r = conversion.analyse(synthetic_run(0.25, int1_off_ua=9.5), "fast", VDD, 0.96)
    total = 3 + 128
    expected = (19.0 * (3 + 64) + 9.5 * 64) / total
    assert r["int1_ua"] == pytest.approx(expected, rel=0.01)
    full = conversion.analyse(synthetic_run(0.25), "fast", VDD, 0.96)
    assert full["int1_ua"] == pytest.approx(19.0, rel=1e-3)
    # 1.2 V x (19 + 4 + 2) uA, 1 uW from VREFP, 0.5 V x 1 uA into IBIAS
    assert full["power_uw"] == pytest.approx(1.2 * 25 + 1.0 + 0.5, rel=1e-3)


def test_missing_signal_fails():
    with pytest.raises(KeyError):
        conversion.analyse(synthetic_run(0.25, drop="v(drdy)"), "fast", VDD, 0.96)


def test_undecided_bit_fails():
    run = synthetic_run(0.25)
    run["v(bit)"] = np.full_like(run["time"], 0.6)
    with pytest.raises(measure.MeasureError):
        conversion.analyse(run, "fast", VDD, 0.96)


def test_no_reset_fall_fails():
    run = synthetic_run(0.25)
    run["v(rst)"] = np.full_like(run["time"], VDD)
    with pytest.raises(measure.MeasureError):
        conversion.analyse(run, "fast", VDD, 0.96)


def test_read_run_rejects_garbled_file(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text("time v(bit)\n0 1 2\n")
    with pytest.raises(measure.MeasureError):
        conversion.read_run(path)
    with pytest.raises(measure.MeasureError):
        conversion.read_run(tmp_path / "absent.txt")


def with_x1(run, step_uv=0.0, step_cycle=None, after_edge_uv=0.0):
    """A staircase x1 that moves at each rising edge, optionally with one cycle's value offset
    or a disturbance only in the first 5 ns after each edge."""
    run = dict(run)
    time = run["time"]
    cycle = np.floor(time / PERIOD)
    x1 = 1e-3 * np.sin(cycle)
    if step_cycle is not None:
        x1 = x1 + np.where(cycle == step_cycle, 1e-6 * step_uv, 0.0)
    x1 = x1 + np.where((time % PERIOD) < 5e-9, 1e-6 * after_edge_uv, 0.0)
    run["v(xadc.xp)"] = 0.6 + x1 / 2
    run["v(xadc.xn)"] = 0.6 - x1 / 2
    return run


def fine_run(vin=0.25):
    run = synthetic_run(vin)
    time = np.arange(0, run["time"][-1], 0.5e-9)
    return {name: np.interp(time, run["time"], values) if name != "time" else time
            for name, values in run.items()}


def test_x1_difference_finds_one_cycle_in_either_order():
    base = fine_run()
    a = with_x1(base)
    b = with_x1(base, step_uv=37.0, step_cycle=40)
    assert conversion.x1_difference_uv(a, b, "fast") == pytest.approx(37.0, abs=0.5)
    assert conversion.x1_difference_uv(b, a, "fast") == pytest.approx(37.0, abs=0.5)
    assert conversion.x1_difference_uv(a, a, "fast") == pytest.approx(0.0, abs=1e-9)


def test_x1_is_read_before_the_rising_edge():
    base = fine_run()
    a = with_x1(base)
    b = with_x1(base, after_edge_uv=500.0)
    assert conversion.x1_difference_uv(a, b, "fast") < 1.0


def test_x1_difference_needs_its_columns_and_the_whole_run():
    base = with_x1(fine_run())
    missing = dict(base)
    del missing["v(xadc.xn)"]
    with pytest.raises(measure.MeasureError):
        conversion.x1_difference_uv(base, missing, "fast")
    short = {name: values[: len(values) // 2] for name, values in base.items()}
    with pytest.raises(measure.MeasureError):
        conversion.x1_difference_uv(base, short, "fast")


def test_deck_on_the_extracted_int1(tmp_path):
    netlist = tmp_path / "cells.spice"
    flat = "".join(f"X{i} xs{i}_hp xs{i}_hn xs{i}_mq VSS sg13_lv_nmos\n" for i in range(4))
    netlist.write_text(".subckt int1 A B\n" + flat + ".ends int1\n")
    text = conversion.deck(0.25, "fast", True, "header.spice", str(netlist), int1_schematic=False)
    assert "cells/int1.spice" not in text and "cells/int1_slice.spice" not in text
    assert "v(xadc.xint1.xs3_hn)" in text and "xint1.xs3.hn" not in text
    # the schematic deck keeps its own int1
    text = conversion.deck(0.25, "fast", True, "header.spice", str(netlist))
    assert "cells/int1.spice" in text and "v(xadc.xint1.xs3.hn)" in text


def test_deck_on_an_extraction_without_the_probed_nets_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt int1 A B\nX0 xs0_mq A B VSS sg13_lv_nmos\n.ends int1\n")
    with pytest.raises(blockruns.BlockRunError):
        conversion.deck(0.25, "fast", True, "header.spice", str(netlist), int1_schematic=False)
