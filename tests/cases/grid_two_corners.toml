# Two corners for tests/test_grid_table.py
[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
