# tcltest cases for pq_steps (case list, static codes, wrong-code count), pq_static's ramp windows and start-up search

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure pq_ngspice.tcl]
source [file join $here .. measure pq_static.tcl]
source [file join $here .. measure pq_linearity.tcl]
source [file join $here .. measure pq_steps.tcl]

# thresholds from a transition list in cases/ (k up down, mean of the two)
proc thresholds_of {name} {
    set channel [open [file join $::here cases $name]]
    set result {}
    foreach line [split [read $channel] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line ne ""} {
            lassign $line k up down
            lappend result [expr {($up + $down) / 2.0}]
        }
    }
    close $channel
    return $result
}

set ideal [thresholds_of ideal.txt]
# transition 5 below transition 4 (a coarse boundary that folds back by 0.6 uA)
set folded [lreplace $ideal 4 4 15.4]

# case list
test cases-1 {64 pairs: 60 around the thresholds and the four full-scale steps} -body {
    llength [pq_steps::cases $ideal]
} -result 64

test cases-2 {2 uA below and above the first threshold, after 70 uA and after 0 uA} -body {
    lrange [pq_steps::cases $ideal] 0 3
} -result {{70.0 2.0} {70.0 6.0} {0.0 2.0} {0.0 6.0}}

test cases-3 {cases follow each threshold, not the ideal one} -body {
    lrange [pq_steps::cases [lreplace $ideal 6 6 29.5]] 24 27
} -result {{70.0 27.5} {70.0 31.5} {0.0 27.5} {0.0 31.5}}

test cases-4 {full-scale steps close the list} -body {
    lrange [pq_steps::cases $ideal] end-3 end
} -result {{64.0 14.0} {0.0 18.0} {0.0 50.0} {70.0 46.0}}

test cases-5 {a list of 14 thresholds is refused} -body {
    pq_steps::cases [lrange $ideal 0 13]
} -returnCodes error -match glob -result {expected 15 thresholds*}

# static code
test expected-1 {codes at and around the ideal thresholds} -body {
    lmap input {0.0 2.0 4.0 6.0 18.0 46.0 50.0 61.9 62.0 70.0} {pq_steps::expected $ideal $input}
} -result {0 0 0 1 4 11 12 15 15 15}

test expected-2 {a threshold that folds back is still counted once, in either order} -body {
    list [pq_steps::expected $folded 15.7] [pq_steps::expected [lreverse $folded] 15.7] \
        [pq_steps::expected $folded 15.2]
} -result {4 4 3}

test expected-3 {a garbled threshold is an error} -body {
    pq_steps::expected [lreplace $ideal 3 3 abc] 20.0
} -returnCodes error -match glob -result *

# output code from D3..D0
test code-1 {levels are read MSB first} -body {
    list [pq_steps::code {1.2 0 1.2 0} 1.2] [pq_steps::code {0 0 0 1.2} 1.2] \
        [pq_steps::code {1.2 0 0 0} 1.2] [pq_steps::code {0.02 1.19 1.18 0.01} 1.2]
} -result {10 1 8 6}

test code-2 {a level near VDD/2 is no code} -body {
    list [pq_steps::code {1.2 0.6 0 0} 1.2] [pq_steps::code {1.08 0.6 0 0} 1.08]
} -result {-1 -1}

test code-3 {three levels are refused} -body {
    pq_steps::code {1.2 0 0} 1.2
} -returnCodes error -match glob -result {expected the levels*}

test code-4 {a garbled level is refused} -body {
    pq_steps::code {1.2 0 x 0} 1.2
} -returnCodes error -match glob -result {"x" is not a level}

# wrong-code count
test check-1 {right codes give no error} -body {
    pq_steps::check $ideal {{70.0 15 1 1} {2.0 0 1 1} {0.0 0 1 1} {6.0 1 1 1} {64.0 15 1 1} {14.0 3 1 1}}
} -result {0 {}}

test check-2 {each kind of fault counts once per conversion} -body {
    lindex [pq_steps::check $ideal {{70.0 15 1 1} {2.0 1 1 1} {6.0 1 0 1} {10.0 2 1 0} {14.0 2 0 0}}] 0
} -result 4

test check-3 {the line names the conversion, its input and both codes} -body {
    lindex [pq_steps::check $ideal {{70.0 15 1 1} {6.0 0 1 1}}] 1
} -result {{conversion 1 at 6.000 uA: code 0, static code 1}}

test check-4 {the count does not depend on where the wrong code stands} -body {
    set conversions {{70.0 15 1 1} {2.0 0 1 1} {0.0 0 1 1} {6.0 2 1 1}}
    list [lindex [pq_steps::check $ideal $conversions] 0] \
        [lindex [pq_steps::check $ideal [lreverse $conversions]] 0]
} -result {1 1}

test check-5 {a code one off in either direction is wrong} -body {
    list [lindex [pq_steps::check $ideal {{18.0 3 1 1}}] 0] [lindex [pq_steps::check $ideal {{18.0 5 1 1}}] 0]
} -result {1 1}

test check-6 {no conversions is an error} -body {
    pq_steps::check $ideal {}
} -returnCodes error -match glob -result {no conversions*}

test check-7 {a short threshold list is an error} -body {
    pq_steps::check [lrange $ideal 1 end] {{2.0 0 1 1}}
} -returnCodes error -match glob -result {expected 15 thresholds*}

# ramp windows of the static bench
test window-1 {each window holds its four transitions with room for the ramp's lag} -body {
    lmap code {0 1 2 3} {pq_static::window $code}
} -result {{0.0 21.0} {15.0 37.0} {31.0 53.0} {47.0 65.0}}

test window-2 {a retry widens the window on both sides, never below 0 uA} -body {
    list [pq_static::window 2 8.0] [pq_static::window 0 8.0]
} -result {{23.0 61.0} {0.0 29.0}}

test controls-1 {full code with CALSEL, trim stepping from 16 to 13, bit by bit} -body {
    pq_static::controls 3 1 16 13 1.2
} -result {{alter vb3 dc = 1.2} {alter vb2 dc = 1.2} {alter vcal dc = 1.2} {alter @vt4[pwl] = [ 0 1.2 10n 1.2 10.2n 0 ]} {alter @vt3[pwl] = [ 0 0 10n 0 10.2n 1.2 ]} {alter @vt2[pwl] = [ 0 0 10n 0 10.2n 1.2 ]} {alter @vt1[pwl] = [ 0 0 10n 0 10.2n 0 ]} {alter @vt0[pwl] = [ 0 0 10n 0 10.2n 1.2 ]}}

test controls-2 {DAC code 2 is B3 alone, code 1 is B2 alone} -body {
    list [lrange [pq_static::controls 2 0 13 13 1.08] 0 2] [lrange [pq_static::controls 1 0 13 13 1.08] 0 1]
} -result {{{alter vb3 dc = 1.08} {alter vb2 dc = 0} {alter vcal dc = 0}} {{alter vb3 dc = 0} {alter vb2 dc = 1.08}}}

test input-1 {the input ramp peaks one rise time after its 50 ns hold and returns} -body {
    pq_static::input 31.0 53.0 343.75
} -result {alter @iin[pwl] = [ 0 31.0u 50n 31.0u 393.75n 53.0u 737.5n 31.0u ]}

test nodes-1 {a ramp reads the three fine outputs and the next coarse one, the last one no coarse} -body {
    list [pq_static::nodes 0] [pq_static::nodes 3]
} -result {{1 outf1 2 outf2 3 outf3 4 outc1} {13 outf1 14 outf2 15 outf3}}

# ramp sequence, with the simulator replaced by ideal trip points 1 uA either side of 4k uA. The
# fake fails a ramp at DAC code 3 whose window ends below 'reach' uA, as a trip point beyond the
# window does, and a ramp with the 2 ns step when 'stiff' is set, as a time-step failure does.
proc fake_ramps {reach {stiff 0}} {
    set ::ramps {}
    array unset ::pq_static::widened
    proc pq_static::ramp {run code trim vdd low high step} [string map [list @reach@ $reach @stiff@ $stiff] {
        lappend ::ramps [list $code $low $high $step]
        if {$code == 3 && $high < @reach@} {
            error "transition 15: outf3 crosses VDD/2 after the peak"
        }
        if {$code == 3 && @stiff@ && $step eq "2n"} {
            error "doAnalyses: TRAN:  Timestep too small"
        }
        set rows {}
        foreach {k node} [pq_static::nodes $code] {
            lappend rows [list $k [expr {4.0 * $k + 1.0}] [expr {4.0 * $k - 1.0}]]
        }
        return $rows
    }]
}

proc quiet {} {
    return [open /dev/null w]
}

test ramps-1 {four ramps give the 15 transitions in order} -body {
    fake_ramps 0
    set rows [pq_static::transitions run 13 1.2 {} [quiet]]
    list [llength $rows] [lindex $rows 0] [lindex $rows end] [lmap ramp $::ramps {lindex $ramp 0}]
} -result {15 {1 5.0 3.0} {15 61.0 59.0} {0 1 2 3}}

test ramps-2 {given the DAC code 0 rows, that ramp is not run again} -body {
    fake_ramps 0
    set first {{1 5.5 3.5} {2 9.0 7.0} {3 13.0 11.0} {4 17.0 15.0}}
    set rows [pq_static::transitions run 13 1.2 $first [quiet]]
    list [lindex $rows 0] [llength $rows] [lmap ramp $::ramps {lindex $ramp 0}]
} -result {{1 5.5 3.5} 15 {1 2 3}}

test ramps-3 {a trip point beyond the window widens it by 8 uA each side} -body {
    fake_ramps 70.0
    set rows [pq_static::transitions run 13 1.2 {} [quiet]]
    list [llength $rows] [lrange $::ramps end-1 end]
} -result {15 {{3 47.0 65.0 2n} {3 39.0 73.0 2n}}}

test ramps-4 {twice beyond the window widens it twice} -body {
    fake_ramps 80.0
    set rows [pq_static::transitions run 13 1.2 {} [quiet]]
    list [llength $rows] [lrange $::ramps end-2 end]
} -result {15 {{3 47.0 65.0 2n} {3 39.0 73.0 2n} {3 31.0 81.0 2n}}}

test ramps-5 {the next trim starts from the widened window} -body {
    fake_ramps 70.0
    pq_static::transitions run 13 1.2 {} [quiet]
    set ::ramps {}
    pq_static::transitions run 14 1.2 {} [quiet]
    lindex $::ramps end
} -result {3 39.0 73.0 2n}

test ramps-6 {a time-step failure runs the same window with a finer step} -body {
    fake_ramps 0 1
    set rows [pq_static::transitions run 13 1.2 {} [quiet]]
    list [llength $rows] [lrange $::ramps end-1 end]
} -result {15 {{3 47.0 65.0 2n} {3 47.0 65.0 0.5n}}}

test ramps-8 {a failed operating point reloads the circuit and widens the window} -body {
    fake_ramps 0
    set ::asked {}
    proc pq_ngspice::ask {run commands} {
        lappend ::asked $commands
        return {}
    }
    proc pq_static::ramp {run code trim vdd low high step} {
        lappend ::ramps [list $code $low $high $step]
        if {$code == 2 && $low > 30.0} {
            error "ngspice: Error: Transient op failed, timestep too small"
        }
        set rows {}
        foreach {k node} [pq_static::nodes $code] {
            lappend rows [list $k [expr {4.0 * $k + 1.0}] [expr {4.0 * $k - 1.0}]]
        }
        return $rows
    }
    set rows [pq_static::transitions run 13 1.2 {} [quiet]]
    list [llength $rows] [lrange $::ramps 2 3] $::asked
} -result {15 {{2 31.0 53.0 2n} {2 23.0 61.0 2n}} reset}

test ramps-7 {a ramp that fails three times is an error, not a missing transition} -body {
    fake_ramps 90.0
    pq_static::transitions run 13 1.2 {} [quiet]
} -returnCodes error -result {transition 15: outf3 crosses VDD/2 after the peak}

test cause-1 {a failed ramp is reported in words, a bench message as it is} -body {
    lmap message {{ngspice: Error: Transient op failed, timestep too small}
        {ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.08486e-07}
        {ngspice: Error: measure  tup15  when(WHEN) : out of interval}
        {transition 15: outf3 crosses VDD/2 after the peak}} {pq_static::cause $message}
} -result {{no operating point} {the transient stopped on its time step} {a trip point outside the window} {transition 15: outf3 crosses VDD/2 after the peak}}

# start-up search, with the simulator replaced by F1 levels read from a list, one a trial
proc fake_search {levels} {
    set ::levels $levels
    set ::asked {}
    proc pq_ngspice::ask {run commands} {
        lappend ::asked $commands
        set level [lindex $::levels 0]
        set ::levels [lrange $::levels 1 end]
        if {$level eq ""} {
            return {}
        }
        return [list "f1 = $level"]
    }
}

test trim-1 {the trim sources hold mid code, then step bit by bit 10 ns into each trial} -body {
    pq_static::trim_steps {{10.0 16} {220.0 8} {430.0 12}} 1.2
} -result {{alter @vt4[pwl] = [ 0 1.2 10.0n 1.2 10.2n 1.2 220.0n 1.2 220.2n 0 430.0n 0 430.2n 0 ]} {alter @vt3[pwl] = [ 0 0 10.0n 0 10.2n 0 220.0n 0 220.2n 1.2 430.0n 1.2 430.2n 1.2 ]} {alter @vt2[pwl] = [ 0 0 10.0n 0 10.2n 0 220.0n 0 220.2n 0 430.0n 0 430.2n 1.2 ]} {alter @vt1[pwl] = [ 0 0 10.0n 0 10.2n 0 220.0n 0 220.2n 0 430.0n 0 430.2n 0 ]} {alter @vt0[pwl] = [ 0 0 10.0n 0 10.2n 0 220.0n 0 220.2n 0 430.0n 0 430.2n 0 ]}}

test trim-2 {steps out of time order, a code past 31 and a garbled step are refused} -body {
    lmap steps {{{220.0 8} {10.0 16}} {{10.0 32}} {{10.0 16} {nan 8}} {{10.0}}} {
        catch {pq_static::trim_steps $steps 1.2} message
        set message
    }
} -result {{trim step at "10.0" ns does not follow the one before} {trim code "32" is not a code from 0 to 31} {trim step at "nan" ns does not follow the one before} {trim step "10.0" is not a time and a code}}

test search-1 {F1 low, high, high, low, low ends at 12 after trials 16, 8, 12, 14, 13} -body {
    fake_search {0.0 1.2 1.2 0.0 0.0}
    set channel [open /dev/null w]
    set code [pq_static::search run 1.2 $channel]
    close $channel
    list $code [lmap commands $::asked {lindex [regexp -inline {@vt4\[pwl\] = \[([^]]*)\]} [join $commands \n]] 1}]
} -result {12 {{ 0 1.2 10.0n 1.2 10.2n 1.2 } { 0 1.2 10.0n 1.2 10.2n 1.2 220.0n 1.2 220.2n 0 } { 0 1.2 10.0n 1.2 10.2n 1.2 220.0n 1.2 220.2n 0 430.0n 0 430.2n 0 } { 0 1.2 10.0n 1.2 10.2n 1.2 220.0n 1.2 220.2n 0 430.0n 0 430.2n 0 640.0n 0 640.2n 0 } { 0 1.2 10.0n 1.2 10.2n 1.2 220.0n 1.2 220.2n 0 430.0n 0 430.2n 0 640.0n 0 640.2n 0 850.0n 0 850.2n 0 }}}

test search-2 {F1 high on every trial gives 31, low on every trial gives 0} -body {
    set channel [open /dev/null w]
    fake_search {1.2 1.2 1.2 1.2 1.2}
    set high [pq_static::search run 1.2 $channel]
    fake_search {0.0 0.0 0.0 0.0 0.0}
    set low [pq_static::search run 1.2 $channel]
    close $channel
    list $high $low
} -result {31 0}

test search-3 {one transient: started once, stopped at each read, resumed to its end, reads at 210 ns steps} -body {
    fake_search {0.0 1.2 1.2 0.0 0.0}
    set channel [open /dev/null w]
    pq_static::search run 1.08 $channel
    close $channel
    lmap commands $::asked {
        list [lsearch -inline -glob $commands "tran *"] [lsearch -all -inline -regexp $commands {^(stop|resume|delete)}] \
            [lindex $commands end]
    }
} -result {{{tran 1n 1052.0n} {{stop when time > 2.1000e-07}} {meas tran f1 find v(outf1) at=210.0n}} {{} {{delete all} {stop when time > 4.2000e-07} resume} {meas tran f1 find v(outf1) at=420.0n}} {{} {{delete all} {stop when time > 6.3000e-07} resume} {meas tran f1 find v(outf1) at=630.0n}} {{} {{delete all} {stop when time > 8.4000e-07} resume} {meas tran f1 find v(outf1) at=840.0n}} {{} {{delete all} resume} {meas tran f1 find v(outf1) at=1050.0n}}}

test search-4 {a trial that prints no F1, or a garbled one, is an error} -body {
    set channel [open /dev/null w]
    fake_search {0.0 1.2 {}}
    set missing [catch {pq_static::search run 1.2 $channel} first]
    fake_search {0.0 nan}
    set garbled [catch {pq_static::search run 1.2 $channel} second]
    close $channel
    list $missing $first $garbled $second
} -result {1 {ngspice printed no value for f1} 1 {ngspice printed no value for f1}}

test save-1 {saved rows read back as the same transition list} -setup {
    source [file join $here .. measure pq_linearity.tcl]
    set path [makeFile {} saved_transitions.txt]
} -body {
    set rows {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend rows [list $k [expr {4.0 * $k + 1.0}] [expr {4.0 * $k - 1.0}]]
    }
    pq_static::save $path 13 [lreverse $rows]
    list [expr {[pq_linearity::read_file $path] eq $rows}] [string match "# *trim 13" [lindex [split [viewFile $path] \n] 0]]
} -cleanup {
    removeFile saved_transitions.txt
} -result {1 1}

# ngspice output
test value-1 {a printed value is found, a missing or non-numeric one is an error} -body {
    set lines {{f1 = 1.2e+00} {x = nan}}
    list [pq_ngspice::value $lines f1] [catch {pq_ngspice::value $lines g}] [catch {pq_ngspice::value $lines x}]
} -result {1.2e+00 1 1}

test failure-1 {simulator errors are recognised} -body {
    lmap line {{Error: measure  tx  when(WHEN) : out of interval} {doAnalyses: TRAN:  Timestep too small}
        {tran simulation(s) aborted} {f1 = 1.0}} {pq_ngspice::failure $line}
} -result {1 1 1 0}

cleanupTests
