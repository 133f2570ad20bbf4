"""wb_buf_4 layout"""

from wanderbits import tech
from wanderbits.draw import Cell, DrawError, finger_width, sizes, snap
from wanderbits.tech import RULES as R

SOURCE_X = 0.29
OUTPUT_X = 1.25  # 0.01 um past the least diffusion space, so that the first drain of X lies on li1 track 1.68


def draw():
    size = sizes("wb_buf_4")
    cell = Cell("wb_buf_4", 7)
    cell.frame()

    # invert A onto AB
    first = cell.inverter(SOURCE_X, 1, finger_width("wb_buf_4", size, ["XMN0"]),
                          finger_width("wb_buf_4", size, ["XMP0"]))
    cell.input_pin("A", first)

    # drive X from AB with four fingers on a diffusion of their own
    side = snap(R["licon.size"] / 2 + R["licon.diff_enclosure"])
    if OUTPUT_X - side - first.right < R["diff.space"] - 1e-9:
        raise DrawError(f"wb_buf_4: the output stage at x {OUTPUT_X:g} is too close to the input stage")
    n_width = finger_width("wb_buf_4", size, ["XMN1", "XMN2", "XMN3", "XMN4"])
    p_width = finger_width("wb_buf_4", size, ["XMP1", "XMP2", "XMP3", "XMP4"])
    second = cell.inverter(OUTPUT_X, 4, n_width, p_width, output="X")
    cell.drive(first, second)
    if second.drains[0] not in tech.li1_tracks(cell.width):
        raise DrawError(f"wb_buf_4: X's first drain at x {second.drains[0]:g} is off its li1 track")
    return cell
