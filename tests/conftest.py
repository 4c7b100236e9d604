import klayout.db as db
import pytest

from easel.tech import DBU, LAYERS


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


@pytest.fixture
def layout():
    made = db.Layout()
    made.dbu = DBU
    return made
