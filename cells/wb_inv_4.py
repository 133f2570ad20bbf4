"""wb_inv_4 layout"""

from wanderbits.draw import Cell, finger_width, sizes

SOURCE_X = 0.29  # puts the first drain on li1 track 0.72


def draw():
    size = sizes("wb_inv_4")
    n_width = finger_width("wb_inv_4", size, ["XMN0", "XMN1", "XMN2", "XMN3"])
    p_width = finger_width("wb_inv_4", size, ["XMP0", "XMP1", "XMP2", "XMP3"])
    cell = Cell("wb_inv_4", 5)
    cell.frame()

    # draw four fingers onto Y and drive them from A
    stage = cell.inverter(SOURCE_X, 4, n_width, p_width, output="Y")
    cell.input_pin("A", stage)
    return cell
