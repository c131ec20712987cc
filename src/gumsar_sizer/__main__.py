import sys

from gumsar_sizer.cli import main

sys.exit(main())
