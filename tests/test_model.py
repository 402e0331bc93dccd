"""Channel model on synthetic block figures with known answers"""

import math

import numpy as np
import pytest

from model.blocks import BlockError, BlockFigures, deck_failure, mode_figures, read_figures, read_table, stage2_start
from model.channel import ChannelModel, Mismatch, ModelError
from model.mismatch import Spread, predict_yield
from sim.netlist import NetlistError, capacitor_units, gate_count, pr2_replica_units, si_value, subcircuits

N_UT = 0.030
PER_CODE_PA = 0.8
UNIT_AT_100_PS = 2 * math.pi * 4.0  # 1 Hz across 4 pF at code 100


def flat(value):
    freq = np.logspace(-1, 8, 91)
    return freq, np.full(freq.size, value, dtype=complex)


def single_pole(dc_gain, pole_hz):
    freq = np.logspace(-1, 8, 91)
    return freq, dc_gain / (1 + 1j * freq / pole_hz)


def figures(loop1=None, loop2=None, vos1_mv=0.0, c1_f=4e-12):
    """Blocks whose replica and unit follow the weak-inversion law, so g grows with code."""
    codes = [1, 2, 4, 8, 16, 32, 64, 128, 255]
    irep = {0: 1e-6} | {code: 1e-6 + PER_CODE_PA * code for code in codes}
    current_at_100 = PER_CODE_PA * 100
    vsg = {code: 0.2 + N_UT * math.log(irep[code] / current_at_100) for code in codes}
    unit_vsg = np.linspace(-0.1, 0.7, 161)
    unit_g = UNIT_AT_100_PS * np.exp((unit_vsg - 0.2) / N_UT)
    noise_freq = np.logspace(2, math.log10(12e3), 40)
    return BlockFigures(vcm_v=0.45, ib1_na=1000.0, ib2_na=250.0, irep_pa=irep, vsg_v=vsg,
                        unit_vsg_v=unit_vsg, unit_g_ps=unit_g, c0_f=44e-12, c1_f=c1_f, c2in_f=6.3e-12,
                        c2fb_f=0.5e-12, c2gain_f=27e-12, c2fb_gain_f=0.2e-12, pr2_units=192, vos1_mv=vos1_mv,
                        loop1=loop1 or flat(1e6), loop2=loop2 or flat(1e6),
                        noise1=(noise_freq, np.full(noise_freq.size, 30e-9)),
                        noise2=(noise_freq, np.full(noise_freq.size, 100e-9)))


def two_pole_low_corner(f1, f2):
    """Corner of two first-order high-pass sections: (1 + f1^2 x)(1 + f2^2 x) = 2 with x = 1/f^2."""
    a, b = f1 ** 2 * f2 ** 2, f1 ** 2 + f2 ** 2
    x = (-b + math.sqrt(b * b + 4 * a)) / (2 * a)
    return 1 / math.sqrt(x)


# gain, poles and noise
def test_gain_is_the_capacitor_ratios():
    model = ChannelModel(figures())
    assert model.gain_db(100) == pytest.approx(20 * math.log10(11 * 12.6), abs=0.01)


def test_gain_mode_adds_the_switched_units():
    blocks = figures()
    blocks.modes = {"1100": (flat(1e6), flat(1e6)), "4k7": (flat(1e6), flat(1e6)),
                    "1100_4k7": (flat(1e6), flat(1e6))}
    assert ChannelModel(mode_figures(blocks, "1100")).gain_db(100) == pytest.approx(20 * math.log10(11 * 33.3 / 0.3),
                                                                                 abs=0.01)
    assert ChannelModel(mode_figures(blocks, "4k7")).gain_db(100) == pytest.approx(20 * math.log10(11 * 12.6), abs=0.01)


def test_uncharacterised_mode_fails():
    with pytest.raises(BlockError):
        mode_figures(figures(), "1100")


def test_upper_corner_of_two_loop_poles():
    # loop gains of 1e5 and 1e4 with a 1 Hz pole close at 100 kHz and 10 kHz
    # the -3 dB level is taken from the gain at 1 kHz, where the 10 kHz pole already reads
    model = ChannelModel(figures(loop1=single_pole(1e5, 1.0), loop2=single_pole(1e4, 1.0)))
    a, b = 1.0 * (1 + 1e5), 1.0 * (1 + 1e4)
    level = 2 * (1 + (1e3 / a) ** 2) * (1 + (1e3 / b) ** 2)
    p, q = 1 / a ** 2 + 1 / b ** 2, 1 / (a * b) ** 2
    expected = math.sqrt((-p + math.sqrt(p * p - 4 * q * (1 - level))) / (2 * q))
    assert model.high_corner(100) == pytest.approx(expected, rel=0.01)


def test_noise_adds_stage2_over_stage1_gain():
    model = ChannelModel(figures())
    expected = math.sqrt((30e-9 ** 2 + (100e-9 / 11) ** 2) * (12e3 - 100))
    assert model.noise_uvrms(100) == pytest.approx(1e6 * expected, rel=0.01)


# low corner against code
def test_low_corner_at_known_code():
    model = ChannelModel(figures())
    f1, f2 = model.low_poles(100)
    assert f1 == pytest.approx(1.0, rel=0.005)
    assert f2 == pytest.approx(1.0 * 4.0 / (192 * 0.5), rel=0.005)
    assert model.low_corner(100) == pytest.approx(two_pole_low_corner(f1, f2), rel=0.005)
    assert model.pick_code() == 100


def test_corner_doubles_with_code():
    model = ChannelModel(figures())
    assert model.low_poles(200)[0] == pytest.approx(2.0, rel=0.01)
    assert model.low_poles(50)[0] == pytest.approx(0.5, rel=0.01)


def test_twice_c1_needs_twice_the_code():
    # PR2's corner, now a twelfth of PR1's, lifts the channel's by 0.35 %
    assert ChannelModel(figures(c1_f=8e-12)).pick_code() in (199, 200)


@pytest.mark.parametrize("vos1_mv", [2.0, -2.0])
def test_amp1_offset_moves_pr1_by_its_sign(vos1_mv):
    # PR1's source rises with a positive offset, so its VSG and conductance grow
    model = ChannelModel(figures(vos1_mv=vos1_mv))
    assert model.low_poles(100)[0] == pytest.approx(math.exp(1e-3 * vos1_mv / N_UT), rel=0.005)


def test_mismatch_terms_move_the_corner():
    mismatch = Mismatch(bit_ln_error=np.full(8, math.log(1.1)), unit_ln_g=math.log(0.8))
    model = ChannelModel(figures(), mismatch)
    assert model.low_poles(100)[0] == pytest.approx(1.1 * 0.8, rel=0.01)


# predicted yield
def test_yield_without_spread_is_whole():
    spread = Spread(dac_gain=0.0, dac_bits=np.zeros(8), replica_vsg_v=0.0, unit_ln_g=0.0, vos1_v=0.0, samples=2)
    share, codes, corners = predict_yield(figures(), spread, dies=3, seed=1)
    assert share == 1.0
    assert set(codes) == {100}


def test_yield_falls_when_the_code_runs_out():
    # a unit spread of 1.2 in ln g sends about a fifth of the dies past code 255
    spread = Spread(dac_gain=0.0, dac_bits=np.zeros(8), replica_vsg_v=0.0, unit_ln_g=1.2, vos1_v=0.0, samples=2)
    share, codes, corners = predict_yield(figures(), spread, dies=200, seed=1)
    assert 0.6 < share < 0.9
    misses = ~((corners >= 0.85) & (corners <= 1.15))
    assert np.all(codes[misses] == 255) and np.all(corners[misses] < 0.85)


# missing or garbled block figures
def test_missing_replica_point_fails():
    broken = figures()
    del broken.irep_pa[64]
    with pytest.raises(ModelError, match="code 64"):
        ChannelModel(broken)


@pytest.mark.parametrize("field, value", [("c1_f", math.nan), ("c0_f", -44e-12), ("vos1_mv", None)])
def test_garbled_figure_fails(field, value):
    broken = figures()
    setattr(broken, field, value)
    with pytest.raises(ModelError):
        ChannelModel(broken)


def test_garbled_loop_curve_fails():
    freq, loop = flat(1e6)
    loop[10] = math.nan
    with pytest.raises(ModelError, match="garbled"):
        ChannelModel(figures(loop1=(freq, loop)))


def test_printed_figures_must_be_numbers():
    assert read_figures("vcm_v = 0.45\nib1_na = 1015\n") == {"vcm_v": 0.45, "ib1_na": 1015.0}
    with pytest.raises(BlockError):
        read_figures("vcm_v = nan\n")
    with pytest.raises(BlockError):
        read_figures("vcm_v = 0.4.5\n")


def test_block_table_must_be_whole(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1 2 3\n2 2 3\n3 2 3\n4 2\n5 2 3\n")
    with pytest.raises(BlockError):
        read_table(path, 2)
    with pytest.raises(BlockError, match="missing"):
        read_table(tmp_path / "none.txt", 2)


# capacitors and units from the netlist
NETLIST = """* test cells
.subckt stage1 vin inn fb1
X1 inn vin cap_cmim w=25.8u l=25.8u $ unit
X2 vin inn cap_cmim
+ w=25.8u l=25.8u
X3 inn fb1 cap_cmim w=25.8u l=25.8u
.ends
.subckt stage2 inn gpr vfb
XR1 inn gpr r1 vcm sg13_hv_pmos w=0.3u l=54u
XR2 r1 gpr vfb vcm sg13_hv_pmos w=0.3u l=54u
XHD gpr gpr mid mid sg13_hv_pmos w=12u l=54u ng=40
.ends
"""


def test_capacitor_units_counted_both_ways():
    cells = subcircuits(NETLIST)
    assert capacitor_units(cells, "stage1", "inn", "vin") == {("25.8u", "25.8u"): 2}
    assert capacitor_units(cells, "stage1", "fb1", "inn") == {("25.8u", "25.8u"): 1}
    assert gate_count(cells, "stage2", "gpr", "sg13_hv_pmos") == 3
    assert pr2_replica_units(cells) == 80


def test_pr2_units_need_matching_fingers():
    for text in (NETLIST.replace("ng=40", "ng=20"), NETLIST.replace("XHD gpr gpr", "XHD vfb gpr")):
        with pytest.raises(NetlistError):
            pr2_replica_units(subcircuits(text))


def test_missing_capacitor_or_cell_fails():
    cells = subcircuits(NETLIST)
    with pytest.raises(NetlistError):
        capacitor_units(cells, "stage1", "inn", "vout")
    with pytest.raises(NetlistError):
        capacitor_units(cells, "stage3", "inn", "vin")


def test_si_values():
    assert si_value("25.8u") == pytest.approx(25.8e-6)
    assert si_value("2meg") == pytest.approx(2e6)
    with pytest.raises(NetlistError):
        si_value("abc")


def test_compression_at_high_codes():
    # full scale reads 10 % under the bits' sum, so the model's current there must too
    compressed = figures()
    compressed.irep_pa[255] = 0.9 * compressed.irep_pa[255]
    compressed.vsg_v[255] = compressed.vsg_v[255] + N_UT * math.log(0.9)
    model = ChannelModel(compressed)
    assert model.replica_current(255) == pytest.approx(0.9 * 1e-12 * (1e-6 + PER_CODE_PA * 255), rel=1e-3)
    assert model.replica_current(100) == pytest.approx(1e-12 * (1e-6 + PER_CODE_PA * 100), rel=1e-3)


def test_deck_log_failures():
    stepped = "Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert deck_failure("vout_v = 0.6\n" + stepped) is None
    assert deck_failure("Warning: singular matrix:  check node x\n") == "singular matrix"
    assert deck_failure(stepped + "Warning: singular matrix:  check node x\n") == "singular matrix"
    assert deck_failure("Note: Starting transient op\n") == "transient op"
    assert deck_failure("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n") == "stepping failed"
    source = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert deck_failure(source) is None
    assert deck_failure(source + source.replace("Note: Source stepping completed\n", "")) == "stepping failed"
    assert deck_failure("Error: no such vector\n") == "Error"


def test_stage2_start_takes_only_stage2_nodes():
    lines = stage2_start({"xdut.xs2.inn": 0.45, "xdut.xs1.inn": 0.44, "vout": 0.6})
    assert lines.strip() == ".nodeset v(xs.inn)=0.45"
    held = stage2_start({"xdut.xs2.gp2": 0.62, "xdut.xs2.gpr": 0.2})
    assert "lhold_gp2 xs.gp2 hold_gp2 1e18\nvhold_gp2 hold_gp2 0 0.62" in held
    assert "hold_gpr" not in held
    with pytest.raises(BlockError):
        stage2_start({"xdut.xs1.inn": 0.44})
