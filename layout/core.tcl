# ------------------------------------------------------------------------------
# core.tcl    drawn core: ota, integrator and their placement
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

source layout/common.tcl

# ------------------------------------------------------------------------------
# OTA unit counts
# ------------------------------------------------------------------------------

schematic ota
set inputs [units xna]
set diodes [units xnda]
set cross  [units xnxa]
set stage2 [units xn2]

# ------------------------------------------------------------------------------
# OTA devices
# ------------------------------------------------------------------------------

set wn      [size xna1 w]
set wp      [size xpa1 w]
set lu      [size xna1 l]
set ratio   [expr {[size xnxa1 w] / $wn}]
set fingers 4
set pitch   3.8
set pgap    1.2

# Four fingers keep every PMOS within 15 um of the n-tap (LU.3). Sources take
# the even contacts, so the outer strips of neighbouring units are rails and
# the oa and ob drains of adjacent columns do not couple. The gate lane runs
# over the source contact nearest the centre.
set contacts {}
for {set k 0} {$k <= $fingers} {incr k} {lappend contacts [expr {($k - $fingers / 2.0) * ($lu + 0.29)}]}
set lane [lindex $contacts [expr {$fingers / 2 + $fingers / 2 % 2}]]
set hn [expr {$wn / $fingers}]
set hp [expr {$wp / $fingers}]

device ota_n    sky130_fd_pr__nfet_01v8_lvt [list w $hn l $lu nf $fingers topc 1 botc 0]
device ota_p    sky130_fd_pr__pfet_01v8     [list w $hp l $lu nf $fingers topc 0 botc 0]
device ota_nx   sky130_fd_pr__nfet_01v8_lvt [list w [expr {$ratio * $hn}] l $lu nf $fingers topc 1 botc 0]
device ota_px   sky130_fd_pr__pfet_01v8     [list w [expr {$ratio * $hp}] l $lu nf $fingers topc 0 botc 0]
device ota_pd   sky130_fd_pr__pfet_01v8     [list w $hp l $lu nf $fingers topc 1 botc 0]
set wtn [expr {[size xtn w] / 4.0}]
set wtp [expr {[size xtp w] / 20.0}]
set cc  [size xcc w]
set csgw [size xcsg w]
set csgl [size xcsg l]
device ota_tn   sky130_fd_pr__nfet_01v8     [list w $wtn l [size xtn l] nf 4 topc 0 botc 1]
device ota_tp   sky130_fd_pr__pfet_01v8     [list w $wtp l [size xtp l] nf 20 topc 0 botc 1]
device ota_rz   sky130_fd_pr__nfet_01v8_lvt [list w [size xrz w] l [size xrz l] nf 1 topc 1 botc 0]
device ota_cc   sky130_fd_pr__cap_mim_m3_1  [list w $cc l $cc]
device ota_csg  sky130_fd_pr__cap_mim_m3_1  [list w $csgw l $csgl]

# ------------------------------------------------------------------------------
# OTA row
# ------------------------------------------------------------------------------
# One row of unit inverters, NMOS below and PMOS above with their gates joined
# in poly. Columns are {kind gate drain}.

proc alternate {count first second} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {lappend order $first $second}
    return $order
}

proc centroid {count first second} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order {*}[expr {$i % 2 ? [list $second $first] : [list $first $second]}]
    }
    return $order
}

set columns {dummy}
foreach side [alternate $inputs a b] {
    lappend columns [dict get {a {unit inn oa} b {unit inp ob}} $side]
}
foreach side [centroid $diodes a b] {
    lappend columns [dict get {a {unit oa oa} b {unit ob ob}} $side]
}
foreach side [centroid $cross a b] {
    lappend columns [dict get {a {cross ob oa} b {cross oa ob}} $side]
}
lappend columns dummy
for {set i 0} {$i < $stage2} {incr i} {lappend columns {unit ob out}}
lappend columns {unit inp sg} dummy

set last  [expr {([llength $columns] - 1) * $pitch}]
set nrail [expr {-$hn - 0.4}]
set prail [expr {$pgap + $hp + 0.4}]
set ntap  [expr {$prail + 1.15}]
set buses {oa ob out sg}
set gates {inn inp oa ob}
proc bus {net} {return [expr {$::ntap + 1.25 + [lsearch $::buses $net]}]}
proc low {net} {return [expr {$::nrail - 1.1 - [lsearch $::gates $net]}]}
set floor [expr {[low [lindex $gates end]] - 0.25}]
set span  [expr {[lindex $contacts end] + 0.115}]
set bar   [expr {[lindex $contacts end] - ($lu + 0.29) / 2 + $lu / 2 - 0.02}]

load ota
set column 0
foreach entry $columns {
    lassign $entry kind gate drain
    set x [expr {$column * $pitch}]
    incr column
    set n [expr {$kind eq "cross" ? $ratio * $hn : $hn}]
    set p [expr {$kind eq "cross" ? $ratio * $hp : $hp}]
    place [expr {$kind eq "cross" ? "ota_nx" : "ota_n"}] $x [expr {0.155 - $n / 2}]
    if {$kind eq "dummy"} {
        place ota_pd $x [expr {$pgap + $p / 2 + 0.18}]
        rect m1 [expr {$x - $span}] [expr {$nrail - 0.5}] [expr {$x + $span}] 0.39
        rect m1 [expr {$x - $span}] $pgap [expr {$x + $span}] [expr {$prail + 0.5}]
        continue
    }
    place [expr {$kind eq "cross" ? "ota_px" : "ota_p"}] $x [expr {$pgap + $p / 2}]

    # Gates joined in poly, one contact bar between the devices
    for {set k 0} {$k < $fingers} {incr k} {
        set finger [expr {$x + [lindex $contacts $k] + ($lu + 0.29) / 2}]
        rect poly [expr {$finger - $lu / 2}] 0.3 [expr {$finger + $lu / 2}] $pgap
    }
    rect m1 [expr {$x - $bar}] 0.16 [expr {$x + $bar}] 0.39
    via 1 [expr {$x + $lane}] 0.275
    rect m2 [expr {$x + $lane - 0.14}] [expr {[low $gate] - 0.19}] [expr {$x + $lane + 0.14}] 0.45
    via 2 [expr {$x + $lane}] [low $gate]

    # Drains up to the buses in m2, sources to the rails in m1
    set k 0
    foreach offset $contacts {
        set xd [expr {$x + $offset}]
        if {[incr k] % 2 == 0} {
            via 1 $xd [expr {-$n / 2}]
            via 1 $xd [expr {$pgap + $p / 2}]
            rect m2 [expr {$xd - 0.14}] [expr {-$n / 2 - 0.18}] [expr {$xd + 0.14}] [expr {[bus $drain] + 0.19}]
            via 2 $xd [bus $drain]
        } else {
            rect m1 [expr {$xd - 0.115}] $nrail [expr {$xd + 0.115}] [expr {-$n}]
            rect m1 [expr {$xd - 0.115}] [expr {$pgap + $p}] [expr {$xd + 0.115}] $prail
        }
    }
}

# ------------------------------------------------------------------------------
# OTA tails
# ------------------------------------------------------------------------------

set xtp [expr {$last + $span + 3.0 + 10 * ([size xtp l] + 0.29)}]
set xtn 8.5
lassign [tail ota_tp $xtp [expr {$pgap + 0.4}] $wtp [size xtp l] 20 $prail] source - strap gatey edge
set xvdd [expr {$xtp + $edge + 1.4}]
rect m2 $source [expr {$strap - 0.13}] [expr {$xvdd + 0.14}] [expr {$strap + 0.13}]
set xsg [expr {$xtp - $edge - 0.6}]
rect m1 [expr {$xsg - 0.2}] [expr {$gatey - 0.115}] [expr {$xtp - $edge}] [expr {$gatey + 0.115}]
via 1 $xsg $gatey
rect m2 [expr {$xsg - 0.14}] [expr {$gatey - 0.18}] [expr {$xsg + 0.14}] [expr {[bus sg] + 0.19}]
via 2 $xsg [bus sg]

lassign [tail ota_tn $xtn [expr {$floor - 0.6 - $wtn}] $wtn [size xtn l] 4 [expr {$nrail - 0.5}]] - source strap vbn -
set xleft -3.0
rect m2 [expr {$xleft - 0.14}] [expr {$strap - 0.13}] [expr {$source + 0.14}] [expr {$strap + 0.13}]
via 1 $xleft $strap
tag vbn m1 $xtn $vbn 1

# ------------------------------------------------------------------------------
# OTA rails, taps and buses
# ------------------------------------------------------------------------------

rect m1 -1.2 [expr {$nrail - 0.5}] [expr {$last + 1.2}] $nrail
tap psd psc [expr {$xtn + 5.5}] [expr {$floor - 1.0}] [expr {$last + 1.5}] [expr {$floor - 1.0}]
rect m1 -1.2 $prail [expr {$xtp + $edge + 0.5}] [expr {$prail + 0.5}]
rect nwell -1.5 [expr {$pgap - 0.5}] [expr {$xvdd + 0.6}] [expr {$ntap + 0.5}]
tap nsd nsc -0.6 $ntap [expr {$xvdd}] $ntap
via 1 $xvdd $ntap
tag nbot m1 0 [expr {$nrail - 0.25}]
tag ptop m1 0 [expr {$prail + 0.25}]
tag vdd m1 -0.6 $ntap 1

# Miller cap, bottom plate on the out bus, nulling MOS under its lower edge
set half [expr {$cc / 2.0}]
set xcc [expr {$xvdd + 3.5 + $half + 0.93}]
set ycc [expr {[bus out] + 1.2 - $half}]
place ota_cc $xcc $ycc
set xend [expr {$xvdd + 1.5}]
set stops [list oa [expr {$xsg - 0.5}] ob $xend out [expr {$xcc - $half}] sg [expr {$xsg - 1.0}]]
foreach net $buses {
    rect m3 -1.5 [expr {[bus $net] - 0.25}] [dict get $stops $net] [expr {[bus $net] + 0.25}]
    tag $net m3 -1.2 [bus $net] [expr {$net in {out sg}}]
}

# The PMOS tail's gate ends on a stub of its own, sgt, beside the end of the sg
# bus; the core joins the two, and the stability bench probes the servo there
rect m3 [expr {$xsg - 0.5}] [expr {[bus sg] - 0.25}] [expr {$xsg + 0.5}] [expr {[bus sg] + 0.25}]
tag sgt m3 $xsg [bus sg] 1

# Gate buses below the row, oa and ob joined to their drain buses at the left
foreach net $gates {
    rect m3 -1.5 [expr {[low $net] - 0.25}] [expr {$last + 1.2}] [expr {[low $net] + 0.25}]
    tag $net m3 -1.2 [low $net] [expr {$net in {inn inp}}]
}
foreach net {oa ob} x {-0.9 -0.3} {
    via 2 $x [low $net]
    via 2 $x [bus $net]
    rect m2 [expr {$x - 0.14}] [expr {[low $net] - 0.19}] [expr {$x + 0.14}] [expr {[bus $net] + 0.19}]
}

set xrz [expr {$xcc - $half + 8.0}]
set yrz [expr {$ycc - $half - 3.8}]
set left [expr {$xrz - ([size xrz l] + 0.29) / 2}]
set right [expr {$xrz + ([size xrz l] + 0.29) / 2}]
set xob [expr {$xvdd + 1.0}]
place ota_rz $xrz [expr {$yrz + 0.155}]
via 2 $xob [bus ob]
rect m2 [expr {$xob - 0.14}] [expr {$yrz - 0.13}] [expr {$xob + 0.14}] [expr {[bus ob] + 0.19}]
rect m2 [expr {$xob - 0.14}] [expr {$yrz - 0.13}] [expr {$left + 0.14}] [expr {$yrz + 0.13}]
via 1 $left $yrz
rect m1 [expr {$xvdd - 0.18}] [expr {$yrz + 0.66}] [expr {$xrz + [size xrz l] / 2 - 0.02}] [expr {$yrz + 0.89}]
via 1 $xvdd [expr {$yrz + 0.775}]
rect m2 [expr {$xvdd - 0.14}] [expr {$yrz + 0.6}] [expr {$xvdd + 0.14}] [expr {$ntap + 0.18}]
via 1 $right $yrz
rect m2 [expr {$right - 0.14}] [expr {$yrz - 0.13}] [expr {$right + 0.14}] [expr {$yrz + 1.1}]
via 2 $right [expr {$yrz + 0.9}]
rect m3 [expr {$right - 0.3}] [expr {$yrz + 0.6}] [expr {$right + 0.3}] [expr {$yrz + 2.1}]
via 3 $right [expr {$yrz + 1.8}]
rect m4 [expr {$right - 0.3}] [expr {$yrz + 1.6}] [expr {$right + 0.3}] [expr {$ycc - $half + 0.7}]
tag mz m4 $right [expr {$yrz + 1.8}]

# Servo cap below the row, right of the NMOS tail: top plate up to the sg bus
# in m4, bottom plate up to the n rail (nbot) in m2 between two columns
set xcs [expr {15.5 + $csgw / 2}]
set ycs [expr {$floor - 2.0 - $csgl / 2 - 0.2}]
place ota_csg $xcs $ycs
set xm4 [expr {$xcs - $csgw / 2 + 3.0}]
rect m4 [expr {$xm4 - 0.3}] $ycs [expr {$xm4 + 0.3}] [expr {[bus sg] + 0.3}]
via 3 $xm4 [bus sg]
set xb [expr {(ceil(($xcs + $csgw / 2 - 6.0) / $pitch) - 0.5) * $pitch}]
rect m3 [expr {$xb - 0.3}] [expr {$ycs + $csgl / 2 - 1.0}] [expr {$xb + 0.3}] [expr {$floor - 0.6}]
via 2 $xb [expr {$floor - 1.0}]
rect m2 [expr {$xb - 0.14}] [expr {$floor - 1.2}] [expr {$xb + 0.14}] [expr {$nrail - 0.06}]
via 1 $xb [expr {$nrail - 0.25}]

# Guard ring on vss
set ybottom [expr {min($ycs - $csgl / 2 - 2.0, $yrz - 1.5)}]
set ytop [expr {[bus sg] + 2.0}]
ring $xleft $ybottom [expr {$xcc + $half + 2.5}] $ytop
tag vss m1 $xleft 0 1
gds write $out/ota.gds
set otaleft [expr {$xleft - 0.3}]
set otain [low inn]
set otaout [bus out]
set otasg [bus sg]
set otaxsg $xsg
set otatap $ntap
set otatop $ytop

# ------------------------------------------------------------------------------
# Integrator devices
# ------------------------------------------------------------------------------
# Columns from C1 outwards: reset TG, its dummies, series TG, precharge TG and
# the local inverter. Each column holds its NMOS and, offset to the right, its
# PMOS, both single fingers with the gate contact below.

schematic integrator
set switches {{xrn xrp} {xdrn xdrp} {xsn xsp} {xpn xpp} {xivn xivp}}
foreach name [concat {*}$switches] {
    set model [model $name]
    device int_$name $model [list w [size $name w] l [size $name l] nf 1 topc 0 botc 1]
    set diff($name) [extent [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]]
    set pad($name) [extent pc]
}

set c1 [size xc1 w]
device int_c1 sky130_fd_pr__cap_mim_m3_1 [list w $c1 l $c1]

set ntop  [tallest [lmap pair $switches {lindex $pair 0}]]
set pbase [expr {$ntop + 2.4}]
set ptop  [expr {$pbase + [tallest [lmap pair $switches {lindex $pair 1}]]}]
set ntap  [expr {$ptop + 1.9}]
set buses {in vpre p out rst rstb vdd vss}
set cpitch 3.8

load integrator

# ------------------------------------------------------------------------------
# Integrator switches
# ------------------------------------------------------------------------------

proc transistor {name x bottom top} {
    lassign [single int_$name $name $x $bottom] offset height gate lane
    lassign [nets $name] drain net source
    rect m2 [expr {$lane - 0.14}] [expr {$gate - 0.18}] [expr {$lane + 0.14}] [expr {[bus $net] + 0.19}]
    via 2 $lane [bus $net]
    foreach side {-1 1} terminal [list $drain $source] rise {0.45 1.15} {
        set xc [expr {$x + $side * $offset}]
        rect m1 [expr {$xc - 0.115}] [expr {$bottom + $height}] [expr {$xc + 0.115}] [expr {$top + $rise}]
        via 1 $xc [expr {$top + $rise}]
        rect m2 [expr {$xc - 0.14}] [expr {$top + $rise - 0.18}] [expr {$xc + 0.14}] [expr {[bus $terminal] + 0.19}]
        via 2 $xc [bus $terminal]
    }
}

set column 0
foreach pair $switches {
    set x [expr {$column * $cpitch + 1.0}]
    incr column
    transistor [lindex $pair 0] $x 0 $ntop
    transistor [lindex $pair 1] [expr {$x + 1.9}] $pbase $ptop
}
set xlast [expr {($column - 1) * $cpitch + 1.0 + 1.9 + 1.6}]

# ------------------------------------------------------------------------------
# Integrator C1, taps, buses and ring
# ------------------------------------------------------------------------------
# The p bus runs into the margin of C1's bottom plate. The in bus reaches the
# top plate in m4 from below, away from the plate's own m4 strip on the right.

set half [expr {$c1 / 2.0}]
set xstart -0.2
set xc1 [expr {$xstart - 1.6 - $half - 0.93}]
set yc1 [bus p]
place int_c1 $xc1 $yc1
set xright [expr {$xlast + 2.0}]
foreach net $buses {
    set start [expr {$net eq "p" ? $xc1 + $half + 0.6 : $xstart}]
    rect m3 $start [expr {[bus $net] - 0.25}] $xright [expr {[bus $net] + 0.25}]
    tag $net m3 [expr {$xright - 0.3}] [bus $net] [expr {$net ni {p rstb}}]
}
set ylow [expr {$yc1 - $half - 1.6}]
via 3 [expr {$xstart + 0.3}] [bus in]
rect m4 $xstart $ylow [expr {$xstart + 0.6}] [expr {[bus in] + 0.3}]
rect m4 [expr {$xc1 - 0.3}] $ylow [expr {$xstart + 0.6}] [expr {$ylow + 0.6}]
rect m4 [expr {$xc1 - 0.3}] $ylow [expr {$xc1 + 0.3}] [expr {$yc1 - $half + 1.0}]

rect nwell [expr {$xstart - 0.5}] [expr {$pbase - 0.6}] [expr {$xright + 0.5}] [expr {$ntap + 0.5}]
tap nsd nsc $xstart $ntap [expr {$xright - 0.2}] $ntap
set xvdd [expr {$xright - 0.9}]
via 1 $xvdd $ntap
rect m2 [expr {$xvdd - 0.14}] [expr {$ntap - 0.18}] [expr {$xvdd + 0.14}] [expr {[bus vdd] + 0.19}]
via 2 $xvdd [bus vdd]

set ybottom -1.8
set ytop [expr {[bus vss] + 1.5}]
ring [expr {$xc1 - $half - 2.5}] $ybottom [expr {$xright + 1.2}] $ytop
set xvss [expr {$xright - 0.3}]
via 2 $xvss [bus vss]
rect m2 [expr {$xvss - 0.14}] [expr {[bus vss] - 0.19}] [expr {$xvss + 0.14}] [expr {$ytop + 0.1}]
via 1 $xvss [expr {$ytop - 0.03}]
gds write $out/integrator.gds

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
# The integrator sits left of the OTA with its out bus level with the OTA's.
# Its in bus drops to the OTA's inn bus through m4.

load core
set xint [expr {$otaleft - 4.0 - ($xright + 1.5)}]
set yint [expr {$otaout - [bus out]}]
place integrator $xint $yint
place ota 0 0
rect m3 [expr {$otaxsg - 1.2}] [expr {$otasg - 0.25}] [expr {$otaxsg - 0.3}] [expr {$otasg + 0.25}]
set xjog [expr {$otaleft - 2.0}]
rect m3 [expr {$xint + $xright}] [expr {$otaout - 0.25}] -1.2 [expr {$otaout + 0.25}]
rect m3 [expr {$xint + $xright}] [expr {$yint + [bus in] - 0.25}] [expr {$xjog + 0.3}] [expr {$yint + [bus in] + 0.25}]
via 3 $xjog [expr {$yint + [bus in]}]
rect m4 [expr {$xjog - 0.3}] $otain [expr {$xjog + 0.3}] [expr {$yint + [bus in] + 0.3}]
via 3 $xjog $otain
rect m3 [expr {$xjog - 0.3}] [expr {$otain - 0.25}] -1.2 [expr {$otain + 0.25}]

# Supplies: vss onto the OTA's ring, vdd down to its n-tap
set yvss [expr {$yint + [bus vss]}]
rect m3 [expr {$xint + $xright}] [expr {$yvss - 0.25}] $xleft [expr {$yvss + 0.25}]
via 2 $xleft $yvss
set yring [expr {min($yvss - 0.7, $otatop)}]
rect m2 [expr {$xleft - 0.14}] [expr {$yring - 0.13}] [expr {$xleft + 0.14}] [expr {$yvss + 0.19}]
via 1 $xleft $yring
set yvdd [expr {$yint + [bus vdd]}]
set xvdd -2.2
rect m3 [expr {$xint + $xright}] [expr {$yvdd - 0.25}] $xvdd [expr {$yvdd + 0.25}]
via 2 $xvdd $yvdd
rect m2 [expr {$xvdd - 0.14}] [expr {$otatap - 0.18}] [expr {$xvdd + 0.14}] [expr {$yvdd + 0.19}]
via 1 $xvdd $otatap
rect m1 [expr {$xvdd - 0.18}] [expr {$otatap - 0.165}] -0.6 [expr {$otatap + 0.165}]

# Core ports, each on a patch of its own metal in the top cell
set xlabel [expr {$xint + $xright + 1.0}]
foreach {net x y layer} [list inn $xjog $otain m3 inp -1.2 [low inp] m3 out $xlabel $otaout m3 \
        vbn $xtn $vbn m1 vdd $xlabel $yvdd m3 vss $xlabel $yvss m3 \
        rst [expr {$xint + $xright - 0.3}] [expr {$yint + [bus rst]}] m3 \
        vpre [expr {$xint + $xright - 0.3}] [expr {$yint + [bus vpre]}] m3] {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    tag $net $layer $x $y 1
}
gds write $out/core.gds

quit -noprompt
