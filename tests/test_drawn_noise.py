import math

import pytest

from dolmen import drawn_noise, null_noise
from dolmen.measure import MeasureError

CS = drawn_noise.mim(12.97, 12.97)
CD = drawn_noise.mim(5.77, 5.77)


def slice_lines(index, wire_p_ff, wire_n_ff, own_ground_ff=7.0):
    s = f"xs{index}"
    return [
        f"X{index}0 {s}_ctp {s}_cbp cap_cmim l=12.97u w=12.97u",
        f"X{index}1 {s}_ctp {s}_xdac_cdp cap_cmim l=5.77u w=5.77u",
        f"X{index}2 {s}_ctn {s}_cbn cap_cmim l=12.97u w=12.97u",
        f"X{index}3 {s}_xdac_cdn {s}_ctn cap_cmim w=5.77u l=5.77u",
        f"Cw{index}0 VSS {s}_ctp {wire_p_ff * 0.75:g}f",
        f"Cw{index}1 {s}_ctp xs9_other {wire_p_ff * 0.25 * 1e-15:.6e}",
        f"Cw{index}2 {s}_ctn VSS {wire_n_ff}e-15",
        f"Cw{index}3 {s}_vgp {s}_ctp {own_ground_ff}e-15",
        f"Cw{index}4 {s}_ctn {s}_vgn {own_ground_ff}f",
        f"Cw{index}5 {s}_vgp VSS 20f",
    ]


def netlist(wires, own_ground_ff=7.0):
    lines = ["* int1, extracted", ".subckt int1 A B"]
    for index, (p, n) in enumerate(wires):
        lines += slice_lines(index, p, n, own_ground_ff)
    return "\n".join(lines + [".ends"]) + "\n"


EVEN = [(60.0, 60.0)] * 4


def test_mim_of_cs_is_254_ff():
    assert CS == pytest.approx(254.4e-15, rel=1e-3)
    assert CD == pytest.approx(50.86e-15, rel=1e-3)


def test_values_with_and_without_suffix():
    assert drawn_noise.value("4.205e-17") == pytest.approx(4.205e-17)
    assert drawn_noise.value("42.05f") == pytest.approx(4.205e-14)
    assert drawn_noise.value("12.97u") == pytest.approx(12.97e-6)


def test_top_plate_wiring_leaves_out_the_own_virtual_ground():
    plates = drawn_noise.top_plates(netlist(EVEN, own_ground_ff=30.0))
    assert sorted(plates) == [(i, side) for i in range(4) for side in "np"]
    for plate in plates.values():
        assert plate["wire"] == pytest.approx(60e-15, rel=1e-6)
        assert plate["cs"] == pytest.approx(CS)
        assert plate["cd"] == pytest.approx(CD)


def test_wiring_between_summing_nodes_counts_by_side():
    lines = netlist(EVEN).splitlines()[:-1] + [
        "Cx1 xs0_ctp xs1_ctp 14f",
        "Cx2 xs2_vgp xs0_ctp 3f",
        "Cx3 xs0_ctp xs0_ctn 1f",
        "Cx4 xs3_vgn xs0_ctp 2f",
        "Cx5 xs1_ctn xs2_ctn 9f",
        ".ends",
    ]
    plates = drawn_noise.top_plates("\n".join(lines))
    assert plates[(0, "p")]["wire"] == pytest.approx((60 + 2 * 1 + 2 * 2) * 1e-15, rel=1e-6)
    assert plates[(0, "n")]["wire"] == pytest.approx((60 + 2 * 1) * 1e-15, rel=1e-6)
    assert plates[(1, "n")]["wire"] == pytest.approx(60e-15, rel=1e-6)
    assert plates[(1, "p")]["wire"] == pytest.approx(60e-15, rel=1e-6)


def test_gain_of_known_plates():
    plates = drawn_noise.top_plates(netlist(EVEN))
    expected = (CS + CD + 60e-15) / CS
    assert drawn_noise.noise_gain(plates) == pytest.approx(expected, rel=1e-6)
    assert 1.43 < expected < 1.44
    assert drawn_noise.ktc_scale(plates) == pytest.approx(math.sqrt((CS + CD + 60e-15) / (CS + CD)))


def test_unequal_slices_take_the_rms_in_any_order():
    wires = [(40.0, 60.0), (80.0, 80.0), (20.0, 20.0), (100.0, 60.0)]
    gains = [(CS + CD + (p + n) / 2 * 1e-15) / CS for p, n in wires]
    expected = math.sqrt(sum(g * g for g in gains) / 4)
    for order in (wires, wires[::-1], wires[1:] + wires[:1]):
        plates = drawn_noise.top_plates(netlist(order))
        assert drawn_noise.noise_gain(plates) == pytest.approx(expected, rel=1e-9)


def test_drawn_noise_of_known_terms():
    plates = drawn_noise.top_plates(netlist(EVEN))
    gain = (CS + CD + 60e-15) / CS
    scale = math.sqrt((CS + CD + 60e-15) / (CS + CD))
    terms = dict(ota_slice_uv=18.0, ktc_uv=8.0, null_slice_uv=10.0)
    expected = math.sqrt((gain / 2 * 18.0) ** 2 + (scale * 8.0) ** 2 + (gain / 2 * 10.0) ** 2)
    assert drawn_noise.drawn_noise(terms, plates) == pytest.approx(expected, rel=1e-9)
    assert drawn_noise.drawn_noise(terms, plates) > null_noise.input_noise(18.0, 8.0, 10.0)


def test_input_noise_takes_a_gain():
    assert null_noise.input_noise(10.0, 0.0, 0.0, gain=2.0) == pytest.approx(10.0)
    assert null_noise.input_noise(0.0, 0.0, 4.0, gain=1.5) == pytest.approx(3.0)
    for gain in (0.5, float("nan")):
        with pytest.raises(MeasureError):
            null_noise.input_noise(10.0, 0.0, 0.0, gain=gain)


@pytest.mark.parametrize("text", [
    "* a schematic\nXOTA a b c ota1\n",
    netlist(EVEN).replace("Cw", "*Cw"),
    netlist(EVEN).replace("xs2_ctp xs2_cbp cap_cmim", "xs2_ctp xs2_cbq cap_cmim"),
    netlist(EVEN).replace("xs1_ctp xs1_xdac_cdp cap_cmim", "xs1_cdp xs1_xdac_cdp cap_cmim"),
    netlist(EVEN).replace("Cw10 VSS xs1_ctp 45f", "Cw10 VSS xs1_ctp 45q"),
    netlist(EVEN).replace("Cw32 xs3_ctn VSS 60.0e-15", "Cw32 xs3_ctn VSS -60.0e-15"),
    netlist(EVEN).replace("l=12.97u w=12.97u", "l=12.97u"),
])
def test_missing_or_garbled_netlist_fails(text):
    with pytest.raises(MeasureError):
        plates = drawn_noise.top_plates(text)
        drawn_noise.noise_gain(plates)


def test_three_slices_fail():
    plates = drawn_noise.top_plates(netlist(EVEN[:3]))
    with pytest.raises(MeasureError):
        drawn_noise.noise_gain(plates)


def test_one_sided_slice_fails():
    text = "\n".join(line for line in netlist(EVEN).splitlines() if "xs2_ctn" not in line)
    with pytest.raises(MeasureError):
        drawn_noise.top_plates(text)


def test_deck_takes_the_header_and_netlist_before_the_bench():
    text = drawn_noise.deck("/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "XDUT gp gn op on op on vcm vcm vcm ib 0 vdd1 0 ota1" in lines
    assert not lines[0].startswith(".")


def test_missing_deck_output_fails(tmp_path):
    (tmp_path / "run.log").write_text("ota_slice_uv = 20\nktc_uv = 5\n")
    with pytest.raises(MeasureError):
        null_noise.figures(tmp_path)


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        drawn_noise.main()
