import numpy as np

from measure.waveform import MeasurementError, mean_over

LEVEL_S = 0.5e-9  # settled level: mean of the last 0.5 ns before an edge


def glitch_impulse(time, output, edge, window, reference_edge):
    """Net area in V s of the output's departure from an ideal transition that starts at edge.

    The ideal transition is the output's own large step at reference_edge, scaled to the change from
    the level before edge to the level at edge + window:

        s(t) = (v(reference_edge + t) - v0_ref) / (v1_ref - v0_ref)
        r(t) = v0 + (v1 - v0) s(t - edge)
        G = integral from edge to edge + window of (v(t) - r(t)) dt

    where v0 and v1 are the settled levels before and after each edge (the mean of the last 0.5 ns of
    their windows). The linear settling of the output network is then not counted, and G holds only
    what the switches add (skew, charge feedthrough, common-node dips).
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.shape != output.shape or time.size < 2:
        raise MeasurementError("the time and output vectors differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))):
        raise MeasurementError("a time or output value is not finite")
    if not window > LEVEL_S:
        raise MeasurementError("the glitch window must be longer than the settled-level window")

    def levels(start):
        return (mean_over(time, output, start - LEVEL_S, start),
                mean_over(time, output, start + window - LEVEL_S, start + window))

    before, after = levels(edge)
    reference_before, reference_after = levels(reference_edge)
    swing = reference_after - reference_before
    if abs(swing) < 1e-6 or abs(swing) < 10 * abs(after - before):
        raise MeasurementError("the reference step is too small to stand for the output's step response")

    # every sample of both windows, on the time axis of the measured edge
    offsets = np.concatenate((time[(time > edge) & (time < edge + window)] - edge,
                              time[(time > reference_edge) & (time < reference_edge + window)] - reference_edge))
    offsets = np.unique(np.concatenate(([0.0, window], offsets)))
    measured = np.interp(edge + offsets, time, output)
    shape = (np.interp(reference_edge + offsets, time, output) - reference_before) / swing
    departure = measured - (before + (after - before) * shape)
    return float(np.sum(0.5 * (departure[1:] + departure[:-1]) * np.diff(offsets)))


def worst(areas):
    """The area of largest magnitude, with its sign."""
    if len(areas) == 0:
        raise MeasurementError("no transitions to take a glitch from")
    return max(areas, key=abs)
