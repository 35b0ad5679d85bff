# ============================================================================
# __init__.py    Command benches run by signoff
# ============================================================================

import sys

from ..carrier import BenchError
from ..measure import MeasureError
from ..spice import SpiceError


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(bench):
    """Run a bench and print its figures; any failure ends the process non-zero with the reason."""
    try:
        report(bench())
    except (BenchError, MeasureError, SpiceError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
