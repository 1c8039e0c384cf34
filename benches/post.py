#!/usr/bin/env python3
"""Entry point for the benches' post scripts: python3 benches/post.py BENCH"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ustpixel.post import main  # noqa: E402

sys.exit(main())
