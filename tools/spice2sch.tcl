#!/usr/bin/env tclsh
# Drafts a label-connected xschem schematic from a SPICE subcircuit of kit devices.

proc usage {} {
    puts stderr "usage: spice2sch.tcl DRAFT.spice OUT.sch"
    exit 2
}

if {[llength $argv] != 2} usage
lassign $argv draft_file out_file

# SYMBOLS
# model suffix -> symbol, its pins in SPICE order with their offsets, and the size keys
set symbols {
    nfet_01v8_lvt {sky130_fd_pr/nfet_01v8_lvt.sym {D {20 -30} G {-20 0} S {20 30} B {20 0}} {W L nf}}
    nfet_01v8     {sky130_fd_pr/nfet_01v8.sym     {D {20 -30} G {-20 0} S {20 30} B {20 0}} {W L nf}}
    pfet_01v8_lvt {sky130_fd_pr/pfet_01v8_lvt.sym {D {20 30} G {-20 0} S {20 -30} B {20 0}} {W L nf}}
    pfet_01v8     {sky130_fd_pr/pfet_01v8.sym     {D {20 30} G {-20 0} S {20 -30} B {20 0}} {W L nf}}
    pfet_01v8_hvt {sky130_fd_pr/pfet_01v8_hvt.sym {D {20 30} G {-20 0} S {20 -30} B {20 0}} {W L nf}}
    cap_mim_m3_1  {sky130_fd_pr/cap_mim_m3_1.sym  {c0 {0 -30} c1 {0 30}} {W L MF}}
    cap_mim_m3_2  {sky130_fd_pr/cap_mim_m3_2.sym  {c0 {0 -30} c1 {0 30}} {W L MF}}
    cap_var_lvt   {sky130_fd_pr/cap_var_lvt.sym   {c0 {0 -30} c1 {0 30} b {-40 20}} {W L VM}}
    res_xhigh_po_0p35 {sky130_fd_pr/res_xhigh_po_0p35.sym {M {0 30} P {0 -30} B {-20 0}} {L mult}}
    res_xhigh_po_0p69 {sky130_fd_pr/res_xhigh_po_0p69.sym {M {0 30} P {0 -30} B {-20 0}} {L mult}}
    res_high_po_0p35  {sky130_fd_pr/res_high_po_0p35.sym  {M {0 30} P {0 -30} B {-20 0}} {L mult}}
}

# READ THE DRAFT
set fh [open $draft_file]
set text [read $fh]
close $fh

set cell ""
set ports {}
set devices {}
set notes {}
foreach raw [split [string map {"\n+" " "} $text] \n] {
    set line [string trim $raw]
    if {$line eq ""} continue
    set reason ""
    set cut [string first ";" $line]
    if {$cut >= 0} {
        set reason [string trim [string range $line [expr {$cut + 1}] end]]
        set line [string trim [string range $line 0 [expr {$cut - 1}]]]
    }
    if {[string index $line 0] eq "*"} {
        lappend notes [string trim [string range $line 1 end]]
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    switch -nocase -glob -- [lindex $words 0] {
        .subckt {
            set cell [lindex $words 1]
            set ports [lrange $words 2 end]
        }
        .ends {}
        X* {
            set name [lindex $words 0]
            set model ""
            set nodes {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[string match *=* $word]} {
                    lappend params {*}[split $word =]
                } elseif {$model eq "" && [string match sky130_fd_pr__* $word]} {
                    set model [string range $word 14 end]
                } elseif {$model eq ""} {
                    lappend nodes $word
                } else {
                    error "$draft_file: stray word $word in $name"
                }
            }
            if {![dict exists $symbols $model]} {
                error "$draft_file: $name has no symbol for model '$model'"
            }
            lappend devices [list $name $model $nodes $params $reason]
        }
        default {
            error "$draft_file: cannot read line: $raw"
        }
    }
}
if {$cell eq ""} { error "$draft_file: no .subckt line" }

# WRITE THE SCHEMATIC
set out [open $out_file w]
puts $out "v {xschem version=3.4.5 file_version=1.2}"
puts $out "G {}"
puts $out "K {}"
puts $out "V {}"
puts $out "S {}"
puts $out "E {}"
set y -200
puts $out "T {$cell (drafted by tools/spice2sch.tcl, label-connected)} 0 $y 0 0 0.5 0.5 {}"
foreach note $notes {
    incr y 30
    puts $out "T {[string map {\{ ( \} )} $note]} 0 $y 0 0 0.3 0.3 {}"
}

# ports, in subcircuit order
set x 0
foreach port $ports {
    puts $out "C {iopin.sym} $x -60 0 0 {name=p[incr pin_count] lab=$port}"
    incr x 150
}

# devices on a grid, each pin tied by a label
set column 0
set row 0
foreach device $devices {
    lassign $device name model nodes params reason
    lassign [dict get $symbols $model] symbol pins keys
    if {[llength $nodes] != [dict size $pins]} {
        error "$draft_file: $name has [llength $nodes] nodes, $model takes [dict size $pins]"
    }
    set x0 [expr {100 + 600 * $column}]
    set y0 [expr {200 + 220 * $row}]
    set attrs "name=[string range $name 1 end] model=$model spiceprefix=X"
    foreach {key value} $params {
        if {$key ni $keys} { error "$draft_file: $name: unknown size $key (takes $keys)" }
        append attrs " $key=$value"
    }
    if {"nf" in $keys && ![dict exists $params nf]} { append attrs " nf=1" }
    if {"mult" in $keys && ![dict exists $params mult]} { append attrs " mult=1" }
    if {"MF" in $keys && ![dict exists $params MF]} { append attrs " MF=1" }
    if {"VM" in $keys && ![dict exists $params VM]} { append attrs " VM=1" }
    puts $out "C {$symbol} $x0 $y0 0 0 {$attrs}"
    set index 0
    foreach {pin offset} $pins {
        lassign $offset dx dy
        set node [lindex $nodes $index]
        incr index
        puts $out "C {lab_pin.sym} [expr {$x0 + $dx}] [expr {$y0 + $dy}] 0 0 {name=l_${name}_$pin lab=$node}"
    }
    if {$reason ne ""} {
        puts $out "T {[string map {\{ ( \} )} $reason]} [expr {$x0 + 80}] [expr {$y0 - 10}] 0 0 0.25 0.25 {}"
    }
    incr column
    if {$column == 4} { set column 0; incr row }
}
close $out
