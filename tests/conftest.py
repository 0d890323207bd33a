import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pytest

from locwell.lna import design


# SHARED FIXTURES

@pytest.fixture(scope="session")
def lna_cells():
    """The cells of the LNA's schematic from the committed design point, as the benches take them."""
    return design.render(design.load())
