# Entry point for python -m hodemir

import sys

from hodemir.cli import main

sys.exit(main())
