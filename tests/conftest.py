import sys
from pathlib import Path

# the post scripts run from the project's root as scripts, so their folder is on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
