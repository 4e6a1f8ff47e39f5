# ------------------------------------------------------------------------------
# bias_tree.tcl    drawn bias tree: diode, filter, MIM and start-up
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias_tree.tcl

source layout/common.tcl

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

schematic bias_tree
set stages [units xfilter]
set ld     [size xdiode l]
set fingers 1
set wd     [expr {[size xdiode w] / $fingers}]
set lf     [size xfilter1 l]
set cap    [size xcap w]

device bias_diode  sky130_fd_pr__nfet_01v8 [list w $wd l $ld nf $fingers topc 0 botc 1]
device bias_dummy  sky130_fd_pr__nfet_01v8 [list w $wd l $ld nf 1 topc 0 botc 1]
device bias_filter sky130_fd_pr__nfet_01v8 [list w [size xfilter1 w] l $lf nf 1 topc 1 botc 0]
device bias_cap    sky130_fd_pr__cap_mim_m3_1 [list w $cap l $cap]
foreach name {xbypass1 xbypass2 xinv_n xinv_p} {
    set model [model $name]
    device bias_$name $model [list w [size $name w] l [size $name l] nf 1 topc 0 botc 1]
}

# Diffusion and gate contact extents of each single device, for placing it by
# the centre of its diffusion
foreach cell {bias_filter bias_xbypass1 bias_xbypass2 bias_xinv_n bias_xinv_p} {
    load $cell
    set diff($cell) [extent [expr {[string match *inv_p $cell] ? "pdiff" : "ndiff"}]]
    set pad($cell)  [extent pc]
}

# Places a device with its diffusion centred on (x, y) and returns the centre
# of its gate contact
proc put {cell x y} {
    lassign $::diff($cell) - y1 - y2
    lassign $::pad($cell) - g1 - g2
    set base [expr {$y - ($y1 + $y2) / 2}]
    place $cell $x $base
    return [expr {$base + ($g1 + $g2) / 2}]
}

proc strap {layer x1 y1 x2 y2 {half 0.115}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

load bias_tree

# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------
# Two columns of eight rows, run as a serpentine from ibias at the bottom left
# to vbn at the top left. Neighbours in a row are joined in m1, rows in m2 at
# the outer contacts. The gates take vdd through m2 lines down each column.

set contact [expr {$lf / 2 + 0.145}]
set xa      0.0
set xb      [expr {2 * $contact + 0.82 + 0.29}]
set rowpitch 1.8
set rows    [expr {$stages / 2}]
set xleft   [expr {$xa - $contact}]
set xright  [expr {$xb + $contact}]

proc row {r} {return [expr {$r * $::rowpitch}]}

for {set r 0} {$r < $rows} {incr r} {
    set y [row $r]
    set gate [put bias_filter $xa $y]
    put bias_filter $xb $y
    strap m1 [expr {$xa + $contact}] $y [expr {$xb - $contact}] $y
    via 1 $xa $gate
    via 1 $xb $gate
    set edge [expr {$r % 2 ? $xleft : $xright}]
    if {$r < $rows - 1} {
        via 1 $edge $y
        via 1 $edge [row [expr {$r + 1}]]
        strap m2 $edge $y $edge [row [expr {$r + 1}]] 0.14
    }
}
set top [row [expr {$rows - 1}]]
set gatetop $gate

# f8 is the riser on the left between the middle rows
set middle [expr {$rows / 2}]
set f8 [expr {([row [expr {$middle - 1}]] + [row $middle]) / 2}]

# ------------------------------------------------------------------------------
# Start-up bypass
# ------------------------------------------------------------------------------
# Both bypasses sit left of the filter, each level with its own node. The one
# on f8 meets the riser between the two gate strips of the middle rows.

set xbypass [expr {$xleft - 1.86}]
set xibias  [expr {$xbypass - 0.22}]
set xrst    [expr {$xbypass - 1.5}]
set yjoin   [expr {$f8 + 0.3}]

foreach name {xbypass1 xbypass2} y [list $top $yjoin] {
    set gate [put bias_$name $xbypass $y]
    strap m1 [expr {$xbypass + 0.22}] $y $xleft $y
    via 1 $xibias $y
    strap m1 $xrst $gate $xbypass $gate
    via 1 $xrst $gate
    set rstgate($name) $gate
}
via 1 $xleft $yjoin

# ibias down the left to the diode, and into the bottom row
via 1 $xibias 0
strap m1 $xibias 0 $xleft 0

# ------------------------------------------------------------------------------
# Reference diode
# ------------------------------------------------------------------------------
# One 4 um finger, as in the schematic, with a dummy of the same size a
# diffusion gap away at each end, every terminal of it on vss. Narrower fingers
# shift vbn through the kit's width bins (note "Layout: finger width of the
# bias diode").

set bottom [expr {-3.6 - $wd}]
set rail   [expr {$bottom + $wd + 1.2}]
lassign [tail bias_diode $xa $bottom $wd $ld $fingers $rail] - - centre bar -
set pitch  [expr {$ld + 0.29}]
set xdrain [expr {$xa + (1 - $fingers / 2.0) * $pitch}]
foreach side {-1 1} {
    set xdummy [expr {$xa + $side * (($fingers + 1) / 2.0 * $pitch + 0.6)}]
    place bias_dummy $xdummy [expr {$bottom + $wd / 2.0 - 0.155}]
    foreach contact {-1 1} {
        set xc [expr {$xdummy + $contact * $pitch / 2}]
        rect m1 [expr {$xc - 0.115}] [expr {$bottom + $wd}] [expr {$xc + 0.115}] $rail
    }
    set xouter [expr {$xdummy + $side * $pitch / 2}]
    strap m1 $xdummy $bar $xouter $bar
    rect m1 [expr {$xouter - 0.115}] [expr {$bar - 0.115}] [expr {$xouter + 0.115}] $bottom
}

via 1 $xa $bar
strap m2 $xa $bar $xa $centre 0.14
strap m2 $xibias $centre $xdrain $centre 0.14
strap m2 $xibias $centre $xibias $top 0.14

# ------------------------------------------------------------------------------
# Inverter
# ------------------------------------------------------------------------------

set yinv [expr {$bottom + 0.6}]
set xn   [expr {$xa + 13.0}]
set xp   [expr {$xn + 3.5}]
set xtap $xb
set gn [put bias_xinv_n $xn $yinv]
set gp [put bias_xinv_p $xp $yinv]
set xgate [expr {($xn + $xp) / 2 + 0.3}]
strap m1 $xn $gn $xgate $gn
strap m1 $xgate $gn $xgate $gp
strap m1 $xgate $gp $xp $gp

set xout [expr {$xgate - 0.5}]
strap m1 [expr {$xn + 0.22}] $yinv [expr {$xp - 0.22}] $yinv
rect m1 [expr {$xn - 0.335}] $yinv [expr {$xn - 0.105}] $rail
strap m1 [expr {$xp + 0.22}] $yinv $xtap $yinv
rect nwell [expr {$xp - 0.9}] [expr {$yinv - 1.4}] [expr {$xtap + 0.8}] [expr {$yinv + 1.4}]
tap nsd nsc $xtap [expr {$yinv - 0.6}] $xtap [expr {$yinv + 0.6}]

# rst across the bottom in m3 to the bypass gates
set yrst [expr {$bottom - 1.4}]
via 1 $xout $yinv
strap m2 $xout $yinv $xout $yrst 0.14
via 2 $xout $yrst
strap m3 $xrst $yrst $xout $yrst 0.15
via 2 $xrst $yrst
strap m2 $xrst $yrst $xrst $rstgate(xbypass1) 0.14

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

set yvdd -1.0
strap m2 $xa $yvdd $xa $gatetop 0.14
strap m2 $xb [expr {$yinv + 0.5}] $xb $gatetop 0.14
strap m2 $xa $yvdd $xb $yvdd 0.14
via 1 $xtap [expr {$yinv + 0.5}]

set xringleft [expr {$xrst - 1.5}]
rect m1 $xringleft $rail [expr {$xn + 0.2}] [expr {$rail + 0.5}]

# ------------------------------------------------------------------------------
# MIM
# ------------------------------------------------------------------------------
# Top plate on vbn through an m4 strap from below at the left, bottom plate on
# vss through m3 out of its right edge to the ring. The vbn stack keeps its m3
# pad 1.6 um clear of the plate.

set half [expr {$cap / 2.0}]
set xcap [expr {($xleft + $xright) / 2}]
set ycap [expr {$top + 0.16 + 1.6 + $half + 0.2}]
place bias_cap $xcap $ycap
set xvbn [expr {$xleft - 0.75}]
via 1 $xvbn $top
via 2 $xvbn $top
via 3 $xvbn $top
strap m3 $xvbn $top $xvbn $top 0.3
set ystrap [expr {$ycap - $half + 0.36}]
rect m4 [expr {$xvbn - 0.3}] [expr {$top - 0.3}] [expr {$xvbn + 0.3}] $ystrap

set xringright [expr {$xcap + $half + 2.0}]
rect m3 [expr {$xcap + $half + 0.93}] [expr {$ycap - 0.3}] [expr {$xringright + 0.16}] [expr {$ycap + 0.3}]
via 2 $xringright $ycap
via 1 $xringright $ycap

# ------------------------------------------------------------------------------
# Guard ring and labels
# ------------------------------------------------------------------------------

set ybottom [expr {$yrst - 1.0}]
set ytop [expr {$ycap + $half + 1.5}]
ring $xringleft $ybottom $xringright $ytop

# The middle of the filter is over 15 um from the ring (LU.2), so a tap strip
# runs across between the filter and the MIM
tap psd psc $xringleft [expr {$top + 1.4}] $xringright [expr {$top + 1.4}]

tag ibias m1 [expr {$xleft - 1.0}] 0 1
tag rst_n m1 $xgate [expr {($gn + $gp) / 2}] 1
tag vbn   m1 [expr {$xleft - 0.5}] $top 1
tag vdd   m1 $xtap $yinv 1
tag vss   m1 $xringleft 0 1
tag rst   m3 [expr {$xout - 1.0}] $yrst
tag f8    m2 $xleft $f8

gds write $out/bias_tree.gds

quit -noprompt
