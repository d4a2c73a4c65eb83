# ==========================================================================
# noise.tcl   audio-band output noise of the noise bench
# ==========================================================================

namespace eval noise {}

# --------------------------------------------------------------------------
# inputs
# --------------------------------------------------------------------------

# A wrdata table whose first column is frequency. Returns a dict from each
# column name to its list of values.
proc noise::read {path} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set channel [open $path r]
    set names [regexp -all -inline {\S+} [gets $channel]]
    if {[llength $names] < 2 || [lindex $names 0] ne "frequency"} {
        close $channel
        error "noise: $path has no header naming frequency and a density"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            close $channel
            error "noise: unparsed line in $path: '$line'"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                close $channel
                error "noise: unparsed line in $path: '$line'"
            }
            dict lappend columns $name $value
        }
    }
    close $channel
    if {[llength [dict get $columns frequency]] < 2} {
        error "noise: $path holds fewer than two points"
    }
    return $columns
}

proc noise::column {columns name path} {
    if {![dict exists $columns $name]} {
        error "noise: $path has no column $name"
    }
    return [dict get $columns $name]
}

# Each device's integrated share from ngspice's "print all" of the noise2
# plot, lines "onoise_total.DEVICE = VALUE". A negative or nan share is an
# error: the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and
# the total would then read low. Returns a dict from device to share.
proc noise::shares {path} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set channel [open $path r]
    set shares [dict create]
    while {[gets $channel line] >= 0} {
        if {![regexp {^\s*onoise_total[._](\S+)\s*=\s*(\S+)\s*$} $line -> device value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || $value < 0} {
            close $channel
            error "noise: $device has the share '$value', so the total is not to be trusted"
        }
        dict set shares $device $value
    }
    close $channel
    if {[dict size $shares] == 0} {
        error "noise: $path holds no device shares"
    }
    return $shares
}

# --------------------------------------------------------------------------
# measures
# --------------------------------------------------------------------------

# Trapezoidal integral of a power density over the band, in V^2. The grid
# must span the band.
proc noise::integrate {frequencies psd low high} {
    set tolerance 1e-6
    if {[lindex $frequencies 0] > $low * (1 + $tolerance)
        || [lindex $frequencies end] < $high * (1 - $tolerance)} {
        error "noise: the sweep [lindex $frequencies 0] to [lindex $frequencies end] Hz does not span $low to $high Hz"
    }
    set sum 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            p0 [lrange $psd 0 end-1] p1 [lrange $psd 1 end] {
        set from [expr {max($f0, $low)}]
        set to [expr {min($f1, $high)}]
        if {$to <= $from} {
            continue
        }
        set slope [expr {($p1 - $p0) / ($f1 - $f0)}]
        set pFrom [expr {$p0 + $slope * ($from - $f0)}]
        set pTo [expr {$p0 + $slope * ($to - $f0)}]
        set sum [expr {$sum + 0.5 * ($pFrom + $pTo) * ($to - $from)}]
    }
    return $sum
}

# Density at one frequency, interpolated on log-log axes.
proc noise::spot {frequencies density at} {
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $density 0 end-1] d1 [lrange $density 1 end] {
        if {$at >= $f0 && $at <= $f1} {
            if {$d0 <= 0 || $d1 <= 0} {
                error "noise: density not positive near $at Hz"
            }
            set fraction [expr {log($at / $f0) / log($f1 / $f0)}]
            return [expr {exp(log($d0) + $fraction * log($d1 / $d0))}]
        }
    }
    error "noise: $at Hz lies outside the sweep"
}

# Figures from the string's density and the other devices' density, both
# in V/sqrt(Hz) on one grid, and the devices' shares.
proc noise::figures {string devices shares {low 20.0} {high 20e3} {at 1e3}} {
    lassign $string stringFrequencies stringDensity
    lassign $devices deviceFrequencies deviceDensity
    if {[llength $stringFrequencies] != [llength $deviceFrequencies]} {
        error "noise: the two sweeps have [llength $stringFrequencies] and [llength $deviceFrequencies] points"
    }
    foreach a $stringFrequencies b $deviceFrequencies {
        if {abs($a - $b) > 1e-6 * abs($a)} {
            error "noise: the two sweeps differ at $a and $b Hz"
        }
    }
    set total {}
    set stringPsd {}
    set devicePsd {}
    foreach s $stringDensity d $deviceDensity {
        lappend stringPsd [expr {$s * $s}]
        lappend devicePsd [expr {$d * $d}]
        lappend total [expr {sqrt($s * $s + $d * $d)}]
    }
    set largest {}
    dict for {device share} $shares {
        if {$largest eq "" || $share > [dict get $shares $largest]} {
            set largest $device
        }
    }
    set totalPsd [lmap value $total {expr {$value * $value}}]
    return [dict create \
        vout_noise_uv_rms [expr {1e6 * sqrt([noise::integrate $stringFrequencies $totalPsd $low $high])}] \
        string_noise_uv_rms [expr {1e6 * sqrt([noise::integrate $stringFrequencies $stringPsd $low $high])}] \
        devices_noise_uv_rms [expr {1e6 * sqrt([noise::integrate $stringFrequencies $devicePsd $low $high])}] \
        spot_1k_nv_rthz [expr {1e9 * [noise::spot $stringFrequencies $total $at]}] \
        largest_device $largest]
}

# --------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------

proc noise::main {argv} {
    if {[llength $argv] != 0} {
        error "usage: noise.tcl (run in the bench's folder, or with SIGNOFF_DIR set)"
    }
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    set stringPath [file join $folder noise_string.dat]
    set devicePath [file join $folder noise_devices.dat]
    set string [noise::read $stringPath]
    set devices [noise::read $devicePath]
    set figures [noise::figures \
        [list [noise::column $string frequency $stringPath] [noise::column $string string_density $stringPath]] \
        [list [noise::column $devices frequency $devicePath] [noise::column $devices onoise_spectrum $devicePath]] \
        [noise::shares [file join $folder noise_shares.txt]]]
    foreach name {vout_noise_uv_rms spot_1k_nv_rthz string_noise_uv_rms devices_noise_uv_rms} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
    puts "largest_device: [dict get $figures largest_device]"
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    if {[catch {noise::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
