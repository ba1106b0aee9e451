"""RX16 block benches"""

import resource

# Operating point of decks with .ic holds or sampler latches
OPERATING_POINT_OPTIONS = [
    "* Shunt every node with 10 Gohm, because gmin stepping fails at the sampler latches with 1 Tohm.",
    ".options rshunt=1e10",
]
OPERATING_POINT_CONTROL = [
    "* Switch off the transient fallback of the operating point, which drops .ic holds, so a failure stops the run.",
    "optran 1 1 1 0 100n 0",
]


def cpu_seconds():
    """CPU time of this process and of every simulator it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Reference current and the least output resistance of the reference source
REFERENCE_CURRENT = 20e-6
REFERENCE_OHMS = 5e6


def reference_source(supply="vdd", node="iref"):
    """Return the lines of the reference source: REFERENCE_CURRENT from supply into node, in parallel
    with REFERENCE_OHMS, the Norton model of a source of that output resistance.

    The current moves by the supply's move over REFERENCE_OHMS, and the resistor carries about
    50 nA beside the 20 uA, a quarter of a percent, at the 0.25 V from vdd to iref.
    """
    return [f"Iref {supply} {node} {REFERENCE_CURRENT:g}",
            f"Rref {supply} {node} {REFERENCE_OHMS:g}"]
