import sys


def run(step):
    """Run a bench's post-processing step; a missing or garbled input ends it with an error."""
    try:
        step()
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
