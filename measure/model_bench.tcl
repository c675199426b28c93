#!/usr/bin/env tclsh
# Model parameters from block decks, the model's transitions in Icarus, and both against the transistors' static transitions

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {pq_ngspice.tcl pq_static.tcl pq_linearity.tcl pq_model.tcl} {
    source [file join $root measure $file]
}

proc fail {message} {
    pq_ngspice::stop_all
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]

proc write_deck {name title fixture} {
    return [pq_ngspice::deck [file join $::dir $name.sp] $title ".include [file join $::root benches $fixture]"]
}

# 1. transistors: trim by pq_ctrl's trial sequence, then the 15 static transitions at that trim
set deck [write_deck static "model, static thresholds" linearity_static.sp]
if {[catch {
    set run [pq_ngspice::start $deck [file join $dir static.log]]
    set trim [pq_static::search $run $vdd]
    set rows [pq_static::transitions $run $trim $vdd]
    pq_ngspice::stop $run
} message]} {
    fail "static run: $message"
}
pq_static::save [file join $dir transitions_transistors.txt] $trim $rows
set transistors [pq_linearity::analyse $rows -ideal_lsb 4.0]
set transistor_trim $trim

# 2. block currents on the fixture, one ngspice process
# Each source is driven as a PWL staircase, one level per segment.
proc staircase {source levels hold edge {unit ""}} {
    set points [list 0 [lindex $levels 0]$unit]
    set index 0
    foreach previous [lrange $levels 0 end-1] value [lrange $levels 1 end] {
        set start [expr {[incr index] * $hold}]
        lappend points [format %.3fn $start] $previous$unit [format %.3fn [expr {$start + $edge}]] $value$unit
    }
    lappend points [format %.3fn [expr {[llength $levels] * $hold}]] [lindex $levels end]$unit
    return "alter @$source\[pwl\] = \[ [join $points] \]"
}

# PWL lines for the forced controls, one {code trim calsel} per segment
proc controls {states hold} {
    set b3 {}
    set b2 {}
    set cal {}
    foreach bit {4 3 2 1 0} {
        set t($bit) {}
    }
    foreach state $states {
        lassign $state code trim calsel
        lappend b3 [expr {$code >= 2 ? $::vdd : 0}]
        lappend b2 [expr {$code % 2 ? $::vdd : 0}]
        lappend cal [expr {$calsel ? $::vdd : 0}]
        foreach bit {4 3 2 1 0} {
            lappend t($bit) [expr {($trim >> $bit) & 1 ? $::vdd : 0}]
        }
    }
    set lines [list [staircase vb3 $b3 $hold 0.2] [staircase vb2 $b2 $hold 0.2] [staircase vcal $cal $hold 0.2]]
    foreach bit {4 3 2 1 0} {
        lappend lines [staircase vt$bit $t($bit) $hold 0.2]
    }
    return $lines
}

# ammeter of each column of the operating point table
set ammeters {iin_ua vin oc1 vmoc1 oc2 vmoc2 oc3 vmoc3 ores vmores rc1 vmrc1 rc2 vmrc2 rc3 vmrc3
    rf1 vmrf1 rf2 vmrf2 rf3 vmrf3 ical vmcal idac vmdac xf1 vmxf1 xf2 vmxf2 xf3 vmxf3}

proc ask_values {run commands names} {
    set values [dict create]
    for {set start 0} {$start < [llength $names]} {incr start 20} {
        lappend commands "print [join [lrange $names $start [expr {$start + 19}]] { }]"
    }
    set lines [pq_ngspice::ask $run $commands]
    foreach name $names {
        dict set values $name [pq_ngspice::value $lines $name]
    }
    return $values
}

# Operating points: zero input, residues of 2 and 14 uA at every DAC code, the B2 cell alone at a
# residue of about 8 uA over the trim range, the B3 cells, and CALSEL high with the DAC at full code.
# Each point is an operating point of its own with 60 ns of transient, and its currents are the mean
# of the last 18 ns. A staircase through the points would be cheaper, but after every DAC step the
# bank's references and the DAC take several hundred ns to settle, and no point on this list lies
# close enough to a threshold to need a ramp.
proc operating_points {run trim} {
    set states {}
    lappend states [list 0.0 0 $trim 0]
    foreach code {0 1 2 3} {
        foreach residue {2 14} {
            lappend states [list [expr {16.0 * $code + $residue}] $code $trim 0]
        }
    }
    foreach setting [lsort -unique -integer [list 0 8 16 24 31 $trim]] {
        lappend states [list [expr {8.0 + 16.0 * (0.84 + 0.01 * $setting)}] 1 $setting 0]
    }
    lappend states [list [expr {8.0 + 32.0 * (0.84 + 0.01 * $trim)}] 2 $trim 0]
    lappend states [list 0.0 3 $trim 1]

    set lines [list "[join $pq_model::point_columns { }]"]
    set drift 0.0
    foreach state $states {
        lassign $state input code setting calsel
        set commands [list [staircase iin [list [format %.4f $input]] 60.0 1.0 u]]
        lappend commands {*}[controls [list [list $code $setting $calsel]] 60.0] "tran 1n 60n"
        set names {}
        foreach {column ammeter} $::ammeters {
            lappend commands "meas tran p_$column avg i($ammeter) from=40n to=58n" \
                "meas tran q_$column avg i($ammeter) from=20n to=38n"
            lappend names p_$column q_$column
        }
        set values [ask_values $run $commands $names]
        set row [list]
        foreach column $pq_model::point_columns {
            switch -- $column {
                code { lappend row $code }
                trim { lappend row $setting }
                calsel { lappend row $calsel }
                default {
                    set now [expr {[dict get $values p_$column] * 1e6}]
                    set before [expr {[dict get $values q_$column] * 1e6}]
                    set drift [expr {max($drift, abs($now - $before))}]
                    lappend row [format %.5f $now]
                }
            }
        }
        lappend lines [join $row " "]
    }
    return [list [join $lines \n] $drift]
}

# One slow ramp at DAC code 0, up to 53 uA and down again. It runs at 'slow' uA/ns within 3 uA of
# each nominal trip (the fine ones at 4, 8 and 12 uA, the coarse ones at 16, 32 and 48 uA) and at
# 0.064 uA/ns between. Every comparator trips once each way, and its trip point is the net current
# into X, from the ammeters on both sides, when OUT crosses VDD/2.
proc ramp_trips {run trim slow} {
    set fast 0.064
    set breaks {0 1 19 29 35 45 51 53}
    set slopes [list $fast $slow $fast $slow $fast $slow $fast]
    set time 50.0
    set points [list 0 0u 50n 0u]
    foreach low [lrange $breaks 0 end-1] high [lrange $breaks 1 end] slope $slopes {
        set time [expr {$time + ($high - $low) / $slope}]
        lappend points [format %.2fn $time] ${high}u
    }
    set peak $time
    foreach high [lreverse [lrange $breaks 1 end]] low [lreverse [lrange $breaks 0 end-1]] slope [lreverse $slopes] {
        set time [expr {$time + ($high - $low) / $slope}]
        lappend points [format %.2fn $time] ${low}u
    }
    set commands [list "alter @iin\[pwl\] = \[ [join $points] \]"]
    lappend commands {*}[controls [list [list 0 $trim 0]] 1.0]
    lappend commands "tran 2n [format %.1fn [expr {$time + 20.0}]]"

    set nets {c1 {vmrc1 vmoc1} c2 {vmrc2 vmoc2} c3 {vmrc3 vmoc3} f1 {vmxf1 vmrf1} f2 {vmxf2 vmrf2} f3 {vmxf3 vmrf3}}
    set names {}
    foreach {name pair} $nets {
        lassign $pair into out_of
        set node out$name
        # OUT is high below a coarse threshold and above a fine one
        if {[string index $name 0] eq "c"} {
            lappend commands "meas tran tf_$name when v($node)=$::half fall=1 from=50n" \
                "meas tran tr_$name when v($node)=$::half rise=LAST from=50n"
        } else {
            lappend commands "meas tran tr_$name when v($node)=$::half rise=1 from=50n" \
                "meas tran tf_$name when v($node)=$::half fall=LAST from=50n"
        }
        foreach edge {r f} {
            lappend commands "meas tran a${edge}_$name find i($into) at=t${edge}_$name" \
                "meas tran b${edge}_$name find i($out_of) at=t${edge}_$name" \
                "meas tran i${edge}_$name find i(vin) at=t${edge}_$name"
            lappend names t${edge}_$name a${edge}_$name b${edge}_$name i${edge}_$name
        }
    }
    set values [ask_values $run $commands $names]

    set lines [list [join $pq_model::trip_columns " "]]
    foreach {name pair} $nets {
        set rise [dict get $values tr_$name]
        set fall [dict get $values tf_$name]
        set up [expr {[string index $name 0] eq "c" ? $fall : $rise}]
        set down [expr {[string index $name 0] eq "c" ? $rise : $fall}]
        if {!($up < $peak * 1e-9 && $down > $peak * 1e-9)} {
            error "comparator $name trips at [expr {$up * 1e9}] and [expr {$down * 1e9}] ns,\
                not once on each side of the peak at $peak ns"
        }
        set net_rise [expr {([dict get $values ar_$name] - [dict get $values br_$name]) * 1e6}]
        set net_fall [expr {([dict get $values af_$name] - [dict get $values bf_$name]) * 1e6}]
        lappend lines [format "%s %.5f %.5f" $name $net_rise $net_fall]
    }
    set f1_input [expr {([dict get $values ir_f1] + [dict get $values if_f1]) * 0.5e6}]
    return [list [join $lines \n] $f1_input]
}

# Hysteresis of F1 from a ramp at 0.002 uA/ns, about as slow as the comparator bench's, 0.6 uA
# either side of the input at which the ramp above found its trip point. The input first rests
# 100 ns below the window, so that the mirror has settled before the ramp starts.
proc slow_trip {run trim center} {
    set slope 0.002
    set low [expr {$center - 0.6}]
    set high [expr {$center + 0.6}]
    set rise [expr {($high - $low) / $slope}]
    set points [list 0 [format %.4fu $low] 100n [format %.4fu $low] [format %.2fn [expr {100.0 + $rise}]] \
        [format %.4fu $high] [format %.2fn [expr {100.0 + 2.0 * $rise}]] [format %.4fu $low]]
    set commands [list "alter @iin\[pwl\] = \[ [join $points] \]"]
    lappend commands {*}[controls [list [list 0 $trim 0]] 1.0]
    lappend commands "tran 2n [format %.1fn [expr {100.0 + 2.0 * $rise + 10.0}]]" \
        "meas tran tr when v(outf1)=$::half rise=1 from=50n" "meas tran tf when v(outf1)=$::half fall=LAST from=50n"
    foreach edge {r f} {
        lappend commands "meas tran a$edge find i(vmxf1) at=t$edge" "meas tran b$edge find i(vmrf1) at=t$edge"
    }
    set values [ask_values $run $commands {tr tf ar br af bf}]
    set peak [expr {(100.0 + $rise) * 1e-9}]
    if {!([dict get $values tr] < $peak && [dict get $values tf] > $peak)} {
        error "F1 does not trip once each way in the slow ramp from $low to $high uA"
    }
    set net_rise [expr {([dict get $values ar] - [dict get $values br]) * 1e6}]
    set net_fall [expr {([dict get $values af] - [dict get $values bf]) * 1e6}]
    return [format "f1_slow %.5f %.5f" $net_rise $net_fall]
}

# Decision delays after an overload, one case {input overload} every 160 ns with the DAC held at
# 'code'. The bench source 'source' on the comparator's X node carries the overload (uA, in the
# source's own direction) for 100 ns and steps off in 0.2 ns, while the copy and the reference stay
# on the node. The delay runs from the middle of that step to OUT at VDD/2, and the overdrive is the
# net current 40 to 49 ns after it, counted positive on the side that OUT moves to.
proc step_delays {run trim code source name into out_of edge cases} {
    set out out$name
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set period 160.0
    set overload {}
    set edges {}
    set index 0
    foreach case $cases {
        lassign $case input level
        set level [format %.4fu $level]
        set edge_time [expr {$index * $period + 100.0}]
        lappend edges $edge_time
        if {$index > 0} {
            lappend overload [format %.3fn [expr {$edge_time - 100.0}]] 0 [format %.3fn [expr {$edge_time - 99.8}]] $level
        } else {
            lappend overload 0 $level
        }
        lappend overload [format %.3fn $edge_time] $level [format %.3fn [expr {$edge_time + 0.2}]] 0
        incr index
    }
    set commands [list [staircase iin [lmap case $cases {format %.4f [lindex $case 0]}] $period 1.0 u] \
        "alter @$source\[pwl\] = \[ [join $overload] \]"]
    lappend commands {*}[controls [list [list $code $trim 0]] 1.0]
    lappend commands "tran 0.1n [format %.1fn [expr {[llength $cases] * $period}]]"
    set names {}
    set index 0
    foreach edge_time $edges {
        lappend commands "meas tran h$index find v($out) at=[expr {$edge_time - 1}]n" \
            "meas tran d$index when v($out)=$::half $edge=1 from=${edge_time}n to=[expr {$edge_time + 50}]n" \
            "meas tran x$index avg i($into) from=[expr {$edge_time + 40}]n to=[expr {$edge_time + 49}]n" \
            "meas tran r$index avg i($out_of) from=[expr {$edge_time + 40}]n to=[expr {$edge_time + 49}]n"
        lappend names h$index d$index x$index r$index
        incr index
    }
    set values [ask_values $run $commands $names]
    pq_ngspice::ask $run [list "alter @$source\[pwl\] = \[ 0 0 1n 0 \]"]

    set lines [list [join $pq_model::delay_columns " "]]
    set index 0
    foreach edge_time $edges {
        set before [dict get $values h$index]
        if {$edge eq "rise" ? $before > $::half : $before < $::half} {
            error "[string toupper $out] is not [expr {$edge eq "rise" ? "low" : "high"}] under the overload\
                before the step at $edge_time ns"
        }
        set overdrive [expr {$sign * ([dict get $values x$index] - [dict get $values r$index]) * 1e6}]
        set delay [expr {[dict get $values d$index] * 1e9 - $edge_time - 0.1}]
        lappend lines [format "%.5f %.4f" $overdrive $delay]
        incr index
    }
    return [join $lines \n]
}

# F1 after the worst overload that a conversion leaves it (+66 uA), for overdrives aimed at 1, 2
# and 4 uA. The DAC is held at full code, so that its residue is static, and the inputs come from a
# line through F1's net current at the two code 3 operating points.
proc decision_delays {run trim points} {
    set rows [lmap row $points {expr {[dict get $row code] == 3 && [dict get $row calsel] < 0.5 ? $row : [continue]}}]
    lassign [pq_model::fit [pq_model::column $rows iin_ua] \
        [lmap row $rows {expr {[dict get $row xf1] - [dict get $row rf1]}}] "F1 net current at code 3"] slope intercept
    if {$slope <= 0} {
        error "F1's net current does not rise with the input at code 3"
    }
    set cases [lmap overdrive {1 2 4} {list [expr {(-$overdrive - $intercept) / $slope}] 66}]
    return [step_delays $run $trim 3 istep f1 vmxf1 vmrf1 fall $cases]
}

# C3, the slowest of the coarse row, after the overload that 64 uA of input leaves on its X node,
# for overdrives aimed at 1, 2 and 4 uA. The DAC is on DUMP, as in the coarse phase. The inputs
# and the sink come from a line through C3's net current at DAC codes 2 and 3, whose inputs (34 to
# 62 uA) bracket its trip, and the sink makes up the difference between the net current at the
# case's input and at 64 uA.
proc coarse_delays {run trim points} {
    set rows [lmap row $points {expr {[dict get $row code] in {2 3} && [dict get $row calsel] < 0.5 ? $row : [continue]}}]
    lassign [pq_model::fit [pq_model::column $rows iin_ua] \
        [lmap row $rows {expr {[dict get $row rc3] - [dict get $row oc3]}}] "C3 net current at codes 2 and 3"] slope intercept
    if {$slope >= 0} {
        error "C3's net current does not fall with the input at codes 2 and 3"
    }
    set cases [lmap overdrive {1 2 4} {
        set input [expr {($overdrive - $intercept) / $slope}]
        list $input [expr {$slope * ($input - 64.0)}]
    }]
    return [step_delays $run $trim 0 istepc3 c3 vmrc3 vmoc3 rise $cases]
}

proc save_text {name text} {
    set path [file join $::dir $name]
    set out [open $path w]
    puts $out $text
    close $out
    return $path
}

set deck [write_deck blocks "model, block currents" model_fixture.sp]
if {[catch {
    set run [pq_ngspice::start $deck [file join $dir blocks.log]]
    pq_ngspice::ask $run [list "save vin#branch vmoc1#branch vmoc2#branch vmoc3#branch vmores#branch\
        vmrc1#branch vmrc2#branch vmrc3#branch vmrf1#branch vmrf2#branch vmrf3#branch vmcal#branch\
        vmdac#branch vmxf1#branch vmxf2#branch vmxf3#branch v(outc1) v(outc2) v(outc3) v(outf1) v(outf2) v(outf3)"]
    lassign [operating_points $run $transistor_trim] text drift
    set points_file [save_text model_points.txt $text]
    set points [pq_model::read_table $points_file $pq_model::point_columns]
    lassign [ramp_trips $run $transistor_trim 0.032] trips center
    set trips_file [save_text model_trips.txt "$trips\n[slow_trip $run $transistor_trim $center]"]
    set delays_file [save_text model_delays.txt [decision_delays $run $transistor_trim $points]]
    set coarse_file [save_text model_coarse_delays.txt [coarse_delays $run $transistor_trim $points]]
    pq_ngspice::stop $run
} message]} {
    fail "block run: $message"
}
puts "settling_drift_ua = [format %.4f $drift]"

if {[catch {
    set trips [pq_model::read_table $trips_file $pq_model::trip_columns comparator]
    set delays [pq_model::read_table $delays_file $pq_model::delay_columns]
    set coarse_delays [pq_model::read_table $coarse_file $pq_model::delay_columns]
    lassign [pq_model::extract $points $trips $delays $coarse_delays] parameters residuals
} message]} {
    fail "parameters: $message"
}
set parameter_file [save_text model_params.txt [pq_model::format_parameters $parameters]]
foreach name $pq_model::names {
    puts "param_$name = [format %.6f [dict get $parameters $name]]"
}
dict for {name value} $residuals {
    puts "fit residual $name [format %.4f $value]"
}

# 3. the model in Icarus: calibration, transitions and a sweep at 2 MHz, where the comparators'
# delay moves the swept transitions by a few nA only
set image [file join $dir pq_model_transfer.vvp]
set sources [lmap file {model/pq_model_transfer_tb.sv model/pq_adc_model.sv rtl/pq_ctrl.sv} {file join $root $file}]
set clock 2.0
set step_points 6601
if {[catch {
    exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1
    set text [exec vvp -n $image +pq_params=$parameter_file +clock_mhz=$clock +points=$step_points +top_ua=66 2>@1]
} message]} {
    fail "Icarus: $message"
}
save_text model_run.log $text
if {[catch {
    set model [pq_model::parse_model $text]
} message]} {
    fail $message
}

# 4. model against transistors
set model_rows {}
set k 0
foreach value [dict get $model transitions] {
    lappend model_rows [list [incr k] $value $value]
}
if {[catch {
    set comparison [pq_model::compare [dict get $model transitions] [dict get $transistors thresholds]]
    set model_linearity [pq_linearity::analyse $model_rows -ideal_lsb 4.0]
    set misses [pq_model::sweep_check $parameters [dict get $model transitions] [dict get $model sweep] \
        [dict get $model sweep_step_ua] [dict get $model sweep_clock_mhz]]
} message]} {
    fail "comparison: $message"
}

puts "transition  model_ua  transistors_ua  error_lsb  swept_ua"
set k 0
foreach m [dict get $model transitions] t [dict get $transistors thresholds] e [dict get $comparison errors] \
        s [dict get $model sweep] {
    puts [format "%10d  %8.3f  %14.3f  %9.4f  %8s" [incr k] $m $t $e $s]
}
foreach miss $misses {
    lassign $miss k swept static allowed
    puts "sweep disagrees at transition $k: swept $swept uA, static [format %.4f $static] uA, allowed [format %.4f $allowed] uA"
}
puts "model_trim = [dict get $model model_trim]"
puts "transistor_trim = $transistor_trim"
puts "model_cal_fail = [dict get $model model_cal_fail]"
puts "model_calibration_cycles = [dict get $model model_calibration_cycles]"
puts "sweep_disagreements = [llength $misses]"
puts "sweep_decreasing = [dict get $model sweep_decreasing]"
puts "transistor_dnl_lsb = [format %.4f [dict get $transistors dnl_max]]"
puts "transistor_inl_lsb = [format %.4f [dict get $transistors inl_max]]"
puts "dnl_lsb = [format %.4f [dict get $model_linearity dnl_max]]"
puts "inl_lsb = [format %.4f [dict get $model_linearity inl_max]]"
puts "gain_error_lsb = [format %.4f [dict get $model model_gain_error_lsb]]"
puts "transition_error_k = [dict get $comparison worst_k]"
puts "transition_error_lsb = [format %.4f [dict get $comparison max_lsb]]"
