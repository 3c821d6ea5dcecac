# ============================================================================
# r2r_trim.py   bias stacks and trim sinks of the control
# ============================================================================

import sys

from groups import main

if __name__ == "__main__":
    sys.exit(main("r2r_trim", sys.argv))
