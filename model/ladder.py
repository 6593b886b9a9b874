import numpy as np

BITS = 8
RON_FRACTION = 0.00774  # switch share taken off each 2R leg in circuits/r2r.spice
ROFF = 1e12             # an open switch


def stamp(matrix, a, b, value):
    """Add a two-terminal admittance between nodes a and b, or from a to ground when b is None."""
    matrix[a, a] += value
    if b is not None:
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 255:
        raise ValueError(f"code {code!r} is outside 0 to 255")
    return int(code)


def terminal_conductance(code, runit, res_scale=1.0, ron=0.0, ron_nominal=None):
    """Conductance matrix of one ladder half seen at its terminals (in, out, dump).

    Series resistors are R, each leg is 2R less the nominal switch plus the switch
    actually on, and the terminating leg always lands on out. Internal nodes are
    folded in by a Schur complement, so the result is exact for the resistive network.
    """
    code = check_code(code)
    if runit <= 0 or res_scale <= 0 or ron < 0:
        raise ValueError(f"ladder values must be positive (runit {runit}, scale {res_scale}, ron {ron})")
    if ron_nominal is None:
        ron_nominal = RON_FRACTION * runit
    series = runit * res_scale
    leg = (2 * runit - ron_nominal) * res_scale

    # NODES
    # 0 in, 1 out, 2 dump, then ladder nodes 6..0, legs 7..0 and the terminating leg.
    IN, OUT, DUMP = 0, 1, 2
    node = {7: IN}
    for bit in range(BITS - 2, -1, -1):
        node[bit] = 3 + (BITS - 2 - bit)
    legnode = {bit: 3 + (BITS - 1) + (BITS - 1 - bit) for bit in range(BITS)}
    term = 3 + (BITS - 1) + BITS
    size = term + 1
    g = np.zeros((size, size))

    def resistor(a, b, resistance):
        stamp(g, a, b, 1.0 / resistance)

    # SERIES CHAIN
    for bit in range(BITS - 1, 0, -1):
        resistor(node[bit], node[bit - 1], series)

    # LEGS AND SWITCHES
    # A switch of zero resistance merges its leg node into out or dump. The off switch
    # keeps the dump defined at code 255, where no leg reaches it.
    on = max(ron, 1e-9 * runit)
    for bit in range(BITS):
        resistor(node[bit], legnode[bit], leg)
        closed, opened = (OUT, DUMP) if code >> bit & 1 else (DUMP, OUT)
        resistor(legnode[bit], closed, on)
        resistor(legnode[bit], opened, ROFF)
    resistor(node[0], term, leg)
    resistor(term, OUT, on)

    # SCHUR COMPLEMENT ONTO THE TERMINALS
    outer = slice(0, 3)
    inner = slice(3, size)
    return g[outer, outer] - g[outer, inner] @ np.linalg.solve(g[inner, inner], g[inner, outer])


def transfer_conductance(code, runit, **values):
    """Current into a grounded out per volt at in, with dump grounded."""
    return -terminal_conductance(code, runit, **values)[1, 0]


def summing_conductance(code, runit, **values):
    """Conductance seen at out with in and dump grounded."""
    return terminal_conductance(code, runit, **values)[1, 1]


def input_conductance(code, runit, **values):
    """Conductance seen at in with out and dump grounded."""
    return terminal_conductance(code, runit, **values)[0, 0]


# SWITCH CAPACITANCE
def legs_on(code):
    """Legs that reach out at a code: the set bits and the terminating leg."""
    return bin(check_code(code)).count("1") + 1


def switch_capacitance(code, fixed, per_leg):
    """Capacitance at out of one ladder half: the switch drains plus each leg that is on."""
    return fixed + legs_on(code) * per_leg


def split_switch_capacitance(first, second, freq):
    """Fixed and per-leg capacitance from the susceptance at out at two codes.

    first and second are (code, susceptance in S) at the frequency freq, measured
    with in and dump held. The two codes must have a different number of legs on.
    """
    (code_one, susceptance_one), (code_two, susceptance_two) = first, second
    legs_one, legs_two = legs_on(code_one), legs_on(code_two)
    if legs_one == legs_two:
        raise ValueError(f"codes {code_one} and {code_two} have the same {legs_one} legs on")
    if not freq > 0:
        raise ValueError(f"frequency {freq} is not positive")
    cap_one = susceptance_one / (2 * np.pi * freq)
    cap_two = susceptance_two / (2 * np.pi * freq)
    per_leg = (cap_one - cap_two) / (legs_one - legs_two)
    fixed = cap_one - legs_one * per_leg
    if not per_leg > 0 or fixed < 0:
        raise ValueError(f"switch capacitance of {fixed:.4g} F fixed and {per_leg:.4g} F a leg "
                         f"from {cap_one:.4g} F at code {code_one} and {cap_two:.4g} F at code {code_two}")
    return fixed, per_leg
