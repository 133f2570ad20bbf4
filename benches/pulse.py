"""Pulse bench on the extracted cells"""

import sys

from wanderbits import pulse

if __name__ == "__main__":
    sys.exit(pulse.signoff_main())
