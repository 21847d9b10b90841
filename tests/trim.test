# trim.test -- the trim command, to end-to-end runs on the stand-in deck

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set template [file join $::cases standin_mixer.sp]
set netlist [file join $::cases standin_cells.spice]

proc header {name} {
    return [slurp [file join $::cases $name]]
}

proc refusal {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        if {[dict get $opts -errorcode] ne {ULUFOLD REFUSED}} {
            return "unexpected error: $msg"
        }
        return $msg
    }
    return "accepted"
}

proc count_lines {text pattern} {
    set n 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase $pattern $line]} { incr n }
    }
    return $n
}

# A variant of the stand-in template, written to the scratch folder.
proc variant {name map} {
    set path [file join $::scratch $name.sp]
    set text [slurp $::template]
    set new [string map $map $text]
    if {$new eq $text} {
        error "variant $name changes nothing"
    }
    spit $path $new
    return $path
}

# 1. Header rewrite.

test trim-1.1 {the header's .temp and vdd lines are replaced, not added} -body {
    set in [header header_ss_hot.txt]
    set out [trim::rewrite_header $in 27 1.2]
    list [count_lines $out {^\.temp }] [count_lines $out {^\.param vdd=}] \
        [expr {[llength [split $out "\n"]] == [llength [split $in "\n"]]}] \
        [regexp -line {^\.temp 27$} $out] [regexp -line {^\.param vdd=1.2$} $out] \
        [regexp {85|1\.08} $out] \
        [expr {[string map {".temp 27" ".temp 85" "vdd=1.2\n" "vdd=1.08\n"} $out] eq $in}]
} -result {1 1 1 1 1 0 1}

test trim-1.2 {a header with two .temp lines is refused} -body {
    refusal {trim::rewrite_header [header header_two_temp.txt] 27 1.2}
} -result {the header holds 2 .temp lines, not exactly one}

test trim-1.3 {a header with no .temp line is refused} -body {
    refusal {trim::rewrite_header [header header_no_temp.txt] 27 1.2}
} -result {the header holds 0 .temp lines, not exactly one}

test trim-1.4 {a header with two .param vdd= lines, or none, is refused} -body {
    list [refusal {trim::rewrite_header [header header_two_vdd.txt] 27 1.2}] \
        [refusal {trim::rewrite_header [header header_no_vdd.txt] 27 1.2}]
} -result {{the header holds 2 .param vdd= lines, not exactly one} {the header holds 0 .param vdd= lines, not exactly one}}

test trim-1.5 {a header that sets the temperature in an .option line is refused} -body {
    refusal {trim::rewrite_header [header header_option_temp.txt] 27 1.2}
} -result {header line 9 sets the temperature in an option: '.option seed=1 temp=85'}

test trim-1.6 {vdd among other params: only vdd is replaced; vddio is left alone} -body {
    trim::rewrite_header "* h\n.temp 85\n.param vddio=3.0 vdd=1.08 x=2\n" 27 1.2
} -result "* h\n.temp 27\n.param vddio=3.0 vdd=1.2 x=2\n"

test trim-1.7 {a command bench whose header has two .temp lines stops before any run} -constraints ngspice -body {
    set dir [file join $::scratch two_temp]
    set e [standin_env ss_hot $dir]
    dict set e SIGNOFF_HEADER [file join $::cases header_two_temp.txt]
    lassign [run_tool trim/trim.tcl $e -template $::template] rc out err
    list $rc $out $err [glob -nocomplain -directory $dir run*]
} -result {1 {} {trim: the header holds 2 .temp lines, not exactly one
} {}}

# 2. Template fill and deck.

test trim-2.1 {the template's two params are replaced, $ROOT set, the title dropped} -body {
    set body [trim::fill_template [slurp $::template] 5 -20 /the/root]
    list [count_lines $body {^\.param trim_code=5$}] [count_lines $body {^\.param prf_dbm=-20$}] \
        [count_lines $body {trim_code=8|prf_dbm=-30}] \
        [count_lines $body {^\.include /the/root/tests/cases/standin_top.spice$}] \
        [string match "ulu-fold*" $body] [expr {[string first {$ROOT} $body] < 0}]
} -result {1 1 0 1 0 1}

test trim-2.2 {a template with two trim_code lines, or no prf_dbm line, is refused} -body {
    set two [string map {".param trim_code=8" ".param trim_code=8\n.param trim_code=9"} [slurp $::template]]
    set none [string map {".param prf_dbm=-30" ""} [slurp $::template]]
    list [refusal {trim::fill_template $two 5 -30 /r}] [refusal {trim::fill_template $none 5 -30 /r}]
} -result {{the template holds 2 .param trim_code= lines, not exactly one} {the template holds 0 .param prf_dbm= lines, not exactly one}}

test trim-2.3 {a template that sets .temp or vdd itself is refused} -body {
    set t [string map {".option method" ".temp 27\n.option method"} [slurp $::template]]
    set v [string map {".option method" ".param vdd=1.2\n.option method"} [slurp $::template]]
    list [refusal {trim::fill_template $t 5 -30 /r}] [refusal {trim::fill_template $v 5 -30 /r}]
} -match glob -result {{template line * sets a condition that the header owns: '.temp 27'} {template line * sets a condition that the header owns: '.param vdd=1.2'}}

test trim-2.4 {a template with both params on one line is refused} -body {
    set t [string map {".param trim_code=8" ".param trim_code=8 prf_dbm=-30"} [slurp $::template]]
    refusal {trim::fill_template $t 5 -30 /r}
} -match glob -result {template line *: put .param trim_code=... on a line of its own*}

test trim-2.5 {a deck is the title, the rewritten header, the netlist include, the body} -body {
    set deck [trim::make_deck [header header_ss_hot.txt] /n/cells.spice [slurp $::template] \
                  12 -30 85 1.08 /r "* title"]
    set lines [split $deck "\n"]
    list [lindex $lines 0] [lindex $lines 1] [lsearch -exact $lines ".temp 85"] \
        [lsearch -exact $lines ".param vdd=1.08"] [lsearch -exact $lines ".include /n/cells.spice"] \
        [lindex $lines 13] [count_lines $deck {^\.param trim_code=12$}]
} -result {{* title} {* ss_hot} 10 11 12 {* Contract of bench/mixer.sp: exactly one .param trim_code line and one .param prf_dbm line;} 1}

# 3. Corner headers outside signoff.

test trim-3.1 {tt header: typical sections, 27 C, 1.2 V, no seed} -constraints kit -body {
    set h [trim::corner_header tt 0]
    list [count_lines $h {cornerMOSlv.lib mos_tt$}] [count_lines $h {cornerRES.lib res_typ$}] \
        [count_lines $h {cornerDIO.lib dio_tt$}] [count_lines $h {^\.temp 27$}] \
        [count_lines $h {^\.param vdd=1.2$}] [count_lines $h {seed}]
} -result {1 1 1 1 1 1}

test trim-3.2 {ss_hot header: ss MOS, wcs res/cap/hbt, 85 C, 1.08 V} -constraints kit -body {
    set h [trim::corner_header ss_hot 0]
    list [count_lines $h {cornerMOShv.lib mos_ss$}] [count_lines $h {cornerCAP.lib cap_wcs$}] \
        [count_lines $h {cornerHBT.lib hbt_wcs$}] [count_lines $h {^\.temp 85$}] \
        [count_lines $h {^\.param vdd=1.08$}]
} -result {1 1 1 1 1}

test trim-3.3 {a nonzero seed takes the mismatch MOS sections and sets .option seed} -constraints kit -body {
    set h [trim::corner_header ff_cold 3]
    list [count_lines $h {cornerMOSlv.lib mos_ff_mismatch$}] [count_lines $h {cornerMOShv.lib mos_ff_mismatch$}] \
        [count_lines $h {cornerRES.lib res_bcs$}] [count_lines $h {^\.option seed=3$}] \
        [count_lines $h {^\.temp -40$}] [count_lines $h {^\.param vdd=1.32$}]
} -result {1 1 1 1 1 1}

test trim-3.4 {bare process names are at the search conditions: ss at 27 C and 1.2 V, wcs} -constraints kit -body {
    set h [trim::corner_header ss 0]
    list [trim::corner_conditions ss] [count_lines $h {cornerRES.lib res_wcs$}] \
        [trim::corner_conditions ff] [trim::corner_conditions ss_cold]
} -result {{27 1.2} 1 {27 1.2} {-40 1.08}}

test trim-3.5 {an unknown corner is an error naming the known ones} -body {
    refusal {trim::corner_header nokit 0}
} -result {unknown corner 'nokit' (known: tt, ss, ff, ss_hot, ss_cold, ff_cold)}

# 4. The command: refusals print no figure.

test trim-4.1 {the command with corner 'nokit' exits non-zero with no figure} -body {
    lassign [run_tool trim/trim.tcl {} -corner nokit -template $::template -netlist $::netlist \
                 -dir [file join $::scratch nokit]] rc out err
    list $rc $out $err
} -result {1 {} {trim: unknown corner 'nokit' (known: tt, ss, ff, ss_hot, ss_cold, ff_cold)
}}

test trim-4.2 {the command with no SIGNOFF_* environment and no -corner exits non-zero} -body {
    lassign [run_tool trim/trim.tcl {} -template $::template] rc out err
    list $rc $out $err
} -match glob -result {1 {} {trim: SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP, SIGNOFF_VDD not set*}}

test trim-4.3 {the command with one SIGNOFF_* variable missing names it} -body {
    set e [standin_env ss_hot [file join $::scratch noenv]]
    dict unset e SIGNOFF_NETLIST
    lassign [run_tool trim/trim.tcl $e -template $::template] rc out err
    list $rc $out $err
} -match glob -result {1 {} {trim: SIGNOFF_NETLIST not set*}}

test trim-4.4 {a non-numeric SIGNOFF_TEMP is refused} -body {
    set e [standin_env ss_hot [file join $::scratch badtemp]]
    dict set e SIGNOFF_TEMP hot
    lassign [run_tool trim/trim.tcl $e -template $::template] rc out err
    list $rc $out $err
} -result {1 {} {trim: SIGNOFF_TEMP is 'hot', not a number
}}

test trim-4.5 {a run that writes no raw file: exit non-zero, no figure} -constraints ngspice -body {
    set t [variant noraw {"write mixer.raw" "* no write:"}]
    lassign [run_tool trim/trim.tcl [standin_env tt [file join $::scratch noraw]] -template $t] rc out err
    list $rc $out $err
} -match glob -result {1 {} {trim: run01_search_code08: refused: the log * names no raw file written*}}

test trim-4.6 {a stale mixer.raw of an earlier call is never read} -constraints ngspice -body {
    set dir [file join $::scratch stale]
    set e [standin_env tt $dir]
    lassign [run_tool trim/trim.tcl $e -template $::template] rc1 out1 err1
    # the same folder again, with a template that writes mixer.raw under another name
    set t [variant stale {"write mixer.raw" "write other.raw"}]
    lassign [run_tool trim/trim.tcl $e -template $t] rc out err
    list $rc1 $rc $out $err [file exists [file join $dir run01_search_code08 mixer.raw]]
} -match glob -result {0 1 {} {trim: run01_search_code08: refused: the log * does not say that mixer.raw was written (it wrote: other.raw)*} 0}

test trim-4.7 {a transient that stops at 20 ns: exit non-zero, no figure} -constraints ngspice -body {
    set t [variant short {"tran 5.7p 25n 0 5.7p" "tran 5.7p 20n 0 5.7p"}]
    lassign [run_tool trim/trim.tcl [standin_env tt [file join $::scratch short]] -template $t] rc out err
    list $rc $out $err
} -match glob -result {1 {} {trim: run01_search_code08: refused: the run ends at 20 ns, before the window end 25 ns*}}

test trim-4.8 {a step over the bound (20 ps): exit non-zero, no figure} -constraints ngspice -body {
    set t [variant coarse {"tran 5.7p 25n 0 5.7p" "tran 20p 25n 0 20p"}]
    lassign [run_tool trim/trim.tcl [standin_env tt [file join $::scratch coarse]] -template $t] rc out err
    list $rc $out $err
} -match glob -result {1 {} {trim: run01_search_code08: refused: step of 20 ps at * inside the window, over the bound 5.747 ps*}}

test trim-4.9 {a deck that simulates at another temperature than it asked is refused} -constraints ngspice -body {
    set t [variant optemp {"set num_threads=1" "set num_threads=1\noption temp=50"}]
    lassign [run_tool trim/trim.tcl [standin_env ss_hot [file join $::scratch optemp]] -template $t] rc out err
    list $rc $out $err
} -result {1 {} {trim: run01_search_code08: simulated at 50.000000 C, the deck asked for 27 C
}}

test trim-4.10 {a deck whose supply ignores {vdd} is refused at the hold} -constraints ngspice -body {
    set t [variant fixvdd {"vsup vdd 0 {vdd}" "vsup vdd 0 1.2"}]
    lassign [run_tool trim/trim.tcl [standin_env ss_hot [file join $::scratch fixvdd]] -template $t] rc out err
    list $rc $out $err
} -match glob -result {1 {} {trim: run05_hold30_code05: the supply reads 1.2000 V, the deck asked for 1.08 V*}}

test trim-4.12 {a deck that ngspice cannot read: exit non-zero, no figure} -constraints ngspice -body {
    set t [variant badsub {"standin_top code=" "no_such_cell code="}]
    lassign [run_tool trim/trim.tcl [standin_env tt [file join $::scratch badsub]] -template $t] rc out err
    list $rc $out $err
} -match glob -result {1 {} {trim: *run01_search_code08*}}

test trim-4.14 {a raw file cut short after ngspice wrote it: exit non-zero, no figure} -constraints ngspice -body {
    set t [variant cut {"i(vsup)\n.endc" "i(vsup)\nshell truncate -s 200000 mixer.raw\n.endc"}]
    lassign [run_tool trim/trim.tcl [standin_env tt [file join $::scratch cut]] -template $t] rc out err
    list $rc $out $err
} -match glob -result {1 {} {trim: run01_search_code08: refused: raw file * is truncated: its header says 4394 points of 7 variables*}}

test trim-4.13 {the run budget: an eighth run is refused} -body {
    set trim::runs 7
    set r [refusal {trim::simulate [dict create budget 7] search -30 27 1.2 5}]
    set trim::runs 0
    set r
} -result {run budget of 7 ngspice runs spent}

# 5. End to end on the stand-in: an ideal mixer, gain 10.1 dB at code 0101, 27 C and 1.2 V,
# 8 log10((7.5 + code)/12.5) dB about it, -0.4 %/K and in proportion to the supply.

proc expect_gain {code temp vdd} {
    return [expr {10.1 + 8.0 * log10((7.5 + $code) / 12.5) + 20 * log10((1 - 0.004 * ($temp - 27)) * $vdd / 1.2)}]
}

proc near {a b tol} {
    return [expr {abs($a - $b) < $tol}]
}

test trim-5.1 {ss_hot under signoff: search at 27 C and 1.2 V, hold at 85 C and 1.08 V} -constraints {ngspice kit} -body {
    set dir [file join $::scratch e2e_ss_hot]
    lassign [run_tool trim/trim.tcl [standin_env ss_hot $dir] -template $::template] rc out err
    set f [figures $out]
    list $rc $err [dict keys $f] \
        [dict get $f code] [dict get $f range_end] [dict get $f runs] \
        [near [dict get $f gain_before_db] [expect_gain 8 27 1.2] 0.05] \
        [near [dict get $f gain_trimmed_db] [expect_gain 5 27 1.2] 0.05] \
        [near [dict get $f gain_db] [expect_gain 5 85 1.08] 0.05] \
        [expr {[dict get $f gain_20_db] < [dict get $f gain_db]}] \
        [near [dict get $f gain_change_db] [expr {[dict get $f gain_20_db] - [dict get $f gain_db]}] 0.002] \
        [dict get $f power_mw] \
        [dict get $f search_temp_c] [dict get $f search_vdd_v] \
        [dict get $f hold_temp_c] [dict get $f hold_vdd_v] \
        [regexp -line {^# code 0101} $out] \
        [lsort [lmap d [glob -directory $dir run*] {file tail $d}]]
} -result {0 {} {code range_end gain_before_db gain_trimmed_db gain_db gain_20_db gain_change_db power_mw search_temp_c search_vdd_v hold_temp_c hold_vdd_v runs} 5 0 6 1 1 1 1 1 2.916 27.00 1.2000 85.00 1.0800 1 {run01_search_code08 run02_search_code04 run03_search_code06 run04_search_code05 run05_hold30_code05 run06_hold20_code05}}

test trim-5.2 {every deck of a call holds one .temp and one vdd line, with its run's values} -constraints {ngspice kit} -body {
    set dir [file join $::scratch e2e_ss_hot]
    set out {}
    foreach d [lsort [glob -directory $dir run*]] {
        set deck [slurp [file join $d deck.sp]]
        lappend out [count_lines $deck {^\.temp }] [lindex [regexp -inline -line {^\.temp (\S+)$} $deck] 1] \
            [count_lines $deck {^\.param vdd=}] [lindex [regexp -inline -line {^\.param vdd=(\S+)$} $deck] 1]
    }
    set out
} -result {1 27 1 1.2 1 27 1 1.2 1 27 1 1.2 1 27 1 1.2 1 85 1 1.08 1 85 1 1.08}

test trim-5.3 {tt outside signoff: the search's run is the -30 dBm hold (5 runs)} -constraints {ngspice kit} -body {
    set dir [file join $::scratch e2e_tt]
    lassign [run_tool trim/trim.tcl {} -corner tt -template $::template -netlist $::netlist -dir $dir] rc out err
    set f [figures $out]
    list $rc $err [dict get $f code] [dict get $f runs] \
        [expr {[dict get $f gain_db] == [dict get $f gain_trimmed_db]}] \
        [dict get $f hold_temp_c] [dict get $f hold_vdd_v] [dict get $f power_mw] \
        [lsort [lmap d [glob -directory $dir run*] {file tail $d}]]
} -result {0 {} 5 5 1 27.00 1.2000 3.600 {run01_search_code08 run02_search_code04 run03_search_code06 run04_search_code05 run05_hold20_code05}}

test trim-5.4 {ss_hot and ss_cold: same code and gain_trimmed, different gain_db (DR8)} -constraints {ngspice kit} -body {
    lassign [run_tool trim/trim.tcl [standin_env ss_cold [file join $::scratch e2e_ss_cold]] \
                 -template $::template] rc out err
    set cold [figures $out]
    lassign [run_tool trim/trim.tcl [standin_env ss_hot [file join $::scratch e2e_ss_hot2]] \
                 -template $::template] rc2 out2 err2
    set hot [figures $out2]
    list $rc $rc2 [expr {[dict get $cold code] == [dict get $hot code]}] \
        [expr {[dict get $cold gain_trimmed_db] == [dict get $hot gain_trimmed_db]}] \
        [near [dict get $cold gain_db] [expect_gain 5 -40 1.08] 0.05] \
        [expr {[dict get $cold gain_db] - [dict get $hot gain_db] > 2.0}] \
        [dict get $cold hold_temp_c] [dict get $hot hold_temp_c]
} -result {0 0 1 1 1 1 -40.00 85.00}

test trim-5.5 {a mismatch sample header (seed 2) runs with the kit's mismatch sections} -constraints {ngspice kit} -body {
    set dir [file join $::scratch e2e_seed]
    lassign [run_tool trim/trim.tcl {} -corner tt -seed 2 -template $::template -netlist $::netlist -dir $dir] rc out err
    list $rc $err [dict get [figures $out] code] \
        [count_lines [slurp [file join $dir run01_search_code08 deck.sp]] {mos_tt_mismatch$|^\.option seed=2$}]
} -result {0 {} 5 3}

test trim-5.6 {sweep: the gain at every code at 27 C and 1.2 V, rising with code} -constraints {ngspice kit} -body {
    set dir [file join $::scratch e2e_sweep]
    lassign [run_tool trim/trim.tcl {} -sweep -corner tt -template $::template -netlist $::netlist -dir $dir] rc out err
    set f [figures $out]
    set ok 1
    set prev -100
    set c 0
    dict for {k g} $f {
        if {$g <= $prev || ![near $g [expect_gain $c 27 1.2] 0.05]} { set ok 0 }
        set prev $g
        incr c
    }
    list $rc $err [dict size $f] [lindex [dict keys $f] 0] [lindex [dict keys $f] end] $ok
} -result {0 {} 16 gain_code0000_db gain_code1111_db 1}

# 6. Views: the netlist outside signoff, from stand-in files in a scratch project root.

proc fake_root {name parts} {
    set dir [file join $::scratch $name]
    foreach part $parts {
        set path [file join $dir $part]
        file mkdir [file dirname $path]
        set cell [file rootname [file tail $path]]
        set first [expr {[string match build/extracted/* $part] ? "* $cell, extracted by Magic"
                         : [string match build/merged/* $part] ? "* $cell, $::merged_words"
                         : "** sch_path: $cell.sch"}]
        spit $path "$first\n.subckt $cell a b\n.ends $cell\n"
    }
    return $dir
}

set merged_words "extracted by the project: Magic's parallel fingers merged with m"
set all_parts {build/extracted/core.spice build/extracted/cmfb.spice build/extracted/ref.spice
               build/xschem/gm.spice build/xschem/quad.spice
               build/xschem/ifload.spice build/xschem/cmfb.spice build/xschem/bias.spice
               build/xschem/trim.spice
               build/merged/core.spice build/merged/cmfb.spice build/merged/ref.spice}

# Runs script with trim::root set to dir.
proc with_root {dir script} {
    set saved $trim::root
    set trim::root $dir
    set rc [catch {uplevel 1 $script} out opts]
    set trim::root $saved
    return -options $opts $out
}

proc subckts {path} {
    return [lmap {- name} [regexp -all -inline -line {^\.subckt (\S+)} [slurp $path]] {set name}]
}

test trim-6.1 {outside signoff the default view is the sign-off's: the merged core, cmfb and ref} -constraints kit -body {
    set fake [fake_root view_default $all_parts]
    set ctx [with_root $fake {trim::context [list -corner ss -seed 7 -template $::template]}]
    list [dict get $ctx view] [subckts [dict get $ctx netlist]] [trim::core_view [dict get $ctx netlist]] \
        [file tail [dict get $ctx base]] [dict get $ctx budget]
} -result {merged {core cmfb ref} merged ss_seed7 7}

test trim-6.2 {-view schematic takes every block from build/xschem, in its own folder} -constraints kit -body {
    set fake [fake_root view_schematic $all_parts]
    set trim [with_root $fake {trim::context [list -corner tt -view schematic -template $::template]}]
    set sweep [with_root $fake {trim::context [list -sweep -view schematic -corner tt -template $::template]}]
    set hold [with_root $fake {trim::context [list -hold -corner ff -template $::template]}]
    list [subckts [dict get $trim netlist]] [trim::core_view [dict get $trim netlist]] \
        [file tail [dict get $trim base]] [file tail [dict get $sweep base]] [dict get $sweep budget] \
        [file tail [dict get $hold base]] [dict get $hold budget] [dict get $hold view]
} -result {{gm quad ifload cmfb bias trim} schematic tt_seed0_schematic tt_seed0_sweep_schematic 16 ff_seed0_hold 13 merged}

test trim-6.3 {no extracted core: refused, saying to run make pex, and no run folder made} -constraints kit -body {
    set fake [fake_root view_no_pex [lrange $all_parts 1 end]]
    set r [with_root $fake {refusal {trim::context [list -corner tt -view extracted -template $::template]}}]
    set h [with_root $fake {refusal {trim::context [list -hold -corner tt -view extracted -template $::template]}}]
    set ctx [with_root $fake {trim::context [list -corner tt -view schematic -template $::template]}]
    list $r [expr {$h eq $r}] [file exists [file join $fake build trim tt_seed0_extracted]] [dict get $ctx view]
} -match glob -result {{no extracted core */view_no_pex/build/extracted/core.spice: run make pex} 1 0 schematic}

test trim-6.4 {an extracted core that Magic did not write is refused} -constraints kit -body {
    set fake [fake_root view_not_magic $all_parts]
    spit [file join $fake build extracted core.spice] "* core\n.subckt core a b\n.ends core\n"
    with_root $fake {refusal {trim::context [list -corner tt -view extracted -template $::template]}}
} -match glob -result {*/build/extracted/core.spice does not begin with '\* core, extracted by Magic': run make pex}

test trim-6.5 {no cmfb netlist: refused, saying to run make pex or make netlist} -constraints kit -body {
    set fake [fake_root view_no_cmfb [lsearch -all -inline -not $all_parts *cmfb*]]
    list [with_root $fake {refusal {trim::context [list -corner tt -view extracted -template $::template]}}] \
        [with_root $fake {refusal {trim::context [list -corner tt -view schematic -template $::template]}}]
} -match glob -result {{no extracted cmfb */build/extracted/cmfb.spice: run make pex} {no schematic netlist */build/xschem/cmfb.spice: run make netlist}}

test trim-6.6 {-view takes merged, extracted or schematic only, and not with -netlist} -constraints kit -body {
    set fake [fake_root view_options $all_parts]
    list [with_root $fake {refusal {trim::context [list -corner tt -view layout -template $::template]}}] \
        [refusal {trim::context [list -corner tt -view schematic -netlist $::netlist -template $::template]}] \
        [refusal {trim::context [list -sweep -hold -corner tt -template $::template]}]
} -match glob -result {{unknown view 'layout' (known: merged, extracted, schematic)} {give -view or -netlist, not both} {give one of -sweep and -hold*}}

test trim-6.7 {under signoff -view and -hold are refused: the netlist and header are signoff's} -constraints kit -body {
    set e [standin_env tt [file join $::scratch signoff_view]]
    lassign [run_tool trim/trim.tcl $e -view schematic -template $::template] rc out err
    lassign [run_tool trim/trim.tcl $e -hold -template $::template] rc2 out2 err2
    list $rc $out $err $rc2 $out2 $err2
} -result {1 {} {trim: -view needs -corner (under signoff the netlist is SIGNOFF_NETLIST)
} 1 {} {trim: -hold needs -corner (its page names the corner and the seed)
}}

test trim-6.8 {-help prints the usage, the printed figures and the library, and exits 0} -body {
    lassign [run_tool trim/trim.tcl {} -help] rc out err
    list $rc $err [string match "usage: tclsh trim/trim.tcl *" $out] \
        [regexp -line {^  -view V } $out] [regexp -line {^  gain_trimmed_db } $out] \
        [regexp -line {^  trim::simulate CTX TAG PRF TEMP VDD CODE } $out]
} -result {0 {} 1 1 1 1}

test trim-6.9 {no merged core or cmfb: refused, saying to run make pex, and no run folder made} -constraints kit -body {
    set fake [fake_root view_no_merge [lsearch -all -inline -not $all_parts build/merged/core.spice]]
    set r [with_root $fake {refusal {trim::context [list -corner tt -template $::template]}}]
    set fake2 [fake_root view_no_merged_cmfb [lsearch -all -inline -not $all_parts build/merged/cmfb.spice]]
    list $r [file exists [file join $fake build trim tt_seed0]] \
        [with_root $fake2 {refusal {trim::context [list -corner tt -template $::template]}}]
} -match glob -result {{no merged core */view_no_merge/build/merged/core.spice: run make pex} 0 {no merged cmfb */build/merged/cmfb.spice: run make pex}}

test trim-6.10 {a merged netlist that keeps Magic's first line, or lacks its own, is refused} -constraints kit -body {
    set fake [fake_root view_mislabelled $all_parts]
    file copy -force [file join $fake build extracted ref.spice] [file join $fake build merged ref.spice]
    set r1 [with_root $fake {refusal {trim::context [list -corner tt -template $::template]}}]
    spit [file join $fake build merged ref.spice] "* ref\n.subckt ref a b\n.ends ref\n"
    set r2 [with_root $fake {refusal {trim::context [list -corner tt -template $::template]}}]
    list $r1 $r2 [file exists [file join $fake build trim tt_seed0 netlist.spice]]
} -match glob -result {{*/build/merged/ref.spice does not begin with '\* ref, extracted by the project: Magic's parallel fingers merged with m': run make pex} {*/build/merged/ref.spice does not begin with '\* ref, extracted by the project: *': run make pex} 0}

test trim-6.11 {an extracted netlist with the merged first line is refused as Magic's own} -constraints kit -body {
    set fake [fake_root view_swapped $all_parts]
    file copy -force [file join $fake build merged core.spice] [file join $fake build extracted core.spice]
    with_root $fake {refusal {trim::context [list -corner tt -view extracted -template $::template]}}
} -match glob -result {*/build/extracted/core.spice does not begin with '\* core, extracted by Magic': run make pex}

test trim-6.12 {the leaf views of a joined netlist and of signoff's: merged, extracted, schematic} -body {
    set joined [file join $::scratch views_joined.spice]
    spit $joined [join [list "* from build/merged/core.spice" "* core, $::merged_words" \
        ".subckt core a b" ".ends core" "* from build/extracted/cmfb.spice" \
        "* cmfb, extracted by Magic" ".subckt cmfb a b" ".ends cmfb" \
        "* from build/xschem/bias.spice" "** sch_path: bias.sch" ".subckt bias a b" ".ends bias" ""] \n]
    set signoff [file join $::scratch views_signoff.spice]
    spit $signoff [join [list "* The cells of bench trim" "* core, extracted by the project" "* core" \
        ".subckt core a b" ".ends core" "* cmfb, extracted by the project" "* cmfb" \
        ".subckt cmfb a b" ".ends cmfb" "* ref, extracted by Magic" "* ref" ".subckt ref a b" \
        ".ends ref" ""] \n]
    list [trim::views_line $joined] [trim::views_line $signoff] [trim::core_view $signoff]
} -result {{core merged, cmfb extracted, ref schematic} {core merged, cmfb merged, ref extracted} merged}

test trim-6.13 {the default view's joined netlist names its source files and keeps each first line} -constraints kit -body {
    set fake [fake_root view_joined $all_parts]
    set ctx [with_root $fake {trim::context [list -corner tt -template $::template]}]
    set lines [split [slurp [dict get $ctx netlist]] "\n"]
    list [lindex $lines 0] [lindex $lines 1] [trim::views_line [dict get $ctx netlist]]
} -result {{* from build/merged/core.spice} {* core, extracted by the project: Magic's parallel fingers merged with m} {core merged, cmfb merged, ref merged}}

# 7. Hold: the search's code on the grid of supplies and temperatures.

test trim-7.1 {hold on the stand-in: nine cells, the 27 C, 1.2 V one from the search, marks outside 8 to 12 dB} -constraints {ngspice kit} -body {
    set dir [file join $::scratch e2e_hold]
    lassign [run_tool trim/trim.tcl {} -hold -corner tt -template $::template -netlist $::netlist -dir $dir] rc out err
    regexp -line {^\| 85 C \| ([0-9.]+), under 8 dB \|} $out -> hot
    regexp -line {^\| -40 C \| [^|]* \| [^|]* \| ([0-9.]+), over 12 dB \|$} $out -> cold
    regexp -line {^\| 27 C \| [0-9.]+ \| ([0-9.]+) \|} $out -> middle
    list $rc $err [lindex [split $out "\n"] 0] \
        [regexp -line {^Generated by `tclsh trim/trim.tcl -hold -corner tt .*`; do not edit by hand\.$} $out] \
        [regexp {found code 0101 with ([0-9.]+) dB} $out -> trimmed] [expr {$middle == $trimmed}] \
        [near $hot [expect_gain 5 85 1.08] 0.05] [near $cold [expect_gain 5 -40 1.32] 0.05] \
        [regexp -all {, under 8 dB} $out] [regexp -all {, over 12 dB} $out] \
        [regexp {4 of 9 cells are outside 8 to 12 dB} $out] \
        [regexp {The worst is ([0-9.]+) dB at 85 C and 1.08 V, [0-9.]+ dB outside the 8 dB limit\.} $out] \
        [llength [glob -directory $dir run*]] [llength [glob -nocomplain -directory $dir *hold_27c_1.2v*]]
} -result {0 {} {# Gain after trim over supply and temperature, corner tt, seed 0} 1 1 1 1 1 2 2 1 1 12 0}

test trim-7.2 {the hold page names make hold when the call is exactly the target's} -body {
    list [trim::Generator [dict create argv {-hold -corner ss -seed 7}]] \
        [trim::Generator [dict create argv {-hold -corner ss -seed 7 -dir /x}]]
} -result {{`make hold CORNER=ss SEED=7` (trim/trim.tcl -hold)} {`tclsh trim/trim.tcl -hold -corner ss -seed 7 -dir /x`}}

cleanup_scratch
cleanupTests
