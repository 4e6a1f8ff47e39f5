# ------------------------------------------------------------------------------
# buffer.tcl    drawn output follower: pair, mirror and tail
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/buffer.tcl

source layout/common.tcl

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

schematic buffer
set finger 10.0
set lp     [size xload_in l]
set pp     [expr {$lp + 0.29}]
set nin    [expr {round([size xload_in w] / $finger)}]
set nout   [expr {round([size xload_out w] / $finger)}]
if {abs($nin * $finger - [size xload_in w]) > 0.001 || abs($nout * $finger - [size xload_out w]) > 0.001} {
    error "mirror widths are not whole $finger um fingers"
}

set ln     [size xpair_in l]
set pn     [expr {$ln + 0.29}]
set hn     [expr {[size xpair_in w] / 4.0}]
set lt     [size xtail l]
set pt     [expr {$lt + 0.29}]
set ht     [expr {[size xtail w] / 2.0}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The mirror row is one diffusion of 2-finger drains between vdd sources, with
# a dummy finger at each end. The pair row holds the dummy, B B A A A A B B and
# the other dummy, where A is xpair_in and B xpair_fb.

set drains [expr {($nin + $nout) / 2}]
set nfp    [expr {2 * $drains + 2}]
device buffer_p    sky130_fd_pr__pfet_01v8     [list w $finger l $lp nf $nfp topc 0 botc 1]
set pdiff [extent pdiff]
device buffer_pair sky130_fd_pr__nfet_01v8_lvt [list w $hn l $ln nf 10 topc 0 botc 1]
set ndiff [extent ndiff]
device buffer_tail sky130_fd_pr__nfet_01v8     [list w $ht l $lt nf 2 topc 1 botc 0]
set tdiff [extent ndiff]
set tpad  [lindex [extent m1] 3]

# Drains in mirror symmetry about the middle of the row, each half spreading
# its out drains evenly among the mirror drains. An odd count of drains puts
# one in the middle, on out or mirror as the count of out drains needs.
set units   [expr {$nout / 2}]
set half    [expr {$drains / 2}]
set outhalf [expr {$units / 2}]
set middle  [expr {$drains % 2 ? ($units % 2 ? "out" : "mirror") : ""}]
set left {}
for {set i 0} {$i < $half} {incr i} {
    set step [expr {int(floor(($i + 1) * $outhalf / double($half) + 0.5) - floor($i * $outhalf / double($half) + 0.5))}]
    lappend left [expr {$step ? "out" : "mirror"}]
}
set pattern [concat $left $middle [lreverse $left]]
if {[llength [lsearch -all $pattern out]] * 2 != $nout} {error "mirror pattern does not give $nout out fingers"}

proc strip {x y1 y2} {rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2}
proc column {x y1 y2} {rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2}
proc across {y x1 x2} {rect m2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]}

load buffer

# ------------------------------------------------------------------------------
# Mirror row
# ------------------------------------------------------------------------------

proc px {k} {return [expr {($k - $::nfp / 2) * $::pp}]}
set ptop   $finger
set prail  [expr {$ptop + 0.4}]
set ntap   [expr {$ptop + 1.2}]
set pbar   [expr {-0.205 - 0.115}]
set yout   -1.5
set yjog   -3.0
set xfirst [px 0]
set xlast  [px $nfp]
place buffer_p 0 [expr {-[lindex $pdiff 1]}]

for {set k 0} {$k <= $nfp} {incr k} {
    set x [px $k]
    if {$k % 2 == 1 || $k == 0 || $k == $nfp} {
        strip $x $ptop $prail
        continue
    }
    if {[lindex $pattern [expr {$k / 2 - 1}]] eq "mirror"} {
        strip $x -0.205 0
    } else {
        via 1 $x 0.5
        column $x [expr {$yout - 0.19}] 0.68
        via 2 $x $yout
    }
}

# Gate bar on mirror, dummy gates to their own vdd end contacts
set reach [expr {$pp / 2 + $lp / 2 - 0.02}]
rect m1 [expr {[px 1] + $pp - $reach}] [expr {$pbar - 0.115}] [expr {[px [expr {$nfp - 1}]] - $pp + $reach}] [expr {$pbar + 0.115}]
rect m1 [expr {$xfirst - 0.115}] [expr {$pbar - 0.115}] [expr {$xfirst + $reach}] [expr {$pbar + 0.115}]
rect m1 [expr {$xlast - $reach}] [expr {$pbar - 0.115}] [expr {$xlast + 0.115}] [expr {$pbar + 0.115}]
strip $xfirst [expr {$pbar - 0.115}] 0
strip $xlast [expr {$pbar - 0.115}] 0
tag mirror m1 0 $pbar

rect m1 [expr {$xfirst - 0.5}] $prail [expr {$xlast + 0.5}] [expr {$ntap + 0.165}]
tap nsd nsc [expr {$xfirst - 0.3}] $ntap [expr {$xlast + 0.3}] $ntap
rect nwell [expr {$xfirst - 1.2}] -0.7 [expr {$xlast + 1.2}] [expr {$ntap + 0.6}]

# Out bus below the gate bar
set outs [lmap k [lsearch -all $pattern out] {px [expr {2 * $k + 2}]}]
set mirrors [lmap k [lsearch -all $pattern mirror] {px [expr {2 * $k + 2}]}]
rect m3 [expr {[lindex $outs 0] - 0.3}] [expr {$yout - 0.25}] [expr {$xlast + 1.0}] [expr {$yout + 0.25}]

proc nearest {x candidates} {
    set best [lindex $candidates 0]
    foreach c $candidates {if {abs($c - $x) < abs($best - $x)} {set best $c}}
    return $best
}

# ------------------------------------------------------------------------------
# Input pair in its isolated p-well
# ------------------------------------------------------------------------------
# The deep n-well must keep 4.5 um from the mirror's n-well, and the ring of
# n-well over its edge reaches 1.03 um inside and 0.4 um outside it.

proc nx {k} {return [expr {($k - 5) * $::pn}]}
set dtop    -5.4
set ntop    [expr {$dtop - 0.4}]
set ptap    -7.6
set ntopd   -8.5
set nbottom [expr {$ntopd - $hn}]
set nbar    [expr {$nbottom - 0.16 - 0.115}]
set ystrap  [expr {$nbottom + 1.2}]
set ydrain  [expr {$ntopd - 0.7}]
set inner   [expr {[nx 10] + 0.3 + 1.05}]
set dside   [expr {$inner + 1.3}]
set dbottom [expr {$nbar - 0.6 - 1.3 - 0.3}]
set nside   [expr {$dside - 0.4}]
set nlow    [expr {$dbottom + 0.4}]
place buffer_pair 0 [expr {$ntopd - [lindex $ndiff 3]}]

rect dnwell [expr {-$dside}] $dbottom $dside $dtop
rect nwell [expr {-$dside - 0.5}] [expr {$dtop - 1.3}] [expr {$dside + 0.5}] [expr {$dtop + 0.5}]
rect nwell [expr {-$dside - 0.5}] [expr {$dbottom - 0.5}] [expr {$dside + 0.5}] [expr {$dbottom + 1.3}]
rect nwell [expr {-$dside - 0.5}] [expr {$dbottom - 0.5}] [expr {-$dside + 1.3}] [expr {$dtop + 0.5}]
rect nwell [expr {$dside - 1.3}] [expr {$dbottom - 0.5}] [expr {$dside + 0.5}] [expr {$dtop + 0.5}]
tap nsd nsc [expr {-$nside}] $ntop $nside $ntop
tap nsd nsc [expr {-$nside}] $nlow $nside $nlow
tap nsd nsc [expr {-$nside}] $nlow [expr {-$nside}] $ntop
tap nsd nsc $nside $nlow $nside $ntop
tap psd psc [nx 0] $ptap [nx 10] $ptap

# Tail on the even end contacts and every odd one, strapped in m2 low in the
# row. The end contacts also take the p-tap and the dummy gates.
set reach [expr {$pn / 2 + $ln / 2 - 0.02}]
foreach k {0 10} side {1 -1} {
    set x [nx $k]
    strip $x [expr {$nbar - 0.115}] $ptap
    rect m1 [expr {min($x - $side * 0.115, $x + $side * $reach)}] [expr {$nbar - 0.115}] \
        [expr {max($x - $side * 0.115, $x + $side * $reach)}] [expr {$nbar + 0.115}]
}
foreach k {0 1 3 5 7 9 10} {via 1 [nx $k] $ystrap}

# B gates tied to their out drains, A gates joined under the middle
foreach k {2 8} {
    set x [nx $k]
    rect m1 [expr {$x - $pn + $pn / 2 - $ln / 2 + 0.02}] [expr {$nbar - 0.115}] [expr {$x + $pn - $pn / 2 + $ln / 2 - 0.02}] [expr {$nbar + 0.115}]
    strip $x [expr {$nbar - 0.115}] $nbottom
}
rect m1 [expr {[nx 3] + $pn / 2 - $ln / 2 + 0.02}] [expr {$nbar - 0.115}] [expr {[nx 7] - $pn / 2 + $ln / 2 - 0.02}] [expr {$nbar + 0.115}]

# Drains up to the mirror row, each on a jog at yjog to a drain of its own net
foreach k {2 4 6 8} net {out mirror mirror out} {
    set x [nx $k]
    via 1 $x $ydrain
    column $x [expr {$ydrain - 0.18}] [expr {$yjog + 0.14}]
    if {$net eq "out"} {
        set land [nearest $x $outs]
        column $land [expr {$yjog - 0.14}] $yout
    } else {
        set land [nearest $x $mirrors]
        column $land [expr {$yjog - 0.14}] [expr {$pbar + 0.18}]
        via 1 $land $pbar
    }
    across $yjog [expr {min($x, $land) - 0.14}] [expr {max($x, $land) + 0.14}]
}

# Ring to vdd through a free mirror column
set xvdd [nearest [expr {-$nside + 3.0}] $mirrors]
via 1 $xvdd $ntop
column $xvdd [expr {$ntop - 0.18}] [expr {$prail + 0.6}]
via 1 $xvdd [expr {$prail + 0.4}]

# ------------------------------------------------------------------------------
# Tail device and guard ring
# ------------------------------------------------------------------------------

set xtail  [expr {$dside + 0.5 + 3.0 + $pt + 0.3}]
set tbase  [expr {$ystrap - $ht / 2}]
set ring   [expr {$dbottom - 0.5 - 1.3}]
place buffer_tail $xtail [expr {$tbase - [lindex $tdiff 1]}]
set tbar [expr {$tbase + $ht + ($tpad - [lindex $tdiff 3]) - 0.115}]
rect m1 [expr {$xtail - $pt / 2 - $lt / 2 + 0.02}] [expr {$tbar - 0.115}] [expr {$xtail + $pt / 2 + $lt / 2 - 0.02}] [expr {$tbar + 0.115}]
foreach side {-1 1} {strip [expr {$xtail + $side * $pt}] $ring $tbase}
via 1 $xtail $ystrap
across $ystrap [expr {[nx 0] - 0.14}] [expr {$xtail + 0.14}]
tag tail m2 [expr {[nx 0] + $pn / 2}] $ystrap

ring [expr {$xfirst - 2.2}] $ring [expr {$xlast + 2.2}] [expr {$ntap + 1.6}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# in leaves the pair straight down from its gate bar, away from out and mirror.

set xin [expr {[nx 4] + $pn / 2}]
via 1 $xin $nbar
column $xin [expr {$ring - 0.5}] [expr {$nbar + 0.18}]
tag in   m2 $xin [expr {$ring - 0.4}] 1
tag out  m3 [expr {$xlast + 0.8}] $yout 1
tag vbn  m1 $xtail $tbar 1
tag vdd  m1 0 [expr {$prail + 0.3}] 1
tag vss  m1 [expr {$xfirst - 2.2}] 0 1

gds write $out/buffer.gds
quit -noprompt
