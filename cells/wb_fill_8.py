"""wb_fill_8 layout"""

from wanderbits.draw import Cell


def draw():
    cell = Cell("wb_fill_8", 8)
    cell.frame()
    return cell
