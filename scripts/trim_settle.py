#!/usr/bin/env python3
# ==============================================================================
# trim_settle.py  Periods after each trim code or input change
# ==============================================================================
import sys

import numpy as np

from ledra.match import MATCH_INPUT, LOW_INPUT, MID_CODE, ChannelRun, channel_session, select
from ledra.ngshared import SimulationError

PERIODS = 6

# the largest code steps of a search, one LSB step, and the input change
CHANGES = [("input 0.30 to 0.10 V", "input", LOW_INPUT),
           ("code 32 to 16", "code", 16),
           ("code 16 to 24", "code", 24),
           ("code 24 to 25", "code", 25),
           ("code 25 to 63", "code", 63),
           ("code 63 to 0", "code", 0)]


def periods_after(run, count):
    """Rising-edge periods from the edge where the change was made."""
    edges = [run.edge] + [run.next_edge() for _ in range(2 * count)]
    return np.diff(edges[::2])


def main():
    session, vdd = channel_session("trim_settle.log")

    select(session, "a", vdd)
    run = ChannelRun(session, "a", vdd, period_guess=1.0 / (3.3e6 * MATCH_INPUT))
    run.set_code(MID_CODE)
    run.set_input(MATCH_INPUT)
    run.frequency(2, 2)

    worst_first = worst_later = 0.0
    for name, kind, value in CHANGES:
        if kind == "code":
            run.set_code(value)
        else:
            run.set_input(value)
        periods = periods_after(run, PERIODS)
        deviation = (periods - periods[-1]) / periods[-1] * 100.0
        print(f"# {name}: periods (us) " + " ".join(f"{p * 1e6:.5f}" for p in periods)
              + " | against the last (%) " + " ".join(f"{d:+.4f}" for d in deviation))
        worst_first = max(worst_first, abs(deviation[0]))
        worst_later = max(worst_later, np.max(np.abs(deviation[1:-1])))
    print(f"first_period_dev_pct = {worst_first:.4f}")
    print(f"later_period_dev_pct = {worst_later:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"trim_settle: {error}", file=sys.stderr)
        sys.exit(1)
