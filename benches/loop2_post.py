#!/usr/bin/env python3
# loop2 bench figures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from impscf import loop

loop.post()
