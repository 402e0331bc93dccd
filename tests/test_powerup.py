"""Comparisons of settled levels against the operating point"""

import pytest

from powerup.__main__ import free_against_held, mode_figure, mode_folder_name, parse_mode
from powerup.ramp import distances_mv
from powerup.settle import SettleError


def test_free_against_held_reads_both_sides():
    held = "vout_v = 0.600\ninn2_v = 0.450\nvout_injected_v = 0.600\n"
    free = "vout_v = 0.6125\ninn2_v = 0.449\nvout_injected_v = 0.6195\n"
    figures = dict(line.split(" = ") for line in free_against_held(held, free).strip().split("\n"))
    assert float(figures["freedc_mv"]) == pytest.approx(12.5)
    assert float(figures["dvout_per_fa_mv"]) == pytest.approx(7.0)
    assert figures["inn2_free_v"] == "0.449"
    assert figures["inn2_held_v"] == "0.450"


def test_free_below_held_reads_a_positive_distance():
    figures = free_against_held("vout_v = 0.62\nvout_injected_v = 0.62\n", "vout_v = 0.60\nvout_injected_v = 0.61\n")
    assert "freedc_mv = 20" in figures


@pytest.mark.parametrize("free", ["inn2_v = 0.45\n", "vout_v = nan?\nvout_injected_v = 0.6\n", ""])
def test_free_run_without_vout_fails(free):
    with pytest.raises(SettleError):
        free_against_held("vout_v = 0.6\nvout_injected_v = 0.6\n", free)


def test_ramp_distances_take_each_node_against_its_own_level():
    reference = {"xdut.xs1.inn": 0.45, "xdut.xs1.inp": 0.45, "xdut.out1": 0.45, "vout": 0.62}
    levels = {"xdut.xs1.inn": 0.452, "xdut.xs1.inp": 0.449, "xdut.out1": 0.47, "vout": 0.61}
    distances = distances_mv(levels, reference)
    assert distances["inn1"] == pytest.approx(2)
    assert distances["inp1"] == pytest.approx(1)
    assert distances["out1"] == pytest.approx(20)
    assert distances["vout"] == pytest.approx(10)


def test_ramp_distance_needs_every_node():
    with pytest.raises(SettleError):
        distances_mv({"vout": 0.6}, {"vout": 0.6, "xdut.out1": 0.45, "xdut.xs1.inn": 0.45, "xdut.xs1.inp": 0.45})


def test_mode_folder_names_each_pin():
    assert mode_folder_name(["refbuf_pin=1"]) == "refbuf_pin_1"
    assert mode_folder_name(["gain_pin=1", "band_pin=0"]) == "gain_pin_1_band_pin_0"


@pytest.mark.parametrize("pin", ["refbuf=1", "refbuf_pin=0.5", "refbuf_pin=1; .end", ""])
def test_mode_that_is_not_a_pin_level_fails(pin):
    with pytest.raises(SettleError):
        mode_folder_name([pin])


def test_mode_reads_name_and_pins():
    assert parse_mode("1100_4k7:gain_pin=1,band_pin=1") == ("1100_4k7", ["gain_pin=1", "band_pin=1"])
    assert parse_mode("refbuf_pin=1") == ("", ["refbuf_pin=1"])


@pytest.mark.parametrize("text", ["", "1100:", "1100:gain_pin=2", "4k7:band=1", "a b:gain_pin=1"])
def test_garbled_modes_fail(text):
    with pytest.raises(SettleError):
        parse_mode(text)


def test_mode_goes_before_the_unit():
    assert mode_figure("gain_db", "1100") == "gain_1100_db"
    assert mode_figure("pm_deg", "1100_4k7") == "pm_1100_4k7_deg"
    assert mode_figure("code", "4k7") == "code_4k7"
