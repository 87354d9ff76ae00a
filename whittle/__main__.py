import sys

from whittle.cli import main

sys.exit(main())
