# Plot data from the hold pages: tclsh doc/plots/hold_data.tcl DATADIR PAGE...
package require Tcl 8.6

proc hold_table {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {![regexp {corner (\w+), seed (\d+)} $text -> corner seed]} {
        error "$path names no corner and seed"
    }
    set at [string first "Gain after trim (dB)" $text]
    if {$at < 0} {
        error "$path has no gain table"
    }
    set rows {}
    foreach line [split [string range $text $at end] "\n"] {
        if {[regexp {^\| (-?\d+) C \| ([^|]+) \| ([^|]+) \| ([^|]+) \|$} $line -> temp a b c]} {
            lappend rows $temp [lmap g [list $a $b $c] {
                if {![regexp {^\s*(-?[0-9.]+)} $g -> v]} { error "$path: unread cell '$g'" }
                set v
            }]
        } elseif {[llength $rows] > 0} {
            break
        }
    }
    if {[dict keys $rows] ne {-40 27 85}} {
        error "$path: rows [dict keys $rows], not -40 27 85 C"
    }
    return [list $corner $seed $rows]
}

lassign $argv datadir
file mkdir $datadir
foreach page [lrange $argv 1 end] {
    lassign [hold_table $page] corner seed rows
    set fh [open [file join $datadir hold_$corner.dat] w]
    puts $fh "# vdd gain_db at -40 27 85 C, code held after trim, seed $seed, extracted leaves (build/merged)"
    foreach vdd {1.08 1.20 1.32} i {0 1 2} {
        puts $fh "$vdd [lmap t {-40 27 85} {lindex [dict get $rows $t] $i}]"
    }
    close $fh
}
