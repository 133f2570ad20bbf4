"""wb_tielo_1 layout"""

from wanderbits.build import load
from wanderbits.draw import Cell, sizes

tie = load("wb_tiehi_1")


def draw():
    cell = Cell("wb_tielo_1", tie.SITES)
    cell.frame()
    tie.place(cell, sizes("wb_tielo_1"), "LO")
    return cell
