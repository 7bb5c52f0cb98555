import sys
from pathlib import Path

# Let a bare pytest run find the package without installing it.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
