#!/usr/bin/env tclsh
# Codes at speed after the converter's own calibration, against static thresholds at the trim it finds

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {pq_ngspice.tcl pq_static.tcl pq_linearity.tcl pq_steps.tcl} {
    source [file join $root measure $file]
}

proc fail {message} {
    pq_ngspice::stop_all
    puts stderr "steps: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_FCLK_MHZ PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set fclk $::env(SIGNOFF_FCLK_MHZ)
if {![string is double -strict $fclk] || $fclk <= 0} {
    fail "fclk_mhz \"$fclk\" is not a clock frequency"
}
set vvp [file join $root build pq_ctrl.vvp]
if {![file exists $vvp]} {
    fail "$vvp is missing, run make logic first"
}

# timing in ns, as benches/converter_fixture.sp computes it; the calibration run checks the reset release
set tclk [expr {1000.0 / $fclk}]
set tconv [expr {2.0 * $tclk}]
set trst [expr {300.0 + (floor(2.2 * $fclk + 0.01) + 0.2) * $tclk}]
set half [expr {$vdd / 2.0}]

# pq_logic with the Icarus image named by its path
set in [open [file join $root analog pq_logic_cosim.sp]]
set text [read $in]
close $in
set out [open [file join $dir logic.sp] w]
puts -nonewline $out [string map [list {$ROOT} $root] $text]
close $out

proc write_deck {name title body} {
    return [pq_ngspice::deck [file join $::dir $name.sp] $title $body]
}

proc converter_deck {name title source} {
    set body [join [list ".include [file join $::root analog pq_adc.sp]" \
        ".include [file join $::dir logic.sp]" ".param fclk=${::fclk}e6" \
        ".include [file join $::root benches converter_fixture.sp]" $source] \n]
    return [write_deck $name $title $body]
}

# Calibration state from a converter run: CAL_DONE, the first SOC after it, trim code, CAL_FAIL
proc calibration {run stop} {
    set at [format %.3fn [expr {$stop - 2.0}]]
    set commands [list "meas tran tcal when v(cal_done)=$::half rise=1" \
        "meas tran tsoc0 when v(soc)=$::half rise=1 from=tcal" \
        "meas tran failed find v(cal_fail) at=$at" \
        "meas tran trel when v(rst_n)=$::half rise=1"]
    set names {tcal tsoc0 failed trel}
    foreach bit {4 3 2 1 0} {
        lappend commands "meas tran mt$bit find v(xadc.t$bit) at=$at"
        lappend names mt$bit
    }
    lappend commands "print [join $names { }]"
    set lines [pq_ngspice::ask $run $commands]
    set trim 0
    foreach bit {4 3 2 1 0} {
        set trim [expr {2 * $trim + ([pq_ngspice::value $lines mt$bit] > $::half)}]
    }
    return [dict create tcal [expr {[pq_ngspice::value $lines tcal] * 1e9}] \
        tsoc0 [expr {[pq_ngspice::value $lines tsoc0] * 1e9}] trim $trim \
        release [expr {[pq_ngspice::value $lines trel] * 1e9}] \
        failed [expr {[pq_ngspice::value $lines failed] > $::half}]]
}

# An interactive save takes a branch current by its vector name, not as i(Vin).
set saved "save v(vdd) v(rst_n) v(soc) v(valid) v(cal_done) v(cal_fail) v(d3) v(d2) v(d1) v(d0) vin#branch\
    v(xadc.t4) v(xadc.t3) v(xadc.t2) v(xadc.t1) v(xadc.t0)"

# 1. static thresholds, DAC forced, slow ramps up and down, at the trim that pq_ctrl's trial
# sequence finds on the static deck. The run stays open, so that the thresholds can be measured
# again on the same sample if the converter's own calibration finds another trim.
set deck [write_deck static "steps, static thresholds" \
    ".include [file join $root benches linearity_static.sp]"]
proc measure_static {trim} {
    set rows [pq_static::transitions $::static_run $trim $::vdd]
    pq_static::save [file join $::dir transitions.txt] $trim $rows
    return [pq_linearity::analyse $rows -ideal_lsb 4.0]
}
if {[catch {
    set static_run [pq_ngspice::start $deck [file join $dir static.log]]
    set trim [pq_static::search $static_run $vdd]
    set static [measure_static $trim]
} message]} {
    fail "static run: $message"
}
puts "static_trim_code = $trim"

# First SOC after calibration: the search and the dropped conversion take 27 clock periods from the
# rising edge that releases reset, and SOC follows that edge by 1.24 ns (half the clock's rise and the
# bridges' delays, which come from the slow Liberty at every corner). The cases run checks it.
set tsoc0 [expr {300.0 + (floor(2.2 * $fclk + 0.01) + 27) * $tclk + 1.24}]

# 2. the cases, one conversion each after the converter's own calibration, the input stepped over
# 1 ns at the start of each SOC. d_cosim runs once a process, so each try is a run of its own.
proc run_cases {name thresholds} {
    set inputs {}
    foreach pair [pq_steps::cases $thresholds] {
        lappend inputs {*}$pair
    }
    set points [list 0 0]
    set previous 0.0
    set index 0
    foreach input $inputs {
        set start [expr {$::tsoc0 + $index * $::tconv}]
        lappend points [format %.3fn $start] [format %.4fu $previous] \
            [format %.3fn [expr {$start + 1.0}]] [format %.4fu $input]
        set previous $input
        incr index
    }
    set count [llength $inputs]
    set stop [expr {$::tsoc0 + $count * $::tconv}]
    set source "Iin aux iin_src pwl("
    foreach {time value} $points {
        append source "\n+ $time $value"
    }
    append source ")"

    # ngspice lowers trtol from 7 to 1 in any circuit with XSPICE devices (here the bridges and
    # d_cosim). xtrtol keeps the analog default, which saves about a quarter of the run and gave the
    # same codes, case by case, at 20 MHz at tt and ss_hot. At 40 MHz one conversion that was
    # already wrong reads another wrong code.
    set run [pq_ngspice::start [converter_deck $name "steps, cases" $source] [file join $::dir $name.log]]
    pq_ngspice::ask $run [list $::saved "set xtrtol=7" "tran 0.1n [format %.3fn $stop] 0 1n"]
    set cal [calibration $run $stop]
    if {abs([dict get $cal release] - $::trst - 0.1) > 0.05} {
        error "reset released at [dict get $cal release] ns, not at $::trst ns as this bench assumes"
    }
    if {abs([dict get $cal tsoc0] - $::tsoc0) > 1.0} {
        error "first SOC after calibration at [dict get $cal tsoc0] ns, not at $::tsoc0 ns as the cases assume"
    }
    set conversions {}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$::tsoc0 + $index * $::tconv}]
        set first [format %.3fn [expr {$start + 2.0}]]
        set last [format %.3fn [expr {$start + $::tconv - 2.0}]]
        set read [format %.3fn [expr {$start + 1.8 * $::tclk}]]
        # measure names must not shadow the node vectors they read
        set commands [list "meas tran msoc find v(soc) at=$first" "meas tran mia find i(Vin) at=$first" \
            "meas tran mib find i(Vin) at=$last" "meas tran mvalid find v(valid) at=$read"]
        foreach bit {3 2 1 0} {
            lappend commands "meas tran md$bit find v(d$bit) at=$read"
        }
        lappend commands "print msoc mia mib mvalid md3 md2 md1 md0"
        set lines [pq_ngspice::ask $run $commands]
        set levels [lmap bit {3 2 1 0} {pq_ngspice::value $lines md$bit}]
        set ia [pq_ngspice::value $lines mia]
        set ib [pq_ngspice::value $lines mib]
        set aligned [expr {[pq_ngspice::value $lines msoc] > $::half && abs($ib - $ia) < 0.1e-6}]
        lappend conversions [list [lindex $inputs $index] [pq_steps::code $levels $::vdd] \
            [expr {[pq_ngspice::value $lines mvalid] > $::half}] $aligned]
    }
    pq_ngspice::stop $run
    return [list $cal $conversions]
}

# The cases must sit beside the thresholds at the converter's own trim. If its calibration finds
# another code than the static deck's search, the thresholds are measured again at that code on the
# same sample and the cases run once more.
set thresholds [dict get $static thresholds]
if {[catch {
    lassign [run_cases cases $thresholds] cal conversions
    if {[dict get $cal trim] != $trim} {
        puts "converter trim [dict get $cal trim] differs from the static search's $trim, cases run again"
        set trim [dict get $cal trim]
        set static [measure_static $trim]
        set thresholds [dict get $static thresholds]
        lassign [run_cases cases_again $thresholds] cal conversions
        if {[dict get $cal trim] != $trim} {
            error "the converter's calibration found [dict get $cal trim], then $trim, on one sample"
        }
    }
    pq_ngspice::stop $static_run
} message]} {
    fail "cases run: $message"
}
puts "trim_code = $trim"
puts "cal_fail = [dict get $cal failed]"
puts "first_soc_ns = [format %.3f [dict get $cal tsoc0]]"
puts "static thresholds (uA): [join [lmap value $thresholds {format %.3f $value}] { }]"
puts "static_dnl_lsb = [format %.4f [dict get $static dnl_max]]"
puts "updown_spread_ua = [format %.4f [dict get $static hysteresis_max]]"
set count [llength $conversions]

lassign [pq_steps::check $thresholds $conversions] errors lines

# every conversion, for the datasheet's plot of the codes beside a transition
set out [open [file join $dir conversions.txt] w]
puts $out "# index input_ua previous_ua code static_code, trim $trim"
set previous 0.0
set index 0
foreach conversion $conversions {
    lassign $conversion input code
    puts $out [format "%d %.4f %.4f %d %d" $index $input $previous $code \
        [pq_steps::expected $thresholds $input]]
    set previous $input
    incr index
}
close $out
foreach line $lines {
    puts $line
}
puts "conversions = $count"
puts "code_errors = $errors"
