# Runs of the production trim: options, views, headers, decks, the launcher, hold and sweep pages.

namespace eval trim {
    variable vdd_tol 1e-3
    variable temp_tol 1e-3

    # run budgets: the hold is a search (5 at most) and the eight cells off 27 C and 1.2 V
    variable sweep_budget 16
    variable hold_budget 13

    # hold grid and the limit of the gain after trim
    variable hold_temps {-40 27 85}
    variable hold_vdds {1.08 1.2 1.32}
    variable after_min 8.0
    variable after_max 12.0

    # name -> process, res/cap/hbt corner, diode corner, vdd, temp
    variable corners {
        tt      {tt typ tt 1.2  27}
        ss      {ss wcs ss 1.2  27}
        ff      {ff bcs ff 1.2  27}
        ss_hot  {ss wcs ss 1.08 85}
        ss_cold {ss wcs ss 1.08 -40}
        ff_cold {ff bcs ff 1.32 -40}
    }

    # view -> its netlists, from the project root
    variable views {
        merged    {build/merged/core.spice build/merged/cmfb.spice build/merged/ref.spice}
        extracted {build/extracted/core.spice build/extracted/cmfb.spice build/extracted/ref.spice}
        schematic {build/xschem/gm.spice build/xschem/quad.spice build/xschem/ifload.spice
                   build/xschem/cmfb.spice build/xschem/bias.spice build/xschem/trim.spice}
    }
    variable leaves {core cmfb ref}

    # each leaf's own first line, after "* CELL, ", as make pex writes it
    variable first_lines {
        merged    "extracted by the project: Magic's parallel fingers merged with m"
        extracted "extracted by Magic"
    }

    # how a leaf is headed in a joined netlist; signoff heads the project's leaves with the
    # words before the colon only
    variable marks {
        merged    "extracted by the project"
        extracted "extracted by Magic"
    }
}

proc trim::Fail {msg} {
    return -code error -errorcode {ULUFOLD REFUSED} $msg
}

proc trim::Lines {text} {
    return [split [string trimright $text "\n"] "\n"]
}

proc trim::Write {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc trim::Read {path what} {
    return [measure::read_text $path "$what file"]
}

proc trim::Num {x fmt} {
    return [format $fmt $x]
}

proc trim::Same {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

# Corners and headers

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
    # With one .option seed the kit's mismatch draws depend on the seed and the netlist only,
    # not on trim_code or prf_dbm, so every run of a call sees the same sample (checked on two
    # sg13_lv_nmos at two seeds).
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

# ngspice silently keeps the last of several .temp lines (and the last vdd), so a header with
# two could run at a condition other than the one we write. Refuse zero or several of either.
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

# Decks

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

# The netlist is included ahead of the template's own spice/core.spice. ngspice keeps the first
# .subckt of a name and ignores the later one, so the netlist's core is the one simulated.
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

# Run folders and the launcher

# The deck and .spiceinit of one run, in a folder of its own
proc trim::prepare {ctx tag prf temp vdd code} {
    variable runs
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
    return [dict create name $name dir $dir prf $prf temp $temp vdd $vdd code $code]
}

# The figures of a finished run, given how ngspice exited
proc trim::finish {run rc msg opts} {
    variable vdd_tol
    variable temp_tol
    dict with run {}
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

    # Read the conditions back: an .option temp in a deck, or a supply that ignores {vdd},
    # would otherwise go unnoticed.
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

# One ngspice run of the template; returns the mixer figures and the read-back conditions.
proc trim::simulate {ctx tag prf temp vdd code} {
    return [lindex [simulate_all $ctx [list [list $tag $prf $temp $vdd $code]] 1] 0]
}

# Runs of {tag prf temp vdd code} at most `workers` at a time, each in its own folder; returns
# their figures in order. Every started run is waited for before a failure is raised.
proc trim::simulate_all {ctx specs workers} {
    set out {}
    foreach item [launch_all [lmap spec $specs {list $ctx {*}$spec}] $workers 0] {
        lassign $item ok value
        if {!$ok} {
            Fail $value
        }
        lappend out $value
    }
    return $out
}

# Runs of {ctx tag prf temp vdd code} at most `workers` at a time; returns {ok figures-or-reason}
# for each run started, in order. A deck that cannot be written stops the launch unless keep_going,
# which records it as a failed run and goes on.
proc trim::launch_all {jobs workers keep_going} {
    set running {}
    set done {}
    set here [pwd]
    foreach job $jobs {
        if {[llength $running] >= $workers} {
            lappend done [Wait [lindex $running 0]]
            set running [lrange $running 1 end]
        }
        # Decks are written as their runs start, so a deck's time stamp is its run's start.
        if {[catch {prepare {*}$job} run]} {
            lappend running [list {} 1 $run {}]
            if {$keep_going} {
                continue
            }
            break
        }
        cd [dict get $run dir]
        set rc [catch {open "|ngspice -b deck.sp >& run.log" w} chan opts]
        cd $here
        lappend running [list $run $rc $chan $opts]
    }
    foreach item $running {
        lappend done [Wait $item]
    }
    return $done
}

proc trim::Wait {item} {
    lassign $item run rc chan opts
    if {$run eq ""} {
        return [list 0 $chan]
    }
    if {$rc} {
        set msg $chan
    } else {
        set rc [catch {close $chan} msg opts]
    }
    if {[catch {finish $run $rc $msg $opts} m]} {
        return [list 0 $m]
    }
    return [list 1 $m]
}

# Views and netlists

# leaf -> merged, extracted or schematic, by the line that heads the leaf's extraction
proc trim::leaf_views {netlist} {
    variable leaves
    variable marks
    set text [Read $netlist netlist]
    set views {}
    foreach leaf $leaves {
        dict set views $leaf schematic
        dict for {view mark} $marks {
            if {[regexp -line "^\\* $leaf, $mark" $text]} {
                dict set views $leaf $view
                break
            }
        }
    }
    return $views
}

proc trim::views_line {netlist} {
    return [join [lmap {leaf view} [leaf_views $netlist] {list $leaf $view}] {, }]
}

proc trim::core_view {netlist} {
    return [dict get [leaf_views $netlist] core]
}

# The view's netlists, checked, then joined into one file of the run folder.
proc trim::join_view {view base} {
    variable root
    variable views
    if {![dict exists $views $view]} {
        Fail "unknown view '$view' (known: [join [dict keys $views] {, }])"
    }
    variable first_lines
    set parts {}
    foreach part [dict get $views $view] {
        set path [file join $root $part]
        set cell [file rootname [file tail $path]]
        set drawn [dict exists $first_lines $view]
        if {![file isfile $path]} {
            if {$drawn} {
                Fail "no $view $cell $path: run make pex"
            }
            Fail "no schematic netlist $path: run make netlist"
        }
        set text [Read $path netlist]
        if {$drawn} {
            set mark "* $cell, [dict get $first_lines $view]"
            if {[lindex [Lines $text] 0] ne $mark} {
                Fail "$path does not begin with '$mark': run make pex"
            }
        }
        lappend parts $part $text
    }
    file mkdir $base
    set all ""
    foreach {part text} $parts {
        append all "* from $part\n" $text
    }
    set netlist [file join $base netlist.spice]
    Write $netlist $all
    return $netlist
}

proc trim::Relative {path} {
    variable root
    set r [file split $root]
    set p [file split $path]
    if {[lrange $p 0 [llength $r]-1] eq $r && [llength $p] > [llength $r]} {
        return [file join {*}[lrange $p [llength $r] end]]
    }
    return $path
}

# A sentence on the netlists behind a page's figures
proc trim::view_sentence {ctx} {
    set view [dict get $ctx view]
    if {$view in {merged extracted schematic}} {
        return [leaves_sentence [dict create core $view cmfb $view ref $view]]
    }
    set netlist [dict get $ctx netlist]
    return "The netlist is [Relative $netlist]: [views_line $netlist]."
}

proc trim::leaves_sentence {views} {
    set kinds [lsort -unique [dict values $views]]
    switch -- $kinds {
        merged {
            return "core, cmfb and ref are the sign-off's netlists, Magic's extraction of their\
                    layouts with each group of parallel fingers merged into one instance with m\
                    (build/merged)."
        }
        extracted {
            return "core, cmfb and ref are Magic's own extraction of their layouts, one instance a\
                    finger (build/extracted)."
        }
        schematic {
            return "Every block is its schematic netlist (build/xschem), with no extraction."
        }
    }
    return "The netlist holds [join [lmap {leaf view} $views {list $leaf $view}] {, }]."
}

# Options

proc trim::Env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        Fail "$name is not set: run under signoff, or give -corner C"
    }
    return $::env($name)
}

# Builds the run context from the options and, without -corner, signoff's environment.
proc trim::context {argv} {
    variable root
    variable budget
    variable sweep_budget
    variable hold_budget
    set opts [dict create]
    set mode trim
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set k [lindex $argv $i]
        switch -- $k {
            -sweep - -hold {
                if {$mode ne "trim"} {
                    Fail "give one of -sweep and -hold\n[Usage]"
                }
                set mode [string range $k 1 end]
            }
            -corner - -seed - -view - -dir - -template - -netlist {
                incr i
                if {$i >= [llength $argv]} {
                    Fail "$k needs a value\n[Usage]"
                }
                dict set opts $k [lindex $argv $i]
            }
            default { Fail "unknown argument '$k'\n[Usage]" }
        }
    }
    set sweep [expr {$mode eq "sweep"}]
    set hold [expr {$mode eq "hold"}]
    set runs [dict get [dict create trim $budget sweep $sweep_budget hold $hold_budget] $mode]
    set ctx [dict create root $root argv $argv mode $mode sweep $sweep hold $hold budget $runs]

    if {[dict exists $opts -corner]} {
        corner_conditions [dict get $opts -corner]
        if {[dict exists $opts -view] && [dict exists $opts -netlist]} {
            Fail "give -view or -netlist, not both"
        }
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
        if {[dict exists $opts -seed]} {
            Fail "-seed needs -corner (under signoff the header sets the seed)"
        }
        if {[dict exists $opts -view]} {
            Fail "-view needs -corner (under signoff the netlist is SIGNOFF_NETLIST)"
        }
        if {$hold} {
            Fail "-hold needs -corner (its page names the corner and the seed)"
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
        dict set ctx seed $seed
        set view [expr {[dict exists $opts -netlist] ? "netlist"
                        : [dict exists $opts -view] ? [dict get $opts -view] : "merged"}]
        dict set ctx view $view
        set tag ${corner}_seed$seed
        if {$mode ne "trim"} { append tag _$mode }
        if {$view in {extracted schematic}} { append tag _$view }
        set base [expr {[dict exists $opts -dir] ? [dict get $opts -dir]
                        : [file join $root build trim $tag]}]
        set base [file normalize $base]
        if {$view eq "netlist"} {
            set netlist [file normalize [dict get $opts -netlist]]
            Read $netlist netlist
            file mkdir $base
        } else {
            set netlist [join_view $view $base]
        }
    } else {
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
        dict set ctx view signoff
        file mkdir $base
        set base [file normalize $base]
    }

    # refuse a header with zero or several conditions before any run
    rewrite_header [dict get $ctx header] $temp $vdd
    dict set ctx base $base
    dict set ctx netlist $netlist
    dict set ctx hold_temp $temp
    dict set ctx hold_vdd $vdd
    return $ctx
}

proc trim::Usage {} {
    return "usage: tclsh trim/trim.tcl ?-sweep|-hold? ?-corner C ?-seed S? ?-view V?? ?-dir DIR?\
            ?-template FILE? ?-netlist FILE?\n  (with no -corner: the SIGNOFF_* environment of\
            signoff's command bench; -help for more)"
}

proc trim::Help {} {
    return {usage: tclsh trim/trim.tcl ?-sweep|-hold? -corner C ?-seed S? ?-view V? ?-dir DIR?
                           ?-template FILE? ?-netlist FILE?
       tclsh trim/trim.tcl ?-dir DIR? ?-template FILE? ?-netlist FILE?   (under signoff)
       tclsh trim/trim.tcl -help

Modes
  (none)   trim: the code search at 27 C and 1.2 V, RF -30 dBm, then the code held at the
           corner's supply and temperature at -30 dBm (gain, power) and -20 dBm (gain);
           at most 7 ngspice runs; where the corner is at 27 C and 1.2 V the search's run of
           the code is the -30 dBm hold
  -sweep   the gain at every code at 27 C and 1.2 V; 16 runs
  -hold    the search, then the code held at 1.08, 1.2, 1.32 V and -40, 27, 85 C at -30 dBm;
           prints a Markdown page (make hold writes it to doc/trim_hold_C.md); at most 13 runs

Options
  -corner C     tt ss ff: the process at 27 C and 1.2 V; tt ss_hot ss_cold ff_cold: the
                sign-off corners. The header is written here, as signoff writes it.
  -seed S       0 (default): no mismatch; S > 0: the kit's mismatch MOS sections and
                .option seed=S, one sample for every run of the call
  -view V       merged (default): build/merged/{core,cmfb,ref}.spice (make pex), the
                sign-off's netlists, parallel fingers merged with m; extracted:
                build/extracted, signoff's own extraction, a device a finger; schematic:
                every block from build/xschem. Each drawn leaf must begin with its own
                first line (`* core, extracted by the project: ...` or `* core, extracted
                by Magic`).
  -netlist FILE this netlist in place of the view's
  -template F   the bench (default bench/mixer.sp)
  -dir DIR      the run folder (default build/trim/C_seedS, with _sweep or _hold, and
                _extracted or _schematic for those views); every run has its own subfolder
  Under signoff (no -corner) the header, netlist, folder and hold conditions come from
  SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP, SIGNOFF_VDD, SIGNOFF_CORNER.

Search
  MSB first from 0000: for bit 3 down to 0, code|bit is kept while the IF amplitude stays at
  or below the target, 10 dB over the RF pin amplitude of the same run. The nearer (in dB)
  of the result and result + 1 is taken; a tie keeps the result. At most 5 runs.

Printed figures (trim), one `name = number` a line
  code             the code found, 0 to 15
  range_end        0 inside the range; 1 clamped at 1111 (short of the target);
                   -1 clamped at 0000 (over the target)
  gain_before_db   gain at code 1000, 27 C, 1.2 V
  gain_trimmed_db  gain at the code, 27 C, 1.2 V
  gain_db          gain at the code, hold conditions, -30 dBm
  gain_20_db       the same at -20 dBm
  gain_change_db   gain_20_db - gain_db
  power_mw         supply power, hold conditions, -30 dBm
  search_temp_c, search_vdd_v, hold_temp_c, hold_vdd_v   conditions read back from the runs
  runs             ngspice runs of the call
  then the view of each leaf in the netlist, `# core merged, cmfb merged, ref merged`
  (extracted for Magic's own, schematic otherwise), and
  `# code 1010 (searched 1000 1100 1010 1011)`.
  Sweep: gain_code0000_db to gain_code1111_db.

Refusals: `trim: why` on stderr, exit status 1, no figure. Among them: a missing netlist
(run make pex or make netlist), a header with zero or several .temp or .param vdd= lines,
a temperature or supply read back off what the deck asked, a failed run or a dirty log,
a raw file that does not cover the window 15 to 25 ns or steps over 1/30 RF period, and a
spent run budget.

Library (trim/trim.tcl the procedure, trim/runs.tcl its runs; refusals carry
-errorcode {ULUFOLD REFUSED})
  trim::corner_header CORNER SEED ?PDK_ROOT?   header text of a corner outside signoff
  trim::corner_conditions CORNER               {temp vdd}
  trim::rewrite_header TEXT TEMP VDD           the header with its .temp and vdd replaced
  trim::fill_template TEXT CODE PRF ROOT       the template's body, params replaced
  trim::make_deck HEADER NETLIST TEMPLATE CODE PRF TEMP VDD ROOT TITLE   a whole deck
  trim::simulate CTX TAG PRF TEMP VDD CODE     one run: measure::mixer_figures plus dir,
                                               temp_c, code, prf_dbm
  trim::simulate_all CTX SPECS WORKERS         runs of {TAG PRF TEMP VDD CODE}, at most
                                               WORKERS at a time; figures in order
  trim::prepare, trim::finish                  the two halves of one run
  trim::context ARGV                           CTX, from the options and the environment
  trim::join_view VIEW DIR                     the view's netlists, checked, joined in DIR
  trim::leaf_views NETLIST, core_view NETLIST  leaf -> merged, extracted or schematic
  trim::run_trim CTX, run_sweep CTX, run_hold CTX   the text to print
  trim::main ARGV                              exit status
  search::run MEASURE ?-target_db DB?          dict: code range_end result order runs;
                                               MEASURE is called as {*}MEASURE CODE and
                                               returns at least if_v and rf_v (V)
  search::bits CODE, search::distance_db M ?DB?, search::above M ?DB?
  measure::mixer_figures RAW                   gain_db power_mw if_mv rf_mv if_v rf_v vdd_v
  measure::iip3_figures RAW PRF_DBM            iip3_low_dbm iip3_high_dbm iip3_dbm
  measure::band_figures DIR                    gain_<MHz>_db ... flatness_db
  measure::amplitude T X F T0 T1 ?-fmax F? ?-maxstep S?, amplitudes, mean, minimum, bin,
    resample, grid_size, check_window, check_coherent, check_log, temperatures,
    failure_line, read_text, diff
  rawfile::read PATH, names, has, vector, npoints, meta

Bench post scripts
  tclsh trim/measure.tcl mixer|iip3 -prf_dbm P|band ?-dir DIR? ?-log FILE? ?-maxstep S?
  reads $SIGNOFF_DIR (or DIR) and prints `name = number` lines.
}
}

# Sweep and hold pages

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

# The search, then its code held on every cell of the grid; returns a Markdown page.
proc trim::run_hold {ctx} {
    variable search_temp
    variable search_vdd
    variable prf_low
    variable hold_temps
    variable hold_vdds
    set s [Search $ctx]
    set code [dict get $s code]
    set cells [dict create]
    foreach temp $hold_temps {
        foreach vdd $hold_vdds {
            if {[Same $temp $search_temp] && [Same $vdd $search_vdd]} {
                set m [dict get $s runs $code]
            } else {
                set m [simulate $ctx hold_${temp}c_${vdd}v $prf_low $temp $vdd $code]
            }
            dict set cells [list $temp $vdd] $m
        }
    }
    return [hold_page $ctx $s $cells]
}

proc trim::Generator {ctx} {
    set argv [dict get $ctx argv]
    if {[llength $argv] == 5 && [lindex $argv 0] eq "-hold" && [lindex $argv 1] eq "-corner"
        && [lindex $argv 3] eq "-seed"} {
        return "`make hold CORNER=[lindex $argv 2] SEED=[lindex $argv 4]` (trim/trim.tcl -hold)"
    }
    return "`tclsh trim/trim.tcl [join $argv]`"
}

proc trim::Cell {gain} {
    variable after_min
    variable after_max
    set text [format %.2f $gain]
    if {$gain < $after_min} {
        append text ", under [Num $after_min %g] dB"
    } elseif {$gain > $after_max} {
        append text ", over [Num $after_max %g] dB"
    }
    return $text
}

proc trim::Where {temp vdd} {
    return "$temp C and [format %.2f $vdd] V"
}

proc trim::hold_page {ctx s cells} {
    variable corners
    variable hold_temps
    variable hold_vdds
    variable after_min
    variable after_max
    variable search_temp
    variable search_vdd
    variable prf_low
    variable runs
    set corner [dict get $ctx corner]
    set seed [dict get $ctx seed]
    set code [dict get $s code]
    set bits [search::bits $code]
    set before [dict get $s runs 8]
    set trimmed [dict get $s runs $code]
    lassign [dict get $corners $corner] mos rc dio

    set t "# Gain after trim over supply and temperature, corner $corner, seed $seed\n\n"
    append t "Generated by [Generator $ctx]; do not edit by hand.\n\n"

    append t [view_sentence $ctx] "\n"
    append t "The process corner is $corner (MOS $mos, resistors, capacitors and HBTs $rc,\
              diodes $dio)"
    if {$seed > 0} {
        append t ", with the mismatch sample of seed $seed.\n\n"
    } else {
        append t ", without mismatch (seed 0).\n\n"
    }

    append t "The search at [Where $search_temp $search_vdd], RF $prf_low dBm, found code $bits\
              with [format %.2f [dict get $trimmed gain_db]] dB, against\
              [format %.2f [dict get $before gain_db]] dB at code 1000 before trim\
              (codes measured: [join [lmap c [dict get $s order] {search::bits $c}] {, }]).\n"
    switch -- [dict get $s range_end] {
        1  { append t "The search ended at the top of the range, short of the 10 dB target.\n" }
        -1 { append t "The search ended at the bottom of the range, over the 10 dB target.\n" }
    }
    append t "The code is then held at every supply and temperature below with RF $prf_low dBm.\
              The cell at [Where $search_temp $search_vdd] is the search's own run of the code.\
              The limit of the gain after trim is [Num $after_min %g] to [Num $after_max %g] dB.\
              The call took $runs ngspice runs in [Relative [dict get $ctx base]].\n\n"

    set head "| temperature |"
    set rule "|---|"
    foreach vdd $hold_vdds {
        append head " [format %.2f $vdd] V |"
        append rule "---|"
    }
    foreach {title key} {"Gain after trim (dB) at code" gain_db "Supply power (mW) at code" power_mw} {
        append t "$title $bits:\n\n$head\n$rule\n"
        foreach temp $hold_temps {
            append t "| $temp C |"
            foreach vdd $hold_vdds {
                set value [dict get $cells [list $temp $vdd] $key]
                if {$key eq "gain_db"} {
                    append t " [Cell $value] |"
                } else {
                    append t " [format %.2f $value] |"
                }
            }
            append t "\n"
        }
        append t "\n"
    }

    # worst cell: the least margin to either limit
    set outside {}
    set worst {}
    foreach temp $hold_temps {
        foreach vdd $hold_vdds {
            set g [dict get $cells [list $temp $vdd] gain_db]
            set margin [expr {min($g - $after_min, $after_max - $g)}]
            if {$margin < 0} {
                lappend outside "[format %.2f $g] dB at [Where $temp $vdd]"
            }
            if {$worst eq {} || $margin < [lindex $worst 0]} {
                set worst [list $margin $g $temp $vdd]
            }
        }
    }
    lassign $worst margin g temp vdd
    set limit [expr {$g < ($after_min + $after_max) / 2.0 ? $after_min : $after_max}]
    set side [expr {$margin < 0 ? "outside" : "inside"}]
    if {[llength $outside] == 0} {
        append t "Every cell is within [Num $after_min %g] to [Num $after_max %g] dB."
    } else {
        append t "[llength $outside] of [dict size $cells] cells are outside\
                  [Num $after_min %g] to [Num $after_max %g] dB: [join $outside {, }]."
    }
    append t " The worst is [format %.2f $g] dB at [Where $temp $vdd],\
              [format %.2f [expr {abs($margin)}]] dB $side the [Num $limit %g] dB limit.\n"
    return $t
}
