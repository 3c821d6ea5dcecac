# ============================================================================
# r2r_output.py   class-AB output stage of the op amp
# ============================================================================

import sys

from groups import main

if __name__ == "__main__":
    sys.exit(main("r2r_output", sys.argv))
