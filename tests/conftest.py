"""pytest set-up: the measurement module lives beside the post scripts that import it."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
