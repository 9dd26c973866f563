#!/usr/bin/env python3
"""Line delays of the recycling predecoder and its peer from predecoder bench runs"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crd_study as cs  # noqa: E402
import peer_deadline as pd  # noqa: E402
import predecoder_energy as pe  # noqa: E402


class DelayError(Exception):
    pass


def delays(waves):
    """Worst line delay of each side over the steps that change the low pair, in s.

    The recycling lines may only be driven once PDCR falls, so their delay runs from that fall, as in
    the circuit study. The peer's runs from the address edge at the bench's sources, as for the peer
    sized for the deadline. Both run to 90% of the swing of the slower line.
    """
    vdd, steps = pe.analyse(waves)
    recycling = cs.settle_time(waves, steps, vdd)
    peer = max(pd.line_delays(waves, vdd))
    if math.isinf(peer):
        raise DelayError("the peer's lines do not settle within their access")
    return recycling, peer


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="run folders of the predecoder bench, each with "
                        f"{pe.WAVES}; the folder's name is printed as its corner")
    args = parser.parse_args(argv)
    print("| run | recycling line, PDCR fall to 90% (ns) | peer line, address to 90% (ns) |")
    print("|-----|---------------------------------------|--------------------------------|")
    for run in args.runs:
        path = Path(run) / pe.WAVES
        print(f"reading {path}", file=sys.stderr)
        try:
            waves = pe.load_waves(path, pd.COLUMNS)
            recycling, peer = delays(waves)
        except (OSError, ValueError, DelayError, cs.StudyError, pd.DeadlineError) as error:
            print(f"line_delay: {run}: {error}", file=sys.stderr)
            return 1
        print(f"| {Path(run).name} | {recycling * 1e9:.3f} | {peer * 1e9:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
