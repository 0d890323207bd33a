from locwell.primitives.guard_ring import GuardRing
from locwell.primitives.rf_transistor import RfTransistor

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


def cells():
    return RF_TRANSISTORS + GUARD_RINGS
