import numpy as np
import pytest

from dolmen import datasheet, measure
from tests.test_conversion import synthetic_run
from tests.test_conversion_retry import write_run


def test_cycle_current_follows_the_switch_off():
    run = synthetic_run(0.25, int1_on_ua=19.0, int1_off_ua=7.0)
    cycles, current = datasheet.cycle_current_ua(run, "fast")
    assert cycles[0] == -3 and cycles[-1] == 127
    assert current[cycles < 64] == pytest.approx(19.0, rel=5e-3)
    assert current[cycles >= 64] == pytest.approx(7.0, rel=5e-3)


def test_earliest_try_that_ran_is_read(tmp_path):
    for name, log in (("try0", "Timestep too small; time = 1e-5\n"), ("try1", "ran\n"), ("try2", "ran\n")):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "run.log").write_text(log)
        (folder / "conversion.txt").write_text("time\n0\n")
    assert datasheet.ran_folder(tmp_path).name == "try1"


def test_case_without_a_record_fails(tmp_path):
    (tmp_path / "try0").mkdir()
    (tmp_path / "try0" / "run.log").write_text("ran\n")
    with pytest.raises(measure.MeasureError):
        datasheet.ran_folder(tmp_path)


def test_dc_points_read_each_conversion(tmp_path):
    for index, vin in enumerate((-0.7, -0.25, 0.25, 0.7)):
        folder = tmp_path / f"dc{index}" / "try0"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("ran\n")
        write_run(folder / "conversion.txt", synthetic_run(vin))
    points = datasheet.dc_points(tmp_path)
    assert points[:, 0] == pytest.approx([-0.7, -0.25, 0.25, 0.7])
    assert points[:, 1] == pytest.approx(points[:, 0], abs=0.7e-3)


def test_sweep_reader_sorts_and_rejects_garbage(tmp_path):
    good = tmp_path / "sweep.csv"
    good.write_text("speed,input_v,estimate_v\nfast,0.5,0.4999\nfast,-0.5,-0.5001\nslow,0.1,0.1\n")
    sweep = datasheet.read_sweep(good)
    assert sweep["fast"][:, 0] == pytest.approx([-0.5, 0.5])
    bad = tmp_path / "bad.csv"
    bad.write_text("speed,input_v,estimate_v\nfast,0.5,oops\n")
    with pytest.raises(measure.MeasureError):
        datasheet.read_sweep(bad)
    empty = tmp_path / "empty.csv"
    empty.write_text("speed,input_v,estimate_v\n")
    with pytest.raises(measure.MeasureError):
        datasheet.read_sweep(empty)


def test_sweep_reader_keeps_the_rows_without_offset(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("speed,offset_v,input_v,estimate_v\nfast,-0.0010,0.5,0.499\nfast,0.0000,0.5,0.5002\n"
                    "fast,0.0010,0.5,0.501\nfast,0.0000,-0.5,-0.5\n")
    sweep = datasheet.read_sweep(path)
    assert sweep["fast"][:, 1] == pytest.approx([-0.5, 0.5002])
    path.write_text("speed,offset_v,input_v,estimate_v\nfast,zero,0.5,0.5\n")
    with pytest.raises(measure.MeasureError):
        datasheet.read_sweep(path)


def test_spectrum_puts_a_full_scale_sine_at_0_dbfs():
    n = np.arange(256)
    full = datasheet.spectrum_db(0.8 * np.sin(2 * np.pi * 13 * n / 256))
    half = datasheet.spectrum_db(0.4 * np.sin(2 * np.pi * 13 * n / 256))
    assert full[13] == pytest.approx(0.0, abs=1e-6)
    assert half[13] == pytest.approx(-6.02, abs=0.01)
    assert np.argmax(half) == 13


def test_sine_record_reads_a_model_run(tmp_path):
    (tmp_path / "sine_slow").mkdir()
    codes = [1000 * (i % 7) for i in range(256)]
    (tmp_path / "sine_slow" / "out.txt").write_text("\n".join(map(str, codes)) + "\nx1_peak 0.1\nx2_peak 0.1\n")
    (tmp_path / "model.params").write_text(open("tests/cases/model_ideal.params").read())
    values = datasheet.sine_record(tmp_path, "slow")
    assert values[1] == pytest.approx(0.96 * 1000 / (512 * 513 / 2))
    (tmp_path / "sine_slow" / "out.txt").write_text("\n".join(map(str, codes[:100])) + "\nx1_peak 0.1\nx2_peak 0.1\n")
    with pytest.raises(measure.MeasureError):
        datasheet.sine_record(tmp_path, "slow")


LIMITS = {"spec": [
    {"name": "inl", "figure": "adc_dc.inl_pct", "max": 0.05, "unit": "% FS"},
    {"name": "sndr_slow", "figure": "model_sndr.sndr_slow_db", "min": 80, "unit": "dB"},
    {"name": "power", "figure": "adc_power.power_uw", "max": 50, "unit": "uW", "corners": ["tt"]},
]}


def test_performance_rows_pick_the_worst_in_either_order(tmp_path):
    for order in ((0.01, 0.04), (0.04, 0.01)):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n"
                        f"inl,tt,{order[0]},% FS,schematic\ninl,tt sample 2,{order[1]},% FS,schematic\n"
                        "inl,slow_cold,0.07,% FS,schematic\n"
                        "sndr_slow,tt,87.4,dB,extracted\nsndr_slow,fast_hot,79.0,dB,extracted\n"
                        "sndr_slow,fast_hot,85.0,dB,extracted\npower,tt,22.4,uW,schematic\n")
        rows = {r[0].split()[0]: r for r in datasheet.performance_rows(datasheet.read_values(path), LIMITS)}
        assert rows["inl"][2] == "0.04 (2 samples)"
        assert rows["inl"][3] == "0.07 unmet"
        assert rows["inl"][4] == "no value"
        assert rows["sndr_slow"][4] == "79 (2 samples) unmet"
        assert rows["sndr_slow"][5] == "model, block runs on the extracted"
        assert rows["power"][3] == "not run"


def test_values_table_rejects_garbage(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninl,tt,oops,% FS,schematic\n")
    with pytest.raises(measure.MeasureError):
        datasheet.read_values(path)
    path.write_text("name,value\ninl,0.1\n")
    with pytest.raises(measure.MeasureError):
        datasheet.read_values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(measure.MeasureError):
        datasheet.read_values(path)
