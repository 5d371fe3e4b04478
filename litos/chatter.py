import argparse
import os
import sys
from pathlib import Path

from litos import wrdata


class ChatterError(Exception):
    pass


def reversals(time, values, start, stop, swing):
    """Turns of a trace between start and stop, each counted once the trace has moved back by swing from its last extreme.

    A single fall or rise gives 0, a fall that settles back once gives 1, and a
    gate switched in bursts gives one count for every edge.
    """
    if not swing > 0:
        raise ChatterError(f"swing {swing} is not positive")
    if not stop > start:
        raise ChatterError(f"window {start}:{stop} is empty")
    trace = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if len(trace) < 2:
        raise ChatterError(f"fewer than two points between {start} and {stop}")
    count = 0
    direction = 0
    extreme = trace[0]
    for value in trace:
        if direction == 0:
            if abs(value - extreme) >= swing:
                direction = 1 if value > extreme else -1
                extreme = value
        elif (value - extreme) * direction > 0:
            extreme = value
        elif (extreme - value) * direction >= swing:
            count += 1
            direction = -direction
            extreme = value
    return count


def window(text):
    name, _, span = text.partition("=")
    start, _, stop = span.partition(":")
    try:
        return name, float(start), float(stop)
    except ValueError:
        raise ChatterError(f"window {text!r} is not NAME=START:STOP") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Counts the turns of one vector of a wrdata file in time windows.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR where that is set")
    parser.add_argument("vector")
    parser.add_argument("windows", nargs="+", help="NAME=START:STOP in seconds")
    parser.add_argument("--swing", type=float, required=True, help="least move back from an extreme that counts, in volts")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.file
    try:
        data = wrdata.read(path)
        time = wrdata.column(data, "time")
        values = wrdata.column(data, args.vector)
        for text in args.windows:
            name, start, stop = window(text)
            if time[0] > start or time[-1] < stop:
                raise ChatterError(f"{name}: {start}:{stop} lies outside the run's {time[0]}:{time[-1]}")
            print(f"{name} = {reversals(time, values, start, stop, args.swing)}")
    except (ChatterError, wrdata.WrdataError) as error:
        print(f"chatter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
