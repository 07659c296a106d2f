import sys

from lode_sizer.cli import main

sys.exit(main())
