from .array import array
from .mirror import centred


def latch(layout, cell_name, name, w, l, fingers, left, right, rail):
    """A drives left from gate right, B drives right from gate left; pattern D AABB BBAA D for 4 fingers."""
    devices = {"A": (left, right, rail), "B": (right, left, rail)}
    return array(layout, cell_name, name, w, l, centred("AB", fingers), devices, [rail, left, right])
