set pitch 15.6    ;# capm.11 keeps a cap 1.34 um from the next stage's plate

drc off
load rectifier
cellname delete (UNNAMED)

# DRAWING HELPERS
# Coordinates are in um. Within a half, u runs outward from the centre line and v up from
# the stage's centre. The right half turns its own node's wiring upside down, so node a is
# wired above the devices and node b below them, and the two never cross.
proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc half_box {layer u1 v1 u2 v2 {turned 1}} {
    global side turn centre
    set t [expr {$turned ? $turn : 1}]
    paint_box $layer [expr {$side*$u1}] [expr {$centre + $t*$v1}] [expr {$side*$u2}] [expr {$centre + $t*$v2}]
}

proc half_via {layer u v {turned 1}} {
    set size [dict get {via1 0.13 via2 0.14} $layer]    ;# Magic's via includes its metal surround
    half_box $layer [expr {$u - $size}] [expr {$v - $size}] [expr {$u + $size}] [expr {$v + $size}] $turned
}

# A kit cell's bounding box is centred on its origin, so the cell is moved by its box.
proc device {name x y device args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1)*0.0025}]um [expr {$y - ($y2 - $y1)*0.0025}]um
}

# ONE HALF OF A STAGE
# nfet at u 1.5 and pfet at u 4.2, drains on their inner strips
proc half {stage name} {
    global side pitch centre
    device m${stage}${name}n [expr {$side*1.5}] $centre nfet_01v8_lvt w 3 l 0.15 nf 1
    device m${stage}${name}p [expr {$side*4.2}] $centre pfet_01v8_lvt w 3 l 0.35 nf 1
    device c${stage}${name} [expr {$side*8.13}] $centre cap_mim_m3_1 w 14 l 14    ;# plates 0.4 um apart (m3.3d)
    if {$side > 0} { sideways }

    # own node track across to the other half's gates, and down to the cap's plate
    half_box metal2 -4.38 1.66 4.04 1.98
    foreach drain {1.28 3.88} {
        half_box metal1 [expr {$drain - 0.16}] 1.14 [expr {$drain + 0.16}] 1.46
        half_box metal2 [expr {$drain - 0.16}] 1.14 [expr {$drain + 0.16}] 1.98
        half_via via1 $drain 1.30
    }
    # The kit's gate pads are under the m1 minimum area, so the unused ones grow too.
    foreach gate {-4.2 -1.5 1.5 4.2} {
        half_box metal1 [expr {$gate - 0.16}] 1.66 [expr {$gate + 0.16}] 1.98
        if {$gate < 0} { half_via via1 $gate 1.82 }
    }
    half_via via2 1.2 1.82

    # sources tied to their body taps, nfet down and pfet up to the rails between stages
    half_box locali 1.635 -1 2.375 1 0
    half_box metal1 1.605 -1.45 2.85 -1.15 0
    half_box metal1 2.55 [expr {-$pitch/2}] 2.85 -1.15 0
    half_box locali 4.435 -1 5.175 1 0
    half_box metal1 4.405 1.15 5.65 1.45 0
    half_box metal1 5.35 1.15 5.65 [expr {$pitch/2}] 0
}

# STAGES
# Stage 1's nfets sit on the substrate at vss. The nfets of stages 2 and 3 sit in a p-well
# on deep n-well, whose n-well ring holds the stage's pfets and so is tied to their source.
# The ring reaches 0.4 um outside the deep n-well and 1.03 um inside it (nwell.5a, nwell.6).
for {set stage 1} {$stage <= 3} {incr stage} {
    set centre [expr {($stage - 1)*$pitch}]
    set side -1; set turn 1; half $stage a
    set side 1; set turn -1; half $stage b
    if {$stage > 1} {
        paint_box dnwell -6.5 [expr {$centre - 3.8}] 6.5 [expr {$centre + 3.8}]
        foreach s {-1 1} {
            paint_box nwell [expr {$s*3.0}] [expr {$centre - 4.2}] [expr {$s*6.9}] [expr {$centre + 4.2}]
            paint_box nwell -6.9 [expr {$centre + $s*2.77}] 6.9 [expr {$centre + $s*4.2}]
        }
    }
}

# RAILS AND PORTS
foreach rail {vss v1 v2 vrec} level {-0.5 0.5 1.5 2.5} {
    set y [expr {$level*$pitch}]
    paint_box metal1 -5.65 [expr {$y - 0.25}] 5.65 [expr {$y + 0.25}]
    box 0um [expr {$y - 0.25}]um 0um [expr {$y + 0.25}]um
    label $rail c metal1
}
foreach port {rfp rfn} s {-1 1} {
    paint_box metal4 [expr {$s*13.6}] -7 [expr {$s*15.6}] [expr {2*$pitch + 7}]
    box [expr {$s*14.6}]um ${pitch}um [expr {$s*14.6}]um ${pitch}um
    label $port c metal4
}
foreach port {rfp rfn vrec vss} index {1 2 3 4} {
    select clear
    findlabel $port
    port make $index
}

select top cell
writeall force
quit -noprompt
