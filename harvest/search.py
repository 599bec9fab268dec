"""Bisection for the least source power at which the reservoir rises."""


class BracketError(RuntimeError):
    """The bracket does not hold the answer."""


def least_rising_power(probe, low_dbm, high_dbm, resolution_db=0.25):
    """Lowest power of the final bracket at which probe(power) is true.

    probe(power) tells whether the reservoir rises at that available power. The top of the
    bracket must rise. When the bottom already rises, the bottom is returned, so the answer is
    then an upper bound. Returns the answer and the list of (power, rose) probes in order.
    """
    if not low_dbm < high_dbm:
        raise BracketError(f"empty bracket {low_dbm} .. {high_dbm} dBm")
    history = []

    def ask(power):
        result = bool(probe(power))
        history.append((power, result))
        return result

    if not ask(high_dbm):
        raise BracketError(f"the reservoir does not rise at the top of the bracket, {high_dbm} dBm")
    if ask(low_dbm):
        return low_dbm, history

    falls, rise = low_dbm, high_dbm
    while rise - falls > resolution_db:
        middle = 0.5 * (falls + rise)
        if ask(middle):
            rise = middle
        else:
            falls = middle
    return rise, history
