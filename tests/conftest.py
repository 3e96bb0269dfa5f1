import sys
from pathlib import Path

# plain `pytest` puts only tests/ on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
