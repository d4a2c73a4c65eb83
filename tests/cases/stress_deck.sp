synthetic deck for the stress pairs
* ==========================================================================
* stress_deck.sp   two-level DUT with one device of each rated kind
* ==========================================================================

.include tests/cases/stress_cells.spice

VA a 0 0
XDUT a b 0 outer
.end
