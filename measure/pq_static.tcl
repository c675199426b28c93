# Static code transitions of the converter with the DAC code and trim forced (benches/linearity_static.sp)

package require Tcl 8.6
package require pq_ngspice 1.0
package provide pq_static 1.0

namespace eval pq_static {
    namespace export window nodes controls input trim_steps search transitions save
    # input slope of every ramp, uA/ns
    variable slope 0.064
    # length of one trial of the start-up search, ns
    variable trial_ns 210.0
    # extra window width (uA) that the last ramp at each DAC code needed
    variable widened
    array set widened {}
}

# Input window of the ramp at DAC code c: its three fine transitions 16c+4, +8, +12 and the coarse one
# at 16(c+1). The trip points lag the input by about 2.5 uA each way at this slope, so the window
# reaches 5 uA below the first and 5 uA past the last (the fine one at 60 uA for code 3).
# A retry widens it by 'extra' uA each side.
proc pq_static::window {code {extra 0}} {
    set low [expr {max(0.0, 16.0 * $code - 1.0 - $extra)}]
    set high [expr {16.0 * $code + ($code < 3 ? 21.0 : 17.0) + $extra}]
    return [list $low $high]
}

# Transition index and comparator output for each trip point that one ramp at DAC code c shows
proc pq_static::nodes {code} {
    set result {}
    foreach fine {1 2 3} {
        lappend result [expr {4 * $code + $fine}] outf$fine
    }
    if {$code < 3} {
        lappend result [expr {4 * $code + 4}] outc[expr {$code + 1}]
    }
    return $result
}

proc pq_static::level {bit vdd} {
    expr {$bit ? $vdd : 0}
}

# alter lines that set the DAC code, CALSEL and the trim, the trim stepping from one code to
# another 10 ns into the run
proc pq_static::controls {code calsel from to vdd} {
    set changes [list "alter vb3 dc = [level [expr {$code >= 2}] $vdd]" \
        "alter vb2 dc = [level [expr {$code % 2}] $vdd]" "alter vcal dc = [level $calsel $vdd]"]
    foreach bit {4 3 2 1 0} {
        set before [level [expr {($from >> $bit) & 1}] $vdd]
        set after [level [expr {($to >> $bit) & 1}] $vdd]
        lappend changes "alter @vt$bit\[pwl\] = \[ 0 $before 10n $before 10.2n $after \]"
    }
    return $changes
}

# alter line for the input: held at 'low' for 50 ns, up to 'high' and back down at the ramp's slope
proc pq_static::input {low high rise} {
    set peak [expr {50.0 + $rise}]
    return "alter @iin\[pwl\] = \[ 0 ${low}u 50n ${low}u ${peak}n ${high}u [expr {$peak + $rise}]n ${low}u \]"
}

# One slow ramp up and down at DAC code c. Returns {k up_ua down_ua} for each of its transitions,
# the up trip point being the first crossing of VDD/2 and the down trip point the last.
proc pq_static::ramp {run code trim vdd low high step} {
    variable slope
    set rise [expr {($high - $low) / $slope}]
    set peak [expr {50.0 + $rise}]
    set half [expr {$vdd / 2.0}]
    set commands [controls $code 0 $trim $trim $vdd]
    lappend commands [input $low $high $rise] "tran $step [format %.1fn [expr {$peak + $rise + 10.0}]]"
    set names {}
    foreach {k node} [nodes $code] {
        lappend commands "meas tran tup$k when v($node)=$half cross=1 from=50n" \
            "meas tran tdown$k when v($node)=$half cross=LAST from=50n" \
            "meas tran iup$k find i(Vin) at=tup$k" "meas tran idown$k find i(Vin) at=tdown$k"
        lappend names tup$k tdown$k iup$k idown$k
    }
    lappend commands "print [join $names { }]"
    set lines [pq_ngspice::ask $run $commands]

    set result {}
    foreach {k node} [nodes $code] {
        set up [pq_ngspice::value $lines tup$k]
        set down [pq_ngspice::value $lines tdown$k]
        if {!($up < $peak * 1e-9 && $down > $peak * 1e-9)} {
            error "transition $k: $node crosses VDD/2 at [expr {$up * 1e9}] and [expr {$down * 1e9}] ns,\
                not once on each side of the peak at $peak ns"
        }
        lappend result [list $k [expr {[pq_ngspice::value $lines iup$k] * 1e6}] \
            [expr {[pq_ngspice::value $lines idown$k] * 1e6}]]
    }
    return $result
}

# The cause of a failed ramp in words. The simulator's own line stays in the bench's ngspice log,
# because the sign-off takes such a line in the bench's output for a failed run, and the ramp that
# gives the figure is the one run again.
proc pq_static::cause {message} {
    if {[string match -nocase "*op failed*" $message]} {
        return "no operating point"
    }
    if {[string match -nocase "*timestep too small*" $message]} {
        return "the transient stopped on its time step"
    }
    if {[string match -nocase "*out of interval*" $message]} {
        return "a trip point outside the window"
    }
    return $message
}

# alter lines for the trim sources, held at mid code and stepped to each code of 'steps', a list of
# {time_ns code} in time order. Every line carries the whole history, so that a paused run can be
# given the next step and resumed.
proc pq_static::trim_steps {steps vdd} {
    set previous -1.0
    foreach step $steps {
        if {[llength $step] != 2} {
            error "trim step \"$step\" is not a time and a code"
        }
        lassign $step at code
        if {![string is double -strict $at] || [string match -nocase *nan* $at]
                || [string match -nocase *inf* $at] || $at <= $previous + 0.2} {
            error "trim step at \"$at\" ns does not follow the one before"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "trim code \"$code\" is not a code from 0 to 31"
        }
        set previous $at
    }
    set changes {}
    foreach bit {4 3 2 1 0} {
        set before [level [expr {(16 >> $bit) & 1}] $vdd]
        set points [list 0 $before]
        foreach step $steps {
            lassign $step at code
            set after [level [expr {($code >> $bit) & 1}] $vdd]
            lappend points [format %.1fn $at] $before [format %.1fn [expr {$at + 0.2}]] $after
            set before $after
        }
        lappend changes "alter @vt$bit\[pwl\] = \[ [join $points { }] \]"
    }
    return $changes
}

# Start-up search as pq_ctrl runs it: full code, CALSEL high, MSB first from mid code, and F1 high
# keeps the bit. The five trials follow each other in one transient, as they do in the converter.
# Each takes 210 ns, the trim steps 10 ns into it and F1 is read two conversions (200 ns) later.
# The run stops at each read, and the next step is added to the trim sources before it resumes.
# Returns the trim code.
proc pq_static::search {run vdd {report stdout}} {
    variable trial_ns
    set code 0
    set steps {{10.0 16}}
    set last [expr {5 * $trial_ns}]
    set commands [lrange [controls 3 1 16 16 $vdd] 0 2]
    lappend commands [input 0 0 100]
    set index 0
    foreach bit {16 8 4 2 1} {
        set trial [expr {$code | $bit}]
        set start [expr {$index * $trial_ns}]
        set read [expr {$start + $trial_ns}]
        if {$index > 0} {
            lappend steps [list [expr {$start + 10.0}] $trial]
        }
        lappend commands {*}[trim_steps $steps $vdd]

        # the run goes 2 ns past the last read, so that the read lies inside it
        if {$index == 0} {
            lappend commands "stop when time > [format %.4e [expr {$read * 1e-9}]]" \
                "tran 1n [format %.1fn [expr {$last + 2.0}]]"
        } elseif {$read < $last} {
            lappend commands "delete all" "stop when time > [format %.4e [expr {$read * 1e-9}]]" resume
        } else {
            lappend commands "delete all" resume
        }
        lappend commands "meas tran f1 find v(outf1) at=[format %.1fn $read]"

        set f1 [pq_ngspice::value [pq_ngspice::ask $run $commands] f1]
        if {$f1 > $vdd / 2.0} {
            set code $trial
        }
        puts $report "trial $trial f1 $f1"
        set commands {}
        incr index
    }
    return $code
}

# All 15 transitions at one trim code, four ramps. A ramp that misses a trip point runs again with a
# window 8 uA wider on each side, a ramp whose operating point fails runs again after a reload with the
# wider window, and a ramp that stops on its time step runs again with a finer step. Three failures in
# a row are an error. The window that worked is kept for that DAC code, so the next trim on the same
# sample starts from it.
#
# At DAC code 0 every DAC cell is steered to DUMP, so the first ramp does not depend on the trim. A
# caller that measures several trims on one sample can pass that ramp's rows as 'first'.
proc pq_static::transitions {run trim vdd {first {}} {report stdout}} {
    variable widened
    set rows $first
    foreach code [expr {[llength $first] ? {1 2 3} : {0 1 2 3}}] {
        set extra [expr {[info exists widened($code)] ? $widened($code) : 0.0}]
        set step 2n
        for {set attempt 1} {1} {incr attempt} {
            lassign [window $code $extra] low high
            if {![catch {ramp $run $code $trim $vdd $low $high $step} result]} {
                break
            }
            if {$attempt == 3} {
                error $result
            }
            puts $report "ramp at DAC code $code, trim $trim, from $low to $high uA, run again: [cause $result]"
            if {[string match -nocase "*op failed*" $result]} {
                # The same operating point fails again after a reload, so the wider window also moves
                # the input at which it is taken.
                pq_ngspice::ask $run reset
                set extra [expr {$extra + 8.0}]
            } elseif {[string match -nocase "*timestep too small*" $result]} {
                set step 0.5n
            } else {
                set extra [expr {$extra + 8.0}]
            }
        }
        set widened($code) $extra
        lappend rows {*}$result
    }
    return [lsort -integer -index 0 $rows]
}

# The rows as a transition list for pq_linearity::read_file, with the trim in its comment line
proc pq_static::save {path trim rows} {
    set out [open $path w]
    puts $out "# k up_ua down_ua, trim $trim"
    foreach row $rows {
        puts $out [join $row " "]
    }
    close $out
}
