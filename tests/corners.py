"""Corners for the tests"""

from scry.spec import Corner


def corner(name, process, vdd, temp, res="typ", cap="typ", hbt="typ", params=None):
    return Corner(name, process, vdd, temp, res, cap, hbt, params or {})
