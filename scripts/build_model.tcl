#!/usr/bin/env tclsh
# `make model`: compile the Verilog-A clamp model with OpenVAF into build/model/lois_clamp.osdi.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[auto_execok openvaf] eq ""} { puts stderr "build_model.tcl: openvaf not found"; exit 1 }
file mkdir build/model
if {[catch {exec openvaf model/lois_clamp.va -o build/model/lois_clamp.osdi 2>@1} out]} {
    puts stderr $out
    puts stderr "build_model.tcl: openvaf failed"
    exit 1
}
puts "build_model.tcl: build/model/lois_clamp.osdi"
