"""Timed model bench of the pulse generator"""

import sys

from wanderbits import pulse

if __name__ == "__main__":
    sys.exit(pulse.model_main())
