# model.test -- the real-number model and its bench
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root bench model.tcl]


set known [file join $::cases model_known.txt]
set template [file join $::cases standin_mixer.sp]

proc run_testbench {params} {
    set image [file join $::scratch tb-[clock microseconds].vvp]
    exec iverilog -g2012 -o $image [file join $::root model ulu_fold.sv] \
        [file join $::root model ulu_fold_tb.sv]
    set rc [catch {exec vvp -n $image +params=$params 2>@1} out]
    return [list $rc $out]
}

proc params_variant {name map} {
    set path [file join $::scratch $name.txt]
    set text [slurp $::known]
    set new [string map $map $text]
    if {$new eq $text} {
        error "variant $name changes nothing"
    }
    spit $path $new
    return $path
}

# The model's own equations, for synthetic transistor runs
proc synthetic {params code prf vdd} {
    dict with params {}
    set a [expr {$k_in * [modelbench::emf $prf]}]
    set g0 [expr {$g_ref_db + 20.0 * $p * log10((12.0 + $code) / 12.0) + $s_vdd * ($vdd - $v_ref)}]
    set g [expr {$g0 + 20.0 * log10(1.0 - $c3 * $a * $a)}]
    return [dict create gain_db $g rf_v $a vdd_v $vdd code $code prf_dbm $prf]
}

set truth {g_ref_db 6.8 p 0.64 s_vdd 3.5 v_ref 1.08 c3 9.0 k_in 0.7}

proc refusal_of {script} {
    if {[catch {uplevel 1 $script} msg]} {
        return $msg
    }
    return accepted
}

proc close_to {a b tol} {
    return [expr {abs($a - $b) <= $tol}]
}

# 1. Testbench and loader

test model-1.1 {the testbench passes on the known-answer parameters} -body {
    lassign [run_testbench $::known] rc out
    list $rc [regexp {model testbench: 23 checks passed} $out]
} -result {0 1}

test model-1.2 {the testbench fails when the gain law is off (p 0.6 read as 0.5)} -body {
    lassign [run_testbench [params_variant p05 {{p = 0.6} {p = 0.5}}]] rc out
    list $rc [regexp {gain 1111 -30 dBm: 10\.\d+, expected 11\.2123} $out]
} -result {1 1}

test model-1.3 {the testbench fails when the compression is off (c3 doubled)} -body {
    lassign [run_testbench [params_variant c3x2 {{c3 = 6.25} {c3 = 12.5}}]] rc out
    list $rc [regexp {expected} $out]
} -result {1 1}

test model-1.4 {a garbled line, a missing and an unknown parameter are fatal} -body {
    set out {}
    foreach {name map} {
        garbled {{k_in = 0.8} {k_in 0.8}}
        missing {{s_vdd = 2.0} {}}
        unknown {{p = 0.6} {p = 0.6
q = 1}}
    } {
        set path [params_variant $name $map]
        set dir [file join $::scratch $name]
        file mkdir $dir
        lappend out [refusal_of {modelbench::model_gains $dir $path {8 -30 1.2}}]
    }
    set out
} -match regexp -result {{the model run failed: FATAL.*unparsed line.*k_in 0\.8.*} {the model run failed: FATAL.*lacks parameters.*} {the model run failed: FATAL.*unknown parameter q.*}}

test model-1.5 {the model at listed points gives the known answers} -body {
    set dir [file join $::scratch points]
    file mkdir $dir
    lmap g [modelbench::model_gains $dir $::known {15 -30 1.2 0 -30 1.32}] {format %.3f $g}
} -result {11.212 7.226}

test model-1.6 {a point outside the codes gives no gain} -body {
    set dir [file join $::scratch badpoint]
    file mkdir $dir
    refusal_of {modelbench::model_gains $dir $::known {16 -30 1.2}}
} -match glob -result {the model run failed: FATAL*unparsed point*}

# 2. Fit

test model-2.1 {the fit gives back the parameters of runs made by the model's equations} -body {
    set f [modelbench::fit [synthetic $::truth 1 -30 1.08] [synthetic $::truth 7 -30 1.08] \
               [synthetic $::truth 7 -20 1.08] [synthetic $::truth 7 -30 1.14]]
    set bad {}
    dict for {k v} $::truth {
        if {![close_to [dict get $f $k] $v 1e-9]} {
            lappend bad $k [dict get $f $k]
        }
    }
    set bad
} -result {}

test model-2.2 {a supply run below the fit supply: the same slope, the gain referred to the fit supply} -body {
    set f [modelbench::fit [synthetic $::truth 1 -30 1.32] [synthetic $::truth 7 -30 1.32] \
               [synthetic $::truth 7 -20 1.32] [synthetic $::truth 7 -30 1.26]]
    list [format %.6f [dict get $f s_vdd]] [format %.6f [dict get $f g_ref_db]] [dict get $f v_ref]
} -result {3.500000 7.640000 1.32}

test model-2.3 {IIP3 and P1dB of the fitted cubic, 9.64 dB apart} -body {
    set i [modelbench::intercepts {c3 6.25 k_in 0.8}]
    list [format %.3f [dict get $i iip3_dbm]] [format %.3f [dict get $i p1db_dbm]]
} -result {-2.041 -11.677}

test model-2.4 {the fit refuses runs it cannot use} -body {
    set l [synthetic $::truth 1 -30 1.2]
    set h [synthetic $::truth 7 -30 1.2]
    set h20 [synthetic $::truth 7 -20 1.2]
    set s [synthetic $::truth 7 -30 1.26]
    list [refusal_of {modelbench::fit $h $l $h20 $s}] \
        [refusal_of {modelbench::fit $l $h $h $s}] \
        [refusal_of {modelbench::fit $l $h $h20 $h}] \
        [refusal_of {modelbench::fit [dict remove $l rf_v] $h $h20 $s}] \
        [refusal_of {modelbench::fit $l $h $h20 [dict set s code 6]}]
} -result {{the fit codes must rise (7, 1)} {the compression run's RF amplitude is not above the small-signal run's} {the supply run is at the fit supply} {the low fit run gives no rf_v} {the compression and supply runs must use the high fit code 7}}

# 3. Worst error

test model-3.1 {the worst error is the largest magnitude, in either order, sign kept} -body {
    list [modelbench::worst {code1000 0.2 trimmed -0.5}] \
        [modelbench::worst {trimmed -0.5 code1000 0.2}] \
        [modelbench::worst {code0000 0.3 code1111 0.1}] \
        [modelbench::worst {code1111 0.1 code0000 0.3}]
} -result {{trimmed -0.5} {trimmed -0.5} {code0000 0.3} {code0000 0.3}}

test model-3.2 {no error, an odd list or a value that is not a number is refused} -body {
    list [refusal_of {modelbench::worst {}}] [refusal_of {modelbench::worst {a}}] \
        [refusal_of {modelbench::worst {a 0.1 b nan}}] [refusal_of {modelbench::worst {a x}}]
} -result {{no errors to judge} {no errors to judge} {error at b is 'nan', not a number} {error at a is 'x', not a number}}

# 4. Whole bench on the stand-in mixer of the trim tests

test model-4.1 {the bench on the stand-in: figures printed, the law's error small} -constraints ngspice -body {
    set dir [file join $::scratch bench_tt]
    lassign [run_tool bench/model.tcl [standin_env tt $dir] -template $::template] rc out err
    set f [figures $out]
    list $rc $err [dict exists $f gain_err_db] [expr {[dict get $f gain_err_db] < 0.3}] \
        [dict get $f trim_code] [regexp {# compared: model against the schematic core} $out]
} -result {0 {} 1 1 5 1}

test model-4.2 {the stand-in with its MSB leg at half weight moves the error past 1 dB} -constraints ngspice -body {
    set cells [file join $::scratch standin_half_msb.spice]
    set text [slurp [file join $::cases standin_cells.spice]]
    set new [string map {{pwr((7.5+code)/12.5, 0.4)} {pwr((7.5+code-4*floor(code/8))/12.5, 0.4)}} $text]
    if {$new eq $text} { error "the stand-in's gain law was not found" }
    spit $cells $new
    set dir [file join $::scratch bench_half]
    set e [standin_env tt $dir]
    dict set e SIGNOFF_NETLIST $cells
    lassign [run_tool bench/model.tcl $e -template $::template] rc out err
    set f [figures $out]
    list $rc [expr {[dict get $f gain_err_db] > 1.0}]
} -result {0 1}

test model-4.3 {a failed run stops the bench with no figure} -constraints ngspice -body {
    set dir [file join $::scratch bench_fail]
    set e [standin_env tt $dir]
    dict set e SIGNOFF_NETLIST [file join $::scratch no_such_netlist.spice]
    lassign [run_tool bench/model.tcl $e -template $::template] rc out err
    list $rc $out [string match "model: *" $err]
} -result {1 {} 1}

# 5. Runs side by side

proc standin_context {dir} {
    set saved [array get ::env]
    dict for {k v} [standin_env tt $dir] {
        set ::env($k) $v
    }
    set ctx [trim::context [list -template $::template]]
    array unset ::env
    array set ::env $saved
    dict set ctx budget 10
    set trim::runs 0
    return $ctx
}

test model-5.1 {two runs side by side give the figures of the same runs one after the other} -constraints ngspice -body {
    set ctx [standin_context [file join $::scratch side]]
    set pair [trim::simulate_all $ctx {{a -30 27 1.2 3} {b -20 85 1.08 12}} 2]
    set one [list [trim::simulate $ctx a -30 27 1.2 3] [trim::simulate $ctx b -20 85 1.08 12]]
    lmap m $pair n $one {expr {abs([dict get $m gain_db] - [dict get $n gain_db]) < 1e-9}}
} -result {1 1}

test model-5.2 {a failed run among three is raised after every run has ended} -constraints ngspice -body {
    set ctx [standin_context [file join $::scratch sidefail]]
    set msg [refusal_of {trim::simulate_all $ctx {{a -30 27 1.2 3} {b bogus 27 1.2 3} {c -30 27 1.2 9}} 2}]
    set logs [lmap d [lsort [glob -directory [file join $::scratch sidefail] run*]] {
        regexp {Simulation executed} [slurp [file join $d run.log]]
    }]
    list [string match "*run02_b_code03*" $msg] $logs
} -result {1 {1 0 1}}

cleanup_scratch
cleanupTests
