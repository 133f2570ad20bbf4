"""wb_fill_2 layout"""

from wanderbits.draw import Cell


def draw():
    cell = Cell("wb_fill_2", 2)
    cell.frame()
    return cell
