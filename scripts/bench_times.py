#!/usr/bin/env python3
import os
import sys


def run_seconds(folder):
    """Wall time of one run, from its deck being written to its last log line."""
    deck = os.path.join(folder, "run.sp")
    logs = [os.path.join(folder, name) for name in ("run.log", "post.log")]
    logs = [path for path in logs if os.path.exists(path)]
    if not os.path.exists(deck) or not logs:
        return None
    return max(os.path.getmtime(path) for path in logs) - os.path.getmtime(deck)


def bench_times(root):
    times = {}
    for bench in sorted(os.listdir(root)):
        bench_folder = os.path.join(root, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            seconds = run_seconds(os.path.join(bench_folder, run))
            if seconds is not None:
                times.setdefault(bench, []).append(seconds)
    return times


def main(argv):
    root = argv[1] if len(argv) > 1 else "build/signoff/agrafe_pump/spec"
    if not os.path.isdir(root):
        print(f"bench_times: no run folders under {root}", file=sys.stderr)
        return 1
    times = bench_times(root)
    if not times:
        print(f"bench_times: no finished runs under {root}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'runs':>5} {'total s':>9} {'longest s':>10}")
    for bench, seconds in times.items():
        print(f"{bench:<12} {len(seconds):>5} {sum(seconds):>9.0f} {max(seconds):>10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
