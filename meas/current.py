"""Mean supply current of a transient record."""

from meas import rawfile, tone

# ngspice names a source's current i(vdd) when written by name, vdd#branch otherwise
NAMES = ("i(vdd)", "vdd#branch")


def supply_current(vectors, start, periods, period, path="record"):
    """Mean current drawn from vdd over the window, in A, positive for a source that feeds the circuit.

    ngspice counts a source's current positive from its + node through the source, so a
    supply that feeds the circuit reads negative. A mean of zero or above fails, because the
    source then absorbs power or feeds nothing.
    """
    time = rawfile.vector(vectors, "time", path)
    name = next((name for name in NAMES if name in vectors), NAMES[0])
    current = rawfile.vector(vectors, name, path)
    try:
        drawn = tone.mean(time, current, start, period, periods)
    except tone.RecordError as error:
        raise tone.RecordError(f"{path}: {error}") from None
    if not drawn < 0:
        raise tone.RecordError(
            f"{path}: mean {name} is {drawn:.6g} A, not negative, so vdd feeds no current into the circuit")
    return -drawn
