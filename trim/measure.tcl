# Tone amplitudes, gain and power from ngspice transients.

package require Tcl 8.6
package provide ulufold::measure 1.0
source [file join [file dirname [file normalize [info script]]] rawfile.tcl]

namespace eval measure {
    # Whole-mixer runs: RF 5.8 GHz, LO 5.7 GHz, IF 100 MHz, window 15 to 25 ns.
    variable mixer {frf 5.8e9 flo 5.7e9 fif 100e6 t0 15e-9 t1 25e-9}
    # Two tones at 5.80 and 5.82 GHz, LO 5.7 GHz: IF 100 and 120 MHz, IM3 80 and 140 MHz.
    variable iip3 {frf1 5.80e9 frf2 5.82e9 flo 5.7e9 fif1 100e6 fif2 120e6 fim_low 80e6
                   fim_high 140e6 t0 15e-9 t1 65e-9}
    # Band: RF from the file name, LO = RF - 100 MHz, window 15 to 35 ns, reference 5800 MHz.
    variable band {fif 100e6 t0 15e-9 t1 35e-9 ref_mhz 5800}
    # Tolerances: window cover 1 fs, coherence 1e-6 period. The step bound has 0.1 % over it so
    # that a deck written with the bound rounded to three figures (5.75 ps at 5.8 GHz) passes.
    variable cover_tol 1e-15
    variable coherent_tol 1e-6
    variable step_tol 1e-3
    variable pi [expr {acos(-1.0)}]
}

proc measure::Refuse {msg} {
    return -code error -errorcode {ULUFOLD REFUSED} "refused: $msg"
}

proc measure::Si {x unit} {
    foreach {scale prefix} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 "" 1e3 k 1e6 M 1e9 G} {
        if {abs($x) < 1000 * $scale} {
            return [format "%.4g %s%s" [expr {$x / $scale}] $prefix $unit]
        }
    }
    return [format "%.4g %s" $x $unit]
}

proc measure::diff {a b} {
    if {[llength $a] != [llength $b]} {
        Refuse "vectors of different lengths ([llength $a], [llength $b])"
    }
    return [lmap p $a q $b {expr {$p - $q}}]
}

# Options common to the amplitude procedures: fmax defaults to the highest of freqs and the step
# bound to 1/30 of its period.
proc measure::Options {args freqs} {
    set fmax [tcl::mathfunc::max {*}$freqs]
    set maxstep ""
    foreach {k v} $args {
        switch -- $k {
            -fmax { set fmax $v }
            -maxstep { set maxstep $v }
            default { return -code error "unknown option $k (use -fmax, -maxstep)" }
        }
    }
    if {$maxstep eq ""} {
        set maxstep [expr {1.0 / (30.0 * $fmax)}]
    }
    if {!($fmax > 0) || !($maxstep > 0)} {
        return -code error "fmax and maxstep must be positive (fmax $fmax, maxstep $maxstep)"
    }
    return [list $fmax $maxstep]
}

# The run must cover [t0, t1] and step within the bound inside it.
proc measure::check_window {t t0 t1 maxstep} {
    variable cover_tol
    variable step_tol
    if {!($t1 > $t0)} {
        Refuse "empty window \[$t0, $t1\]"
    }
    if {[llength $t] < 2} {
        Refuse "the time vector holds [llength $t] points"
    }
    set first [lindex $t 0]
    set last [lindex $t end]
    if {$first > $t0 + $cover_tol} {
        Refuse "the run starts at [Si $first s], after the window start [Si $t0 s]"
    }
    if {$last < $t1 - $cover_tol} {
        Refuse "the run ends at [Si $last s], before the window end [Si $t1 s]\
                (a transient that stopped early)"
    }
    set largest 0.0
    set at $first
    set prev $first
    foreach tt [lrange $t 1 end] {
        set h [expr {$tt - $prev}]
        if {$h < 0} {
            Refuse "the time vector goes back at [Si $prev s]"
        }
        if {$tt > $t0 && $prev < $t1 && $h > $largest} {
            set largest $h
            set at $prev
        }
        set prev $tt
    }
    if {$largest > $maxstep * (1.0 + $step_tol)} {
        Refuse "step of [Si $largest s] at [Si $at s] inside the window, over the bound\
                [Si $maxstep s]"
    }
    return $largest
}

# A whole number of periods in the window, so the bin leaks nothing from the tone itself.
proc measure::check_coherent {f t0 t1} {
    variable coherent_tol
    if {!($f > 0)} {
        Refuse "frequency $f is not positive"
    }
    set periods [expr {($t1 - $t0) * $f}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > $coherent_tol} {
        Refuse "the window [Si $t0 s] to [Si $t1 s] holds [format %.6f $periods] periods\
                of [Si $f Hz], not a whole number"
    }
    return $whole
}

# Even grid: 8 points a period of fmax at least, and no coarser than the step bound.
proc measure::grid_size {t0 t1 fmax maxstep} {
    set span [expr {$t1 - $t0}]
    set n1 [expr {int(ceil(8.0 * $fmax * $span - 1e-9))}]
    set n2 [expr {int(ceil($span / $maxstep - 1e-9))}]
    return [expr {max($n1, $n2, 8)}]
}

# Linear interpolation of (t, x) at t0 + k (t1 - t0)/N, k = 0 .. N-1; t must cover [t0, t1].
proc measure::resample {t x t0 t1 n} {
    if {[llength $t] != [llength $x]} {
        Refuse "signal of [llength $x] points against a time vector of [llength $t]"
    }
    set dt [expr {($t1 - $t0) / double($n)}]
    set out {}
    set i 0
    set last [expr {[llength $t] - 1}]
    for {set k 0} {$k < $n} {incr k} {
        set tk [expr {$t0 + $k * $dt}]
        while {$i < $last - 1 && [lindex $t [expr {$i + 1}]] <= $tk} {
            incr i
        }
        set ta [lindex $t $i]
        set tb [lindex $t [expr {$i + 1}]]
        set xa [lindex $x $i]
        set xb [lindex $x [expr {$i + 1}]]
        if {$tb > $ta} {
            set w [expr {($tk - $ta) / ($tb - $ta)}]
            # Clamp: t0 may lie up to 1 fs before the first point.
            if {$w < 0} { set w 0.0 }
            if {$w > 1} { set w 1.0 }
            lappend out [expr {$xa + $w * ($xb - $xa)}]
        } else {
            lappend out $xb
        }
    }
    return $out
}

# One DFT bin of the even grid: 2/N |sum x_k exp(-j 2 pi f t_k)|.
proc measure::bin {xs t0 t1 f} {
    variable pi
    set n [llength $xs]
    set dt [expr {($t1 - $t0) / double($n)}]
    set re 0.0
    set im 0.0
    set k 0
    foreach v $xs {
        set ph [expr {2.0 * $pi * $f * ($t0 + $k * $dt)}]
        set re [expr {$re + $v * cos($ph)}]
        set im [expr {$im - $v * sin($ph)}]
        incr k
    }
    return [expr {2.0 / $n * hypot($re, $im)}]
}

proc measure::amplitudes {t x freqs t0 t1 args} {
    lassign [Options $args $freqs] fmax maxstep
    check_window $t $t0 $t1 $maxstep
    foreach f $freqs {
        check_coherent $f $t0 $t1
    }
    set n [grid_size $t0 $t1 $fmax $maxstep]
    set xs [resample $t $x $t0 $t1 $n]
    return [lmap f $freqs {bin $xs $t0 $t1 $f}]
}

proc measure::amplitude {t x f t0 t1 args} {
    return [lindex [amplitudes $t $x [list $f] $t0 $t1 {*}$args] 0]
}

# Mean over the window, from the same even grid as the amplitudes; -fmax (the highest
# frequency of the run) is required, as it sets the step bound and the grid.
proc measure::mean {t x t0 t1 args} {
    if {![dict exists $args -fmax]} {
        return -code error "measure::mean needs -fmax (the highest frequency of the run)"
    }
    lassign [Options $args [list [dict get $args -fmax]]] fmax maxstep
    check_window $t $t0 $t1 $maxstep
    set n [grid_size $t0 $t1 $fmax $maxstep]
    set xs [resample $t $x $t0 $t1 $n]
    return [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
}

# Lowest value over [t0, t1]: the samples inside and the interpolated values at both ends.
proc measure::minimum {t x t0 t1} {
    variable cover_tol
    if {[lindex $t 0] > $t0 + $cover_tol || [lindex $t end] < $t1 - $cover_tol} {
        Refuse "the run does not cover the window [Si $t0 s] to [Si $t1 s]"
    }
    set ends [resample $t $x $t0 $t1 1]
    lappend ends [lindex [resample $t $x $t1 [expr {$t1 + 1.0}] 1] 0]
    set low [tcl::mathfunc::min {*}$ends]
    foreach tt $t v $x {
        if {$tt >= $t0 && $tt <= $t1 && $v < $low} {
            set low $v
        }
    }
    return $low
}

# The whole text of a file; a missing one is refused, naming what it was to be.
proc measure::read_text {path what} {
    if {![file isfile $path]} {
        Refuse "no $what $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# The first line of a simulator log that tells of a failed run, or "" for none.
proc measure::failure_line {text} {
    foreach bad {{Timestep too small} {timestep too small} aborted Error error:} {
        set at [string first $bad $text]
        if {$at >= 0} {
            set s [string last "\n" $text $at]
            set e [string first "\n" $text $at]
            if {$e < 0} { set e [string length $text] }
            return [string trim [string range $text [expr {$s + 1}] [expr {$e - 1}]]]
        }
    }
    return ""
}

proc measure::check_log {log args} {
    set text [read_text $log "simulator log"]
    set line [failure_line $text]
    if {$line ne ""} {
        Refuse "the log $log says '$line'"
    }
    if {[string first "Simulation executed" $text] < 0} {
        Refuse "the log $log does not say 'Simulation executed'"
    }
    set written [lmap {- name} [regexp -all -inline {raw file "([^"]*)"} $text] {file tail $name}]
    if {[llength $written] == 0} {
        Refuse "the log $log names no raw file written"
    }
    foreach want $args {
        if {[file tail $want] ni $written} {
            Refuse "the log $log does not say that [file tail $want] was written\
                    (it wrote: [join $written {, }])"
        }
    }
    return 1
}

proc measure::temperatures {log} {
    set text [read_text $log "simulator log"]
    return [lmap {- temp} [regexp -all -inline {Doing analysis at TEMP = ([-+0-9.eE]+)} $text] {
        set temp
    }]
}

proc measure::Db {x} {
    if {!($x > 0)} {
        Refuse "amplitude $x is not positive"
    }
    return [expr {20.0 * log10($x)}]
}

proc measure::mixer_figures {rawpath args} {
    variable mixer
    dict with mixer {}
    lassign [Options $args [list $frf $flo $fif]] fmax maxstep
    set raw [rawfile::read $rawpath]
    set t [rawfile::vector $raw time]
    set rf [diff [rawfile::vector $raw v(rfp)] [rawfile::vector $raw v(rfn)]]
    set ifs [diff [rawfile::vector $raw v(ifp)] [rawfile::vector $raw v(ifn)]]
    set vdd [rawfile::vector $raw v(vdd)]
    set isup [rawfile::vector $raw i(vsup)]
    check_coherent $flo $t0 $t1
    set opts [list -fmax $fmax -maxstep $maxstep]
    set rf_v [amplitude $t $rf $frf $t0 $t1 {*}$opts]
    set if_v [amplitude $t $ifs $fif $t0 $t1 {*}$opts]
    set psup [lmap v $vdd i $isup {expr {-$v * $i}}]
    set power [mean $t $psup $t0 $t1 {*}$opts]
    set vdd_v [mean $t $vdd $t0 $t1 {*}$opts]
    set out [dict create \
        gain_db [expr {[Db $if_v] - [Db $rf_v]}] \
        power_mw [expr {1e3 * $power}] \
        if_mv [expr {1e3 * $if_v}] \
        rf_mv [expr {1e3 * $rf_v}] \
        if_v $if_v rf_v $rf_v vdd_v $vdd_v]
    return $out
}

proc measure::iip3_figures {rawpath prf args} {
    variable iip3
    dict with iip3 {}
    if {![string is double -strict $prf]} {
        return -code error "-prf_dbm needs a number, not '$prf'"
    }
    lassign [Options $args [list $frf1 $frf2 $flo]] fmax maxstep
    set raw [rawfile::read $rawpath]
    set t [rawfile::vector $raw time]
    set ifs [diff [rawfile::vector $raw v(ifp)] [rawfile::vector $raw v(ifn)]]
    foreach f [list $frf1 $frf2 $flo] {
        check_coherent $f $t0 $t1
    }
    lassign [amplitudes $t $ifs [list $fif1 $fif2 $fim_low $fim_high] $t0 $t1 \
                 -fmax $fmax -maxstep $maxstep] a1 a2 alow ahigh
    set low [expr {$prf + ([Db $a1] - [Db $alow]) / 2.0}]
    set high [expr {$prf + ([Db $a2] - [Db $ahigh]) / 2.0}]
    return [dict create iip3_low_dbm $low iip3_high_dbm $high iip3_dbm [expr {min($low, $high)}]]
}

# The band files of a folder: {MHz path} pairs, in frequency order.
proc measure::band_files {dir} {
    set found {}
    foreach path [glob -nocomplain -directory $dir band_*.raw] {
        if {![regexp {^band_([0-9]+)\.raw$} [file tail $path] -> mhz]} {
            Refuse "band raw file [file tail $path] is not named band_<MHz>.raw"
        }
        lappend found [list [scan $mhz %d] $path]
    }
    return [lsort -integer -index 0 $found]
}

proc measure::band_figures {dir args} {
    variable band
    dict with band {}
    set files [band_files $dir]
    if {[llength $files] == 0} {
        Refuse "no band_<MHz>.raw files in $dir"
    }
    if {$ref_mhz ni [lmap p $files {lindex $p 0}]} {
        Refuse "no band_${ref_mhz}.raw in $dir: the flatness has no reference"
    }
    set out [dict create]
    set gains [dict create]
    foreach p $files {
        lassign $p mhz path
        set frf [expr {$mhz * 1e6}]
        set flo [expr {$frf - $fif}]
        lassign [Options $args [list $frf $flo $fif]] fmax maxstep
        set raw [rawfile::read $path]
        set t [rawfile::vector $raw time]
        set rf [diff [rawfile::vector $raw v(rfp)] [rawfile::vector $raw v(rfn)]]
        set ifs [diff [rawfile::vector $raw v(ifp)] [rawfile::vector $raw v(ifn)]]
        check_coherent $flo $t0 $t1
        set rf_v [amplitude $t $rf $frf $t0 $t1 -fmax $fmax -maxstep $maxstep]
        set if_v [amplitude $t $ifs $fif $t0 $t1 -fmax $fmax -maxstep $maxstep]
        set g [expr {[Db $if_v] - [Db $rf_v]}]
        dict set gains $mhz $g
        dict set out gain_${mhz}_db $g
    }
    set g0 [dict get $gains $ref_mhz]
    set worst 0.0
    dict for {mhz g} $gains {
        set worst [expr {max($worst, abs($g - $g0))}]
    }
    dict set out flatness_db $worst
    return $out
}

proc measure::Usage {} {
    return "usage: tclsh trim/measure.tcl mixer|band|iip3 -prf_dbm P ?-dir DIR? ?-log FILE? ?-maxstep S?"
}

proc measure::main {argv} {
    if {[llength $argv] < 1} {
        puts stderr [Usage]
        return 2
    }
    set mode [lindex $argv 0]
    set opts [dict create]
    foreach {k v} [lrange $argv 1 end] {
        if {$k ni {-dir -log -maxstep -prf_dbm} || $v eq ""} {
            puts stderr "measure: bad option '$k'\n[Usage]"
            return 2
        }
        dict set opts $k $v
    }
    if {[dict exists $opts -dir]} {
        set dir [dict get $opts -dir]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        puts stderr "measure: SIGNOFF_DIR is not set (and no -dir given)"
        return 2
    }
    set log [expr {[dict exists $opts -log] ? [dict get $opts -log] : [file join $dir run.log]}]
    set extra {}
    if {[dict exists $opts -maxstep]} {
        lappend extra -maxstep [dict get $opts -maxstep]
    }
    set code [catch {
        switch -- $mode {
            mixer {
                set raw [file join $dir mixer.raw]
                check_log $log $raw
                set all [mixer_figures $raw {*}$extra]
                set figures [dict create]
                foreach k {gain_db power_mw if_mv rf_mv} {
                    dict set figures $k [dict get $all $k]
                }
            }
            iip3 {
                if {![dict exists $opts -prf_dbm]} {
                    error "iip3 needs -prf_dbm P (the available power of each tone)"
                }
                set raw [file join $dir iip3.raw]
                check_log $log $raw
                set figures [iip3_figures $raw [dict get $opts -prf_dbm] {*}$extra]
            }
            band {
                set names [lmap p [band_files $dir] {lindex $p 1}]
                check_log $log {*}$names
                set figures [band_figures $dir {*}$extra]
            }
            default {
                error "unknown mode '$mode'\n[Usage]"
            }
        }
    } msg]
    if {$code != 0} {
        puts stderr "measure $mode: $msg"
        return 1
    }
    dict for {k v} $figures {
        puts [format "%s = %.4f" $k $v]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [measure::main $::argv]
}
