import sys

from bitkeel.measure import main

sys.exit(main())
