# Reader of ngspice raw files (real transient data).

package require Tcl 8.6
package provide ulufold::rawfile 1.0

namespace eval rawfile {
    namespace export read names has vector npoints meta
}

proc rawfile::Refuse {msg} {
    return -code error -errorcode {ULUFOLD REFUSED} "refused: $msg"
}

# One header line starting at byte offset pos of data: returns {line nextpos}, or {} at the end.
proc rawfile::Line {data pos} {
    set len [string length $data]
    if {$pos >= $len} {
        return {}
    }
    set nl [string first "\n" $data $pos]
    if {$nl < 0} {
        return [list [string trimright [string range $data $pos end] "\r"] $len]
    }
    return [list [string trimright [string range $data $pos [expr {$nl - 1}]] "\r"] [expr {$nl + 1}]]
}

proc rawfile::read {path} {
    if {![file exists $path]} {
        Refuse "raw file $path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        Refuse "raw file $path is not a readable file"
    }
    set fh [open $path rb]
    set data [::read $fh]
    close $fh
    if {[string length $data] == 0} {
        Refuse "raw file $path is empty"
    }

    set plots {}
    set pos 0
    while 1 {
        # Skip blank lines between plots.
        while {[set l [Line $data $pos]] ne {} && [string trim [lindex $l 0]] eq ""} {
            set pos [lindex $l 1]
        }
        if {[Line $data $pos] eq {}} {
            break
        }
        lassign [ReadPlot $data $pos $path] plot pos
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        Refuse "raw file $path holds no plot"
    }

    # the first plot with a time vector
    set chosen {}
    set complex 0
    foreach plot $plots {
        if {[dict get $plot complex]} {
            set complex 1
        }
        if {"time" in [dict get $plot lnames]} {
            set chosen $plot
            break
        }
    }
    if {$chosen eq {}} {
        if {$complex} {
            Refuse "raw file $path holds complex data (an AC or noise result), not a transient"
        }
        Refuse "raw file $path has no time vector (not a transient)"
    }
    if {[dict get $chosen complex]} {
        Refuse "raw file $path holds complex data, not a real transient"
    }
    dict set chosen file $path
    return $chosen
}

# Parses one plot starting at byte offset pos; returns {plot nextpos}. After the text header,
# Binary: holds little-endian doubles point after point, and Values: each point's index and then
# one value a variable.
proc rawfile::ReadPlot {data pos path} {
    set title ""
    set plotname ""
    set flags ""
    set nvars -1
    set npoints -1
    set names {}
    set types {}
    set format ""
    while 1 {
        set l [Line $data $pos]
        if {$l eq {}} {
            Refuse "raw file $path: header ends before its data (no Binary: or Values: line)"
        }
        lassign $l line pos
        if {[regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            switch -- [string tolower [string trim $key]] {
                title { set title $value }
                plotname { set plotname $value }
                flags { set flags [string tolower $value] }
                "no. variables" {
                    if {![string is integer -strict [string trim $value]]} {
                        Refuse "raw file $path: bad variable count '$value'"
                    }
                    set nvars [string trim $value]
                }
                "no. points" {
                    if {![string is integer -strict [string trim $value]]} {
                        Refuse "raw file $path: bad point count '$value'"
                    }
                    set npoints [string trim $value]
                }
                variables {
                    if {$nvars < 0} {
                        Refuse "raw file $path: variable list before the variable count"
                    }
                    set first [string trim $value]
                    for {set i 0} {$i < $nvars} {incr i} {
                        if {$i == 0 && $first ne ""} {
                            set vline $first
                        } else {
                            set l [Line $data $pos]
                            if {$l eq {}} {
                                Refuse "raw file $path: variable list cut short ($i of $nvars)"
                            }
                            lassign $l vline pos
                        }
                        set f [regexp -all -inline {\S+} $vline]
                        if {[llength $f] < 3 || [lindex $f 0] != $i} {
                            Refuse "raw file $path: bad variable line '$vline'"
                        }
                        lappend names [lindex $f 1]
                        lappend types [lindex $f 2]
                    }
                }
                binary {
                    set format binary
                }
                values {
                    set format ascii
                }
                default {
                    # Date, Command, Option, Dimensions: not needed.
                }
            }
            if {$format ne ""} {
                break
            }
        } else {
            Refuse "raw file $path: unexpected header line '$line'"
        }
    }
    if {$nvars < 1 || $npoints < 0 || [llength $names] != $nvars} {
        Refuse "raw file $path: incomplete header (variables $nvars, points $npoints)"
    }
    set complex [expr {[string first complex $flags] >= 0}]
    set width [expr {$complex ? 2 : 1}]

    if {$format eq "binary"} {
        set need [expr {$npoints * $nvars * $width * 8}]
        set have [expr {[string length $data] - $pos}]
        if {$have < $need} {
            set whole [expr {$have / ($nvars * $width * 8)}]
            Refuse "raw file $path is truncated: its header says $npoints points of $nvars\
                    variables ($need bytes), the file holds $have bytes ($whole whole points)"
        }
        set count [expr {$npoints * $nvars * $width}]
        binary scan $data @${pos}q$count flat
        set pos [expr {$pos + $need}]
    } else {
        # ASCII: for each point, its index then one value per variable.
        set per [expr {$nvars + 1}]
        set want [expr {$npoints * $per}]
        set tokens {}
        while {[llength $tokens] < $want} {
            set l [Line $data $pos]
            if {$l eq {}} {
                break
            }
            lassign $l line next
            if {[regexp {^[A-Za-z]} $line]} {
                break
            }
            set pos $next
            lappend tokens {*}[regexp -all -inline {\S+} $line]
        }
        if {[llength $tokens] < $want} {
            set whole [expr {[llength $tokens] / $per}]
            Refuse "raw file $path is truncated: its header says $npoints points of $nvars\
                    variables, the file holds [llength $tokens] of $want values ($whole whole points)"
        }
        set flat {}
        if {!$complex} {
            for {set p 0} {$p < $npoints} {incr p} {
                set base [expr {$p * $per}]
                if {[lindex $tokens $base] != $p} {
                    Refuse "raw file $path: point $p is numbered '[lindex $tokens $base]'"
                }
                for {set k 1} {$k <= $nvars} {incr k} {
                    set v [lindex $tokens [expr {$base + $k}]]
                    if {![string is double -strict $v]} {
                        Refuse "raw file $path: point $p holds '$v', not a number"
                    }
                    lappend flat $v
                }
            }
        }
    }

    set lnames [lmap n $names {string tolower $n}]
    set vectors [dict create]
    if {!$complex} {
        for {set j 0} {$j < $nvars} {incr j} {
            set vec {}
            for {set i $j} {$i < $npoints * $nvars} {incr i $nvars} {
                lappend vec [lindex $flat $i]
            }
            dict set vectors [lindex $lnames $j] $vec
        }
    }
    set plot [dict create title $title plotname $plotname flags $flags complex $complex \
                  npoints $npoints names $names lnames $lnames types $types vectors $vectors]
    return [list $plot $pos]
}

proc rawfile::names {raw} {
    return [dict get $raw names]
}

proc rawfile::npoints {raw} {
    return [dict get $raw npoints]
}

proc rawfile::meta {raw key} {
    return [dict get $raw $key]
}

# The names a vector may be written under: v(x) <-> x, i(x) <-> x#branch.
proc rawfile::Aliases {name} {
    set n [string tolower [string trim $name]]
    set out [list $n]
    if {[regexp {^v\((.+)\)$} $n -> inner]} {
        lappend out $inner
    } elseif {[regexp {^i\((.+)\)$} $n -> inner]} {
        lappend out "$inner#branch"
    } elseif {[regexp {^(.+)#branch$} $n -> inner]} {
        lappend out "i($inner)"
    } else {
        lappend out "v($n)"
    }
    return $out
}

proc rawfile::has {raw name} {
    set vectors [dict get $raw vectors]
    foreach a [Aliases $name] {
        if {[dict exists $vectors $a]} {
            return 1
        }
    }
    return 0
}

proc rawfile::vector {raw name} {
    set vectors [dict get $raw vectors]
    foreach a [Aliases $name] {
        if {[dict exists $vectors $a]} {
            return [dict get $vectors $a]
        }
    }
    Refuse "raw file [dict get $raw file] has no vector $name (it holds: [join [dict get $raw names] {, }])"
}
