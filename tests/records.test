# records.test -- arithmetic and refusals of the mismatch, LO drive and supply rejection records

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root trim mc.tcl]
source [file join $::root bench lo_drive.tcl]
source [file join $::root bench psrr.tcl]

proc refusal {script} {
    set rc [catch {uplevel 1 $script} msg opts]
    if {!$rc} {
        return "no refusal: $msg"
    }
    return [list [dict get $opts -errorcode] $msg]
}

# 1. Mismatch record

test rec-1.1 {a trim output gives its figures} -body {
    set f [mc::parse_trim [slurp [file join $::cases mc_trim_ok.txt]]]
    list [dict get $f code] [dict get $f gain_before_db] [dict get $f gain_trimmed_db] \
        [dict get $f power_mw] [dict get $f range_end] [dict get $f views]
} -result {10 9.546 10.064 4.224 0 {core extracted, cmfb extracted, ref extracted}}

test rec-1.2 {a trim output with a gain that is not a number is refused} -body {
    refusal {mc::parse_trim [slurp [file join $::cases mc_trim_garbled.txt]]}
} -result {{ULUFOLD REFUSED} {gain_trimmed_db is 'nan', not a number}}

test rec-1.3 {a trim output cut short is refused} -body {
    refusal {mc::parse_trim [slurp [file join $::cases mc_trim_cut.txt]]}
} -result {{ULUFOLD REFUSED} {the output has no gain_trimmed_db}}

test rec-1.4 {a failed call's reason is its trim: line} -body {
    mc::failure_reason [slurp [file join $::cases mc_trim_failed.txt]] 1
} -result {run03_search_code10: refused: the log /x/run.log says 'Timestep too small; time = 1.2e-08'}

test rec-1.5 {a failed call with nothing on stderr still has a reason} -body {
    mc::failure_reason "" 137
} -result {exit status 137 with no message}

test rec-1.6 {spread and sample sigma, known answers} -body {
    set a [mc::stats {9.8 10.0 10.2}]
    set b [mc::stats {1 2 3 4}]
    list [format %.6f [dict get $a spread]] [format %.6f [dict get $a mean]] \
        [format %.6f [dict get $a sigma]] [format %.6f [dict get $b sigma]] [dict get $b n]
} -result {0.400000 10.000000 0.200000 1.290994 4}

test rec-1.7 {a spread of one value, or of a word, is refused} -body {
    list [refusal {mc::stats {10.0}}] [refusal {mc::stats {10.0 ten}}]
} -result {{{ULUFOLD REFUSED} {a spread needs two values at least, not 1}} {{ULUFOLD REFUSED} {'ten' is not a number}}}

# A run folder of three seeds: one inside the limit, one over it, one failed.
proc mc_folder {} {
    set dir [file join $::scratch mc]
    file delete -force $dir
    file mkdir $dir
    spit [file join $dir run.txt] [join [list "started = 2026-01-01 10:00" "finished = 2026-01-01 11:00" \
        "workers = 2" "netlist = $dir/netlist.spice" \
        "views = core extracted, cmfb extracted, ref extracted"] \n]\n
    set ok [slurp [file join $::cases mc_trim_ok.txt]]
    foreach {seed status text err} [list 1 0 $ok "" \
            2 0 [string map {{gain_trimmed_db = 10.064} {gain_trimmed_db = 10.600} {code = 10} {code = 0} {range_end = 0} {range_end = -1}} $ok] "" \
            3 1 "" [slurp [file join $::cases mc_trim_failed.txt]]] {
        set sdir [mc::seed_dir $dir $seed]
        file mkdir $sdir
        spit [file join $sdir trim.txt] $text
        spit [file join $sdir trim.err] $err
        spit [file join $sdir status.txt] "status = $status\nseconds = 300\n"
    }
    return $dir
}

test rec-1.8 {the page keeps a failed seed with its reason and counts the landing} -body {
    set page [mc::page tt {1 2 3} [mc_folder]]
    list [regexp -line {^\| 3 \| failed \|.*Timestep too small} $page] \
        [regexp {1 of 3 trimmed parts land within 9.5 to\s+10.5 dB} $page] \
        [regexp {seed 2 at 10.60 dB} $page] \
        [regexp -line {^\| 2 \| 0000 \| 9.55 \| 10.60 \|.*over 10.5 dB, clamped at the bottom} $page] \
        [regexp -line {^\| spread \(max - min\) \| 0.00 \| 0.54 \|$} $page]
} -result {1 1 1 1 1}

test rec-1.9 {a seed with no folder is listed as not run} -body {
    set page [mc::page tt {1 2 3 4} [mc_folder]]
    regexp -line {^\| 4 \| failed \|.*not run} $page
} -result 1

test rec-1.10 {a record on the merged netlists names them, and refuses a seed that ran another view} -body {
    set dir [mc_folder]
    spit [file join $dir run.txt] [string map {extracted merged} [slurp [file join $dir run.txt]]]
    set merged [string map {"core extracted, cmfb extracted, ref extracted" "core merged, cmfb merged, ref merged"} \
                    [slurp [file join $::cases mc_trim_ok.txt]]]
    spit [file join [mc::seed_dir $dir 2] trim.txt] $merged
    set page [mc::page tt {1 2 3} $dir]
    list [regexp {core, cmfb and ref are the sign-off's netlists,.*\(build/merged\)} $page] \
        [regexp -line {^\| 1 \| failed \|.*simulated core extracted, cmfb extracted, ref extracted, not the record's core merged, cmfb merged, ref merged} $page] \
        [regexp -line {^\| 2 \| 1010 \| 9.55 \| 10.06 \|} $page]
} -result {1 1 1}

# 2. LO drive

test rec-2.1 {the template's 0 dBm LO line becomes a level and its amplitude} -body {
    set text [lodrive::lo_template [slurp [file join $::root bench mixer.sp]] -3]
    list [llength [lsearch -all -regexp [split $text "\n"] {^\.param alo=}]] \
        [regexp -line {^\.param plo_dbm=-3$} $text] \
        [regexp -line {^\.param alo=\{sqrt\(8\*50\*1e-3\*10\*\*\(plo_dbm/10\)\)/2\}$} $text]
} -result {1 1 1}

test rec-2.2 {LO amplitude of one source half: 0.3162 V at 0 dBm, 3 dB is 1.4125 in amplitude} -body {
    list [format %.4f [lodrive::lo_amplitude 0]] \
        [format %.4f [expr {[lodrive::lo_amplitude 3] / [lodrive::lo_amplitude 0]}]] \
        [format %.4f [lodrive::lo_amplitude -3]]
} -result {0.3162 1.4125 0.2239}

test rec-2.3 {a template with two LO lines is refused} -body {
    refusal {lodrive::lo_template [slurp [file join $::cases lo_two_alo.sp]] 0}
} -result {{ULUFOLD REFUSED} {the template holds 2 .param alo= lines, not exactly one}}

test rec-2.4 {a template whose LO line is not the 0 dBm one is refused} -body {
    refusal {lodrive::lo_template [slurp [file join $::cases lo_other_alo.sp]] 0}
} -match glob -result {{ULUFOLD REFUSED} {template line 4 sets alo other than *}}

test rec-2.5 {an LO level that is not a number is refused} -body {
    refusal {lodrive::lo_template [slurp [file join $::root bench mixer.sp]] 3dBm}
} -result {{ULUFOLD REFUSED} {LO level '3dBm' is not a number}}

test rec-2.7 {the LO record's leaf views: merged and Magic's own, each named on the page} -body {
    list [regexp {build/merged} [lodrive::view_sentence merged]] \
        [regexp {build/extracted,} [lodrive::view_sentence extracted]] \
        [refusal {lodrive::view_sentence layout}]
} -result {1 1 {{ULUFOLD REFUSED} {unknown view 'layout' (known: macro, merged, extracted)}}}

# 3. Supply rejection

test rec-3.1 {ripple ratios at 1 MHz and 100 MHz, known answers} -body {
    set rows [psrr::read_table [file join $::cases psrr_table.txt]]
    set a [psrr::figures_at $rows 1e6]
    set b [psrr::figures_at $rows 1e8]
    lmap v [list [dict get $a diff_db] [dict get $a cm_db] [dict get $a pin_db] \
                [dict get $b diff_db] [dict get $b cm_db] [dict get $b pin_db]] {format %.3f $v}
} -result {-80.000 -6.021 -0.915 -23.979 12.041 -0.915}

test rec-3.2 {a row short of a column is refused} -body {
    refusal {psrr::read_table [file join $::cases psrr_table_short_row.txt]}
} -match glob -result {{ULUFOLD REFUSED} {*line 3 holds 4 fields, not 5}}

test rec-3.3 {a table with no row at 1 MHz is refused, never interpolated} -body {
    set rows [psrr::read_table [file join $::cases psrr_table_no_1mhz.txt]]
    list [refusal {psrr::figures_at $rows 1e6}] [dict exists [psrr::figures_at $rows 1e8] diff_db]
} -result {{{ULUFOLD REFUSED} {the table has no row at 1 MHz}} 1}

test rec-3.4 {a table with its columns in another order is refused} -body {
    refusal {psrr::read_table [file join $::cases psrr_table_columns.txt]}
} -match glob -result {{ULUFOLD REFUSED} {*has columns 'frequency if_cm if_diff*}}

test rec-3.5 {a zero IF ripple is refused, not printed as a rejection} -body {
    refusal {psrr::figures_at {{1e6 0 0.5 0.9 1.0}} 1e6}
} -result {{ULUFOLD REFUSED} {if_diff at 1 MHz is 0: no ripple reached it}}

test rec-3.6 {the extracted top gets its gate nets as ports} -body {
    set text [psrr::held_from_macro [slurp [file join $::cases held_macro.spice]]]
    set lines [split $text "\n"]
    list [lindex $lines 1] [lindex $lines end-1]
} -result {{.subckt ulu_fold_held rfp rfn lop lon ifp ifn gp gn trim3 trim2 trim1 trim0 pd vdd vss} {.ends ulu_fold_held}}

test rec-3.7 {an extracted top without the net gn is refused} -body {
    refusal {psrr::held_from_macro [slurp [file join $::cases held_macro_no_gn.spice]]}
} -result {{ULUFOLD REFUSED} {the extracted top has no net gn}}

test rec-3.8 {a netlist that is not the extracted top is refused} -body {
    refusal {psrr::held_from_macro [slurp [file join $::cases standin_top.spice]]}
} -result {{ULUFOLD REFUSED} {the netlist is not Magic's extraction of ulu_fold}}

test rec-3.9 {a run folder gives both states at both frequencies, known answers} -body {
    set f [psrr::figures [file join $::cases psrr_run]]
    list [dict get $f gate_bias_v] [dict get $f phase_a supply_ma] \
        [format %.3f [dict get $f balanced 1e6 diff_db]] [format %.3f [dict get $f balanced 1e6 cm_db]] \
        [format %.3f [dict get $f balanced 1e8 cm_db]] [format %.3f [dict get $f phase_a 1e6 diff_db]] \
        [format %.3f [dict get $f balanced 1e9 pin_db]]
} -result {0.814784 3.74694 -100.000 -3.876 9.542 -93.979 16.902}

test rec-3.10 {a run folder whose log never wrote phase A is refused} -body {
    set dir [file join $::scratch psrr_cut]
    file delete -force $dir
    file copy [file join $::cases psrr_run] $dir
    spit [file join $dir run.log] [string map {"psrr: state phase_a written" ""} \
        [slurp [file join $dir run.log]]]
    refusal {psrr::figures $dir}
} -match glob -result {{ULUFOLD REFUSED} {*does not say that state phase_a was written}}

test rec-3.11 {the page prints a failed view as failed, with its reason} -body {
    set results [dict create macro [dict create ok 1 figures [psrr::figures [file join $::cases psrr_run]]] \
                     extracted [dict create ok 0 reason "ngspice failed in x"]]
    set page [psrr::page {macro extracted} tt $results 0 100 2 $::scratch]
    list [regexp -line {^\| balanced \| differential IF \| -100.0 \| -40.0 \| failed \| failed \|$} $page] \
        [regexp {The leaf-extracted run failed and gives no figure: ngspice failed in x} $page]
} -result {1 1}

test rec-3.12 {the page names the merged leaves and their netlists} -body {
    set results [dict create macro [dict create ok 1 figures [psrr::figures [file join $::cases psrr_run]]] \
                     merged [dict create ok 0 reason "ngspice failed in y"]]
    set page [psrr::page {macro merged} tt $results 0 100 2 $::scratch]
    list [regexp {\| merged leaves, 1 MHz \(dB\) \|} $page] \
        [regexp {The merged leaves are the sign-off's netlists,.*\(build/merged\)} $page] \
        [regexp {The merged leaves run failed and gives no figure: ngspice failed in y} $page]
} -result {1 1 1}

test rec-2.6 {an LO record keeps missing and broken runs as misses} -body {
    set dir [file join $::scratch lo]
    file delete -force $dir
    file mkdir [file join $dir tt run01_lo0dbm_code08]
    spit [file join $dir tt run01_lo0dbm_code08 deck.sp] "* deck\n.include /elsewhere/ulu_fold.spice\n"
    set page [lodrive::record tt macro $dir]
    list [regexp -line {^\| 0 \| failed \|$} $page] [regexp -line {^\| -3 \| failed \|$} $page] \
        [regexp {7 runs failed and give no figure: tt at -3 dBm: not run;} $page] \
        [regexp {tt at 0 dBm: its deck does not include} $page]
} -result {1 1 1 1}

cleanup_scratch
cleanupTests
