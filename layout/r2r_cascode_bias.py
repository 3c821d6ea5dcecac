# ============================================================================
# r2r_cascode_bias.py   cascode and switch bias of the op amp
# ============================================================================

import sys

from groups import main

if __name__ == "__main__":
    sys.exit(main("r2r_cascode_bias", sys.argv))
