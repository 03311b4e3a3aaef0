"""python3 -m douprim.sizer (make size): see douprim.sizer.cli."""
import sys

from douprim.sizer.cli import main

sys.exit(main())
