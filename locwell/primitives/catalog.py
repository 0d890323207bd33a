from locwell.primitives.cap_cmim_array import CapCmimArray
from locwell.primitives.current_mirror import CurrentMirror
from locwell.primitives.decap import Decap
from locwell.primitives.diff_pair import DiffPair
from locwell.primitives.guard_ring import GuardRing
from locwell.primitives.rf_transistor import RfTransistor
from locwell.primitives.rppd_array import RppdArray
from locwell.primitives.rsil_array import RsilArray

RF_TRANSISTORS = [
    RfTransistor("n", 1000, 4),
    RfTransistor("n", 2000, 8, dummies=True),
    RfTransistor("n", 5000, 50, dummies=True),    # the scale of the LNA's M1
    RfTransistor("p", 1000, 4),
    RfTransistor("p", 2000, 8, dummies=True),
    RfTransistor("p", 4000, 24, dummies=True),
]

GUARD_RINGS = [
    GuardRing(RfTransistor("n", 1000, 4)),
    GuardRing(RfTransistor("n", 5000, 50, dummies=True)),
    GuardRing(RfTransistor("p", 2000, 8, dummies=True)),
]

RPPD_ARRAYS = [
    RppdArray(2000, 6000, 2, "parallel"),   # about 400 ohm, the LNA's Rf
    RppdArray(1000, 19000, 2, "series"),    # about 10 kohm, the scale of Rb3
    RppdArray(1000, 20000, 4, "series"),    # about 21 kohm, a bias resistor
]

RSIL_ARRAYS = [
    RsilArray(500, 2000, 1),                # about 46 ohm at the least width
    RsilArray(1000, 10000, 2),              # about 158 ohm, the scale of the silicided share of the LNA's Rf
    RsilArray(2000, 20000, 4, "parallel"),  # about 18 ohm
]

CAP_CMIM_ARRAYS = [
    CapCmimArray(6000, 6000, 1, 2),         # about 0.11 pF
    CapCmimArray(10000, 10000, 2, 2),       # about 0.6 pF, a gate filter
    CapCmimArray(18000, 18000, 2, 2),       # about 2 pF, the scale of Cc
]

CURRENT_MIRRORS = [
    CurrentMirror("n", 1000, 1000, 4, 1),
    CurrentMirror("p", 2000, 1000, 2, 2),
    CurrentMirror("p", 4000, 300, 2, 16),   # the scale of the P1 mirror
]

DECAPS = [
    Decap(10000, 1000, 16, 1, 8000, 1380, 2),   # about 2 pF behind 30 ohm
    Decap(10000, 1000, 40, 2, 8000, 1145, 2),   # about 10 pF behind 13 ohm
    Decap(10000, 1000, 80, 5, 10000, 500, 9),   # about 51 pF behind 1 ohm, the LNA's supply decoupling
]

PAIRS = [
    DiffPair("n", 2000, 500, ("ABBA",)),
    DiffPair("p", 2000, 500, ("ABBAABBA",)),
    DiffPair("n", 2000, 500, ("ABBA", "BAAB")),     # cross-coupled over two rows
]


def cells():
    return RF_TRANSISTORS + GUARD_RINGS + RPPD_ARRAYS + RSIL_ARRAYS + CAP_CMIM_ARRAYS + CURRENT_MIRRORS + DECAPS + PAIRS
