"""Test setup"""

import sys
from pathlib import Path

# put the project root on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
