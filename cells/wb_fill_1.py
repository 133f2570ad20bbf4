"""wb_fill_1 layout"""

from wanderbits.draw import Cell


def draw():
    cell = Cell("wb_fill_1", 1)
    cell.frame()
    return cell
