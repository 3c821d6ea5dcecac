# ============================================================================
# r2r_class_ab.py   class-AB control and its copy
# ============================================================================

import sys

from groups import main

if __name__ == "__main__":
    sys.exit(main("r2r_class_ab", sys.argv))
