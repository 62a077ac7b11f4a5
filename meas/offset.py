"""Mean differential IF output of a transient record."""

from meas import conversion, rawfile, tone


def offset(vectors, start, periods, period, path="record"):
    """Signed mean of v(if_p) - v(if_n) over the window, in V."""
    time = rawfile.vector(vectors, "time", path)
    wave = conversion.differential(vectors, "v(if_p)", "v(if_n)", path)
    try:
        return tone.mean(time, wave, start, period, periods)
    except tone.RecordError as error:
        raise tone.RecordError(f"{path}: {error}") from None
