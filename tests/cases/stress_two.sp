synthetic deck with two instances of one cell
* ==========================================================================
* stress_two.sp   two DUT instances, for an instance list
* ==========================================================================

.include tests/cases/stress_cells.spice

VA a 0 0
XDUT a b 0 outer
XTWO c d 0 outer
.end
