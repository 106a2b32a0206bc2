source [file join [file dirname [file normalize [info script]]] table.tcl]

table::main {
    lassign [table::arguments $argv {
        -skip {count 0}
        -samples {count 128}
        -bin {count 31}
        -amplitude {real 0}
        -spectrum {path none}
    }] path options
    set skip [dict get $options -skip]
    set size [dict get $options -samples]
    set signal [dict get $options -bin]
    set amplitude [dict get $options -amplitude]
    set spectrum [dict get $options -spectrum]
    if {$amplitude < 0 || $amplitude > 64} {
        error "-amplitude $amplitude: the input amplitude must lie in 0..64 LSB"
    }

    if {$size < 8 || $size % 2} {
        error "-samples $size: the record must be even and at least 8 samples"
    }
    set half [expr {$size / 2}]
    if {$signal < 1 || $signal >= $half} {
        error "-bin $signal: must lie in 1..[expr {$half - 1}]"
    }

    set columns [table::load $path {code}]
    set code [table::codes [dict get $columns code]]
    if {[llength $code] < $skip + $size} {
        error "$path: [llength $code] rows, -skip $skip and -samples $size need [expr {$skip + $size}]"
    }
    set record [lrange $code $skip [expr {$skip + $size - 1}]]

    # REMOVE MEAN
    set sum 0.0
    foreach value $record {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $size}]
    set samples {}
    foreach value $record {
        lappend samples [expr {$value - $mean}]
    }

    # DFT
    set pi [expr {acos(-1.0)}]
    for {set i 0} {$i < $size} {incr i} {
        set cosine($i) [expr {cos(2.0 * $pi * $i / $size)}]
        set sine($i) [expr {sin(2.0 * $pi * $i / $size)}]
    }

    # One-sided power of each bin. The Nyquist bin has no mirror image, so it
    # is not doubled.
    for {set k 1} {$k <= $half} {incr k} {
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach value $samples {
            set i [expr {($k * $n) % $size}]
            set real [expr {$real + $value * $cosine($i)}]
            set imaginary [expr {$imaginary - $value * $sine($i)}]
            incr n
        }
        set scale [expr {$k == $half ? 1.0 : 2.0}]
        set power($k) [expr {$scale * ($real * $real + $imaginary * $imaginary) / ($size * $size)}]
        if {$k == $signal} {
            set phase [expr {atan2($imaginary, $real)}]
        }
    }

    # SIGNAL AND NOISE
    set noise 0.0
    set spur 0.0
    set spurBin 0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $signal} continue
        set noise [expr {$noise + $power($k)}]
        if {$power($k) > $spur} {
            set spur $power($k)
            set spurBin $k
        }
    }
    if {$noise <= 0.0} {
        error "$path: no power outside the signal bin, the record is constant or a pure tone"
    }
    if {$power($signal) <= $spur} {
        error "$path: bin $spurBin is at least as large as the signal bin $signal"
    }

    # SPECTRUM FILE
    # Bin and power against a full-scale sine of 16 LSB amplitude, for plots.
    if {$spectrum ne "none"} {
        set channel [open $spectrum w]
        puts $channel "bin dbfs"
        for {set k 1} {$k <= $half} {incr k} {
            puts $channel "$k [format %.3f [expr {10.0 * log10(max($power($k), 1e-30) / 128.0)}]]"
        }
        close $channel
    }

    set sndr [expr {10.0 * log10($power($signal) / $noise)}]
    set sfdr [expr {10.0 * log10($power($signal) / $spur)}]
    set figures [list sndr_db [format %.3f $sndr] sfdr_db [format %.3f $sfdr]]

    # CODES AGAINST AN IDEAL QUANTISER
    # The ideal quantiser sees the input amplitude at the fitted phase, so
    # codes lost to a compressed or clipped output show up as missing.
    if {$amplitude > 0} {
        foreach value $record {
            set reached([expr {round($value)}]) 1
        }
        for {set n 0} {$n < $size} {incr n} {
            set x [expr {$amplitude * cos(2.0 * $pi * $signal * $n / $size + $phase)}]
            set code 0
            for {set k 1} {$k <= 31} {incr k} {
                if {$x > $k - 16} {incr code}
            }
            set ideal($code) 1
        }
        set missing 0
        foreach code [array names ideal] {
            if {![info exists reached($code)]} {incr missing}
        }
        lappend figures \
            fitted_amplitude_lsb [format %.3f [expr {sqrt(2.0 * $power($signal))}]] \
            code_min [tcl::mathfunc::min {*}$record] \
            code_max [tcl::mathfunc::max {*}$record] \
            missing_ideal_codes $missing
    }
    table::report $figures
}
