* ==========================================================================
* stress_ideal.spice   a cell with an ideal source inside
* ==========================================================================

.subckt holder a b
E1 a b a b 2
.ends holder
