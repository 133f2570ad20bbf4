"""wb_fill_4 layout"""

from wanderbits.draw import Cell


def draw():
    cell = Cell("wb_fill_4", 4)
    cell.frame()
    return cell
