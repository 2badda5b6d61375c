#!/usr/bin/env python3
import argparse
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from idle_share import ShareError, configuration  # noqa: E402

OUT = os.path.join("build", "op_check")
BENCHES = ["steady", "supply_step"]


def cut_deck(text):
    """The deck with its transient cut to 0.1 us, enough to show where the operating point left
    every node."""
    text, count = re.subn(r"(?m)^\.tran\s+(\S+)\s+.*$", r".tran \1 0.1u", text)
    if count != 1:
        raise ShareError("the deck has no single .tran line")
    return re.sub(r"(?m)^stop when .*$", "", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating points of the preset benches at every corner, "
                                                 "load and mismatch sample of the sign-off")
    parser.add_argument("-j", type=int, default=8, help="cores")
    options = parser.parse_args(argv)
    with open(os.path.join(ROOT, "signoff", "agrafe_pump.toml")) as handle:
        config = handle.read()
    failed = []
    counted = 0
    for bench in BENCHES:
        folder = os.path.join(ROOT, OUT, bench)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
            deck = cut_deck(handle.read())
        # The cut deck keeps its includes, which are resolved from the benches folder.
        deck = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: ".include " + os.path.normpath(
            os.path.join(ROOT, "benches", match[1])), deck)
        path = os.path.join(OUT, bench, f"{bench}.sp")
        with open(os.path.join(ROOT, path), "w") as handle:
            handle.write(deck)
        variant = os.path.join(OUT, bench, "variant.toml")
        text = configuration(config, path, bench)
        text = re.sub(r'(?m)^post = ".*"$', "", text)
        # The locked rows come in through the include; the project's own rows of the bench are
        # added, as the supply-step row is one.
        own = [part for part in re.split(r"(?m)^(?=\[)", config)
               if part.startswith("[[spec]]") and f'"{bench}.' in part]
        with open(os.path.join(ROOT, variant), "w") as handle:
            handle.write(text + "\n" + "".join(own))
        runs = os.path.join(OUT, bench, "runs")
        subprocess.run(["signoff", "sim", variant, bench, "-j", str(options.j), "--out", runs],
                       cwd=ROOT, capture_output=True, text=True)
        for log in sorted(glob.glob(os.path.join(ROOT, runs, "spec", bench, "*", "run.log"))):
            counted += 1
            with open(log) as handle:
                if "Transient op started" in handle.read():
                    failed.append(os.path.basename(os.path.dirname(log)))
    print(f"{counted} operating points, {len(failed)} fell back to a transient one")
    for name in failed:
        print(f"  {name}")
    return 1 if failed or not counted else 0


if __name__ == "__main__":
    sys.exit(main())
