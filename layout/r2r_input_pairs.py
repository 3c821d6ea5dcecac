# ============================================================================
# r2r_input_pairs.py   common-centroid input pairs of the op amp
# ============================================================================

import sys

from groups import main

if __name__ == "__main__":
    sys.exit(main("r2r_input_pairs", sys.argv))
