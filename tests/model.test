# tcltest cases for pq_model on the inputs in cases/model/

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure pq_linearity.tcl]
source [file join $here .. measure pq_model.tcl]

proc case {name} {
    return [file join $::here cases model $name]
}

proc points {name} {
    return [pq_model::read_table [case $name] $pq_model::point_columns]
}

proc trips {name} {
    return [pq_model::read_table [case $name] $pq_model::trip_columns comparator]
}

proc delays {name} {
    return [pq_model::read_table [case $name] $pq_model::delay_columns]
}

proc extract_case {points trips delays {coarse coarse_delays_good.txt}} {
    lindex [pq_model::extract [points $points] [trips $trips] [delays $delays] [delays $coarse]] 0
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# each named parameter within 1e-5 of its value
proc near {parameters expected} {
    set off {}
    foreach {name value} $expected {
        if {abs([dict get $parameters $name] - $value) > 1e-5} {
            lappend off $name [dict get $parameters $name]
        }
    }
    return $off
}

# extraction on points made from known parameters
test extract-1 {input mirror gains and zero-input biases} -body {
    near [extract_case points_good.txt trips_good.txt delays_good.txt] {
        copy_gain_c1 1.01 copy_gain_c2 0.99 copy_gain_c3 1.0 copy_gain_res 1.02
        copy_bias_c1_ua 8.1 copy_bias_c2_ua 7.9 copy_bias_c3_ua 8.0 copy_bias_res_ua 7.8
    }
} -result {}

test extract-2 {references, and ICAL from the point with CALSEL high alone} -body {
    near [extract_case points_good.txt trips_good.txt delays_good.txt] {
        ref_c1_ua 24.2 ref_c2_ua 39.8 ref_c3_ua 56.0 ref_f1_ua 12.1 ref_f2_ua 15.9 ref_f3_ua 20.0
        ical_ua 52.3
    }
} -result {}

test extract-3 {DAC unit against the trim and the B3 ratio} -body {
    near [extract_case points_good.txt trips_good.txt delays_good.txt] {
        dac_unit_trim0_ua 13.5 dac_unit_per_trim_ua 0.15 dac_b3_ratio 2.02
    }
} -result {}

test extract-4 {residue mirror gains and offsets against ORES minus IDAC} -body {
    near [extract_case points_good.txt trips_good.txt delays_good.txt] {
        rm_gain_f1 0.98 rm_gain_f2 1.0 rm_gain_f3 1.03 rm_offset_f1_ua 0.1 rm_offset_f2_ua -0.2 rm_offset_f3_ua 0.0
    }
} -result {}

test extract-5 {offsets are the means of the trip points, signed, hysteresis the spread of the slow ramp} -body {
    near [extract_case points_good.txt trips_good.txt delays_good.txt] {
        cmp_offset_c1_ua 0.05 cmp_offset_c2_ua 0.2 cmp_offset_c3_ua -0.2
        cmp_offset_f1_ua 0.02 cmp_offset_f2_ua 0.15 cmp_offset_f3_ua -0.1 cmp_hysteresis_ua 0.12
    }
} -result {}

test extract-6 {decision delay fit t0 + q / overdrive} -body {
    near [extract_case points_good.txt trips_good.txt delays_good.txt] {cmp_delay_t0_ns 3.0 cmp_delay_q_ns_ua 4.0}
} -result {}

test extract-7 {all 35 parameters, and exact fits leave no residual} -body {
    lassign [pq_model::extract [points points_good.txt] [trips trips_good.txt] [delays delays_good.txt] \
        [delays coarse_delays_good.txt]] parameters residuals
    list [llength [dict keys $parameters]] [expr {[tcl::mathfunc::max {*}[dict values $residuals]] < 1e-5}]
} -result {35 1}

test extract-8 {the coarse row's delay from its own table, the fine row's from F1's} -body {
    near [extract_case points_good.txt trips_good.txt delays_good.txt] {
        cmp_coarse_delay_t0_ns 8.0 cmp_coarse_delay_q_ns_ua 9.4 cmp_delay_t0_ns 3.0 cmp_delay_q_ns_ua 4.0
    }
} -result {}

# inputs that must fail
test extract-bad-1 {a garbled current} -body {
    points points_garbled.txt
} -returnCodes error -match glob -result {*oc1 "3B.400000" is not a finite number}

test extract-bad-2 {a missing column} -body {
    points points_no_xf3.txt
} -returnCodes error -match glob -result {*column xf3 missing from the header}

test extract-bad-3 {no point with CALSEL high} -body {
    extract_case points_no_ical.txt trips_good.txt delays_good.txt
} -returnCodes error -match glob -result {*ICAL is not measured}

test extract-bad-4 {the B2 cell at two trim codes only} -body {
    extract_case points_two_trims.txt trips_good.txt delays_good.txt
} -returnCodes error -result {DAC: B2 alone measured at fewer than three trim codes}

test extract-bad-5 {a comparator without trip points} -body {
    extract_case points_good.txt trips_missing.txt delays_good.txt
} -returnCodes error -result {trip points: 0 rows for comparator f3, expected one}

test extract-bad-6 {no slow ramp for the hysteresis} -body {
    extract_case points_good.txt trips_no_slow.txt delays_good.txt
} -returnCodes error -result {trip points: 0 rows for the slow ramp f1_slow, expected one}

test extract-bad-7 {trip points with rise and fall swapped} -body {
    extract_case points_good.txt trips_swapped.txt delays_good.txt
} -returnCodes error -match glob -result {trip points: c2 rises at 0.00 uA, below its fall at 0.40 uA}

test extract-bad-8 {one overdrive only} -body {
    extract_case points_good.txt trips_good.txt delays_one.txt
} -returnCodes error -match glob -result {decision delay: needs at least two different x values*}

test extract-bad-9 {a delay that grows with the overdrive} -body {
    extract_case points_good.txt trips_good.txt delays_rising.txt
} -returnCodes error -result {delays: the decision does not slow down at smaller overdrive}

test extract-bad-10 {an empty table} -body {
    pq_model::parse_table "# nothing\noverdrive_ua delay_ns\n" $pq_model::delay_columns
} -returnCodes error -result {input: no rows}

test extract-bad-11 {a garbled coarse delay} -body {
    delays coarse_delays_garbled.txt
} -returnCodes error -match glob -result {*coarse_delays_garbled.txt:4: delay_ns "12,7" is not a finite number}

test extract-bad-12 {no coarse delay table} -body {
    extract_case points_good.txt trips_good.txt delays_good.txt coarse_delays_missing.txt
} -returnCodes error -match glob -result {couldn't open "*coarse_delays_missing.txt"*}

test extract-bad-13 {no coarse delay rows} -body {
    pq_model::extract [points points_good.txt] [trips trips_good.txt] [delays delays_good.txt] {}
} -returnCodes error -result {coarse decision delay: needs at least two different x values, got 0 point(s)}

test extract-bad-14 {a coarse delay that grows with the overdrive} -body {
    extract_case points_good.txt trips_good.txt delays_good.txt delays_rising.txt
} -returnCodes error -result {coarse delays: the decision does not slow down at smaller overdrive}

test extract-bad-15 {a coarse fit with a negative t0} -body {
    extract_case points_good.txt trips_good.txt delays_good.txt coarse_delays_negative_t0.txt
} -returnCodes error -result {coarse delays: t0 = -1.0000 ns, a negative delay at large overdrive}

# fit
test fit-1 {slope, intercept and largest residual} -body {
    lmap value [pq_model::fit {0 1 2 3} {1 3 5 8}] {format %.4f $value}
} -result {2.3000 0.8000 0.4000}

test fit-2 {the same points in the other order} -body {
    lmap value [pq_model::fit {3 2 1 0} {8 5 3 1}] {format %.4f $value}
} -result {2.3000 0.8000 0.4000}

# parameter file
test params-1 {round trip through the file format} -body {
    set parameters [pq_model::read_parameters [case params_good.txt]]
    set again [pq_model::parse_parameters [pq_model::format_parameters $parameters]]
    list [dict size $again] [dict get $again ical_ua] [dict get $again cmp_delay_q_ns_ua]
} -result {35 52.24 4.0}

test params-2 {format_parameters writes the model's order} -body {
    set lines [split [pq_model::format_parameters [pq_model::read_parameters [case params_good.txt]]] \n]
    list [lindex $lines 0] [lindex $lines end]
} -result {{copy_gain_c1 = 1.000000} {cmp_coarse_delay_q_ns_ua = 4.000000}}

test params-bad-1 {a missing parameter} -body {
    pq_model::read_parameters [case params_missing.txt]
} -returnCodes error -match glob -result {*parameters missing: rm_gain_f2}

test params-bad-2 {a parameter given twice} -body {
    pq_model::read_parameters [case params_twice.txt]
} -returnCodes error -match glob -result {*ical_ua given twice}

test params-bad-3 {a garbled value} -body {
    pq_model::read_parameters [case params_garbled.txt]
} -returnCodes error -match glob -result {*dac_b3_ratio "2,0" is not a finite number}

test params-bad-4 {an unknown name} -body {
    pq_model::parse_parameters "copy_gain_c4 = 1.0"
} -returnCodes error -match glob -result {*unknown parameter copy_gain_c4}

# model output
test output-1 {transitions, sweep and counts of a nominal model} -body {
    set model [pq_model::parse_model [read_text [case model_good.txt]]]
    list [lindex [dict get $model transitions] 6] [lindex [dict get $model sweep] 6] \
        [llength [dict get $model counts]] [dict get $model model_trim] [dict get $model sweep_step_ua]
} -result {28.0 27.945000 16 16 0.010000}

test output-bad-1 {a missing transition} -body {
    pq_model::parse_model [read_text [case model_missing.txt]]
} -returnCodes error -result {model run: no transition_ua 7}

test output-bad-2 {a garbled transition} -body {
    pq_model::parse_model [read_text [case model_garbled.txt]]
} -returnCodes error -result {model run: transition_ua 3 "1x.000000" is not a number}

test output-bad-3 {no output at all} -body {
    pq_model::parse_model ""
} -returnCodes error -match glob -result {model run: no model_trim}

# model against transistors
set ideal [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {4.0 * $k}}]

test compare-1 {a 1 uA difference is 0.25 LSB, signed model minus transistors} -body {
    set model [lreplace $ideal 4 4 21.0]
    set result [pq_model::compare $model $ideal]
    list [format %.4f [dict get $result max_lsb]] [dict get $result worst_k] [format %.4f [lindex [dict get $result errors] 4]]
} -result {0.2500 5 0.2500}

test compare-2 {the worst is found late in the list too, and below the transistors} -body {
    set model [lreplace $ideal 1 1 8.4]
    set model [lreplace $model 13 13 55.2]
    set result [pq_model::compare $model $ideal]
    list [format %.4f [dict get $result max_lsb]] [dict get $result worst_k] [format %.4f [lindex [dict get $result errors] 13]]
} -result {0.2000 14 -0.2000}

test compare-3 {the same two differences in the other order} -body {
    set model [lreplace $ideal 1 1 7.2]
    set model [lreplace $model 13 13 56.4]
    set result [pq_model::compare $model $ideal]
    list [format %.4f [dict get $result max_lsb]] [dict get $result worst_k]
} -result {0.2000 2}

test compare-bad-1 {fourteen transistor transitions} -body {
    pq_model::compare $ideal [lrange $ideal 0 end-1]
} -returnCodes error -result {transistors: 14 transitions, expected 15}

test compare-bad-2 {a transition that is no number} -body {
    pq_model::compare [lreplace $ideal 3 3 nan] $ideal
} -returnCodes error -result {model: transition "nan" is not a finite number}

# sweep against static transitions
test sweep-1 {the nominal model's own sweep agrees} -body {
    set model [pq_model::parse_model [read_text [case model_good.txt]]]
    pq_model::sweep_check [pq_model::read_parameters [case params_good.txt]] [dict get $model transitions] \
        [dict get $model sweep] [dict get $model sweep_step_ua] [dict get $model sweep_clock_mhz]
} -result {}

test sweep-2 {allowed distance: a step, half the hysteresis and the overdrive that the time left needs} -body {
    # fine row at 2 MHz: 250 ns, 0.01 + (0.05 + 4 / 247) / 1 = 0.076194 uA
    set parameters [pq_model::read_parameters [case params_good.txt]]
    set sweep [lreplace $ideal 0 0 4.08]
    lmap value [lindex [pq_model::sweep_check $parameters $ideal $sweep 0.01 2.0] 0] {format %.6f $value}
} -result {1.000000 4.080000 4.000000 0.076194}

test sweep-3 {a transition that the sweep never reached} -body {
    set parameters [pq_model::read_parameters [case params_good.txt]]
    lindex [pq_model::sweep_check $parameters $ideal [lreplace $ideal end end none] 0.01 2.0] 0 0
} -result 15

test sweep-bad-1 {a clock that leaves the comparators less than t0} -body {
    set parameters [pq_model::read_parameters [case params_good.txt]]
    pq_model::sweep_check $parameters $ideal $ideal 0.01 200.0
} -returnCodes error -match glob -result {a 200.0 MHz clock leaves the fine comparators 2.50 ns*}

test sweep-4 {the coarse row's allowed distance takes its own delay} -body {
    # coarse row at 2 MHz: 500 ns, 0.01 + (0.05 + 8 / 495) / 1 = 0.076162 uA
    set parameters [pq_model::read_parameters [case params_good.txt]]
    dict set parameters cmp_coarse_delay_t0_ns 5.0
    dict set parameters cmp_coarse_delay_q_ns_ua 8.0
    set sweep [lreplace $ideal 3 3 16.08]
    lmap value [lindex [pq_model::sweep_check $parameters $ideal $sweep 0.01 2.0] 0] {format %.6f $value}
} -result {4.000000 16.080000 16.000000 0.076162}

test sweep-bad-2 {a clock that leaves the coarse row less than its own t0} -body {
    set parameters [pq_model::read_parameters [case params_good.txt]]
    dict set parameters cmp_coarse_delay_t0_ns 12.0
    pq_model::sweep_check $parameters $ideal $ideal 0.01 100.0
} -returnCodes error -result {a 100.0 MHz clock leaves the coarse comparators 10.00 ns, less than t0 = 12.0 ns}

# the model itself refuses an incomplete parameter file
testConstraint icarus [expr {![catch {exec which iverilog vvp}]}]

test icarus-1 {pq_adc_model stops on a missing parameter} -constraints icarus -body {
    set image [file join [temporaryDirectory] pq_model_test.vvp]
    set root [file join $here ..]
    exec iverilog -g2012 -o $image [file join $root model pq_model_transfer_tb.sv] \
        [file join $root model pq_adc_model.sv] [file join $root rtl pq_ctrl.sv]
    set code [catch {exec vvp -n $image +pq_params=[case params_missing.txt] +points=11} output]
    file delete $image
    list $code [string match "*gives 34 of the 35 parameters*" $output]
} -result {1 1}

cleanupTests
