# rawfile.test -- the ngspice raw reader

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set rawdir [file join $::scratch raw]
if {[testConstraint ngspice]} {
    foreach deck {raw_pair raw_ac raw_op} {
        run_ngspice $rawdir [file join $::cases $deck.sp]
        file rename -force [file join $rawdir run.log] [file join $rawdir $deck.log]
    }
}

# Reads a file and returns the refusal message, or "read" if it was accepted.
proc refusal {path} {
    if {[catch {rawfile::read $path} msg opts]} {
        if {[dict get $opts -errorcode] ne {ULUFOLD REFUSED}} {
            return "unexpected error: $msg"
        }
        return $msg
    }
    return read
}

test raw-1.1 {a binary and an ASCII raw file of one ngspice run read equal} -constraints ngspice -body {
    set b [rawfile::read [file join $rawdir pair_bin.raw]]
    set a [rawfile::read [file join $rawdir pair_ascii.raw]]
    set worst 0.0
    foreach name [rawfile::names $b] {
        foreach p [rawfile::vector $b $name] q [rawfile::vector $a $name] {
            # ASCII carries 16 significant figures
            set d [expr {abs($p - $q) / max(abs($p), abs($q), 1e-30)}]
            if {$d > $worst} { set worst $d }
        }
    }
    list [rawfile::names $b] [expr {[rawfile::npoints $b] == [rawfile::npoints $a]}] \
        [expr {[rawfile::npoints $b] > 200}] [expr {$worst < 1e-14}]
} -result {{time v(a) v(b) v(vdd) i(vsup)} 1 1 1}

test raw-1.2 {the values read are the circuit's: supply 1.2 V, its current -1.2 mA} -constraints ngspice -body {
    set b [rawfile::read [file join $rawdir pair_bin.raw]]
    list [format %.6g [lindex [rawfile::vector $b v(vdd)] end]] \
        [format %.6g [lindex [rawfile::vector $b i(vsup)] end]] \
        [format %.3g [lindex [rawfile::vector $b time] end]]
} -result {1.2 -0.0012 1.2e-08}

test raw-1.3 {a binary and an ASCII file written by the test writer read equal, exactly} -body {
    set t [time_vector 1e-9 1e-11 1]
    set x [tones_at $t {{0.3 1e9 0.1}}]
    write_raw [file join $::scratch w_bin.raw] {time v(x)} [list $t $x]
    write_raw [file join $::scratch w_asc.raw] {time v(x)} [list $t $x] -ascii 1
    set b [rawfile::read [file join $::scratch w_bin.raw]]
    set a [rawfile::read [file join $::scratch w_asc.raw]]
    set same_b 1
    set same_a 1
    foreach p [rawfile::vector $b v(x)] q [rawfile::vector $a v(x)] v $x {
        # both written with 17 significant figures: exact
        if {$p != $v} { set same_b 0 }
        if {$q != $v} { set same_a 0 }
    }
    list $same_b $same_a [expr {[llength $x] == [rawfile::npoints $a]}]
} -result {1 1 1}

test raw-1.4 {names match without case and across v(x)/x and i(x)/x#branch} -body {
    set t {0.0 1.0 2.0}
    write_raw [file join $::scratch alias.raw] {time qcp vsup#branch V(IFP)} \
        [list $t {1 2 3} {4 5 6} {7 8 9}]
    set r [rawfile::read [file join $::scratch alias.raw]]
    list [rawfile::vector $r v(qcp)] [rawfile::vector $r i(vsup)] [rawfile::vector $r v(ifp)] \
        [rawfile::has $r v(qcn)]
} -result {{1.0 2.0 3.0} {4.0 5.0 6.0} {7.0 8.0 9.0} 0}

test raw-2.1 {a binary raw file with bytes cut off is refused} -constraints ngspice -body {
    set data [slurp [file join $rawdir pair_bin.raw]]
    set cut [file join $::scratch cut_bin.raw]
    set fh [open $cut wb]
    puts -nonewline $fh [string range $data 0 end-100]
    close $fh
    refusal $cut
} -match regexp -result {^refused: raw file .* is truncated: its header says [0-9]+ points of 5 variables}

test raw-2.2 {a binary raw file cut inside its first point is refused} -constraints ngspice -body {
    set data [slurp [file join $rawdir pair_bin.raw]]
    set at [expr {[string first "Binary:\n" $data] + 8 + 20}]
    set cut [file join $::scratch cut_bin2.raw]
    set fh [open $cut wb]
    puts -nonewline $fh [string range $data 0 $at]
    close $fh
    refusal $cut
} -match regexp -result {^refused: raw file .* is truncated: .*\(0 whole points\)}

test raw-2.3 {an ASCII raw file with lines cut off is refused} -constraints ngspice -body {
    set lines [split [slurp [file join $rawdir pair_ascii.raw]] "\n"]
    set cut [file join $::scratch cut_ascii.raw]
    spit $cut [join [lrange $lines 0 end-40] "\n"]\n
    refusal $cut
} -match regexp -result {^refused: raw file .* is truncated: its header says [0-9]+ points}

test raw-2.4 {a raw file whose header counts more points than it holds is refused} -body {
    set t {0.0 1.0 2.0}
    write_raw [file join $::scratch short.raw] {time v(a)} [list $t {1 2 3}] -npoints 4
    refusal [file join $::scratch short.raw]
} -match glob -result {*is truncated: its header says 4 points of 2 variables (64 bytes), the file holds 48 bytes (3 whole points)}

test raw-2.5 {a complex (AC) raw file is refused} -constraints ngspice -body {
    refusal [file join $rawdir ac.raw]
} -match glob -result {*holds complex data*}

test raw-2.6 {a raw file with no time vector (an operating point) is refused} -constraints ngspice -body {
    refusal [file join $rawdir op.raw]
} -match glob -result {*has no time vector*}

test raw-2.7 {a missing raw file is refused} -body {
    refusal [file join $::scratch nothing_here.raw]
} -match glob -result {refused: raw file * does not exist}

test raw-2.8 {an empty raw file is refused} -body {
    spit [file join $::scratch empty.raw] ""
    refusal [file join $::scratch empty.raw]
} -match glob -result {*is empty}

test raw-2.9 {a file that is not a raw file is refused} -body {
    spit [file join $::scratch notraw.raw] "hello\nworld\n"
    refusal [file join $::scratch notraw.raw]
} -match glob -result {*unexpected header line 'hello'}

test raw-2.10 {asking for a vector the file lacks is refused and names what it holds} -body {
    write_raw [file join $::scratch few.raw] {time v(a)} [list {0.0 1.0} {1 2}]
    set r [rawfile::read [file join $::scratch few.raw]]
    catch {rawfile::vector $r v(qcp)} msg
    set msg
} -match glob -result {*has no vector v(qcp) (it holds: time, v(a))}

cleanup_scratch
cleanupTests
