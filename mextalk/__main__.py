import sys

from mextalk.cli import main

sys.exit(main())
