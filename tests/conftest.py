import klayout.db as db
import pytest


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout
