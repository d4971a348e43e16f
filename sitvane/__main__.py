import sys

from sitvane.cli import main

sys.exit(main())
