"""Shared test setup"""

import sys
from pathlib import Path

# Import the package from this checkout, since it is not installed
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
