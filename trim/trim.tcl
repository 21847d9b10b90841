# trim.tcl -- the production trim of ulu-fold: sets the transconductor's 4-bit code, then holds
# it at the corner's own supply and temperature. It is signoff's command bench `trim`.
#
# Search: at 27 C and 1.2 V, RF -30 dBm, the MSB-first search of search.tcl on the IF
# amplitude (target 10 dB over the RF pin amplitude of the same run). Hold: the found code at
# the corner's supply and temperature, RF -30 dBm (gain, supply power) and -20 dBm (gain).
# Where the hold conditions are the search conditions (tt), the search's run of the code is the
# -30 dBm hold. At most 7 ngspice runs a call, each in its own subfolder.
#
# Every deck is: a title line, the header with its one `.temp` line and its one `.param vdd=`
# line replaced by the run's conditions (a header with zero or several of either is refused),
# `.include` of the netlist, then the template bench/mixer.sp after its title line with its one
# `.param trim_code=` and its one `.param prf_dbm=` line replaced and $ROOT set to the project
# root. After each run the temperature is read back from the log ('Doing analysis at TEMP =')
# and the supply from the raw file (mean v(vdd) over the window, within 1 mV); a mismatch with
# what the deck asked for is refused. So are a failed run, a dirty log and a raw file that
# does not cover the window with the step bound (measure.tcl).
#
# Use
#   under signoff (command bench): tclsh trim/trim.tcl
#       reads SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_CORNER
#   outside signoff:               tclsh trim/trim.tcl -corner C ?-seed S?
#       writes its own header for C (tt ss ff: the process at 27 C and 1.2 V; tt ss_hot ss_cold
#       ff_cold: the sign-off corners), seed S > 0 takes the kit's mismatch MOS sections and
#       `.option seed=S`; the netlist is build/xschem/*.spice; runs in build/trim/C_seedS/
#   gain at every code:            tclsh trim/trim.tcl -sweep -corner C ?-seed S?
#   either, also:                  -dir DIR  -template FILE  -netlist FILE
# Prints `name = number` lines (code, range_end, gain_before_db, gain_trimmed_db, gain_db,
# gain_20_db, gain_change_db, power_mw, search_temp_c, search_vdd_v, hold_temp_c,
# hold_vdd_v, runs) and `# code 0101`. Any failure: message on stderr, exit 1, no figure.
#
# Library API (errors carry the code {ULUFOLD REFUSED})
#   trim::corner_header CORNER SEED ?PDK_ROOT?  -> header text for a corner outside signoff
#   trim::corner_conditions CORNER              -> {temp vdd} of a corner
#   trim::rewrite_header TEXT TEMP VDD          -> the header with its .temp and vdd replaced
#   trim::fill_template TEXT CODE PRF ROOT      -> the template's body, params replaced
#   trim::make_deck HEADER NETLIST TEMPLATE CODE PRF TEMP VDD ROOT TITLE -> a whole deck
#   trim::simulate CTX TAG PRF TEMP VDD CODE    -> one run's figures (measure::mixer_figures
#                                                  plus dir, temp_c, code, prf_dbm)
#   trim::context ARGV                          -> CTX, from the options and the environment
#   trim::run_trim CTX / trim::run_sweep CTX    -> the text to print
#   trim::main ARGV                             -> exit status
# The same mismatch sample holds across the separate runs of one call: with one
# `.option seed=N`, the kit's mismatch draws depend on the seed and the netlist, not on
# trim_code or prf_dbm (checked on two sg13_lv_nmos at two seeds).

package require Tcl 8.6
package provide ulufold::trim 1.0
set trim_here [file dirname [file normalize [info script]]]
source [file join $trim_here measure.tcl]
source [file join $trim_here search.tcl]

namespace eval trim {
    variable here $::trim_here
    variable root [file dirname $here]
    variable search_temp 27
    variable search_vdd 1.2
    variable prf_low -30
    variable prf_high -20
    variable budget 7
    variable vdd_tol 1e-3
    variable temp_tol 1e-3
    variable runs 0
    # name -> process, res/cap/hbt corner, diode corner, vdd, temp
    variable corners {
        tt      {tt typ tt 1.2  27}
        ss      {ss wcs ss 1.2  27}
        ff      {ff bcs ff 1.2  27}
        ss_hot  {ss wcs ss 1.08 85}
        ss_cold {ss wcs ss 1.08 -40}
        ff_cold {ff bcs ff 1.32 -40}
    }
}

proc trim::Fail {msg} {
    return -code error -errorcode {ULUFOLD REFUSED} $msg
}

proc trim::Lines {text} {
    return [split [string trimright $text "\n"] "\n"]
}

proc trim::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc trim::known_corners {} {
    variable corners
    return [dict keys $corners]
}

# The header for a corner outside signoff, as signoff writes it.
proc trim::corner_header {corner seed {pdk ""}} {
    variable corners
    if {![dict exists $corners $corner]} {
        Fail "unknown corner '$corner' (known: [join [known_corners] {, }])"
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        Fail "seed must be a whole number >= 0, not '$seed'"
    }
    if {$pdk eq ""} { set pdk [pdk_root] }
    set models [file join $pdk ihp-sg13g2 libs.tech ngspice models]
    if {![file isdirectory $models]} {
        Fail "no kit models at $models (PDK_ROOT=$pdk)"
    }
    lassign [dict get $corners $corner] mos rc dio vdd temp
    set mossec [expr {$seed > 0 ? "mos_${mos}_mismatch" : "mos_$mos"}]
    set h [list "* ulu-fold trim: corner $corner, seed $seed"]
    lappend h ".lib [file join $models cornerMOSlv.lib] $mossec"
    lappend h ".lib [file join $models cornerMOShv.lib] $mossec"
    lappend h ".lib [file join $models cornerRES.lib] res_$rc"
    lappend h ".lib [file join $models cornerCAP.lib] cap_$rc"
    lappend h ".lib [file join $models cornerHBT.lib] hbt_$rc"
    lappend h ".lib [file join $models cornerDIO.lib] dio_$dio"
    lappend h ".include [file join $models sg13g2_bondpad.lib]"
    if {$seed > 0} {
        lappend h ".option seed=$seed"
    }
    lappend h ".temp $temp" ".param vdd=$vdd"
    return [join $h "\n"]\n
}

proc trim::corner_conditions {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        Fail "unknown corner '$corner' (known: [join [known_corners] {, }])"
    }
    lassign [dict get $corners $corner] - - - vdd temp
    return [list $temp $vdd]
}

# Replaces the header's one .temp line and its one vdd assignment; refuses zero or several.
proc trim::rewrite_header {text temp vdd} {
    set out {}
    set ntemp 0
    set nvdd 0
    set n 0
    foreach line [Lines $text] {
        incr n
        if {[regexp -nocase {^\s*\.temp\M} $line]} {
            incr ntemp
            lappend out ".temp $temp"
            continue
        }
        if {[regexp -nocase {^\s*\.options?\M.*\m(temp|tnom)\s*=} $line]} {
            Fail "header line $n sets the temperature in an option: '$line'"
        }
        if {[regexp -nocase {^\s*\.param\M} $line]
            && [regexp -nocase {(\s)vdd\s*=\s*\S+} $line]} {
            incr nvdd
            regsub -nocase {(\s)vdd\s*=\s*\S+} $line "\\1vdd=$vdd" line
        }
        lappend out $line
    }
    if {$ntemp != 1} {
        Fail "the header holds $ntemp .temp lines, not exactly one"
    }
    if {$nvdd != 1} {
        Fail "the header holds $nvdd .param vdd= lines, not exactly one"
    }
    return [join $out "\n"]\n
}

# The template after its title line, with its two params replaced and $ROOT set.
proc trim::fill_template {text code prf root} {
    set lines [Lines $text]
    if {[llength $lines] < 2} {
        Fail "the template holds no body after its title line"
    }
    set out {}
    set count [dict create trim_code 0 prf_dbm 0]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[regexp -nocase {^\s*\.temp\M} $line]
            || ([regexp -nocase {^\s*\.param\M} $line] && [regexp -nocase {\svdd\s*=} $line])} {
            Fail "template line $n sets a condition that the header owns: '$line'"
        }
        set hit 0
        foreach {name value} [list trim_code $code prf_dbm $prf] {
            if {[regexp -nocase "^\\s*\\.param\\M.*\\m$name\\s*=" $line]} {
                if {![regexp -nocase "^\\s*\\.param\\s+$name\\s*=\\s*\\S+\\s*$" $line]} {
                    Fail "template line $n: put .param $name=... on a line of its own: '$line'"
                }
                dict incr count $name
                lappend out ".param $name=$value"
                set hit 1
            }
        }
        if {!$hit} {
            lappend out [string map [list {$ROOT} $root] $line]
        }
    }
    dict for {name k} $count {
        if {$k != 1} {
            Fail "the template holds $k .param $name= lines, not exactly one"
        }
    }
    return [join $out "\n"]\n
}

proc trim::make_deck {header netlist template code prf temp vdd root title} {
    set h [rewrite_header $header $temp $vdd]
    set body [fill_template $template $code $prf $root]
    return "$title\n$h.include $netlist\n$body"
}

# The .spiceinit of a run folder: signoff's own, if it left one, plus any kit OSDI line it lacks.
proc trim::spiceinit {ctx} {
    set text ""
    set given [file join [dict get $ctx base] .spiceinit]
    if {[dict get $ctx signoff] && [file exists $given]} {
        set fh [open $given r]
        set text [string trimright [read $fh] "\n"]
        close $fh
        if {$text ne ""} { append text \n }
    }
    set osdi [lsort [glob -nocomplain -directory \
        [file join [pdk_root] ihp-sg13g2 libs.tech ngspice osdi] *.osdi]]
    if {[llength $osdi] == 0} {
        Fail "no OSDI models in [file join [pdk_root] ihp-sg13g2 libs.tech ngspice osdi]"
    }
    foreach f $osdi {
        if {[string first $f $text] < 0} {
            append text "osdi '$f'\n"
        }
    }
    if {![regexp {num_threads} $text]} {
        append text "set num_threads=1\n"
    }
    return $text
}

proc trim::Write {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc trim::Num {x fmt} {
    return [format $fmt $x]
}

# One ngspice run of the template; returns the mixer figures and the read-back conditions.
proc trim::simulate {ctx tag prf temp vdd code} {
    variable runs
    variable vdd_tol
    variable temp_tol
    if {$runs >= [dict get $ctx budget]} {
        Fail "run budget of [dict get $ctx budget] ngspice runs spent"
    }
    incr runs
    set name [format "run%02d_%s_code%02d" $runs $tag $code]
    set dir [file join [dict get $ctx base] $name]
    file delete -force $dir
    file mkdir $dir
    set title "* ulu-fold trim run $runs ($tag): code [search::bits $code], RF $prf dBm, $temp C, $vdd V"
    Write [file join $dir deck.sp] [make_deck [dict get $ctx header] [dict get $ctx netlist] \
        [dict get $ctx template] $code $prf $temp $vdd [dict get $ctx root] $title]
    Write [file join $dir .spiceinit] [spiceinit $ctx]
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b deck.sp >& run.log} msg opts]
    cd $here
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set why ""
            catch {
                set line [measure::failure_line [measure::read_text [file join $dir run.log] log]]
                if {$line ne ""} { set why ": $line" }
            }
            Fail "ngspice exited [lindex $ec 2] in $dir$why (see run.log)"
        }
        Fail "ngspice did not run in $dir: $msg"
    }
    set log [file join $dir run.log]
    set raw [file join $dir mixer.raw]
    if {[catch {measure::check_log $log $raw} msg]} {
        Fail "$name: $msg"
    }
    if {[catch {measure::mixer_figures $raw} m]} {
        Fail "$name: $m"
    }
    set temps [measure::temperatures $log]
    if {[llength $temps] == 0} {
        Fail "$name: the log does not say the temperature it simulated at"
    }
    foreach t $temps {
        if {abs($t - $temp) > $temp_tol} {
            Fail "$name: simulated at $t C, the deck asked for $temp C"
        }
    }
    set vread [dict get $m vdd_v]
    if {abs($vread - $vdd) > $vdd_tol} {
        Fail "$name: the supply reads [format %.4f $vread] V, the deck asked for $vdd V"
    }
    dict set m dir $dir
    dict set m temp_c [lindex $temps 0]
    dict set m code $code
    dict set m prf_dbm $prf
    return $m
}

proc trim::Same {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

proc trim::run_trim {ctx} {
    variable search_temp
    variable search_vdd
    variable prf_low
    variable prf_high
    set s [search::run [list trim::simulate $ctx search $prf_low $search_temp $search_vdd]]
    set code [dict get $s code]
    set sruns [dict get $s runs]
    set before [dict get $sruns 8]
    set trimmed [dict get $sruns $code]
    set htemp [dict get $ctx hold_temp]
    set hvdd [dict get $ctx hold_vdd]
    if {[Same $htemp $search_temp] && [Same $hvdd $search_vdd]} {
        set h30 $trimmed
    } else {
        set h30 [simulate $ctx hold30 $prf_low $htemp $hvdd $code]
    }
    set h20 [simulate $ctx hold20 $prf_high $htemp $hvdd $code]
    variable runs
    set f {}
    lappend f code [Num $code %d]
    lappend f range_end [Num [dict get $s range_end] %d]
    lappend f gain_before_db [Num [dict get $before gain_db] %.3f]
    lappend f gain_trimmed_db [Num [dict get $trimmed gain_db] %.3f]
    lappend f gain_db [Num [dict get $h30 gain_db] %.3f]
    lappend f gain_20_db [Num [dict get $h20 gain_db] %.3f]
    lappend f gain_change_db [Num [expr {[dict get $h20 gain_db] - [dict get $h30 gain_db]}] %.3f]
    lappend f power_mw [Num [dict get $h30 power_mw] %.3f]
    lappend f search_temp_c [Num [dict get $trimmed temp_c] %.2f]
    lappend f search_vdd_v [Num [dict get $trimmed vdd_v] %.4f]
    lappend f hold_temp_c [Num [dict get $h30 temp_c] %.2f]
    lappend f hold_vdd_v [Num [dict get $h30 vdd_v] %.4f]
    lappend f runs [Num $runs %d]
    set text ""
    foreach {k v} $f {
        append text "$k = $v\n"
    }
    set view [expr {[regexp -line {^\* core, extracted by Magic} [Read [dict get $ctx netlist] netlist]]
                    ? "extracted" : "schematic"}]
    append text "# core $view\n"
    append text "# code [search::bits $code]"
    append text " (searched [join [lmap c [dict get $s order] {search::bits $c}] { }])\n"
    return $text
}

proc trim::run_sweep {ctx} {
    variable search_temp
    variable search_vdd
    variable prf_low
    set text ""
    for {set code 0} {$code < 16} {incr code} {
        set m [simulate $ctx sweep $prf_low $search_temp $search_vdd $code]
        append text "gain_code[search::bits $code]_db = [Num [dict get $m gain_db] %.3f]\n"
    }
    return $text
}

proc trim::Usage {} {
    return "usage: tclsh trim/trim.tcl ?-sweep? ?-corner C ?-seed S?? ?-dir DIR? ?-template FILE?\
            ?-netlist FILE?\n  (with no -corner: the SIGNOFF_* environment of signoff's command bench)"
}

proc trim::Env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        Fail "$name is not set: run under signoff, or give -corner C"
    }
    return $::env($name)
}

proc trim::Read {path what} {
    return [measure::read_text $path "$what file"]
}

# Builds the run context from the options and, without -corner, signoff's environment.
proc trim::context {argv} {
    variable root
    variable budget
    set opts [dict create -sweep 0]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set k [lindex $argv $i]
        switch -- $k {
            -sweep { dict set opts -sweep 1 }
            -corner - -seed - -dir - -template - -netlist {
                incr i
                if {$i >= [llength $argv]} {
                    Fail "$k needs a value\n[Usage]"
                }
                dict set opts $k [lindex $argv $i]
            }
            default { Fail "unknown argument '$k'\n[Usage]" }
        }
    }
    set sweep [dict get $opts -sweep]
    set ctx [dict create root $root sweep $sweep budget [expr {$sweep ? 16 : $budget}]]
    if {[dict exists $opts -corner]} {
        corner_conditions [dict get $opts -corner]
    } else {
        set missing {}
        foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP
                      SIGNOFF_VDD} {
            if {![info exists ::env($name)] || $::env($name) eq ""} {
                lappend missing $name
            }
        }
        if {[llength $missing]} {
            Fail "[join $missing {, }] not set: run under signoff, or give -corner C\n[Usage]"
        }
    }
    set template [expr {[dict exists $opts -template] ? [dict get $opts -template]
                        : [file join $root bench mixer.sp]}]
    dict set ctx template [Read $template template]

    if {[dict exists $opts -corner]} {
        set corner [dict get $opts -corner]
        set seed [expr {[dict exists $opts -seed] ? [dict get $opts -seed] : 0}]
        dict set ctx header [corner_header $corner $seed]
        lassign [corner_conditions $corner] temp vdd
        dict set ctx signoff 0
        dict set ctx corner $corner
        set tag [expr {$sweep ? "${corner}_seed${seed}_sweep" : "${corner}_seed${seed}"}]
        set base [expr {[dict exists $opts -dir] ? [dict get $opts -dir]
                        : [file join $root build trim $tag]}]
        file mkdir $base
        set base [file normalize $base]
        if {[dict exists $opts -netlist]} {
            set netlist [file normalize [dict get $opts -netlist]]
            Read $netlist netlist
        } else {
            set parts [lsort [glob -nocomplain -directory [file join $root build xschem] *.spice]]
            if {[llength $parts] == 0} {
                Fail "no netlists in [file join $root build xschem] (run make netlist)"
            }
            set all ""
            foreach p $parts {
                append all "* from [file tail $p]\n" [Read $p netlist]
            }
            set netlist [file join $base netlist.spice]
            Write $netlist $all
        }
    } else {
        if {[dict exists $opts -seed]} {
            Fail "-seed needs -corner (under signoff the header sets the seed)"
        }
        set corner [Env SIGNOFF_CORNER]
        set base [expr {[dict exists $opts -dir] ? [dict get $opts -dir] : [Env SIGNOFF_DIR]}]
        set header [Read [Env SIGNOFF_HEADER] header]
        set netlist [file normalize [expr {[dict exists $opts -netlist]
                                           ? [dict get $opts -netlist] : [Env SIGNOFF_NETLIST]}]]
        Read $netlist netlist
        set temp [Env SIGNOFF_TEMP]
        set vdd [Env SIGNOFF_VDD]
        foreach {n v} [list SIGNOFF_TEMP $temp SIGNOFF_VDD $vdd] {
            if {![string is double -strict $v]} {
                Fail "$n is '$v', not a number"
            }
        }
        if {!($vdd > 0.5 && $vdd < 2.0)} {
            Fail "SIGNOFF_VDD is $vdd V, outside any supply of this macro"
        }
        dict set ctx header $header
        dict set ctx signoff 1
        dict set ctx corner $corner
        file mkdir $base
        set base [file normalize $base]
    }
    # Refuse a header with zero or several conditions before any run.
    rewrite_header [dict get $ctx header] $temp $vdd
    dict set ctx base $base
    dict set ctx netlist $netlist
    dict set ctx hold_temp $temp
    dict set ctx hold_vdd $vdd
    return $ctx
}

proc trim::main {argv} {
    variable runs
    set runs 0
    if {[catch {
        set ctx [context $argv]
        if {[dict get $ctx sweep]} {
            set text [run_sweep $ctx]
        } else {
            set text [run_trim $ctx]
        }
    } msg]} {
        puts stderr "trim: $msg"
        return 1
    }
    puts -nonewline $text
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [trim::main $::argv]
}
