# ============================================================================
# nodes.py                  Counter flip-flop nodes seen from a bench
# ============================================================================
"""Node names of the counter's flip-flops, for .ic seeds and probes.

The flip-flops bring their inner nets out as ports, so every name below is a
net of filca_counter_front or filca_counter. It is the same in the schematic
and in the front's extracted netlist, where a flip-flop's own inner nets are
renamed. Q and QB are the counter's outputs, which the benches name g<k> and
gb<k>.
"""

FRONT_BITS = (0, 1, 6, 7)
BITS = range(8)


def flip_flop(bit, counter="xcount", top=""):
    """Master, master_bar, q and qb of bit <bit> under counter instance <counter>.

    top names the instance that holds the counter and its outputs, with its dot.
    """
    if bit not in BITS:
        raise ValueError(f"the counter has no bit {bit}")
    level = f"{top}{counter}.xfront" if bit in FRONT_BITS else f"{top}{counter}"
    return {
        "master": f"{level}.g{bit}_master",
        "master_bar": f"{level}.g{bit}_master_bar",
        "q": f"{top}g{bit}",
        "qb": f"{top}gb{bit}",
    }


def seed(bit, master, slave, vdd, counter="xcount", top=""):
    """One .ic line that sets the master and the slave of a bit to 0 or 1."""
    node = flip_flop(bit, counter, top)
    return (
        f".ic v({node['master']})={master * vdd} v({node['master_bar']})={(1 - master) * vdd}"
        f" v({node['q']})={slave * vdd} v({node['qb']})={(1 - slave) * vdd}"
    )
