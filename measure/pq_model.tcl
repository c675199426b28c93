# Parameters of the real-number model from block measurements, and the model against the transistors

package require Tcl 8.6
package require pq_linearity 1.0
package provide pq_model 1.0

namespace eval pq_model {
    namespace export parse_table read_table fit extract format_parameters parse_parameters \
        read_parameters parse_model compare sweep_check

    # the model's parameter names, in the order of model/pq_adc_model.sv
    variable names {
        copy_gain_c1 copy_gain_c2 copy_gain_c3 copy_gain_res
        copy_bias_c1_ua copy_bias_c2_ua copy_bias_c3_ua copy_bias_res_ua
        ref_c1_ua ref_c2_ua ref_c3_ua ref_f1_ua ref_f2_ua ref_f3_ua ical_ua
        dac_unit_trim0_ua dac_unit_per_trim_ua dac_b3_ratio
        rm_gain_f1 rm_gain_f2 rm_gain_f3 rm_offset_f1_ua rm_offset_f2_ua rm_offset_f3_ua
        cmp_offset_c1_ua cmp_offset_c2_ua cmp_offset_c3_ua cmp_offset_f1_ua cmp_offset_f2_ua cmp_offset_f3_ua
        cmp_hysteresis_ua cmp_delay_t0_ns cmp_delay_q_ns_ua
        cmp_coarse_delay_t0_ns cmp_coarse_delay_q_ns_ua
    }

    # Operating points: the bench input, the forced controls, and every block current in uA,
    # positive in the direction of doc/interfaces.md.
    variable point_columns {iin_ua code trim calsel oc1 oc2 oc3 ores rc1 rc2 rc3 rf1 rf2 rf3 ical idac xf1 xf2 xf3}
    # Trip points: net current into X (uA) when OUT rises and when it falls, for each comparator
    # and for F1 in a slower ramp (f1_slow)
    variable trip_columns {comparator rise_ua fall_ua}
    # Decision delay after an overload against the overdrive that follows it, for F1 and for C3
    variable delay_columns {overdrive_ua delay_ns}
    variable comparators {c1 c2 c3 f1 f2 f3}
    variable transitions 15
}

# A table is a header line of column names and rows of values, with # comments. Every column
# listed in 'required' must be there. Columns in 'words' hold names, all others finite numbers.
proc pq_model::parse_table {text required {words {}} {source input}} {
    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $header]} {
            set header $fields
            foreach column $required {
                if {$column ni $header} {
                    error "$source: column $column missing from the header"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$source:$number: [llength $fields] fields where the header has [llength $header]"
        }
        set row [dict create]
        foreach column $header value $fields {
            if {$column ni $words && ![pq_linearity::finite $value]} {
                error "$source:$number: $column \"$value\" is not a finite number"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$source: no rows"
    }
    return $rows
}

proc pq_model::read_table {path required {words {}}} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse_table $text $required $words $path]
}

# Least-squares line y = slope * x + intercept, with the largest residual
proc pq_model::fit {xs ys {what fit}} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        error "$what: [llength $xs] x values against [llength $ys] y values"
    }
    if {[llength [lsort -unique -real $xs]] < 2} {
        error "$what: needs at least two different x values, got $n point(s)"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$my - $slope * $mx}]
    set residual 0.0
    foreach x $xs y $ys {
        set residual [expr {max($residual, abs($y - $slope * $x - $intercept))}]
    }
    return [list $slope $intercept $residual]
}

proc pq_model::column {rows name} {
    lmap row $rows {dict get $row $name}
}

proc pq_model::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Least-squares fit of t0 + q / overdrive to a delay table. Returns t0, q and the largest residual.
proc pq_model::delay_fit {delays what fit_name} {
    foreach row $delays {
        if {[dict get $row overdrive_ua] <= 0 || [dict get $row delay_ns] <= 0} {
            error "$what: overdrive [dict get $row overdrive_ua] uA, delay [dict get $row delay_ns] ns"
        }
    }
    set inverse [lmap value [column $delays overdrive_ua] {expr {1.0 / $value}}]
    lassign [fit $inverse [column $delays delay_ns] $fit_name] charge t0 residual
    if {$charge <= 0} {
        error "$what: the decision does not slow down at smaller overdrive"
    }
    if {$t0 < 0} {
        error "$what: t0 = [format %.4f $t0] ns, a negative delay at large overdrive"
    }
    return [list $t0 $charge $residual]
}

# The 35 parameters from the operating points, the comparators' trip points and the decision delays
# of F1 (fine row) and C3 (coarse row). Returns a dict of the parameters and one of the largest fit
# residuals, by fit.
proc pq_model::extract {points trips delays coarse_delays} {
    variable comparators
    set normal {}
    set calibrating {}
    foreach row $points {
        if {[dict get $row calsel] >= 0.5} {
            lappend calibrating $row
        } else {
            lappend normal $row
        }
    }
    if {![llength $calibrating]} {
        error "operating points: none with CALSEL high, so ICAL is not measured"
    }
    set result [dict create]
    set residuals [dict create]

    # input mirror
    set inputs [column $normal iin_ua]
    foreach copy {c1 c2 c3 res} pin {oc1 oc2 oc3 ores} {
        lassign [fit $inputs [column $normal $pin] "copy $pin"] gain bias residual
        if {$gain <= 0} {
            error "copy $pin: gain $gain, the copy does not follow the input"
        }
        dict set result copy_gain_$copy $gain
        dict set result copy_bias_${copy}_ua $bias
        dict set residuals copy_$copy $residual
    }

    # reference bank
    foreach name {c1 c2 c3 f1 f2 f3} pin {rc1 rc2 rc3 rf1 rf2 rf3} {
        dict set result ref_${name}_ua [mean [column $normal $pin]]
    }
    dict set result ical_ua [mean [column $calibrating ical]]

    # residue DAC: B2 cell against the trim, then the B3 cells against it
    set b2 [lmap row $normal {expr {[dict get $row code] == 1 ? $row : [continue]}}]
    if {[llength [lsort -unique -integer [column $b2 trim]]] < 3} {
        error "DAC: B2 alone measured at fewer than three trim codes"
    }
    lassign [fit [column $b2 trim] [column $b2 idac] "DAC unit"] per_trim trim0 residual
    if {$per_trim <= 0} {
        error "DAC: unit current falls with the trim code ($per_trim uA per code)"
    }
    dict set result dac_unit_trim0_ua $trim0
    dict set result dac_unit_per_trim_ua $per_trim
    dict set residuals dac_unit $residual
    set numerator 0.0
    set denominator 0.0
    foreach row $normal {
        set code [dict get $row code]
        if {$code < 2} {
            continue
        }
        set unit [expr {$trim0 + $per_trim * [dict get $row trim]}]
        set b2_share [expr {$code == 3 ? $unit : 0.0}]
        set numerator [expr {$numerator + ([dict get $row idac] - $b2_share) * $unit}]
        set denominator [expr {$denominator + $unit * $unit}]
    }
    if {$denominator == 0} {
        error "DAC: no point with the B3 cells on"
    }
    dict set result dac_b3_ratio [expr {$numerator / $denominator}]

    # residue mirror: each fine copy against the residue ORES - IDAC
    set residues [lmap row $normal {expr {[dict get $row ores] - [dict get $row idac]}}]
    foreach j {1 2 3} {
        lassign [fit $residues [column $normal xf$j] "residue copy $j"] gain offset residual
        if {$gain <= 0} {
            error "residue copy $j: gain $gain, the copy does not follow the residue"
        }
        dict set result rm_gain_f$j $gain
        dict set result rm_offset_f${j}_ua $offset
        dict set residuals residue_copy_$j $residual
    }

    # comparators: offsets from the six trip points of one ramp, hysteresis from F1's slow ramp
    foreach name $comparators {
        set rows [lmap row $trips {expr {[dict get $row comparator] eq $name ? $row : [continue]}}]
        if {[llength $rows] != 1} {
            error "trip points: [llength $rows] rows for comparator $name, expected one"
        }
        set rise [dict get [lindex $rows 0] rise_ua]
        set fall [dict get [lindex $rows 0] fall_ua]
        if {$rise < $fall} {
            error "trip points: $name rises at $rise uA, below its fall at $fall uA"
        }
        dict set result cmp_offset_${name}_ua [expr {($rise + $fall) / 2.0}]
    }
    set rows [lmap row $trips {expr {[dict get $row comparator] eq "f1_slow" ? $row : [continue]}}]
    if {[llength $rows] != 1} {
        error "trip points: [llength $rows] rows for the slow ramp f1_slow, expected one"
    }
    set spread [expr {[dict get [lindex $rows 0] rise_ua] - [dict get [lindex $rows 0] fall_ua]}]
    if {$spread < 0} {
        error "trip points: f1_slow rises below its fall"
    }
    if {[llength $trips] != [llength $comparators] + 1} {
        error "trip points: [llength $trips] rows, expected [llength $comparators] comparators and f1_slow"
    }
    dict set result cmp_hysteresis_ua $spread

    # decision delays, t0 + q / overdrive
    lassign [delay_fit $delays delays "decision delay"] t0 charge residual
    dict set result cmp_delay_t0_ns $t0
    dict set result cmp_delay_q_ns_ua $charge
    dict set residuals delay_ns $residual
    lassign [delay_fit $coarse_delays "coarse delays" "coarse decision delay"] t0 charge residual
    dict set result cmp_coarse_delay_t0_ns $t0
    dict set result cmp_coarse_delay_q_ns_ua $charge
    dict set residuals coarse_delay_ns $residual

    return [list $result $residuals]
}

# name = value lines in the order of the model
proc pq_model::format_parameters {parameters} {
    variable names
    set lines {}
    foreach name $names {
        lappend lines "$name = [format %.6f [dict get $parameters $name]]"
    }
    return [join $lines \n]
}

# The parameter file as the model reads it: every name exactly once, finite values
proc pq_model::parse_parameters {text {source input}} {
    variable names
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$source:$number: expected \"name = value\", got \"$line\""
        }
        if {$name ni $names} {
            error "$source:$number: unknown parameter $name"
        }
        if {[dict exists $result $name]} {
            error "$source:$number: $name given twice"
        }
        if {![pq_linearity::finite $value]} {
            error "$source:$number: $name \"$value\" is not a finite number"
        }
        dict set result $name [expr {double($value)}]
    }
    set missing [lmap name $names {expr {[dict exists $result $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        error "$source: parameters missing: [join $missing {, }]"
    }
    return $result
}

proc pq_model::read_parameters {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse_parameters $text $path]
}

# Output of model/pq_model_transfer_tb.sv. A sweep transition that the sweep never reached is
# "none". Returns a dict with the scalars, transitions and sweep (lists of 15) and counts (of 16).
proc pq_model::parse_model {text {source "model run"}} {
    variable transitions
    set scalars {model_trim model_cal_fail model_gain_error_lsb model_calibration_cycles
        sweep_clock_mhz sweep_step_ua sweep_points sweep_decreasing}
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(transition_ua|sweep_transition_ua|code_count) (\d+) = (\S+)$} $line -> kind index value]} {
            if {$value ne "none" && ![pq_linearity::finite $value]} {
                error "$source: $kind $index \"$value\" is not a number"
            }
            if {[dict exists $result $kind,$index]} {
                error "$source: $kind $index given twice"
            }
            dict set result $kind,$index $value
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $scalars} {
            if {![pq_linearity::finite $value]} {
                error "$source: $name \"$value\" is not a number"
            }
            dict set result $name $value
        }
    }
    foreach name $scalars {
        if {![dict exists $result $name]} {
            error "$source: no $name"
        }
    }
    set model {}
    set sweep {}
    for {set k 1} {$k <= $transitions} {incr k} {
        foreach kind {transition_ua sweep_transition_ua} {
            if {![dict exists $result $kind,$k]} {
                error "$source: no $kind $k"
            }
        }
        set value [dict get $result transition_ua,$k]
        if {$value eq "none"} {
            error "$source: transition_ua $k is not a number"
        }
        lappend model [expr {double($value)}]
        lappend sweep [dict get $result sweep_transition_ua,$k]
    }
    set counts {}
    for {set code 0} {$code <= $transitions} {incr code} {
        if {![dict exists $result code_count,$code] || [dict get $result code_count,$code] eq "none"} {
            error "$source: no code_count $code"
        }
        lappend counts [dict get $result code_count,$code]
    }
    set out [dict create transitions $model sweep $sweep counts $counts]
    foreach name $scalars {
        dict set out $name [dict get $result $name]
    }
    return $out
}

# Difference of each model transition from the transistors' (both lists of 15 in uA), in LSB.
# Returns the signed errors, the largest magnitude and its transition (the first one on a tie).
proc pq_model::compare {model transistor {lsb 4.0}} {
    variable transitions
    foreach list [list $model $transistor] what {model transistors} {
        if {[llength $list] != $transitions} {
            error "$what: [llength $list] transitions, expected $transitions"
        }
        foreach value $list {
            if {![pq_linearity::finite $value]} {
                error "$what: transition \"$value\" is not a finite number"
            }
        }
    }
    set errors {}
    set worst 0.0
    set worst_k 1
    set k 0
    foreach m $model t $transistor {
        incr k
        set error [expr {($m - $t) / $lsb}]
        lappend errors $error
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
            set worst_k $k
        }
    }
    return [dict create errors $errors max_lsb $worst worst_k $worst_k]
}

# The sweep's transitions against the static ones. A conversion trips past the static transition
# by up to half the hysteresis, on the side its comparator comes from, and by the overdrive that
# the comparator needs to decide in the time it gets (two phases for the coarse row, one for the
# fine row, each with its own row's delay), both referred to the input by the gain of its path.
# Returns {k sweep static allowed} for every transition that lies further off, or that the sweep
# never reached.
proc pq_model::sweep_check {parameters static sweep step clock_mhz} {
    set phase [expr {500.0 / $clock_mhz}]
    set h [dict get $parameters cmp_hysteresis_ua]
    set misses {}
    set k 0
    foreach value $static swept $sweep {
        incr k
        if {$k % 4 == 0} {
            set row coarse
            set time [expr {2.0 * $phase}]
            set gain [dict get $parameters copy_gain_c[expr {$k / 4}]]
            set t0 [dict get $parameters cmp_coarse_delay_t0_ns]
            set q [dict get $parameters cmp_coarse_delay_q_ns_ua]
        } else {
            set row fine
            set time $phase
            set gain [expr {[dict get $parameters copy_gain_res] * [dict get $parameters rm_gain_f[expr {$k % 4}]]}]
            set t0 [dict get $parameters cmp_delay_t0_ns]
            set q [dict get $parameters cmp_delay_q_ns_ua]
        }
        if {$time <= $t0} {
            error "a $clock_mhz MHz clock leaves the $row comparators [format %.2f $time] ns, less than t0 = $t0 ns"
        }
        set allowed [expr {$step + ($h / 2.0 + $q / ($time - $t0)) / $gain}]
        if {$swept eq "none" || abs($swept - $value) > $allowed} {
            lappend misses [list $k $swept $value $allowed]
        }
    }
    return $misses
}
