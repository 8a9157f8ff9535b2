from .signals import time_mean


def energy_per_bit(time, supply_current, vdd, bit_rate, start, stop):
    """Joules per bit over start..stop.

    ngspice gives a voltage source's current flowing into its positive node, so
    a source that delivers power reads negative and the sign is turned here.
    """
    current = -time_mean(time, supply_current, start, stop)
    return vdd * current / bit_rate
