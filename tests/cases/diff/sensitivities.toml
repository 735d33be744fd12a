# A before and after pair of the global sensitivity tables of unit_inv A->Y, on
# slews 0.01 and 0.1 ns by loads 0.001 and 0.01 pF, rows by slew. Both folders are
# at vdd 1.2 V, so the supply step is 2.4 (10 mV) and the floors are
# 0.5 / 2.4 = 0.208333 ps/10mV, 0.5 / 5 = 0.1 ps/K and 0.5 / 0.1 = 5 ps/c.
#
# `moved` is the verdict with `before` as the reference and `moved_swapped` the
# verdict with `after` as the reference. `sign_changed` holds both ways. In each
# kind, cell_rise holds entries just past and just inside the 1% limit, upwards and
# downwards, cell_fall the same about the floor, rise_transition sign changes from
# positive to negative and back, moved and not moved, and fall_transition a zero
# that becomes positive, which is no sign change.

[supply.cell_rise]
# 1% of 50 is 0.5, above the floor
#   -50.501: -0.501 > 0.5      swapped: 1% of 50.501 = 0.50501 > 0.501
#   -49.499: +0.501 > 0.5      swapped: 1% of 49.499 = 0.49499 < 0.501
#   -50.499: -0.499 < 0.5      swapped: 0.50499 > 0.499
#   -49.501: +0.499 < 0.5      swapped: 0.49501 < 0.499
before = [[-50.0, -50.0], [-50.0, -50.0]]
after = [[-50.501, -49.499], [-50.499, -49.501]]
moved = [[true, true], [false, false]]
moved_swapped = [[false, true], [false, true]]
sign_changed = [[false, false], [false, false]]

[supply.cell_fall]
# 1% of 10 is 0.1, below the floor of 0.208333, which holds both ways
before = [[-10.0, -10.0], [-10.0, -10.0]]
after = [[-10.2093, -9.7907], [-10.2073, -9.7927]]
moved = [[true, true], [false, false]]
moved_swapped = [[true, true], [false, false]]
sign_changed = [[false, false], [false, false]]

[supply.rise_transition]
# changes of 0.6 past the floor and of 0.1 inside it
before = [[0.3, -0.3], [0.05, -0.05]]
after = [[-0.3, 0.3], [-0.05, 0.05]]
moved = [[true, true], [false, false]]
moved_swapped = [[true, true], [false, false]]
sign_changed = [[true, true], [true, true]]

[supply.fall_transition]
before = [[1.0, -1.0], [0.0, 0.1]]
after = [[1.0, -1.0], [0.1, 0.1]]
moved = [[false, false], [false, false]]
moved_swapped = [[false, false], [false, false]]
sign_changed = [[false, false], [false, false]]

[temperature.cell_rise]
# 1% of 20 is 0.2, above the floor
#   20.201: +0.201 > 0.2       swapped: 1% of 20.201 = 0.20201 > 0.201
#   19.799: -0.201 > 0.2       swapped: 1% of 19.799 = 0.19799 < 0.201
#   20.199: +0.199 < 0.2       swapped: 0.20199 > 0.199
#   19.801: -0.199 < 0.2       swapped: 0.19801 < 0.199
before = [[20.0, 20.0], [20.0, 20.0]]
after = [[20.201, 19.799], [20.199, 19.801]]
moved = [[true, true], [false, false]]
moved_swapped = [[false, true], [false, true]]
sign_changed = [[false, false], [false, false]]

[temperature.cell_fall]
# 1% of 5 is 0.05, below the floor of 0.1
before = [[5.0, 5.0], [5.0, 5.0]]
after = [[5.1005, 4.8995], [5.0995, 4.9005]]
moved = [[true, true], [false, false]]
moved_swapped = [[true, true], [false, false]]
sign_changed = [[false, false], [false, false]]

[temperature.rise_transition]
# changes of 1 past the floor and of 0.04 inside it
before = [[0.5, -0.5], [0.02, -0.02]]
after = [[-0.5, 0.5], [-0.02, 0.02]]
moved = [[true, true], [false, false]]
moved_swapped = [[true, true], [false, false]]
sign_changed = [[true, true], [true, true]]

[temperature.fall_transition]
before = [[1.0, -1.0], [0.0, 0.05]]
after = [[1.0, -1.0], [0.05, 0.05]]
moved = [[false, false], [false, false]]
moved_swapped = [[false, false], [false, false]]
sign_changed = [[false, false], [false, false]]

[corner.cell_rise]
# 1% of 1000 is 10, above the floor
#   1010.01: +10.01 > 10       swapped: 1% of 1010.01 = 10.1001 > 10.01
#    989.99: -10.01 > 10       swapped: 1% of 989.99 = 9.8999 < 10.01
#   1009.99: +9.99 < 10        swapped: 10.0999 > 9.99
#    990.01: -9.99 < 10        swapped: 9.9001 < 9.99
before = [[1000.0, 1000.0], [1000.0, 1000.0]]
after = [[1010.01, 989.99], [1009.99, 990.01]]
moved = [[true, true], [false, false]]
moved_swapped = [[false, true], [false, true]]
sign_changed = [[false, false], [false, false]]

[corner.cell_fall]
# 1% of 200 is 2, below the floor of 5
before = [[200.0, 200.0], [200.0, 200.0]]
after = [[205.01, 194.99], [204.99, 195.01]]
moved = [[true, true], [false, false]]
moved_swapped = [[true, true], [false, false]]
sign_changed = [[false, false], [false, false]]

[corner.rise_transition]
# changes of 60 past the floor and of 4 inside it
before = [[30.0, -30.0], [2.0, -2.0]]
after = [[-30.0, 30.0], [-2.0, 2.0]]
moved = [[true, true], [false, false]]
moved_swapped = [[true, true], [false, false]]
sign_changed = [[true, true], [true, true]]

[corner.fall_transition]
before = [[1.0, -1.0], [0.0, 4.0]]
after = [[1.0, -1.0], [4.0, 4.0]]
moved = [[false, false], [false, false]]
moved_swapped = [[false, false], [false, false]]
sign_changed = [[false, false], [false, false]]
