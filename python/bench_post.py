"""Entry point of the benches' post scripts: python3 python/bench_post.py BENCH (from the project root)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from siatherm.post import main  # noqa: E402

sys.exit(main(sys.argv[1:]))
