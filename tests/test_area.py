"""Device area sums for the area estimate"""

import pytest

from layout.area import device_area_um2
from sim.netlist import NetlistError, subcircuits

CELL = """.subckt blk a b
XM1 a b a a sg13_lv_pmos w=10u l=2u ng=2
XC1 a b cap_cmim w=25.8u l=25.8u
XR1 a b b rppd w=0.5u l=10u b=0
R1 a b 1k
.ends
"""


def test_device_area_counts_gates_plates_and_resistors():
    area = device_area_um2(subcircuits(CELL)["blk"])
    assert area == pytest.approx(10 * 2 + 25.8 * 25.8 + 0.5 * 10)


def test_device_without_size_fails():
    with pytest.raises(NetlistError, match="no w"):
        device_area_um2(subcircuits(".subckt blk a b\nXM1 a b a a sg13_lv_pmos l=2u\n.ends\n")["blk"])
