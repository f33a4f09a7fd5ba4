"""Entry point of the command benches and tools."""

import sys


def run(main, name, errors):
    """Run main; a failure of the kinds in errors prints why and exits 1."""
    try:
        main()
    except errors as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
