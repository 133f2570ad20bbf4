"""Race bench on the extracted cells"""

import sys

from wanderbits import race

if __name__ == "__main__":
    sys.exit(race.signoff_main())
