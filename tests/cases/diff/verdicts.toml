# A before and after pair of the tables of unit_inv A->Y and of the input pin
# capacitances of unit_o21ai. Tables are in ps on slews 0.01 and 0.1 ns by loads
# 0.001 and 0.01 pF, rows by slew. Capacitances are in fF.
#
# `moved` is the verdict with `before` as the reference, `moved_swapped` the verdict
# when the two folders are given the other way round, so that `after` is the
# reference. Each table and pin holds entries just past and just inside its limit,
# upwards and downwards.

slews = [0.01, 0.1]
loads = [0.001, 0.01]

[tables.cell_rise]
# 1% side: 1% of 100 ps is 1 ps, above the 0.5 ps floor
#   101.001: +1.001 > 1        swapped: 1% of 101.001 = 1.01001 > 1.001
#    98.999: -1.001 > 1        swapped: 1% of 98.999 = 0.98999 < 1.001
#   100.999: +0.999 < 1        swapped: 1% of 100.999 = 1.00999 > 0.999
#    99.001: -0.999 < 1        swapped: 1% of 99.001 = 0.99001 < 0.999
before = [[100.0, 100.0], [100.0, 100.0]]
after = [[101.001, 98.999], [100.999, 99.001]]
moved = [[true, true], [false, false]]
moved_swapped = [[false, true], [false, true]]

[tables.cell_fall]
# 0.5 ps side: 1% of 20 ps is 0.2 ps, below the floor, which holds both ways
before = [[20.0, 20.0], [20.0, 20.0]]
after = [[20.501, 19.499], [20.499, 19.501]]
moved = [[true, true], [false, false]]
moved_swapped = [[true, true], [false, false]]

[tables.rise_transition]
# 1% side: 1% of 200 ps is 2 ps
#   202.002: +2.002 > 2        swapped: 2.02002 > 2.002
#   197.998: -2.002 > 2        swapped: 1.97998 < 2.002
#   201.998: +1.998 < 2        swapped: 2.01998 > 1.998
#   198.002: -1.998 < 2        swapped: 1.98002 < 1.998
before = [[200.0, 200.0], [200.0, 200.0]]
after = [[202.002, 197.998], [201.998, 198.002]]
moved = [[true, true], [false, false]]
moved_swapped = [[false, true], [false, true]]

[tables.fall_transition]
# 0.5 ps side: 1% of 30 ps is 0.3 ps
before = [[30.0, 30.0], [30.0, 30.0]]
after = [[30.501, 29.499], [30.499, 29.501]]
moved = [[true, true], [false, false]]
moved_swapped = [[true, true], [false, false]]

[tables.ocv_sigma_cell_rise]
# 5% side: 5% of 4 ps is 0.2 ps, above the 0.1 ps floor
#   4.2004: +0.2004 > 0.2      swapped: 5% of 4.2004 = 0.21002 > 0.2004
#   3.7996: -0.2004 > 0.2      swapped: 5% of 3.7996 = 0.18998 < 0.2004
#   4.1996: +0.1996 < 0.2      swapped: 5% of 4.1996 = 0.20998 > 0.1996
#   3.8004: -0.1996 < 0.2      swapped: 5% of 3.8004 = 0.19002 < 0.1996
before = [[4.0, 4.0], [4.0, 4.0]]
after = [[4.2004, 3.7996], [4.1996, 3.8004]]
moved = [[true, true], [false, false]]
moved_swapped = [[false, true], [false, true]]

[tables.ocv_sigma_cell_fall]
# 0.1 ps side: 5% of 1 ps is 0.05 ps, below the floor, which holds both ways
before = [[1.0, 1.0], [1.0, 1.0]]
after = [[1.1001, 0.8999], [1.0999, 0.9001]]
moved = [[true, true], [false, false]]
moved_swapped = [[true, true], [false, false]]

[tables.ocv_sigma_rise_transition]
before = [[2.0, 2.0], [2.0, 2.0]]
after = [[2.0, 2.0], [2.0, 2.0]]
moved = [[false, false], [false, false]]
moved_swapped = [[false, false], [false, false]]

[tables.ocv_sigma_fall_transition]
before = [[3.0, 3.0], [3.0, 3.0]]
after = [[3.0, 3.0], [3.0, 3.0]]
moved = [[false, false], [false, false]]
moved_swapped = [[false, false], [false, false]]

# The writer gives `capacitance` as the mean of rise and fall.

[pins.A1]
# rise: +0.03003 > 1% of 3 = 0.03          swapped: 1% of 3.03003 = 0.0303003 > 0.03003
# fall: -0.00999 < 1% of 1 = 0.01          swapped: 1% of 0.99001 = 0.0099001 < 0.00999
# mean 2 to 2.01002: +0.01002 < 0.02       swapped: 0.0201002 > 0.01002
before = { rise = 3.0, fall = 1.0 }
after = { rise = 3.03003, fall = 0.99001 }
moved = { rise = true, fall = false, mean = false }
moved_swapped = { rise = false, fall = true, mean = false }

[pins.A2]
# rise: -0.03003 > 0.03                    swapped: 1% of 2.96997 = 0.0296997 < 0.03003
# fall: +0.00999 < 0.01                    swapped: 1% of 1.00999 = 0.0100999 > 0.00999
# mean 2 to 1.98998: -0.01002 < 0.02       swapped: 0.0198998 > 0.01002
before = { rise = 3.0, fall = 1.0 }
after = { rise = 2.96997, fall = 1.00999 }
moved = { rise = true, fall = false, mean = false }
moved_swapped = { rise = true, fall = false, mean = false }

[pins.B1]
# rise, fall and mean 2 to 2.0201: +0.0201 > 1% of 2 = 0.02
# swapped: 1% of 2.0201 = 0.020201 > 0.0201
before = { rise = 2.0, fall = 2.0 }
after = { rise = 2.0201, fall = 2.0201 }
moved = { rise = true, fall = true, mean = true }
moved_swapped = { rise = false, fall = false, mean = false }
