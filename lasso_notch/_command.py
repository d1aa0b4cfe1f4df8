"""Shared command-line handling"""

import sys


def run(main):
    """Run main(), print its error on stderr and exit 1 on bad input."""
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
