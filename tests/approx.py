# ----------------------------------------------------------------------------
# approx.py                Relative match for small SI figures
# ----------------------------------------------------------------------------

import pytest


def near(expected, rel=1e-6):
    """Relative match only: pytest's default absolute 1e-12 would swallow ps, fF and fJ."""
    return pytest.approx(expected, rel=rel, abs=1e-30)
