#!/usr/bin/env tclsh
# Runs every *.test file in this folder; exits 1 on any failure.

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
if {[runAllTests]} {
    exit 1
}
