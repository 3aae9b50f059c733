# Test set-up
import os
import sys

# Put the repository root first on the path, so that plain pytest finds kagami as python3 -m pytest does
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
