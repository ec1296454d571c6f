import sys

from irstage.cli import main

sys.exit(main())
