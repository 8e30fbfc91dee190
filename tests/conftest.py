"""Test setup"""

import pathlib
import sys

# Import pewbb from this checkout
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
