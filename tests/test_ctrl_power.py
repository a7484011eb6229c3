import pytest

from dolmen import ctrl_power
from dolmen.ctrl_power import PowerError

REPORT = """Annotated 1977 pin activities.
vcd          1977
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.284551e-06 1.154981e-07 3.421921e-08 4.434268e-06  37.2%
Combinational        5.444593e-07 8.113850e-07 6.069588e-08 1.416540e-06  11.9%
Clock                4.655162e-06 1.379505e-06 4.244333e-08 6.077110e-06  50.9%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                9.484174e-06 2.306388e-06 1.373585e-07 1.192792e-05 100.0%
                            79.5%        19.3%         1.2%
"""


def test_power_table_known_answer():
    table = ctrl_power.power_table(REPORT)
    assert table["Total"][3] == pytest.approx(11.92792e-6)
    assert table["Clock"][3] == pytest.approx(6.07711e-6)
    assert table["Sequential"][0] == pytest.approx(4.284551e-6)


def test_total_that_does_not_add_up_fails():
    with pytest.raises(PowerError, match="add up"):
        ctrl_power.power_table(REPORT.replace("1.192792e-05 100.0%", "2.385584e-05 100.0%"))


def test_group_that_does_not_add_up_fails():
    with pytest.raises(PowerError, match="Clock"):
        ctrl_power.power_table(REPORT.replace("6.077110e-06  50.9%", "3.077110e-06  50.9%"))


def test_missing_or_garbled_table_fails():
    with pytest.raises(PowerError):
        ctrl_power.power_table("")
    with pytest.raises(PowerError):
        ctrl_power.power_table(REPORT.replace("Total  ", "Totl   "))


def test_annotation():
    assert ctrl_power.annotated(REPORT) == 1977
    with pytest.raises(PowerError, match="no activity"):
        ctrl_power.annotated(REPORT.replace("unannotated     0", "unannotated    12"))
    with pytest.raises(PowerError, match="missing"):
        ctrl_power.annotated("Annotated 0 pin activities.\n")


def test_dout():
    assert ctrl_power.dout_of("VCD info\ndout = 2150\n$finish\n") == 2150
    assert ctrl_power.dout_of("dout = -2150\n") == -2150
    with pytest.raises(PowerError):
        ctrl_power.dout_of("$finish called\n")
    with pytest.raises(PowerError):
        ctrl_power.dout_of("dout = 2150\ndout = 2151\n")


def test_bench_input_decodes_to_known_code():
    # +0.25 V through the ideal loop gives 2150, as in the reference run of the design notes
    assert ctrl_power.measure.estimate(2150, ctrl_power.M, ctrl_power.VREF) == pytest.approx(0.25, abs=2e-3)
