#!/usr/bin/env python3
"""Post script of the recorded benches: python3 records/post.py BENCH [--folder DIR]"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ustpixel import post, records  # noqa: E402

if __name__ == "__main__":
    sys.exit(post.run(records.BENCHES, description=__doc__))
