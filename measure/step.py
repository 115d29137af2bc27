"""Overshoot of a loop's response to an injected current step"""

import numpy as np

from .sparams import MeasurementError


def overshoot_pct(time, values, edge, end, settle):
    """Overshoot of one edge's response, in percent of its first swing, never below zero.

    A current injected at a node that a loop holds makes a pulse there, because
    the loop pulls the node back near its start. The first swing away from the
    settled level counts as the step, and the swing past the settled level that
    follows as the overshoot. For a second-order loop their ratio equals the
    overshoot of the loop's own closed-loop step response.
    """
    after = (time > edge) & (time <= end)
    tail = (time >= end - settle) & (time <= end)
    if after.sum() < 10 or tail.sum() < 3:
        raise MeasurementError(f"too few points from {edge:g} to {end:g} s")
    final = values[tail].mean()
    response = values[after] - final
    peak = np.argmax(np.abs(response))
    swing = response[peak]
    if abs(swing) < 1e-9:
        raise MeasurementError(f"the node does not move after the edge at {edge:g} s")
    beyond = -np.sign(swing) * response[peak:]
    return max(0.0, 100 * beyond.max() / abs(swing))


def worst_overshoot_pct(time, values, edges, end, settle):
    """The larger overshoot over every edge, each response running to the next edge."""
    stops = list(edges[1:]) + [end]
    return max(overshoot_pct(time, values, edge, stop, settle) for edge, stop in zip(edges, stops))
