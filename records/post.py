#!/usr/bin/env python3
"""Post script of the recorded benches: python3 records/post.py BENCH [--folder DIR]"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ustpixel import measure, records  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(records.BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    try:
        figures = records.BENCHES[args.bench](Path(args.folder))
    except (measure.MeasureError, OSError) as error:
        print(f"error: {args.bench} post-processing: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
