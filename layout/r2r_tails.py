# ============================================================================
# r2r_tails.py   tail sources and current switches of the op amp
# ============================================================================

import sys

from groups import main

if __name__ == "__main__":
    sys.exit(main("r2r_tails", sys.argv))
