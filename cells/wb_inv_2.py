"""wb_inv_2 layout"""

from wanderbits.draw import Cell, finger_width, sizes

SOURCE_X = 0.29  # puts the drain on li1 track 0.72


def draw():
    size = sizes("wb_inv_2")
    n_width = finger_width("wb_inv_2", size, ["XMN0", "XMN1"])
    p_width = finger_width("wb_inv_2", size, ["XMP0", "XMP1"])
    cell = Cell("wb_inv_2", 3)
    cell.frame()

    # draw two fingers onto Y and drive them from A
    stage = cell.inverter(SOURCE_X, 2, n_width, p_width, output="Y")
    cell.input_pin("A", stage)
    return cell
