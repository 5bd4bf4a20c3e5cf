"""The common frame of the benches' post scripts."""
import sys

from .trace import MeasureError


def run_post(main, name):
    """Run a post script's main(); a MeasureError ends it with the reason and exit status 1,
    so that signoff counts the run as giving no figure (never a zero or a default)."""
    try:
        main()
    except MeasureError as e:
        print(f"{name}: {e}", file=sys.stderr)
        sys.exit(1)
