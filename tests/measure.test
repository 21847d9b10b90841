# measure.test -- the amplitude measurement and the post scripts' command line

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set frf 5.8e9
set flo 5.7e9
set fif 100e6
set bound [expr {1.0 / (30.0 * $frf)}]   ;# 5.747 ps, the default for a 5.8 GHz run

# Amplitude of a sine of amplitude a at f, sampled on t, over 15 to 25 ns, run's fmax 5.8 GHz.
proc sine_err {t a f {ph 0.4}} {
    set x [tones_at $t [list [list $a $f $ph]] 0.6]
    set m [measure::amplitude $t $x $f 15e-9 25e-9 -fmax 5.8e9]
    return [rel_err $m $a]
}

# 1. Known amplitudes. The bench's step is at most 1/30 of the RF period.

test meas-1.1 {IF sine (100 MHz), evenly sampled at the bench's 5.7 ps step: within 0.1 %} -body {
    expr {[sine_err [time_vector 26e-9 5.7e-12] 0.0316 $fif] < 1e-3}
} -result 1

test meas-1.2 {IF sine (100 MHz), variable step of 0.3 to 1 x 5.75 ps: within 0.1 %} -body {
    expr {[sine_err [time_vector 26e-9 $bound 1] 0.0316 $fif] < 1e-3}
} -result 1

test meas-1.3 {RF sine (5.8 GHz), evenly sampled at the bench's 5.7 ps step: within 0.1 %} -body {
    set e [sine_err [time_vector 26e-9 5.7e-12] 0.01 $frf]
    list [expr {$e < 1e-3}] [format "error %.3f %%" [expr {100 * $e}]]
} -match glob -result {1 *}

test meas-1.4 {RF sine (5.8 GHz), variable step of 0.3 to 1 x 5.75 ps: within 0.1 %} -body {
    set e [sine_err [time_vector 26e-9 $bound 1] 0.01 $frf]
    list [expr {$e < 1e-3}] [format "error %.3f %%" [expr {100 * $e}]]
} -match glob -result {1 *}

test meas-1.5 {RF sine (5.8 GHz), variable step of 0.3 to 1 x 2.87 ps (1/60 period): within 0.1 %} -body {
    set e [sine_err [time_vector 26e-9 [expr {$bound / 2}] 1] 0.01 $frf]
    list [expr {$e < 1e-3}] [format "error %.3f %%" [expr {100 * $e}]]
} -match glob -result {1 *}

test meas-1.6 {the 100 MHz bin ignores the coherent 5.7 and 5.8 GHz tones 30 dB above it} -body {
    set t [time_vector 26e-9 $bound 1]
    set x [tones_at $t [list [list 0.0316 $fif 0.2] {1.0 5.7e9 0.5} {1.0 5.8e9 1.1}] 0.6]
    set m [measure::amplitude $t $x $fif 15e-9 25e-9 -fmax $frf]
    expr {[rel_err $m 0.0316] < 1e-3}
} -result 1

test meas-1.6b {the 100 MHz bin ignores coherent 5.7 and 5.8 GHz tones 10 dB above it} -body {
    set t [time_vector 26e-9 $bound 1]
    set x [tones_at $t [list [list 0.0316 $fif 0.2] {0.1 5.7e9 0.5} {0.1 5.8e9 1.1}] 0.6]
    set m [measure::amplitude $t $x $fif 15e-9 25e-9 -fmax $frf]
    expr {[rel_err $m 0.0316] < 1e-3}
} -result 1

test meas-1.7 {grid: at least 8 points per period of fmax and no coarser than the step bound} -body {
    list [measure::grid_size 15e-9 25e-9 5.8e9 $bound] [measure::grid_size 15e-9 25e-9 5.8e9 1e-9] \
        [measure::grid_size 15e-9 65e-9 5.82e9 [expr {1.0 / (30 * 5.82e9)}]]
} -result {1740 464 8730}

test meas-1.8 {mean over the window of a sine plus offset is the offset} -body {
    set t [time_vector 26e-9 $bound 1]
    set x [tones_at $t [list [list 0.5 $fif 0.3]] 1.2]
    format %.6f [measure::mean $t $x 15e-9 25e-9 -fmax $frf]
} -result 1.200000

test meas-1.9 {minimum over the window counts only the window} -body {
    set t {0.0 1e-9 2e-9 3e-9 4e-9}
    set x {-5.0 1.0 0.5 2.0 -7.0}
    list [measure::minimum $t $x 1e-9 3e-9] [measure::minimum $t $x 1.5e-9 3e-9]
} -result {0.5 0.5}

# 2. Refusals of the run's time vector.

set early_dir [file join $::scratch early]
set coarse_dir [file join $::scratch coarse]
if {[testConstraint ngspice]} {
    run_ngspice $early_dir [file join $::cases early_stop.sp]
    run_ngspice $coarse_dir [file join $::cases coarse_step.sp]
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

test meas-2.1 {a well-formed raw file whose transient stopped at 20 ns is refused} -constraints ngspice -body {
    set r [rawfile::read [file join $early_dir early.raw]]
    refusal {measure::amplitude [rawfile::vector $r time] [rawfile::vector $r v(a)] $fif \
                 15e-9 25e-9 -fmax $frf}
} -result {refused: the run ends at 20 ns, before the window end 25 ns (a transient that stopped early)}

test meas-2.2 {a run ending 2 fs short of the window is refused, 0.5 fs short is taken} -body {
    set t [time_vector 25e-9 $bound]
    set x [tones_at $t [list [list 0.01 $fif 0]]]
    lset t end [expr {25e-9 - 2e-15}]
    set short [refusal {measure::amplitude $t $x $fif 15e-9 25e-9 -fmax $frf}]
    lset t end [expr {25e-9 - 0.5e-15}]
    set near [expr {[rel_err [measure::amplitude $t $x $fif 15e-9 25e-9 -fmax $frf] 0.01] < 1e-3}]
    list $short $near
} -match glob -result {{refused: the run ends at * before the window end 25 ns*} 1}

test meas-2.3 {a run starting after the window start is refused} -body {
    set t [lmap v [time_vector 11e-9 $bound] {expr {$v + 16e-9}}]
    set x [tones_at $t [list [list 0.01 $fif 0]]]
    refusal {measure::amplitude $t $x $fif 15e-9 25e-9 -fmax $frf}
} -result {refused: the run starts at 16 ns, after the window start 15 ns}

test meas-2.4 {a run with a 20 ps step (over the 5.75 ps bound) is refused} -constraints ngspice -body {
    set r [rawfile::read [file join $coarse_dir coarse.raw]]
    refusal {measure::amplitude [rawfile::vector $r time] [rawfile::vector $r v(a)] $fif \
                 15e-9 25e-9 -fmax $frf}
} -match glob -result {refused: step of 20 ps at * inside the window, over the bound 5.747 ps}

test meas-2.5 {one coarse step inside the window is refused; outside the window it is not} -body {
    set t [time_vector 26e-9 $bound]
    # drop the points between 20 and 20.05 ns: one step of about 55 ps
    set inside [lmap v $t {expr {$v > 20e-9 && $v < 20.05e-9 ? [continue] : $v}}]
    set x [tones_at $inside [list [list 0.01 $fif 0]]]
    set a [refusal {measure::amplitude $inside $x $fif 15e-9 25e-9 -fmax $frf}]
    set outside [lmap v $t {expr {$v > 10e-9 && $v < 10.05e-9 ? [continue] : $v}}]
    set y [tones_at $outside [list [list 0.01 $fif 0]]]
    set b [rel_err [measure::amplitude $outside $y $fif 15e-9 25e-9 -fmax $frf] 0.01]
    list $a [expr {$b < 1e-3}]
} -match glob -result {{refused: step of 57.47 ps at * ns inside the window, over the bound 5.747 ps} 1}

test meas-2.6 {a step at the bound rounded up (5.75 ps for 5.747 ps) is taken} -body {
    set t [time_vector 26e-9 5.75e-12]
    set x [tones_at $t [list [list 0.01 $fif 0]]]
    expr {[rel_err [measure::amplitude $t $x $fif 15e-9 25e-9 -fmax $frf] 0.01] < 1e-3}
} -result 1

test meas-2.7 {a window that holds 1.05 periods of the tone is refused} -body {
    set t [time_vector 26e-9 $bound]
    set x [tones_at $t [list [list 0.01 105e6 0]]]
    refusal {measure::amplitude $t $x 105e6 15e-9 25e-9 -fmax $frf}
} -match glob -result {refused: the window 15 ns to 25 ns holds 1.050000 periods of 105 MHz, not a whole number}

test meas-2.8 {a time vector that goes back is refused} -body {
    set t {0.0 1e-9 0.9e-9 3e-9}
    refusal {measure::check_window $t 0.0 3e-9 1e-9}
} -match glob -result {refused: the time vector goes back at 1 ns}

# 3. The log.

proc log_variant {name from to} {
    set text [slurp [file join $::cases log_clean.txt]]
    set path [file join $::scratch $name]
    spit $path [string map [list $from $to] $text]
    return $path
}

test meas-3.1 {a clean ngspice log is taken} -body {
    measure::check_log [file join $::cases log_clean.txt] mixer.raw
} -result 1

test meas-3.2 {a log with 'Timestep too small' is refused} -body {
    refusal {measure::check_log [file join $::cases log_timestep.txt] mixer.raw}
} -match glob -result {refused: the log * says 'doAnalyses: TRAN:  Timestep too small; time = *}

test meas-3.3 {a log with 'timestep too small' in lower case is refused} -body {
    set p [log_variant lower.log "No. of Data Rows" "Warning: timestep too small\nNo. of Data Rows"]
    refusal {measure::check_log $p mixer.raw}
} -match glob -result {refused: * says 'Warning: timestep too small'}

test meas-3.4 {a log with 'aborted' is refused} -body {
    set p [log_variant aborted.log "No. of Data Rows" "tran simulation(s) aborted\nNo. of Data Rows"]
    refusal {measure::check_log $p mixer.raw}
} -match glob -result {refused: * says 'tran simulation(s) aborted'}

test meas-3.5 {a log with 'Error' is refused} -body {
    set p [log_variant err.log "Using SPARSE" "Error: unknown subckt: xdut\nUsing SPARSE"]
    refusal {measure::check_log $p mixer.raw}
} -match glob -result {refused: * says 'Error: unknown subckt: xdut'}

test meas-3.6 {a log with 'error:' is refused} -body {
    set p [log_variant err2.log "Using SPARSE" "osdi error: cannot open file\nUsing SPARSE"]
    refusal {measure::check_log $p mixer.raw}
} -match glob -result {refused: * says 'osdi error: cannot open file'}

test meas-3.7 {a log without 'Simulation executed' is refused} -body {
    set p [log_variant noexec.log "Note: Simulation executed from .control section" ""]
    refusal {measure::check_log $p mixer.raw}
} -match glob -result {refused: the log * does not say 'Simulation executed'}

test meas-3.8 {a log that wrote no raw file is refused} -body {
    set p [log_variant noraw.log {binary raw file "mixer.raw"} ""]
    refusal {measure::check_log $p mixer.raw}
} -match glob -result {refused: the log * names no raw file written}

test meas-3.9 {a log that wrote another raw file than the one read is refused} -body {
    set p [log_variant other.log {"mixer.raw"} {"old.raw"}]
    refusal {measure::check_log $p mixer.raw}
} -match glob -result {refused: the log * does not say that mixer.raw was written (it wrote: old.raw)}

test meas-3.10 {a missing log is refused} -body {
    refusal {measure::check_log [file join $::scratch none.log]}
} -match glob -result {refused: no simulator log *}

test meas-3.11 {the temperatures simulated at are read from the log} -body {
    set p [log_variant hot.log "TEMP = 27.000000" "TEMP = 85.000000"]
    list [measure::temperatures [file join $::cases log_clean.txt]] [measure::temperatures $p]
} -result {27.000000 85.000000}

# 4. The CLI for the benches' post scripts.

# A synthetic mixer.raw: RF 10 mV differential, IF 31.62 mV differential (10 dB) with LO and
# RF leakage, vdd 1.2 V, supply current -3 mA (3.6 mW). Steps of 1/60 of the RF period keep
# the linear interpolation's error of the RF amplitude under 0.1 %.
proc mixer_dir {name {ifamp 0.031623} {tend 25e-9}} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set t [time_vector $tend [expr {1.0 / (60 * 5.8e9)}] 1 0.5 11]
    set names {time v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) i(vsup)}
    set vecs [list $t \
        [tones_at $t {{0.005 5.8e9 0.3}}] [tones_at $t {{0.005 5.8e9 3.4416}}] \
        [tones_at $t [list [list [expr {$ifamp / 2}] 100e6 0.7] {0.02 5.7e9 0} {0.001 5.8e9 0}] 0.7] \
        [tones_at $t [list [list [expr {$ifamp / 2}] 100e6 3.8416] {0.02 5.7e9 0} {0.001 5.8e9 0}] 0.7] \
        [lmap v $t {expr {1.2}}] [lmap v $t {expr {-3e-3}}]]
    write_raw [file join $dir mixer.raw] $names $vecs
    file copy -force [file join $::cases log_clean.txt] [file join $dir run.log]
    return $dir
}

test meas-4.1 {mixer: prints gain_db, power_mw, if_mv, rf_mv of a known run} -body {
    set dir [mixer_dir mix_ok]
    lassign [run_tool trim/measure.tcl [dict create SIGNOFF_DIR $dir] mixer] rc out err
    set f [figures $out]
    list $rc [dict keys $f] [expr {abs([dict get $f gain_db] - 10.0) < 0.01}] \
        [dict get $f power_mw] [expr {abs([dict get $f if_mv] - 31.623) < 0.03}] \
        [expr {abs([dict get $f rf_mv] - 10.0) < 0.01}] $err
} -result {0 {gain_db power_mw if_mv rf_mv} 1 3.6000 1 1 {}}

test meas-4.2 {mixer: library figures add the mean supply} -body {
    set dir [mixer_dir mix_ok]
    set m [measure::mixer_figures [file join $dir mixer.raw]]
    format %.4f [dict get $m vdd_v]
} -result {1.2000}

test meas-4.3 {mixer: a missing raw file gives a message, exit 1 and no figure} -body {
    set dir [mixer_dir mix_noraw]
    file delete [file join $dir mixer.raw]
    lassign [run_tool trim/measure.tcl [dict create SIGNOFF_DIR $dir] mixer] rc out err
    list $rc $out $err
} -match glob -result {1 {} {measure mixer: refused: raw file */mixer.raw does not exist*}}

test meas-4.4 {mixer: a truncated raw file gives exit 1 and no figure} -body {
    set dir [mixer_dir mix_cut]
    set data [slurp [file join $dir mixer.raw]]
    set fh [open [file join $dir mixer.raw] wb]
    puts -nonewline $fh [string range $data 0 end-1000]
    close $fh
    lassign [run_tool trim/measure.tcl [dict create SIGNOFF_DIR $dir] mixer] rc out err
    list $rc $out $err
} -match glob -result {1 {} {measure mixer: refused: raw file * is truncated*}}

test meas-4.5 {mixer: a good raw file with a 'Timestep too small' log gives exit 1, no figure} -body {
    set dir [mixer_dir mix_ts]
    file copy -force [file join $::cases log_timestep.txt] [file join $dir run.log]
    lassign [run_tool trim/measure.tcl [dict create SIGNOFF_DIR $dir] mixer] rc out err
    list $rc $out $err
} -match glob -result {1 {} {measure mixer: refused: the log * says '*Timestep too small*}}

test meas-4.6 {mixer: a run that ended at 20 ns gives exit 1 and no figure} -body {
    set dir [mixer_dir mix_short 0.031623 20e-9]
    lassign [run_tool trim/measure.tcl [dict create SIGNOFF_DIR $dir] mixer] rc out err
    list $rc $out $err
} -match glob -result {1 {} {measure mixer: refused: the run ends at 20 ns*}}

test meas-4.7 {mixer: no SIGNOFF_DIR gives exit 2 and no figure} -body {
    lassign [run_tool trim/measure.tcl {} mixer] rc out err
    list $rc $out $err
} -result {2 {} {measure: SIGNOFF_DIR is not set (and no -dir given)
}}

# iip3.raw: IF tones of 0.1 V at 100 and 120 MHz, IM3 of 1 mV at 80 MHz and 2 mV at 140 MHz.
# At -24 dBm: low side -24 + (-20 + 60)/2 = -4 dBm; high side -24 + (-20 + 53.98)/2 = -7.01 dBm.
proc iip3_dir {name {tend 65e-9}} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set t [time_vector $tend [expr {1.0 / (30 * 5.82e9)}] 1 0.3 5]
    set tones {{0.05 100e6 0.1} {0.05 120e6 0.9} {0.0005 80e6 2.0} {0.001 140e6 0.4} {0.01 5.7e9 0}}
    set ifp [tones_at $t $tones 0.7]
    set ifn [lmap v $ifp {expr {1.4 - $v}}]
    write_raw [file join $dir iip3.raw] {time v(ifp) v(ifn)} [list $t $ifp $ifn]
    spit [file join $dir run.log] [string map {mixer.raw iip3.raw} [slurp [file join $::cases log_clean.txt]]]
    return $dir
}

test meas-4.8 {iip3: prints each side and the worse of known tones} -body {
    set dir [iip3_dir iip3_ok]
    lassign [run_tool trim/measure.tcl [dict create SIGNOFF_DIR $dir] iip3 -prf_dbm -24] rc out err
    set f [figures $out]
    list $rc [dict keys $f] [expr {abs([dict get $f iip3_low_dbm] + 4.0) < 0.01}] \
        [expr {abs([dict get $f iip3_high_dbm] + 7.0103) < 0.01}] \
        [expr {[dict get $f iip3_dbm] == [dict get $f iip3_high_dbm]}] $err
} -result {0 {iip3_low_dbm iip3_high_dbm iip3_dbm} 1 1 1 {}}

test meas-4.9 {iip3: without -prf_dbm, exit 1 and no figure} -body {
    set dir [iip3_dir iip3_ok]
    lassign [run_tool trim/measure.tcl [dict create SIGNOFF_DIR $dir] iip3] rc out err
    list $rc $out $err
} -match glob -result {1 {} {measure iip3: iip3 needs -prf_dbm P*}}

test meas-4.10 {iip3: a run shorter than the 50 ns window is refused} -body {
    set dir [iip3_dir iip3_short 60e-9]
    lassign [run_tool trim/measure.tcl [dict create SIGNOFF_DIR $dir] iip3 -prf_dbm -24] rc out err
    list $rc $out $err
} -match glob -result {1 {} {measure iip3: refused: the run ends at 60 ns, before the window end 65 ns*}}

# band_<MHz>.raw: RF 10 mV, IF amplitudes set for gains of 9.5, 10 and 10.8 dB.
proc band_dir {name gains} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set log [slurp [file join $::cases log_clean.txt]]
    set written ""
    dict for {mhz g} $gains {
        set f [expr {$mhz * 1e6}]
        set t [time_vector 35e-9 [expr {1.0 / (60 * $f)}] 1 0.5 $mhz]
        set a [expr {0.01 * pow(10, $g / 20.0)}]
        set rfp [tones_at $t [list [list 0.005 $f 0.2]]]
        set rfn [lmap v $rfp {expr {-$v}}]
        set ifp [tones_at $t [list [list [expr {$a / 2}] 100e6 0.5] [list 0.01 [expr {$f - 100e6}] 0]] 0.7]
        set ifn [tones_at $t [list [list [expr {-$a / 2}] 100e6 0.5] [list 0.01 [expr {$f - 100e6}] 0]] 0.7]
        write_raw [file join $dir band_$mhz.raw] {time v(rfp) v(rfn) v(ifp) v(ifn)} \
            [list $t $rfp $rfn $ifp $ifn]
        append written "binary raw file \"band_$mhz.raw\"\n"
    }
    spit [file join $dir run.log] [string map [list "binary raw file \"mixer.raw\"\n" $written] $log]
    return $dir
}

test meas-4.11 {band: prints the gain at each frequency and the flatness against 5800 MHz} -body {
    set dir [band_dir band_ok {5150 9.5 5800 10.0 5850 10.8}]
    lassign [run_tool trim/measure.tcl [dict create SIGNOFF_DIR $dir] band] rc out err
    set f [figures $out]
    list $rc [dict keys $f] [expr {abs([dict get $f flatness_db] - 0.8) < 0.01}] \
        [expr {abs([dict get $f gain_5150_db] - 9.5) < 0.01}] $err
} -result {0 {gain_5150_db gain_5800_db gain_5850_db flatness_db} 1 1 {}}

test meas-4.12 {band: without band_5800.raw, exit 1 and no figure} -body {
    set dir [band_dir band_noref {5150 9.5 5850 10.8}]
    lassign [run_tool trim/measure.tcl [dict create SIGNOFF_DIR $dir] band] rc out err
    list $rc $out $err
} -match glob -result {1 {} {measure band: refused: no band_5800.raw in *}}

test meas-4.13 {band: a frequency whose window is not coherent (5825 MHz in 20 ns) is refused} -body {
    set dir [band_dir band_bad {5800 10.0 5825 10.0}]
    lassign [run_tool trim/measure.tcl [dict create SIGNOFF_DIR $dir] band] rc out err
    list $rc $out $err
} -match glob -result {1 {} {measure band: refused: the window 15 ns to 35 ns holds *.500000 periods of *}}

test meas-4.14 {an unknown mode gives a non-zero exit and no figure} -body {
    lassign [run_tool trim/measure.tcl [dict create SIGNOFF_DIR $::scratch] noise] rc out err
    list $rc $out $err
} -match glob -result {1 {} {measure noise: unknown mode 'noise'*}}

cleanup_scratch
cleanupTests
