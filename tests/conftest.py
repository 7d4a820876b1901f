import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for folder in ("bench/common", "bench/loop", "bench/band", "bench/dtc", "bench/divider", "model", "noise"):
    sys.path.insert(0, os.path.join(ROOT, folder))
