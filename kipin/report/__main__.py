"""python -m kipin.report: the same as python -m kipin report."""
import sys

from . import main

sys.exit(main())
