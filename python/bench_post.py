# ============================================================================
# bench_post.py: entry point of the benches' post scripts
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from siatherm.post import main  # noqa: E402

sys.exit(main(sys.argv[1:]))
