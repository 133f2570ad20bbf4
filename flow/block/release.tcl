# Release the block's cells for the supply connections

# global_connect skips cells marked dont_touch, so the marks are lifted while the grid is built and set again after it
unset_dont_touch [get_cells *]
