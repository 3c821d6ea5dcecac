# ============================================================================
# r2r_summing.py   summing sources and cascodes of the op amp
# ============================================================================

import sys

from groups import main

if __name__ == "__main__":
    sys.exit(main("r2r_summing", sys.argv))
