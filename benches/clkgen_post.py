#!/usr/bin/env python3
# clkgen_timing bench figures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import clock

clock.post()
