#!/usr/bin/env tclsh
# Static transitions of the converter at mid trim, at the trim that the start-up search finds, and one code below it

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl pq_linearity.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} {
        puts stderr "linearity: $name is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)

# One deck, one ngspice process, so that every run below keeps the same mismatch sample.
set deck [file join $dir linearity.sp]
set out [open $deck w]
puts $out "* linearity at $::env(SIGNOFF_CORNER)"
puts $out ".include $::env(SIGNOFF_HEADER)"
puts $out ".include $::env(SIGNOFF_NETLIST)"
puts $out ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
puts $out ".include [file join $root benches linearity_static.sp]"
puts $out ".end"
close $out

set log [open [file join $dir ngspice.log] w]
set ngspice [open "|stdbuf -oL ngspice -p 2>@1" r+]
fconfigure $ngspice -buffering line

proc fail {message} {
    puts stderr "linearity: $message"
    exit 1
}

# Send commands, collect the output up to a marker, and stop at any simulator error
proc ask {commands} {
    global ngspice log
    foreach command $commands {
        puts $ngspice $command
    }
    puts $ngspice "echo @@end"
    set lines {}
    set failed ""
    while {[gets $ngspice line] >= 0} {
        puts $log $line
        if {[string trim $line] eq "@@end"} {
            if {$failed ne ""} {
                error "ngspice: $failed"
            }
            return $lines
        }
        if {[regexp {(?i)^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|interrupted due to error|no such vector|unknown subckt} $line]} {
            flush $log
            set failed $line
        }
        lappend lines $line
    }
    fail "ngspice ended early"
}

proc value {lines name} {
    foreach line $lines {
        if {[regexp "^${name}\\s+=\\s+(\\S+)" $line -> number] && [string is double -strict $number]} {
            return $number
        }
    }
    fail "no value for $name"
}

proc level {bit} {
    expr {$bit ? $::vdd : 0}
}

proc trim_params {from to} {
    set changes {}
    foreach bit {4 3 2 1 0} {
        lappend changes "alterparam t${bit}a=[level [expr {($from >> $bit) & 1}]]"
        lappend changes "alterparam t${bit}b=[level [expr {($to >> $bit) & 1}]]"
    }
    return $changes
}

ask [list "set num_threads=1" "source $deck"]

# Start-up search as pq_ctrl runs it: full code, CALSEL high, MSB first from mid code,
# two conversions (200 ns) per trial, F1 high keeps the bit
set code 0
set previous 16
foreach bit {16 8 4 2 1} {
    set trial [expr {$code | $bit}]
    set commands [list "alterparam callvl=$vdd" "alterparam b3lvl=$vdd" "alterparam b2lvl=$vdd" \
        "alterparam ilo=0" "alterparam ihi=0"]
    lappend commands {*}[trim_params $previous $trial] reset "tran 1n 210n" \
        "meas tran f1 find v(outf1) at=210n"
    set f1 [value [ask $commands] f1]
    if {$f1 > $vdd / 2.0} {
        set code $trial
    }
    puts "trial $trial f1 $f1"
    set previous $trial
}
set found $code

# Thresholds from a slow ramp up and down, 2 LSB either side of each ideal transition
proc transitions {trim} {
    global vdd
    set result {}
    for {set k 1} {$k <= 15} {incr k} {
        set coarse [expr {$k / 4}]
        set fine [expr {$k % 4}]
        if {$fine == 0} {
            set node outc$coarse
            set dac [expr {$coarse - 1}]
        } else {
            set node outf$fine
            set dac $coarse
        }
        set center [expr {4.0 * $k}]
        set commands [list "alterparam callvl=0" "alterparam b3lvl=[level [expr {$dac >= 2}]]" \
            "alterparam b2lvl=[level [expr {$dac % 2}]]" \
            "alterparam ilo=[expr {$center - 8.0}]u" "alterparam ihi=[expr {$center + 8.0}]u"]
        lappend commands {*}[trim_params $trim $trim] reset "tran \$step 560n" \
            "meas tran tfirst when v($node)=[expr {$vdd / 2.0}] cross=1 from=20n" \
            "meas tran tsecond when v($node)=[expr {$vdd / 2.0}] cross=2 from=20n" \
            {meas tran iup find i(Vin) at=tfirst} {meas tran idown find i(Vin) at=tsecond} \
            {print iup idown}
        # A transient that stops on its time step is run once more with a finer step.
        if {[catch {ask [string map {$step 2n} $commands]} lines]} {
            puts stderr "transition $k at trim $trim: $lines"
            puts "transition $k at trim $trim run again with a 0.5 ns step"
            set lines [ask [string map {$step 0.5n} $commands]]
        }
        set up [expr {[value $lines iup] * 1e6}]
        set down [expr {[value $lines idown] * 1e6}]
        lappend result [list $k $up $down]
    }
    return $result
}

proc report {label trim} {
    set list [transitions $trim]
    set file [file join $::dir transitions_$label.txt]
    set out [open $file w]
    foreach row $list {
        puts $out [join $row " "]
    }
    close $out
    return [pq_linearity::analyse [pq_linearity::read_file $file]]
}

set raw [report mid 16]
set cal [report found $found]
# The trim one code below the found one shows what the search's rounding is worth. It is run on the
# first sample of the typical corner alone, to keep the bench short.
set below ""
if {$::env(SIGNOFF_CORNER) eq "tt" && [info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) in {"" 1}} {
    set below [report below [expr {$found > 0 ? $found - 1 : 0}]]
}
puts $ngspice quit
catch {close $ngspice}
close $log

puts "trim_code = $found"
puts [pq_linearity::report $raw raw]
puts [pq_linearity::report $cal cal]
if {$below ne ""} {
    puts [pq_linearity::report $below below]
}
