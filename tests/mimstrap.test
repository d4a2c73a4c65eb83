# ==========================================================================
# mimstrap.test   capacitance across MIM plates, mimstrap.tcl
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts mimstrap.tcl]

set script [file join [file dirname [info script]] .. scripts mimstrap.tcl]

# Unit A is 10 x 10 um (207.6 fF), unit B 20 x 20 um (815.2 fF), and
# unit C joins B's nets the other way round.
proc netlist {acrossA acrossB} {
    return [join [list \
        "* synthetic flat netlist" \
        "X0 TA BA sky130_fd_pr__cap_mim_m3_1 l=10 w=10" \
        "X1 TB BB sky130_fd_pr__cap_mim_m3_1" \
        "+ l=20 w=20" \
        "X2 Q D Q D sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5" \
        "C0 TA BA $acrossA" \
        "C1 BB TB $acrossB" \
        "C2 TB BB 0.5f" \
        "C3 TA VSS 9f"] \n]
}

proc rounded {rows} {
    lmap row $rows {
        lassign $row top bottom units total across share
        list $top $bottom $units [format %.1f $total] [format %.4f $across] [format %.3f $share]
    }
}

# --------------------------------------------------------------------------
# known answers
# --------------------------------------------------------------------------

test mimstrap-share-1 {shares of two units, largest first} -body {
    rounded [mimstrap::shares [mimstrap::pairs [makeFile [netlist 0.4152f 1.9456e-15] a.spice]]]
} -result {{TB BB 1 815.2 2.4456 0.300} {TA BA 1 207.6 0.4152 0.200}}

test mimstrap-share-2 {the other unit largest} -body {
    rounded [mimstrap::shares [mimstrap::pairs [makeFile [netlist 0.8304f 0.4152f] b.spice]]]
} -result {{TA BA 1 207.6 0.8304 0.400} {TB BB 1 815.2 0.9152 0.112}}

test mimstrap-share-3 {parallel units on one pair add up} -body {
    set text "X0 T B sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nX1 T B sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nC0 T B 0.8304f"
    rounded [mimstrap::shares [mimstrap::pairs [makeFile $text p.spice]]]
} -result {{T B 2 415.2 0.8304 0.200}}

test mimstrap-value-1 {scale suffixes and exponents} -body {
    lmap value {1.5p 2f 0.5e-15 3e-3p 7a} {format %.4f [mimstrap::femto $value]}
} -result {1500.0000 2.0000 0.5000 3.0000 0.0070}

# --------------------------------------------------------------------------
# inputs that must fail
# --------------------------------------------------------------------------

test mimstrap-fail-1 {a missing netlist} -body {
    mimstrap::pairs absent.spice
} -returnCodes error -match glob -result {*cannot read*}

test mimstrap-fail-2 {a netlist with no MIM} -body {
    mimstrap::pairs [makeFile "C0 A B 1f" none.spice]
} -returnCodes error -match glob -result {*holds no cap_mim_m3_1*}

test mimstrap-fail-3 {a garbled capacitor value} -body {
    mimstrap::pairs [makeFile "X0 T B sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nC0 T B 1.2x" garbled.spice]
} -returnCodes error -match glob -result {*unparsed value '1.2x'*}

test mimstrap-fail-4 {a MIM without its length} -body {
    mimstrap::pairs [makeFile "X0 T B sky130_fd_pr__cap_mim_m3_1 w=10" short.spice]
} -returnCodes error -match glob -result {*without w and l*}

test mimstrap-main-1 {the command fails above the limit and names the pair} -body {
    list [catch {exec tclsh $script [makeFile [netlist 0.8304f 0.4152f] c.spice] 0.35} output] \
        [string match "*largest share across a MIM 0.400% (TA to BA)*FAIL*" $output]
} -result {1 1}

test mimstrap-main-2 {the command passes under the limit} -body {
    list [catch {exec tclsh $script [makeFile [netlist 0.8304f 0.4152f] d.spice] 0.5} output] \
        [string match "*largest share across a MIM 0.400%*" $output]
} -result {0 1}

test mimstrap-main-3 {the command fails without a limit} -body {
    catch {exec tclsh $script [makeFile [netlist 0.8304f 0.4152f] e.spice]} output
} -result 1

cleanupTests
