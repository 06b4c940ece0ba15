import sys

import numpy as np

from measure import post, states, waveform

PERIOD = post.PERIOD
TARGET = 9.0


class CosimError(ValueError):
    pass


def trials(time, code, busy, level):
    """Codes that TRIM held while the sequencer was busy, in order, each with the time it was applied."""
    searching = busy > level
    if not np.any(searching):
        raise CosimError("the sequencer never started a search")
    first = int(np.argmax(searching))
    idle = np.flatnonzero(~searching[first:])
    if idle.size == 0:
        raise CosimError("the search did not end before the run did")
    last = first + int(idle[0])
    levels = np.rint(code[first:last]).astype(int)
    if np.any(np.abs(code[first:last] - levels) > 1e-6) or np.any((levels < 0) | (levels > 31)):
        raise CosimError("TRIM code is not a whole number from 0 to 31")
    starts = np.concatenate(([0], np.flatnonzero(np.diff(levels)) + 1))
    steps = []
    for index, begin in enumerate(starts):
        # TRIM bits that change together cross their threshold a few ns apart, so a code held for
        # less than a clock period is the passage between two trials.
        finish = time[first + starts[index + 1]] if index + 1 < len(starts) else time[last]
        if finish - time[first + begin] >= PERIOD:
            if not steps or steps[-1][1] != levels[begin]:
                steps.append((float(time[first + begin]), int(levels[begin])))
    return steps, float(time[last])


def search(vectors):
    time, vout, code, busy, done = post.need(vectors, "time", "vout", "code", "busy", "done")
    level = post.marker(vectors, "vdd_level") / 2
    steps, end = trials(time, code, busy, level)
    if len(steps) != 5:
        raise CosimError(f"{len(steps)} trial codes during the search, where it makes five")
    if done[-1] < level:
        raise CosimError("done is low at the end of the run")
    for number, (start, trial) in enumerate(steps, 1):
        print(f"trial {number}: code {trial} from {start * 1e6:.2f} us")
    result = int(np.rint(code[-1]))
    held = waveform.window_mean(time, vout, PERIOD, time[-1] - 50 * PERIOD, time[-1])
    post.figure("search_us", 1e6 * (end - steps[0][0]))
    post.figure("result_code", result)
    post.figure("vout_result_v", held)
    post.figure("error_mv", 1e3 * (held - TARGET))
    post.figure("restarts", post.restarts(vectors, time[0], time[-1]))


def main():
    search(post.from_start(post.load("trim_cosim")))


if __name__ == "__main__":
    try:
        main()
    except (post.PostError, CosimError, waveform.MeasureError, states.StateError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
