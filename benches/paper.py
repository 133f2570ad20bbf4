"""Reference paper bench on the extracted cells"""

import sys

from wanderbits import paper

if __name__ == "__main__":
    sys.exit(paper.signoff_main())
