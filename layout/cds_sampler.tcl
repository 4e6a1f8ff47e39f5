# ------------------------------------------------------------------------------
# cds_sampler.tcl    drawn CDS sampler: C2, C_H and their switches
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cds_sampler.tcl

source layout/common.tcl

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Columns from the left: the two local inverters, then the clamp TG between its
# dummies, then the sample TG between its dummies, so that v2 spans only the
# middle columns and out ends beside C_H. Each column holds its NMOS and,
# offset to the right, its PMOS, both single fingers with the gate contact
# below.

schematic cds_sampler
set columns {
    {xicn xicp} {xisn xisp}
    {xdcn_c xdcp_c} {xcn xcp} {xdcn_v2 xdcp_v2}
    {xdsn_v2 xdsp_v2} {xsn xsp} {xdsn_out xdsp_out}
}
foreach name [concat {*}$columns] {
    set model [model $name]
    device cds_$name $model [list w [size $name w] l [size $name l] nf 1 topc 0 botc 1]
    set diff($name) [extent [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]]
    set pad($name) [extent pc]
}

foreach {cell name} {cds_c2 xc2 cds_ch xch} {
    device $cell sky130_fd_pr__cap_mim_m3_1 [list w [size $name w] l [size $name l]]
    set plate($name) [extent m3]
    set top($name) [extent mimcc]
}

set ntop  [tallest [lmap pair $columns {lindex $pair 0}]]
set pbase [expr {$ntop + 2.4}]
set ptop  [expr {$pbase + [tallest [lmap pair $columns {lindex $pair 1}]]}]
set ntap  [expr {$ptop + 1.9}]
set cpitch 4.6
set poffset 2.1

# Gate buses below the row, terminal buses above it. v2 runs on top, next to
# C2, and out sits between the two supplies, both away from the phase lines.
set buses [dict create clamp -1.3 clamp_b -2.3 sample -3.3 sample_b -4.3]
set index 0
foreach net {vdd out vss vclamp v2} {
    dict set buses $net [expr {$ntap + 1.25 + $index}]
    incr index
}
proc bus {net} {return [dict get $::buses $net]}
set reach [dict create]

load cds_sampler

# ------------------------------------------------------------------------------
# Switches and inverters
# ------------------------------------------------------------------------------
# Source and drain lanes sit 0.45 um either side of the gate, outside the
# contacts. A dummy's two contacts are joined in m1 and take one lane.

proc lane {net x from} {
    set y [bus $net]
    rect m2 [expr {$x - 0.14}] [expr {min($from, $y) - 0.19}] [expr {$x + 0.14}] [expr {max($from, $y) + 0.19}]
    via 2 $x $y
    dict lappend ::reach $net $x
}

proc transistor {name x bottom top} {
    lassign [single cds_$name $name $x $bottom] offset height gate xg
    lassign [nets $name] drain net source
    lane $net $xg $gate

    set terminals [list -1 $drain 0.45 1 $source 1.15]
    if {$drain eq $source} {
        set y [expr {$top + 0.45}]
        rect m1 [expr {$x - $offset - 0.115}] [expr {$bottom + $height}] [expr {$x - $offset + 0.115}] $y
        rect m1 [expr {$x + $offset - 0.115}] [expr {$bottom + $height}] [expr {$x + $offset + 0.115}] $y
        rect m1 [expr {$x - $offset - 0.115}] [expr {$y - 0.13}] [expr {$x + $offset + 0.115}] [expr {$y + 0.13}]
        set terminals [list -1 $drain 0.45]
    }
    # The sample TG's out side runs right at mid-height into the out dummy's
    # contact, so no out wire climbs beside the v2 lanes (note "Layout: v2 to
    # out coupling in the sampler"). The NMOS's wire crosses the PMOS's gate
    # lane, so the NMOS's own gate lane is carried up across it as well, and out
    # couples to sample and sample_b alike.
    if {[dict exists $::join $name]} {
        set xc [expr {$x + $offset}]
        set middle [expr {$bottom + $height / 2}]
        rect m1 [expr {$xc - 0.115}] [expr {$middle - 0.115}] [dict get $::join $name] [expr {$middle + 0.115}]
        if {$name eq "xsn"} {
            rect m2 [expr {$xg - 0.14}] $gate [expr {$xg + 0.14}] [expr {$middle + 0.1}]
        }
        set terminals [lrange $terminals 0 2]
    }
    foreach {side terminal rise} $terminals {
        set xc [expr {$x + $side * $offset}]
        set xl [expr {$x + $side * 0.45}]
        set y [expr {$top + $rise}]
        rect m1 [expr {$xc - 0.115}] [expr {$bottom + $height}] [expr {$xc + 0.115}] $y
        via 1 $xc $y
        rect m2 [expr {min($xc, $xl) - 0.14}] [expr {$y - 0.14}] [expr {max($xc, $xl) + 0.14}] [expr {$y + 0.14}]
        lane $terminal $xl $y
    }
}

# Left contact of each out dummy, where the sample TG's out side joins
set xsample [expr {1.0 + [lsearch -index 0 $columns xsn] * $cpitch}]
set apart   1.5
set xdummy  [expr {$xsample + $cpitch + $apart}]
set join [dict create xsn [expr {$xdummy - [size xdsn_out l] / 2 - 0.145}] \
                      xsp [expr {$xdummy + $poffset - [size xdsp_out l] / 2 - 0.145}]]

# The out dummies stand 1.5 um further off. At the plain pitch the sample TG's
# PMOS gate lane (sample_b) passes 1.2 um from their out contacts, and the
# extra 0.065 fF from sample_b to out put 0.7 mV of injection on out.
set x [expr {1.0 - $cpitch}]
foreach pair $columns {
    set x [expr {$x + $cpitch + ([lindex $pair 0] eq "xdsn_out" ? $apart : 0.0)}]
    transistor [lindex $pair 0] $x 0 $ntop
    transistor [lindex $pair 1] [expr {$x + $poffset}] $pbase $ptop
}
set xlast  [expr {$x + $poffset + 1.6}]
set xstart -1.0
set xleft  [expr {$xstart - 1.2}]
set xport  [expr {$xleft - 0.6}]

# ------------------------------------------------------------------------------
# Well, n-tap and vdd
# ------------------------------------------------------------------------------

rect nwell [expr {$xstart - 0.5}] [expr {$pbase - 0.6}] [expr {$xlast + 0.5}] [expr {$ntap + 0.5}]
tap nsd nsc $xstart $ntap $xlast $ntap
set xvdd [expr {$xstart + 0.2}]
via 1 $xvdd $ntap
lane vdd $xvdd $ntap

# ------------------------------------------------------------------------------
# Hold capacitor
# ------------------------------------------------------------------------------
# C_H sits right of the last column, level with the row. out reaches its top
# plate in m4 from the left, and its bottom plate goes to the ring on the
# right through a metal3 tab in the plate's wide right margin.

set xout [expr {[tcl::mathfunc::max {*}[dict get $reach out]] + 1.0}]
lassign $plate(xch) px1 py1 px2 py2
lassign $top(xch) tx1 ty1 tx2 ty2
set xch [expr {$xout + 0.6 + 1.6 - $px1}]
set ych 9.0
place cds_ch $xch $ych
dict lappend reach out [expr {$xout + 0.3}]
via 3 $xout [bus out]
set ystrap [expr {$ych + $ty1 + 2.0}]
rect m4 [expr {$xout - 0.3}] [expr {$ystrap - 0.3}] [expr {$xout + 0.3}] [expr {[bus out] + 0.3}]
rect m4 [expr {$xout - 0.3}] [expr {$ystrap - 0.3}] [expr {$xch + $tx1 + 0.5}] [expr {$ystrap + 0.3}]
set xright [expr {$xch + $px2 + 1.2}]
rect m3 [expr {$xch + $px2 - 0.05}] [expr {$ych - 0.3}] [expr {$xright + 0.3}] [expr {$ych + 0.3}]
via 2 $xright $ych
via 1 $xright $ych

# ------------------------------------------------------------------------------
# Buses and ring
# ------------------------------------------------------------------------------
# Port buses run out past the ring on the left. vss joins the ring at its
# left side.

set ports {clamp sample vclamp vdd vss}
dict lappend reach vss $xleft
foreach net [dict keys $buses] {
    set xs [dict get $reach $net]
    set x1 [expr {($net in $ports ? $xport : [tcl::mathfunc::min {*}$xs]) - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect m3 $x1 [expr {[bus $net] - 0.25}] $x2 [expr {[bus $net] + 0.25}]
}
via 2 $xleft [bus vss]
via 1 $xleft [bus vss]

set ybottom [expr {[bus sample_b] - 1.3}]
set ytop    [expr {[bus v2] + 1.0}]
ring $xleft $ybottom $xright $ytop

# ------------------------------------------------------------------------------
# C2
# ------------------------------------------------------------------------------
# C2 sits above the ring, its left edge on the ring's. v2 climbs to the top
# plate in m4 from the middle of the v2 bus, and in leaves on a metal3 tab at
# the right margin of the bottom plate.

lassign $plate(xc2) px1 py1 px2 py2
lassign $top(xc2) tx1 ty1 tx2 ty2
set xc2 [expr {$xleft - 0.3 - $px1}]
set yc2 [expr {[bus v2] + 0.25 + 1.6 - $py1}]
place cds_c2 $xc2 $yc2
set xs [dict get $reach v2]
set xv2 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
via 3 $xv2 [bus v2]
rect m4 [expr {$xv2 - 0.3}] [expr {[bus v2] - 0.3}] [expr {$xv2 + 0.3}] [expr {$yc2 + $ty1 + 0.5}]
set xin [expr {$xc2 + $px2 + 1.0}]
rect m3 [expr {$xc2 + $px2 - 0.05}] [expr {$yc2 - 0.5}] [expr {$xin + 0.5}] [expr {$yc2 + 0.5}]

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

foreach net $ports {
    tag $net m3 [expr {$xport - 0.1}] [bus $net] 1
}
tag out m3 [expr {$xout + 0.45}] [bus out] 1
tag in m3 $xin $yc2 1
foreach net {v2 clamp_b sample_b} {
    tag $net m3 [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.2}] [bus $net]
}
gds write $out/cds_sampler.gds

quit -noprompt
