# ulu-fold model bench: fits the real-number model at a corner, then compares it with transistors
package require Tcl 8.6
set model_bench_here [file dirname [file normalize [info script]]]
source [file join [file dirname $model_bench_here] trim trim.tcl]

namespace eval modelbench {
    variable root [file dirname $::model_bench_here]
    variable base_units 12
    # 0001 and 0111 use only the three small legs, so every compared code but 0000 needs the MSB leg.
    variable fit_low 1
    variable fit_high 7
    variable compared {0 8 15}
    variable prf_low -30
    variable prf_high -20
    variable supply_step 0.06
    variable budget 13
    variable workers 2
    variable cache {}
    variable spare {}
}

proc modelbench::Fail {msg} {
    return -code error -errorcode {ULUFOLD REFUSED} $msg
}

proc modelbench::Number {m key what} {
    if {![dict exists $m $key] || ![string is double -strict [dict get $m $key]]} {
        Fail "$what gives no $key"
    }
    return [dict get $m $key]
}

proc modelbench::emf {prf_dbm} {
    return [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $prf_dbm / 10.0))}]
}

proc modelbench::db {x} {
    return [expr {20.0 * log10($x)}]
}

# Model parameters from four runs: low and high fit codes at -30 dBm, the high code at -20 dBm,
# and the high code at a second supply. Each run is a dict of gain_db, rf_v, vdd_v, code, prf_dbm.
proc modelbench::fit {low high high20 supply} {
    variable base_units
    foreach {name m} [list low $low high $high high20 $high20 supply $supply] {
        foreach key {gain_db rf_v vdd_v code prf_dbm} {
            set $name.$key [Number $m $key "the $name fit run"]
        }
    }
    if {${high.code} <= ${low.code}} {
        Fail "the fit codes must rise (${low.code}, ${high.code})"
    }
    if {${high20.code} != ${high.code} || ${supply.code} != ${high.code}} {
        Fail "the compression and supply runs must use the high fit code ${high.code}"
    }
    if {!(${high20.rf_v} > ${high.rf_v})} {
        Fail "the compression run's RF amplitude is not above the small-signal run's"
    }
    if {abs(${supply.vdd_v} - ${high.vdd_v}) < 1e-3} {
        Fail "the supply run is at the fit supply"
    }

    # Third order: g(A) = g0 (1 - c3 A^2), so the gain ratio r of two levels gives c3
    set r [expr {pow(10.0, (${high20.gain_db} - ${high.gain_db}) / 20.0)}]
    set c3 [expr {(1.0 - $r) / (${high20.rf_v}**2 - $r * ${high.rf_v}**2)}]

    set small {}
    foreach name {low high supply} {
        set a [set $name.rf_v]
        set factor [expr {1.0 - $c3 * $a**2}]
        if {!($factor > 0)} {
            Fail "the compression fit leaves no small-signal gain for the $name run"
        }
        dict set small $name [expr {[set $name.gain_db] - [db $factor]}]
    }

    set p [expr {([dict get $small high] - [dict get $small low])
                 / [db [expr {double($base_units + ${high.code}) / ($base_units + ${low.code})}]]}]
    if {!($p > 0)} {
        Fail "the gain does not rise from code ${low.code} to ${high.code}"
    }
    set g_ref [expr {[dict get $small low]
                     - $p * [db [expr {double($base_units + ${low.code}) / $base_units}]]}]
    set s_vdd [expr {([dict get $small supply] - [dict get $small high])
                     / (${supply.vdd_v} - ${high.vdd_v})}]
    set k_in [expr {${high.rf_v} / [emf ${high.prf_dbm}]}]
    return [dict create g_ref_db $g_ref p $p s_vdd $s_vdd v_ref ${high.vdd_v} c3 $c3 k_in $k_in]
}

# IIP3 and input P1dB of the fitted cubic, in available power
proc modelbench::intercepts {params} {
    set c3 [dict get $params c3]
    set k [dict get $params k_in]
    if {!($c3 > 0)} {
        return {}
    }
    set out {}
    foreach {name a2} [list iip3 [expr {1.0 / $c3}] p1db [expr {(1.0 - pow(10.0, -0.05)) / $c3}]] {
        set e [expr {sqrt($a2) / $k}]
        dict set out ${name}_dbm [expr {10.0 * log10($e**2 / (8.0 * 50.0 * 1e-3))}]
    }
    return $out
}

proc modelbench::write_params {path params} {
    set fh [open $path w]
    puts $fh "# ulu-fold model parameters, written by bench/model.tcl"
    foreach key {g_ref_db p s_vdd v_ref c3 k_in} {
        puts $fh "$key = [format %.9g [dict get $params $key]]"
    }
    close $fh
}

# The worst |model - transistors| of a list {label error ...}; returns {label error}.
proc modelbench::worst {errors} {
    if {[llength $errors] == 0 || [llength $errors] % 2} {
        Fail "no errors to judge"
    }
    set best {}
    foreach {label e} $errors {
        if {![string is double -strict $e] || $e != $e} {
            Fail "error at $label is '$e', not a number"
        }
        if {$best eq "" || abs($e) > abs([lindex $best 1])} {
            set best [list $label $e]
        }
    }
    return $best
}

# Runs the model in Icarus at points {code prf_dbm vdd ...}; returns one gain a point.
proc modelbench::model_gains {dir params_path points} {
    variable root
    set list [file join $dir model_points.txt]
    set fh [open $list w]
    foreach {code prf vdd} $points {
        puts $fh "$code $prf $vdd"
    }
    close $fh
    set image [file join $dir model.vvp]
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            Fail "$tool not found"
        }
    }
    if {[catch {exec iverilog -g2012 -o $image [file join $root model ulu_fold.sv] \
                    [file join $root model points.sv] 2>@1} msg]} {
        Fail "iverilog failed: $msg"
    }
    if {[catch {exec vvp -n $image +params=$params_path +points=$list 2>@1} text]} {
        Fail "the model run failed: $text"
    }
    set gains {}
    foreach line [split $text "\n"] {
        if {[regexp {^point (\d+) (\S+) (\S+) gain_db = (\S+) } $line -> c p v g]} {
            lappend gains $g
        } elseif {[regexp {^point} $line]} {
            Fail "unparsed model line: $line"
        }
    }
    if {[llength $gains] != [llength $points] / 3} {
        Fail "the model gave [llength $gains] gains for [expr {[llength $points] / 3}] points"
    }
    foreach g $gains {
        if {![string is double -strict $g]} {
            Fail "the model gave gain '$g'"
        }
    }
    return $gains
}

proc modelbench::Key {prf temp vdd code} {
    return [list $code $prf [expr {double($temp)}] [expr {double($vdd)}]]
}

# Transistor runs of {tag prf temp vdd code}, side by side, each set of conditions once
proc modelbench::measure_all {ctx specs} {
    variable cache
    variable workers
    set todo {}
    set keys {}
    foreach spec $specs {
        lassign $spec tag prf temp vdd code
        set key [Key $prf $temp $vdd $code]
        if {![dict exists $cache $key] && $key ni $keys} {
            lappend todo $spec
            lappend keys $key
        }
    }
    foreach key $keys m [trim::simulate_all $ctx $todo $workers] {
        dict set cache $key $m
    }
    return [lmap spec $specs {
        lassign $spec tag prf temp vdd code
        dict get $cache [Key $prf $temp $vdd $code]
    }]
}

# A search trial, with one spare run of the corner beside it
proc modelbench::search_measure {ctx prf temp vdd code} {
    variable cache
    variable spare
    set batch [list [list search $prf $temp $vdd $code]]
    set keys [list [Key $prf $temp $vdd $code]]
    while {[llength $spare] > 0} {
        set next [lindex $spare 0]
        set spare [lrange $spare 1 end]
        lassign $next tag p t v c
        set key [Key $p $t $v $c]
        if {![dict exists $cache $key] && $key ni $keys} {
            lappend batch $next
            break
        }
    }
    return [lindex [measure_all $ctx $batch] 0]
}

proc modelbench::run {ctx} {
    variable fit_low
    variable fit_high
    variable compared
    variable prf_low
    variable prf_high
    variable supply_step
    set temp [dict get $ctx hold_temp]
    set vdd [dict get $ctx hold_vdd]
    set vstep [expr {$vdd < 1.26 ? $supply_step : -$supply_step}]

    # Fit and compared runs at the corner go beside the search's runs at 27 C and 1.2 V, whose
    # trials follow one another.
    variable spare
    set stemp $trim::search_temp
    set svdd $trim::search_vdd
    set fits [list [list fit $prf_low $temp $vdd $fit_low] \
                  [list fit $prf_low $temp $vdd $fit_high] \
                  [list fit $prf_high $temp $vdd $fit_high] \
                  [list fit $prf_low $temp [expr {$vdd + $vstep}] $fit_high]]
    set spare $fits
    foreach code $compared {
        lappend spare [list compare $prf_low $temp $vdd $code]
    }
    set s [search::run [list modelbench::search_measure $ctx $prf_low $stemp $svdd]]
    set trimmed [dict get $s code]

    set compares [lmap code [concat $compared [list $trimmed]] {
        list compare $prf_low $temp $vdd $code
    }]
    measure_all $ctx [concat $spare $compares]
    lassign [measure_all $ctx $fits] low high high20 supply
    set params [fit $low $high $high20 $supply]
    set params_path [file join [dict get $ctx base] model_params.txt]
    write_params $params_path $params

    set points {}
    set meas {}
    foreach m [measure_all $ctx $compares] {
        lappend points [dict get $m code] $prf_low [dict get $m vdd_v]
        lappend meas [dict get $m gain_db]
    }
    set gains [model_gains [dict get $ctx base] $params_path $points]

    set text ""
    set errors {}
    set labels [lmap code $compared {format code%s [search::bits $code]}]
    foreach label [concat $labels trimmed] g $gains t $meas {
        append text "gain_model_${label}_db = [format %.3f $g]\n"
        append text "gain_${label}_db = [format %.3f $t]\n"
        append text "err_${label}_db = [format %.3f [expr {$g - $t}]]\n"
        lappend errors $label [expr {$g - $t}]
    }
    lassign [worst $errors] at err
    foreach {label m} [list code[search::bits $fit_low] $low code[search::bits $fit_high] $high \
                           code[search::bits $fit_high]_20dbm $high20 \
                           code[search::bits $fit_high]_supply $supply] {
        append text "gain_fit_${label}_db = [format %.3f [dict get $m gain_db]]\n"
    }
    append text "trim_code = $trimmed\n"
    dict for {k v} $params {
        append text "model_$k = [format %.6g $v]\n"
    }
    dict for {k v} [intercepts $params] {
        append text "model_$k = [format %.2f $v]\n"
    }
    append text "runs = $trim::runs\n"
    append text "gain_err_db = [format %.3f [expr {abs($err)}]]\n"
    set view [trim::core_view [dict get $ctx netlist]]
    append text "# compared: model against the $view core (transistors), corner [dict get $ctx corner],\
                 -30 dBm, codes [join [lmap c $compared {search::bits $c}] { }] and trimmed\
                 [search::bits $trimmed]; worst at $at\n"
    append text "# fit: codes [search::bits $fit_low] and [search::bits $fit_high] at -30 dBm,\
                 [search::bits $fit_high] at -20 dBm and at [format %.2f [expr {$vdd + $vstep}]] V\n"
    return $text
}

proc modelbench::main {argv} {
    variable budget
    variable root
    set trim::runs 0
    if {[catch {
        set args $argv
        if {"-corner" in $args && "-dir" ni $args} {
            set corner [lindex $args [expr {[lsearch -exact $args -corner] + 1}]]
            lappend args -dir [file join $root build model $corner]
        }
        set ctx [trim::context $args]
        foreach mode {sweep hold} {
            if {[dict exists $ctx $mode] && [dict get $ctx $mode]} {
                Fail "-$mode is not an option of the model bench"
            }
        }
        dict set ctx budget $budget
        set text [run $ctx]
    } msg]} {
        puts stderr "model: $msg"
        return 1
    }
    puts -nonewline $text
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [modelbench::main $::argv]
}
