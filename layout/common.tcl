# ------------------------------------------------------------------------------
# common.tcl    drawing helpers and schematic look-ups shared by every layout script
# ------------------------------------------------------------------------------
# Sourced by layout/core.tcl, layout/cds_sampler.tcl, layout/buffer.tcl,
# layout/bias_tree.tcl and layout/overrange.tcl. Sizes are in um.

set out build/layout
file mkdir $out

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via centred on (x, y), with the kit's own metal surround
proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

proc tag {name layer x y {port 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} {port make}
}

# Device drawn by the kit's generator at the origin of its own cell
proc device {cell model parameters} {
    load $cell
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] {guard 0} $parameters]
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Tap ring or strip: diffusion, contact, li, mcon and m1 along a centre line
proc tap {diff contact x1 y1 x2 y2} {
    foreach {layer half} [list $diff 0.3 $contact 0.085 li 0.165 mcon 0.085 m1 0.165] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

proc ring {x1 y1 x2 y2} {
    tap psd psc $x1 $y1 $x2 $y1
    tap psd psc $x1 $y2 $x2 $y2
    tap psd psc $x1 $y1 $x1 $y2
    tap psd psc $x2 $y1 $x2 $y2
}

# Multi-finger device with its even contacts taken up to a rail in m1, its odd
# contacts joined by an m2 strap across the middle and its gate bar below
proc tail {cell x bottom width length fingers rail} {
    set pitch [expr {$length + 0.29}]
    set lift [expr {[string match *pfet* $cell] ? 0.18 : 0.155}]
    set below [expr {[string match *pfet* $cell] ? 0.205 : 0.16}]
    place $cell $x [expr {$bottom + $width / 2.0 - $lift}]
    set top [expr {$bottom + $width}]
    set middle [expr {$bottom + $width / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xc [expr {$x + ($k - $fingers / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            rect m1 [expr {$xc - 0.115}] $top [expr {$xc + 0.115}] $rail
        } else {
            via 1 $xc $middle
        }
    }
    set edge [expr {$fingers / 2.0 * $pitch - $pitch / 2.0 + $length / 2.0 - 0.02}]
    rect m1 [expr {$x - $edge}] [expr {$bottom - $below - 0.23}] [expr {$x + $edge}] [expr {$bottom - $below}]
    set odd [expr {($fingers / 2.0 - 1) * $pitch}]
    return [list [expr {$x - $odd}] [expr {$x + $odd}] $middle [expr {$bottom - $below - 0.115}] $edge]
}

# ------------------------------------------------------------------------------
# Schematic look-ups
# ------------------------------------------------------------------------------
# Counts, sizes and nets come from the cell's schematic, so the drawing follows
# cells/ota.spice and cells/integrator.spice.


# CELLS names another folder of schematics, for trials of other unit counts
set cells [expr {[info exists env(CELLS)] ? $env(CELLS) : "cells"}]

proc schematic {cell} {
    set file [open $::cells/$cell.spice]
    set ::schematic [read $file]
    close $file
}

proc units {pattern} {
    set count [regexp -all -line -nocase "^$pattern\[0-9\]+\\s" $::schematic]
    if {$count == 0} {error "no instances $pattern in the schematic"}
    return $count
}

proc size {name key} {
    if {![regexp -line -nocase "^$name\\s.*\\s$key=(\[0-9.\]+)" $::schematic -> value]} {
        error "no $key on $name in the schematic"
    }
    return $value
}

proc nets {name} {
    regexp -line -nocase "^$name\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)" $::schematic -> drain gate source
    return [list $drain $gate $source]
}

# MOS model of an instance
proc model {name} {
    set line [regexp -inline -line -nocase "^$name\\s.*" $::schematic]
    return [regexp -inline -nocase {sky130_fd_pr__[np]fet_01v8\w*} $line]
}

# Single-finger switch placed with the lower edge of its diffusion at bottom,
# its gate contact strapped in m1 to a via beside the drain. Returns the offset
# of its contacts from the gate, the height of its diffusion, the level of its
# gate contact and the x of that via, from the extents in the arrays diff and
# pad.
proc single {cell name x bottom} {
    lassign $::diff($name) - y1 - y2
    lassign $::pad($name) - g1 - g2
    place $cell $x [expr {$bottom - $y1}]
    set offset [expr {[size $name l] / 2.0 + 0.145}]
    set gate [expr {$bottom + ($g1 + $g2) / 2 - $y1}]
    set lane [expr {$x + $offset + 0.6}]
    rect m1 $x [expr {$gate - 0.115}] [expr {$lane + 0.18}] [expr {$gate + 0.115}]
    via 1 $lane $gate
    return [list $offset [expr {$y2 - $y1}] $gate $lane]
}

# Widest of the named instances
proc tallest {names} {
    set most 0
    foreach name $names {set most [expr {max($most, [size $name w])}]}
    return $most
}

# Extent of one layer in the cell being edited, in um
proc extent {layer} {
    box values -100um -100um 100um 100um
    select area $layer
    set result [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    return $result
}
