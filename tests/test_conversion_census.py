import pytest

from sim import conversion_census as census

PERIOD_NS = 1e9 / 1.05e6


def log_at(*times_ns):
    return "\n".join(f"OSDI(debug) n.x1: PSPWILD PSP103VA t={t * 1e-9:.9e} vgpsi=5" for t in times_ns)


def test_wild_evaluations_fall_in_their_windows():
    counts = census.wild_windows(log_at(10 * PERIOD_NS + 6.5, 10 * PERIOD_NS + 6.6, 3 * PERIOD_NS + 481.0,
                                        5 * PERIOD_NS + 1.0, 7 * PERIOD_NS + 300.0, 0.003))
    assert counts == {"rise 0-4 ns": 1, "rise 4-20 ns": 2, "fall 0-4 ns": 0, "fall 4-20 ns": 1, "elsewhere": 1}


def test_rise_and_fall_are_told_apart():
    rise = census.wild_windows(log_at(2 * PERIOD_NS + 2.0))
    fall = census.wild_windows(log_at(2 * PERIOD_NS + PERIOD_NS / 2 + 2.0))
    assert rise["rise 0-4 ns"] == 1 and rise["fall 0-4 ns"] == 0
    assert fall["fall 0-4 ns"] == 1 and fall["rise 0-4 ns"] == 0


def test_clock_keeps_its_levels_and_adds_corners():
    text = census.variant_clock("grid:4:6:1")
    assert text.count("{1*vdd}") == census.variant_clock("corners:4,5,6").count("{1*vdd}")
    assert " 5n {1*vdd}" in text and "{period/2+5e-9} {0*vdd}" in text
    assert text.startswith("vclk clk_source 0 pwl(0n {0*vdd}") and text.endswith("{period} {0*vdd}) r=0\n")


def test_corners_before_each_edge_keep_the_level_ahead_of_it():
    text = census.variant_clock("pre:0.5")
    assert "{period/2-0.5e-9} {1*vdd}" in text
    assert "{period-0.5e-9} {0*vdd} {period} {0*vdd}" in text
    assert text.index("{period/2-0.5e-9}") < text.index("{period/2} {1*vdd}")


@pytest.mark.parametrize("variant", ["grid:4:3:1", "grid:a:b:c", "corners:x", "ladder", "pre:", "pre:x", "prefine:3:2:0.1"])
def test_garbled_variants_fail(variant):
    with pytest.raises(SystemExit):
        census.variant_clock(variant)


@pytest.mark.parametrize("variant", ["deck@chgtol", "deck@chgtol=1e-16;rm", "deck@=1"])
def test_garbled_options_fail(variant):
    with pytest.raises(SystemExit):
        census.census(variant, 1, 1)
