"""Search for the least source power at which the reservoir rises."""


class BracketError(RuntimeError):
    """The bracket does not hold the answer."""


def least_rising_power(probe, low_dbm, high_dbm, resolution_db=0.25, width=1):
    """Lowest power of the final bracket at which the reservoir rises.

    probe(powers) tells, for a list of available powers, whether the reservoir rises at each; the
    caller may simulate them at once. Each round places `width` equally spaced powers inside the
    bracket, so one round narrows it by width + 1 (width 1 is a bisection). The top of the bracket
    must rise. When the bottom already rises, the bottom is returned, so the answer is then an upper
    bound. Returns the answer and the list of (power, rose) probes in order.
    """
    if not low_dbm < high_dbm:
        raise BracketError(f"empty bracket {low_dbm} .. {high_dbm} dBm")
    if width < 1:
        raise ValueError(f"width must be at least 1, got {width}")
    history = []

    def ask(powers):
        results = [bool(result) for result in probe(powers)]
        if len(results) != len(powers):
            raise RuntimeError(f"{len(powers)} powers probed, {len(results)} answers")
        history.extend(zip(powers, results))
        return results

    top, bottom = ask([high_dbm, low_dbm])
    if not top:
        raise BracketError(f"the reservoir does not rise at the top of the bracket, {high_dbm} dBm")
    if bottom:
        return low_dbm, history

    falls, rise = low_dbm, high_dbm
    while rise - falls > resolution_db:
        step = (rise - falls) / (width + 1)
        powers = [falls + step * k for k in range(1, width + 1)]
        results = ask(powers)

        # The lowest power that rises closes the bracket from above, the highest below it that
        # does not closes it from below.
        rising = [power for power, rose in zip(powers, results) if rose]
        rise = min(rising, default=rise)
        falls = max([power for power, rose in zip(powers, results) if not rose and power < rise], default=falls)
    return rise, history
