"""f0 of the core alone at both ends of the rail range, from the core bench's sweeps."""

import sys

import tuning

if __name__ == "__main__":
    try:
        tuning.main("core")
    except (OSError, ValueError, KeyError) as error:
        print(f"core: {error}", file=sys.stderr)
        sys.exit(1)
