#!/usr/bin/env python3
import os
import sys

INPUTS = ("cells.spice", "header.spice", "run.sp")


def run_seconds(folder):
    """Wall time of one run folder, from its first input being written to its last log line.

    signoff writes cells.spice and the deck (run.sp) or the header of a command bench
    (header.spice) just before it starts the run, and every tool of the run logs to a .log file.
    """
    names = os.listdir(folder)
    inputs = [os.path.join(folder, name) for name in names if name in INPUTS]
    logs = [os.path.join(folder, name) for name in names if name.endswith(".log")]
    if not inputs or not logs:
        return None
    return max(map(os.path.getmtime, logs)) - min(map(os.path.getmtime, inputs))


def bench_times(root):
    times = {}
    for bench in sorted(os.listdir(root)):
        bench_folder = os.path.join(root, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            folder = os.path.join(bench_folder, run)
            if not os.path.isdir(folder):
                continue
            seconds = run_seconds(folder)
            if seconds is None:
                raise ValueError(f"{folder} holds no input or no log, so its run cannot be timed")
            times.setdefault(bench, []).append(seconds)
    return times


def main(argv):
    root = argv[1] if len(argv) > 1 else "build/signoff/agrafe_pump/spec"
    if not os.path.isdir(root):
        print(f"bench_times: no run folders under {root}", file=sys.stderr)
        return 1
    try:
        times = bench_times(root)
    except ValueError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    if not times:
        print(f"bench_times: no finished runs under {root}", file=sys.stderr)
        return 1
    print(f"{'bench':<16} {'runs':>5} {'total s':>9} {'longest s':>10}")
    for bench, seconds in times.items():
        print(f"{bench:<16} {len(seconds):>5} {sum(seconds):>9.0f} {max(seconds):>10.0f}")
    every = [value for seconds in times.values() for value in seconds]
    print(f"{'all runs':<16} {len(every):>5} {sum(every):>9.0f} {max(every):>10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
