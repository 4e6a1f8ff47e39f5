# ------------------------------------------------------------------------------
# overrange.tcl    drawn overrange detector: window comparator and latch
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/overrange.tcl

source layout/common.tcl

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Every MOS is one finger with its gate contact below. All devices stand in one
# row, and every terminal drops in metal2 to a metal3 bus in the channel below
# the row, except x_hi and x_lo, which rise to their capacitors above it.

schematic overrange
set mos [regexp -all -inline -line -nocase {^x\w+(?=\s.*sky130_fd_pr__[np]fet)} $::schematic]
set up {x_hi x_lo}

# Where one contact is x and the other a switching net, the other contact gets
# no metal1 column, which halves the drawn coupling between the two.
foreach name $mos {
    set model [model $name]
    lassign [nets $name] drain - source
    set bare {}
    if {$drain in $up && $source ni $up} {set bare {viasrc 0}}
    if {$source in $up && $drain ni $up} {set bare {viadrn 0}}
    device ovr_$name $model [concat [list w [size $name w] l [size $name l] nf 1 topc 0 botc 1] $bare]
    set diff($name) [extent [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]]
    set pad($name) [extent pc]
}
foreach name {xcahi xcbhi xcalo xcblo xcs} {
    device ovr_$name sky130_fd_pr__cap_mim_m3_1 [list w [size $name w] l [size $name l]]
    set plate($name) [extent m3]
    set top($name) [extent mimcc]
}

set gap   0.6
set yx    2.3
set ycap  4.0
set pitch 0.8
set lanes [dict create]
set slots {}

load overrange

# ------------------------------------------------------------------------------
# Row slots
# ------------------------------------------------------------------------------
# A slot is a device, a tap, a feed (one lane down from a capacitor plate) or a
# break between wells. Neighbouring slots keep 0.6 um between their lanes.

proc lane {net x y} {
    dict lappend ::lanes $net [list $x $y]
}

proc transistor {name x} {
    lassign [single ovr_$name $name $x 0] offset height gate xg
    lassign [nets $name] drain net source
    lane $net $xg $gate

    # Beside a terminal that rises to x, the other terminal takes its via on one
    # mcon in its own contact, so that no wire of it runs up beside the x strip.
    set rise {0.35 0.8}
    if {$drain in $::up && $source ni $::up} {set rise [list 0.8 [expr {-$height / 2}]]}
    if {$source in $::up && $drain ni $::up} {set rise [list [expr {-$height / 2}] 0.8]}
    foreach side {-1 1} terminal [list $drain $source] r $rise {
        set xc [expr {$x + $side * $offset}]
        set y [expr {$height + $r}]
        if {$r > 0} {
            rect m1 [expr {$xc - 0.115}] [expr {$height - 0.1}] [expr {$xc + 0.115}] $y
        } else {
            rect mcon [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
        }
        via 1 $xc $y
        lane $terminal $xc $y
    }
}

proc well {kind x} {
    if {$kind eq "n"} {tap nsd nsc $x 0.2 $x 0.6} else {tap psd psc $x 0.2 $x 0.6}
    via 1 $x 0.4
    lane [expr {$kind eq "n" ? "vdd" : "vss"}] $x 0.4
}

# Lays the slots out from x, records each slot's centre in ::at(key) and
# returns the x after the last one
proc row {x slots} {
    set previous 0.0
    foreach slot $slots {
        lassign $slot kind name key
        set reach [dict get {dev {} n {0.45 0.45} p {0.45 0.45} feed {0.3 0.3} break {0.0 0.0}} $kind]
        if {$kind eq "dev"} {
            set offset [expr {[size $name l] / 2.0 + 0.145}]
            set reach [list $offset [expr {$offset + 0.6}]]
        }
        set x [expr {$x + $previous + $::gap + [lindex $reach 0]}]
        switch $kind {
            dev   {transistor $name $x; set ::at($name) $x}
            n     {well n $x}
            p     {well p $x}
            feed  {set ::at($key) $x; lane $name $x $::yx}
        }
        set well [expr {$kind eq "n" || ($kind eq "dev" && [string match *pfet* [model $name]])}]
        lappend ::slots [list $x {*}$reach $well]
        set previous [lindex $reach 1]
    }
    return [expr {$x + $previous}]
}

# ------------------------------------------------------------------------------
# Comparator halves
# ------------------------------------------------------------------------------
# Both halves take the same slots in the same order, so x_hi and x_lo see the
# same layout. C_a stands above the PMOS left of the x devices, C_b above the
# loads right of them, and x runs between the two just above the row.

proc half {side} {
    set s [string index $side 0]
    set switches [dict get {hi {xbhvp xbhvn xbhsn xfhn} lo {xblvp xblvn xblsn xflp}} $side]
    lassign $switches pswitch nswitch1 nswitch2 clear
    set slots [list [list feed plate a_$side] {break} {n} [list dev $pswitch] [list dev xz${s}u] \
        [list dev xg2${s}p] [list dev xg1${s}p] {break} [list dev xd$s] [list dev xz${s}1] \
        [list dev xz${s}2] [list dev xl1${s}n] [list feed plate_$side b_$side] {p} [list dev xl2${s}n] \
        [list dev $nswitch1] [list dev $nswitch2]]
    if {[string match *pfet* [model $clear]]} {
        lappend slots {break} {n} [list dev $clear] {break}
    } else {
        lappend slots [list dev $clear]
    }
    return $slots
}

set plates {{break} {dev xavn} {dev xa1n} {break} {dev xa1p} {dev xavp} {n} {break}}

set logic {
    {dev xirn} {dev xidn} {dev xhn1} {dev xhn2} {dev xihn} {p} {break}
    {n} {dev xirp} {dev xidp} {dev xhp1} {dev xhp2} {dev xihp} {break}
    {dev xspn} {dev xstn} {p} {feed vss c_vss} {feed slow c_slow} {dev xicn} {dev xiln} {break}
    {n} {dev xspp} {dev xicp} {dev xilp} {break}
    {dev xitn} {dev xnn1} {dev xnn2} {dev xon1} {dev xon2} {dev xsn1} {dev xsn2} {p} {break}
    {n} {dev xitp} {dev xnp1} {dev xnp2} {dev xop1} {dev xop2} {dev xsp1} {dev xsp2} {break}
    {dev xqn1} {dev xqn2} {dev xbn1} {dev xbn2} {p} {break}
    {n} {dev xqp1} {dev xqp2} {dev xbp1} {dev xbp2}
}

set loop {{dev xrlp1} {dev xrlp2} {break} {dev xrln1} {dev xrln2} {p}}

set xstart 0.0
set x [row $xstart [half lo]]
set x [row $x $plates]
set x [row $x [half hi]]
set x [row $x $logic]

# Loop reset gate, beside the latch. Its lanes are kept apart, so that the
# buses of the rest of the cell are packed as before.
set kept $lanes
set lanes [dict create]
set xend [row $x $loop]
set extra $lanes
set lanes $kept

# ------------------------------------------------------------------------------
# N-wells
# ------------------------------------------------------------------------------
# One well over each run of PMOS and n-taps, 0.4 um past the outer slots

set run {}
foreach slot [concat $slots {{0 0 0 0}}] {
    lassign $slot xc left right well
    if {$well} {
        lappend run [expr {$xc - $left - 0.4}] [expr {$xc + $right + 0.3}]
    } elseif {[llength $run]} {
        rect nwell [lindex $run 0] -1.0 [lindex $run end] 1.45
        set run {}
    }
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Plates sit 4 um above the row. Each bottom plate leaves through a metal3 tab
# in its lower margin to its feed lane. Each top plate is entered from below
# by a metal4 strap that ends 0.3 um inside the top contact.

# Tab from a bottom plate's lower margin down to its feed
proc tab {x} {
    rect m3 [expr {$x - 0.2}] [expr {$::yx - 0.2}] [expr {$x + 0.2}] [expr {$::ycap + 0.1}]
    via 2 $x $::yx
}

# Places a capacitor with the lower edge of its plate at ycap, returns the
# x of its top contact's left and right edges and the y of its lower edge
proc capacitor {name x1 {x2 ""}} {
    lassign $::plate($name) px1 py1 px2 py2
    lassign $::top($name) tx1 ty1 tx2 ty2
    set xc [expr {$x2 eq "" ? $x1 - $px1 : $x2 - $px2}]
    set yc [expr {$::ycap - $py1}]
    place ovr_$name $xc $yc
    return [list [expr {$xc + $tx1}] [expr {$xc + $tx2}] [expr {$yc + $ty1}]]
}

proc strap {x y} {
    rect m4 [expr {$x - 0.15}] [expr {$::yx - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

foreach side {hi lo} {
    set s [string index $side 0]
    set xa $at(a_$side)
    set xb $at(b_$side)
    lassign [capacitor xca$side [expr {$xa - 0.3}]] - a2 ya
    lassign [capacitor xcb$side "" [expr {$xb + 0.3}]] b1 - yb
    tab $xa
    tab $xb

    # x: the rising lanes joined in metal2, one stack up to a metal4 bar that
    # carries the two straps
    set xs [lmap point [dict get $lanes x_$side] {lindex $point 0}]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    foreach point [dict get $lanes x_$side] {
        lassign $point xl yl
        rect m2 [expr {$xl - 0.14}] [expr {$yl - 0.18}] [expr {$xl + 0.14}] [expr {$yx + 0.14}]
    }
    rect m2 [expr {$left - 0.14}] [expr {$yx - 0.14}] [expr {$right + 0.14}] [expr {$yx + 0.14}]
    set xv [expr {($left + $right) / 2.0}]
    via 2 [expr {$xv - 0.225}] $yx
    rect m3 [expr {$xv - 0.45}] [expr {$yx - 0.2}] [expr {$xv + 0.45}] [expr {$yx + 0.2}]
    via 3 [expr {$xv + 0.225}] $yx
    set ea [expr {$a2 - 0.5}]
    set eb [expr {$b1 + 0.5}]
    rect m4 [expr {$ea - 0.15}] [expr {$yx - 0.15}] [expr {$eb + 0.15}] [expr {$yx + 0.15}]
    strap $ea $ya
    strap $eb $yb
    tag x_$side m2 $left $yx
    dict unset lanes x_$side
    if {$ea > $xv || $eb < $xv + 0.4} {error "x_$side stack outside its straps"}
}

# Slow capacitor, top plate down its own feed through a metal3 pad
set xv $at(c_vss)
set xf $at(c_slow)
lassign [capacitor xcs [expr {$xv - 0.3}]] s1 s2 ys
tab $xv
via 2 $xf $yx
rect m3 [expr {$xf - 0.2}] [expr {$yx - 0.2}] [expr {$xf + 0.66}] [expr {$yx + 0.2}]
via 3 [expr {$xf + 0.45}] $yx
set es [expr {($s1 + $s2) / 2.0}]
rect m4 [expr {min($es, $xf + 0.45) - 0.15}] [expr {$yx - 0.15}] [expr {max($es, $xf + 0.45) + 0.15}] [expr {$yx + 0.15}]
strap $es $ys
set ytop [expr {$ycap + 2 * max([lindex $plate(xcbhi) 3], [lindex $plate(xcblo) 3], [lindex $plate(xcs) 3]) + 1.5}]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Buses are packed onto tracks from the left. v1 has the track next to the row
# to itself, so that its lanes are the shortest and cross no other bus, and vss
# and vdd take the next two, so that only static buses pass under x_hi and x_lo.
# vbn and vpre take the two after, each to the right edge, and a vss shield the
# next, so that no switching bus runs beside them: vbn is the high-impedance
# bias of the whole channel, and beside the rst and hold buses it took 15 fF
# from their edges, which moved the channel's offset by -23 pA at tt, 70 C.

set xleft  [expr {$xstart - 1.2}]
set xright [expr {$xend + 1.2}]
dict lappend lanes vss [list $xleft 0]
set ytrack -1.3
set spans {}
dict for {net points} $lanes {
    set xs [lmap point $points {lindex $point 0}]
    lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set spans [lsort -real -index 1 $spans]
set static {v1 vss vdd vbn vpre}
foreach net [lreverse $static] {
    set k [lsearch -index 0 $spans $net]
    set spans [linsert [lreplace $spans $k $k] 0 [lindex $spans $k]]
}
set ends {}
set last [dict create]
foreach span $spans {
    lassign $span net x1 x2
    if {[llength $ends] == [llength $static]} {
        set yshield [expr {$ytrack - [llength $ends] * $pitch}]
        lappend ends $xright
    }
    set track 0
    while {$track < [llength $ends] && [lindex $ends $track] > $x1 - 1.0} {incr track}
    if {$track == [llength $ends]} {lappend ends $x2} else {lset ends $track $x2}
    if {$net in $static} {lset ends $track $xright}
    if {$net in [lrange $static 1 end]} {set x2 $xright}
    set y [expr {$ytrack - $track * $pitch}]
    dict set bus $net $y
    rect m3 [expr {$x1 - 0.3}] [expr {$y - 0.2}] [expr {$x2 + 0.3}] [expr {$y + 0.2}]
    foreach point [dict get $lanes $net] {
        lassign $point xl yl
        if {$xl == $xleft} continue
        rect m2 [expr {$xl - 0.14}] [expr {$y - 0.19}] [expr {$xl + 0.14}] [expr {$yl + 0.18}]
        via 2 $xl $y
    }
    dict set last $net [list $track $x2]
}

# Loop reset buses
# A net that is last on its track extends its bus. Any other net takes a free
# track, and a net with an earlier bus is joined to it in metal2 down its last
# earlier lane. rst_loop runs on to the right edge of the cell. The static nets
# drop straight onto their buses, which run to the right edge.
dict for {net points} $extra {
    if {$net in $static} {
        set y [dict get $bus $net]
    } else {
        set xs [lmap point $points {lindex $point 0}]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net eq "rst_loop"} {set x2 $xright}
        set track -1
        set join {}
        if {[dict exists $last $net]} {
            lassign [dict get $last $net] shared end
            if {[lindex $ends $shared] == $end} {
                set track $shared
                set x1 $end
                lset ends $track $x2
            } else {
                set join [tcl::mathfunc::max {*}[lmap point [dict get $lanes $net] {lindex $point 0}]]
                set x1 $join
            }
        }
        if {$track < 0} {
            set track 0
            while {$track < [llength $ends] && [lindex $ends $track] > $x1 - 1.0} {incr track}
            if {$track == [llength $ends]} {lappend ends $x2} else {lset ends $track $x2}
        }
        set y [expr {$ytrack - $track * $pitch}]
        rect m3 [expr {$x1 - 0.3}] [expr {$y - 0.2}] [expr {$x2 + 0.3}] [expr {$y + 0.2}]
        if {$join ne {}} {
            set yold [dict get $bus $net]
            rect m2 [expr {$join - 0.14}] [expr {min($y, $yold) - 0.19}] [expr {$join + 0.14}] [expr {max($y, $yold) + 0.19}]
            via 2 $join $y
        }
        if {![dict exists $bus $net]} {dict set bus $net $y}
    }
    foreach point $points {
        lassign $point xl yl
        rect m2 [expr {$xl - 0.14}] [expr {$y - 0.19}] [expr {$xl + 0.14}] [expr {$yl + 0.18}]
        via 2 $xl $y
    }
}
set ybottom [expr {$ytrack - [llength $ends] * $pitch - 0.5}]

# ------------------------------------------------------------------------------
# Ring and labels
# ------------------------------------------------------------------------------

ring $xleft $ybottom $xright $ytop
via 2 $xleft [dict get $bus vss]
via 1 $xleft [dict get $bus vss]
rect m3 [expr {$xleft - 0.3}] [expr {$yshield - 0.2}] [expr {$xright + 0.3}] [expr {$yshield + 0.2}]
foreach x [list $xleft $xright] {
    via 2 $x $yshield
    via 1 $x $yshield
}

foreach net {v1 vpre rst clamp sample vbn trip rst_loop vdd vss} {
    set y [dict get $bus $net]
    if {$net eq "rst_loop"} {
        tag $net m3 $xright $y 1
        continue
    }
    set x1 [tcl::mathfunc::min {*}[lmap point [dict get $lanes $net] {lindex $point 0}]]
    tag $net m3 [expr {max($x1, $xleft + 0.6)}] $y 1
}
foreach net {plate plate_hi plate_lo clear hold} {
    set x1 [tcl::mathfunc::min {*}[lmap point [dict get $lanes $net] {lindex $point 0}]]
    tag $net m3 $x1 [dict get $bus $net]
}
gds write $out/overrange.gds

quit -noprompt
