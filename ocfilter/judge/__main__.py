import sys

from ocfilter.judge import main

sys.exit(main())
