# helpers.tcl -- shared set-up of the Tcl tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$::argv

set ::tests [file dirname [file normalize [info script]]]
set ::root [file dirname $::tests]
set ::cases [file join $::tests cases]
source [file join $::root trim trim.tcl]

# Scratch folder for generated inputs (raw files, run folders); removed by cleanup_scratch.
if {![info exists ::scratch]} {
    set tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set ::scratch [file join $tmp "ulu-fold-tests-[pid]-[file rootname [file tail $::argv0]]"]
    file delete -force $::scratch
    file mkdir $::scratch
}
proc cleanup_scratch {} {
    if {![info exists ::env(ULUFOLD_KEEP_SCRATCH)]} {
        file delete -force $::scratch
    }
}

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint kit [file isdirectory [file join [trim::pdk_root] ihp-sg13g2 libs.tech ngspice models]]

set ::pi [expr {acos(-1.0)}]

proc slurp {path} {
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    return $data
}

proc spit {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Writes an ngspice-style raw file. names: the variable names (time first); vectors: one list
# per name. Options: -ascii 1, -npoints N (the header's count, default the real one),
# -flags F, -plotname P.
proc write_raw {path names vectors args} {
    set o [dict merge {-ascii 0 -npoints "" -flags real -plotname "Transient Analysis"} $args]
    set n [llength [lindex $vectors 0]]
    set count [expr {[dict get $o -npoints] eq "" ? $n : [dict get $o -npoints]}]
    set h "Title: test raw file\nDate: Thu Jan  1 00:00:00  2026\n"
    append h "Plotname: [dict get $o -plotname]\nFlags: [dict get $o -flags]\n"
    append h "No. Variables: [llength $names]\nNo. Points: $count\nVariables:\n"
    set i 0
    foreach name $names {
        set type [expr {$name eq "time" ? "time" : [string match i(* $name] ? "current" : "voltage"}]
        append h "\t$i\t$name\t$type\n"
        incr i
    }
    set fh [open $path wb]
    if {[dict get $o -ascii]} {
        append h "Values:\n"
        puts -nonewline $fh $h
        for {set p 0} {$p < $n} {incr p} {
            set first 1
            foreach v $vectors {
                if {$first} {
                    puts -nonewline $fh [format " %d\t%.17e\n" $p [lindex $v $p]]
                    set first 0
                } else {
                    puts -nonewline $fh [format "\t%.17e\n" [lindex $v $p]]
                }
            }
            puts -nonewline $fh "\n"
        }
    } else {
        append h "Binary:\n"
        puts -nonewline $fh $h
        set flat {}
        for {set p 0} {$p < $n} {incr p} {
            foreach v $vectors {
                lappend flat [lindex $v $p]
            }
        }
        puts -nonewline $fh [binary format q* $flat]
    }
    close $fh
}

# A time vector from 0 to tend: even steps of h, or (uneven) steps drawn in [lo, 1] x h with
# a fixed seed; the last point is tend itself.
proc time_vector {tend h {uneven 0} {lo 0.3} {seed 7}} {
    expr {srand($seed)}
    set t {}
    set tt 0.0
    while {$tt < $tend} {
        lappend t $tt
        set step [expr {$uneven ? $h * ($lo + (1.0 - $lo) * rand()) : $h}]
        set tt [expr {$tt + $step}]
    }
    lappend t $tend
    return $t
}

# Sum of sines: tones is a list of {amplitude frequency phase}.
proc tones_at {t tones {offset 0.0}} {
    set out {}
    foreach tt $t {
        set v $offset
        foreach tone $tones {
            lassign $tone a f ph
            set v [expr {$v + $a * sin(2.0 * $::pi * $f * $tt + $ph)}]
        }
        lappend out $v
    }
    return $out
}

proc rel_err {measured true} {
    return [expr {abs($measured / $true - 1.0)}]
}

# Runs ngspice on deck (a file in tests/cases or a path) inside dir; returns the exit status.
proc run_ngspice {dir deck} {
    file mkdir $dir
    file copy -force $deck [file join $dir deck.sp]
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b deck.sp >& run.log}]
    cd $here
    return $rc
}

# Runs `tclsh SCRIPT ARGS` from the project root with the SIGNOFF_* environment replaced by
# envdict (other SIGNOFF_* variables are removed); returns {exit stdout stderr}.
proc run_tool {script envdict args} {
    set saved [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    dict for {k v} $envdict {
        set ::env($k) $v
    }
    set err [file join $::scratch stderr-[clock microseconds].txt]
    set here [pwd]
    cd $::root
    set rc [catch {exec [info nameofexecutable] [file join $::root $script] {*}$args 2> $err} out opts]
    cd $here
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    dict for {k v} $saved {
        set ::env($k) $v
    }
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\n?child process exited abnormally$} $out "" out
    }
    set errtext [slurp $err]
    file delete $err
    return [list $code $out $errtext]
}

# The `name = number` figures of a command's output, as a dict.
proc figures {text} {
    set out [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> k v]} {
            dict set out $k $v
        }
    }
    return $out
}

# The header signoff would give for a sign-off corner, written to the scratch folder.
proc signoff_header {corner {seed 0}} {
    set path [file join $::scratch header_$corner.txt]
    spit $path "* $corner\n[trim::corner_header $corner $seed]"
    return $path
}

# The SIGNOFF_* environment of a trim call at a sign-off corner on the stand-in netlist.
proc standin_env {corner dir} {
    lassign [trim::corner_conditions $corner] temp vdd
    return [dict create SIGNOFF_CORNER $corner SIGNOFF_PROCESS [string range $corner 0 1] \
        SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_SEED "" SIGNOFF_RES typ SIGNOFF_CAP typ \
        SIGNOFF_DIR $dir SIGNOFF_HEADER [signoff_header $corner] \
        SIGNOFF_NETLIST [file join $::cases standin_cells.spice]]
}
