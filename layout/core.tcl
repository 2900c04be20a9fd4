# Drawn core of coqpip: the signal path's cells, input_term, test_dac, comparator, bias and servo, one GDS each.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

# Sizes
set finger 2.75      ;# finger width of every gain, sink and replica device, as in the schematics
set lgain 0.13       ;# gain, driver and replica length
set lsink 0.5        ;# sink length, for output resistance
set cover 50         ;# diffusion contact cover in percent; shorter strips couple less to the drains
set unit_cover 20    ;# the test DAC's 12/16 um units, whose drain strips couple into iref_test
set gap 0.8          ;# clearance between devices, resistors and the ring
set ring 0.6         ;# substrate ring width
set bus 0.6          ;# drain bus width on Metal1
set driver_bus 1.5   ;# the driver's drain bus, for its 10 mA
set rp_width 1       ;# width of each stage's RP across its R2 bus
set track 1          ;# Metal3 buses that join a stage's slices
set track_gap 0.5
set out_dir build/layout

drc off
units microns
snap internal
file mkdir $out_dir

# Coordinates are rounded to the 5 nm grid.
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Kit device from Magic's generator, its origin put at x y; returns its bounding box.
proc device {type name x y params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    set bbox [box values]
    select clear
    return $bbox
}

# Multi-finger NMOS. Even diffusion columns are sources, with Via1 to a Metal2 bus; odd columns
# are drains, carried up on Metal1 to a drain bus. Gates are contacted at the bottom and tied by
# a Metal1 strap. Returns the device's left and right edges, the bus levels and the strap level.
proc mos {name nf l x y {drainbus 0.6}} {
    global finger cover
    lassign [device sg13_lv_nmos $name $x $y [list w $finger l $l nf $nf m 1 guard 0 diffcov $cover \
        topc 0 botc 1 viasrc 0 viadrn 100 viagate 0 conn_gates 0]] left bottom right top
    set pitch [expr {$l + 0.38}]
    set dtop [expr {$top - 0.18}]
    set dbot [expr {$dtop - $finger}]
    set x0 [expr {$x - $nf / 2.0 * $pitch}]
    set xn [expr {$x + $nf / 2.0 * $pitch}]
    set mid [expr {$dtop - $finger / 2.0}]
    set strip [expr {$finger * $cover / 200.0 - 0.25}]
    set bus_lo [expr {$top + 0.3}]
    set bus_hi [expr {$bus_lo + $drainbus}]

    rect metal1 [expr {$x0 - 0.2}] [expr {$bottom - 0.15}] [expr {$xn + 0.2}] [expr {$bottom + 0.23}]
    for {set i 1} {$i < $nf} {incr i 2} {
        set xd [expr {$x0 + $i * $pitch}]
        rect metal1 [expr {$xd - 0.13}] $mid [expr {$xd + 0.13}] $bus_hi
    }
    rect metal1 [expr {$x0 + $pitch - 0.13}] $bus_lo [expr {$xn - $pitch + 0.13}] $bus_hi
    rect metal2 [expr {$x0 - 0.1}] [expr {$mid - $strip}] [expr {$xn + 0.1}] [expr {$mid + $strip}]
    return [list [expr {$x0 - 0.2}] [expr {$xn + 0.2}] $bus_lo $bus_hi \
        [expr {$bottom - 0.15}] [expr {$bottom + 0.23}] [expr {$mid - $strip}] [expr {$mid + $strip}]]
}

# rppd standing upright with its centre at x y. Returns the rows that cover its bottom and top
# Metal1 pads whole, since a wire that stops inside a pad leaves a notch.
proc resistor {name w l x y} {
    device rppd $name $x $y [list w $w l $l m 1 guard 0 bar 0]
    set near [expr {$l / 2.0 + 0.03}]
    set far [expr {$l / 2.0 + 0.53}]
    return [list [expr {$y - $far}] [expr {$y - $near}] [expr {$y + $near}] [expr {$y + $far}]]
}

# Source bus of a device to a Metal1 strap that runs down into the ring
proc vss_strap {x1 x2 source_lo source_hi floor} {
    rect metal2 [expr {$x1 - 0.5}] $source_lo $x2 $source_hi
    rect metal1 $x1 $floor $x2 $source_hi
    rect via1 [expr {$x1 + 0.05}] [expr {$source_lo + 0.05}] [expr {$x2 - 0.05}] [expr {$source_hi - 0.05}]
}

# p+ substrate ring with contacts, labelled vss
proc guard_ring {x1 y1 x2 y2} {
    global ring
    set r $ring
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $r}] $x1 [expr {$y2 - $r}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $r}] $y2 [expr {$x2 - $r}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
    pin vss metal1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x1 + 3}] [expr {$y1 + $r - 0.15}]
}

proc finish {cell} {
    global out_dir
    select top cell
    gds write $out_dir/$cell.gds
}

# Stack up to a Metal4 pad, centred at x y, from Metal1 or from Metal2 where a resistor's
# pad already carries Via1
proc via_stack {x y {from metal1}} {
    # centred on the grid, since a cut area rounded to 0.195 um holds no cut
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    set vias [expr {$from eq "metal1" ? {via1 via2 via3} : {via2 via3}}]
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach layer $vias {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Metal4 drop from a stack at x y to a Metal3 track between y1 and y2
proc drop {x y y1 y2 {from metal1}} {
    set x [expr {round($x * 200) / 200.0}]
    via_stack $x $y $from
    rect metal4 [expr {$x - 0.2}] [expr {min($y, $y1)}] [expr {$x + 0.2}] [expr {max($y, $y2)}]
    set middle [expr {round(($y1 + $y2) * 100) / 200.0}]
    rect via3 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
}

# One PIP stage: gain device, sink beside it, R1 above the drain, R2 on its own at the right, and
# RP across R2 when rpl is given. Its size and pins are kept in slice($cell,...) for the stages
# that repeat it.
proc stage {cell nf rw rl {rpl 0}} {
    global lgain lsink gap ring bus rp_width slice
    load $cell -silent
    set floor [expr {$ring + $gap}]
    set pitch_gain [expr {$lgain + 0.38}]
    set pitch_sink [expr {$lsink + 0.38}]
    set half_gain [expr {$nf / 2.0 * $pitch_gain + 0.2}]
    set half_sink [expr {$nf / 2.0 * $pitch_sink + 0.2}]
    set y [expr {$floor + 2.2}]

    set xg [expr {$ring + 2.0 + $half_gain}]
    lassign [mos M1 $nf $lgain $xg $y $bus] gl gr bus_lo bus_hi gate_lo gate_hi src_lo src_hi
    set strap [expr {$gr + 0.3}]
    set xs [expr {$strap + 0.8 + 0.3 + $half_sink}]
    lassign [mos MX $nf $lsink $xs $y $bus] sl sr
    vss_strap $strap [expr {$strap + 0.8}] $src_lo $src_hi [expr {$ring / 2.0}]
    rect metal2 [expr {$strap + 0.8}] $src_lo [expr {$sl + 0.1}] $src_hi
    rect metal1 $gl $bus_lo $sr $bus_hi

    set ry [expr {$bus_hi + $gap + $rl / 2.0 + 0.53}]
    lassign [resistor R1 $rw $rl $xg $ry] b1 b2 t1 t2
    rect metal1 [expr {$xg - 1}] $bus_lo [expr {$xg + 1}] $b2
    set xr2 [expr {$sr + $gap + 0.5 + $rw / 2.0}]
    lassign [resistor R2 $rw $rl $xr2 $ry] c1 c2 d1 d2

    set xmax [expr {$xr2 + $rw / 2.0 + $gap}]
    set ymax [expr {$t2 + $gap}]

    # RP beside R2, bottoms level: gn joined on Metal1, l2 over Metal2
    if {$rpl > 0} {
        set xrp [expr {$xr2 + $rw / 2.0 + $gap + 0.5 + $rp_width / 2.0}]
        lassign [resistor RP $rp_width $rpl $xrp [expr {$ry - $rl / 2.0 + $rpl / 2.0}]] e1 e2 f1 f2
        rect metal1 [expr {$xr2 - $rw / 2.0}] $c1 [expr {$xrp + $rp_width / 2.0}] $c2
        set top [expr {($f1 + $f2) / 2.0}]
        rect metal2 [expr {$xr2 - 0.2}] [expr {min($top, ($d1 + $d2) / 2.0) - 0.2}] [expr {$xr2 + 0.2}] \
            [expr {max($top, ($d1 + $d2) / 2.0) + 0.2}]
        rect metal2 [expr {$xr2 - 0.2}] [expr {$top - 0.2}] [expr {$xrp + 0.2}] [expr {$top + 0.2}]
        set xmax [expr {$xrp + $rp_width / 2.0 + $gap}]
        set ymax [expr {max($t2, $f2) + $gap}]
    }

    set slice($cell,g) [list [expr {$ring + 0.4}] $gate_lo [expr {$gl + 0.1}] $gate_hi]
    set slice($cell,vsink) [list [expr {$sr - 0.1}] $gate_lo [expr {$xmax - 0.4}] $gate_hi]
    set slice($cell,d) [list [expr {$sr - 0.1}] $bus_lo [expr {$sr + 0.5}] $bus_hi]
    set slice($cell,l1) [list [expr {$xg - $rw / 2.0}] $t1 [expr {$xg + $rw / 2.0}] $t2]
    set slice($cell,gn) [list [expr {$xr2 - $rw / 2.0}] $c1 [expr {$xr2 + $rw / 2.0}] $c2]
    set slice($cell,l2) [list [expr {$xr2 - $rw / 2.0}] $d1 [expr {$xr2 + $rw / 2.0}] $d2]
    foreach name {g vsink d l1 gn l2} {
        pin $name metal1 {*}$slice($cell,$name)
    }
    set slice($cell,size) [list [expr {$xmax + $ring}] [expr {$ymax + $ring}]]
    guard_ring 0 0 [expr {$xmax + $ring}] [expr {$ymax + $ring}]
    finish $cell
}

# A stage of count slices in a row, their rings shared, with RP at the right. g, vsink and gn run
# on Metal3 below the row and d, l1 and l2 above it; each slice's pins drop to them on Metal4.
proc slices {cell slice_cell count rpl} {
    global gap ring rp_width track track_gap slice
    load $cell -silent
    lassign $slice($slice_cell,size) width height
    set pitch [expr {$width - $ring}]
    for {set i 0} {$i < $count} {incr i} {
        box values 0 0 0 0
        getcell $slice_cell child 0 0 parent [um [expr {$i * $pitch}]] 0
        identify slice$i
    }

    set xrp [expr {$count * $pitch + $ring + $gap + 0.5 + $rp_width / 2.0}]
    lassign [resistor RP $rp_width $rpl $xrp [expr {$height / 2.0}]] b1 b2 t1 t2
    set low [expr {min(0, $b1) - $gap}]
    set high [expr {max($height, $t2) + $gap}]
    set right [expr {$xrp + $rp_width / 2.0}]

    # Tracks, nearest the row first
    set step [expr {$track + $track_gap}]
    foreach name {g vsink gn} k {0 1 2} {
        set lane($name) [list [expr {$low - $k * $step - $track}] [expr {$low - $k * $step}]]
    }
    foreach name {d l1 l2} k {0 1 2} {
        set lane($name) [list [expr {$high + $k * $step}] [expr {$high + $k * $step + $track}]]
    }
    foreach name {g vsink gn d l1 l2} {
        lassign $lane($name) y1 y2
        pin $name metal3 0 $y1 $right $y2
    }

    # g and vsink drop near their pins' left ends, clear of the sink's last drain, and the
    # others from their middles
    for {set i 0} {$i < $count} {incr i} {
        set offset [expr {$i * $pitch}]
        foreach name {g vsink d l1 gn l2} from {metal1 metal1 metal1 metal2 metal2 metal2} {
            lassign $slice($slice_cell,$name) x1 y1 x2 y2
            set x [expr {$name in {g vsink} ? $x1 + 0.6 : ($x1 + $x2) / 2.0}]
            drop [expr {$offset + $x}] [expr {($y1 + $y2) / 2.0}] {*}$lane($name) $from
        }
    }
    drop $xrp [expr {($b1 + $b2) / 2.0}] {*}$lane(gn) metal2
    drop $xrp [expr {($t1 + $t2) / 2.0}] {*}$lane(l2) metal2

    pin vss metal1 [expr {$ring / 4.0}] [expr {$ring / 4.0}] 3 [expr {$ring * 0.75}]
    finish $cell
}

# Driver: one wide device, RUP above its drain to vdd, RDN at the right from out to the ring.
proc driver {cell nf upw upl dnw dnl} {
    global lgain gap ring driver_bus
    load $cell -silent
    set floor [expr {$ring + $gap}]
    set half [expr {$nf / 2.0 * ($lgain + 0.38) + 0.2}]
    set y [expr {$floor + 2.2}]
    set x [expr {$ring + 2.0 + $half}]
    lassign [mos M1 $nf $lgain $x $y $driver_bus] gl gr bus_lo bus_hi gate_lo gate_hi src_lo src_hi
    set strap [expr {$gr + 0.3}]
    vss_strap $strap [expr {$strap + 2}] $src_lo $src_hi [expr {$ring / 2.0}]

    set xdn [expr {$strap + 2 + $gap + $dnw / 2.0}]
    set ydn [expr {($bus_lo + $bus_hi) / 2.0 - $dnl / 2.0 - 0.28}]
    lassign [resistor RDN $dnw $dnl $xdn $ydn] b1 b2 t1 t2
    rect metal1 $gl $bus_lo [expr {$xdn + $dnw / 2.0}] $bus_hi
    rect metal1 [expr {$xdn - 2}] [expr {$ring / 2.0}] [expr {$xdn + 2}] $b2

    set yup [expr {$bus_hi + $gap + $upl / 2.0 + 0.53}]
    lassign [resistor RUP $upw $upl $x $yup] u1 u2 v1 v2
    rect metal1 [expr {$x - 2}] $bus_lo [expr {$x + 2}] $u2

    set xmax [expr {$xdn + $dnw / 2.0 + $gap}]
    set ymax [expr {$v2 + $gap}]
    pin g metal1 [expr {$ring + 0.4}] $gate_lo [expr {$gl + 0.1}] $gate_hi
    pin out metal1 [expr {$xdn - $dnw / 2.0}] $t1 [expr {$xdn + $dnw / 2.0}] $t2
    pin vdd metal1 [expr {$x - $upw / 2.0}] $v1 [expr {$x + $upw / 2.0}] $v2
    guard_ring 0 0 [expr {$xmax + $ring}] [expr {$ymax + $ring}]
    finish $cell
}

# Termination: diode MREP at the bottom, RMB on its drain, RMT above to vdd, pd between them.
proc input_term {cell nf mtw mtl mbw mbl} {
    global lgain gap ring bus
    load $cell -silent
    set floor [expr {$ring + $gap}]
    set half [expr {$nf / 2.0 * ($lgain + 0.38) + 0.2}]
    set y [expr {$floor + 2.2}]
    set x [expr {$ring + 3.0 + $half}]
    lassign [mos MREP $nf $lgain $x $y $bus] gl gr bus_lo bus_hi gate_lo gate_hi src_lo src_hi
    rect metal1 [expr {$gl - 1.3}] $gate_lo [expr {$gl - 0.3}] $bus_hi
    rect metal1 [expr {$gl - 1.3}] $gate_lo $gl $gate_hi
    rect metal1 [expr {$gl - 1.3}] $bus_lo $gr $bus_hi
    set strap [expr {$gr + 0.3}]
    vss_strap $strap [expr {$strap + 1}] $src_lo $src_hi [expr {$ring / 2.0}]

    set ymb [expr {$bus_hi + $gap + $mbl / 2.0 + 0.53}]
    lassign [resistor RMB $mbw $mbl $x $ymb] b1 b2 t1 t2
    rect metal1 [expr {$x - 1}] $bus_lo [expr {$x + 1}] $b2
    set ymt [expr {$t2 + $gap + $mtl / 2.0 + 0.53}]
    lassign [resistor RMT $mtw $mtl $x $ymt] u1 u2 v1 v2
    rect metal1 [expr {$x - 1}] $t1 [expr {$x + 1}] $u2

    set xmax [expr {$strap + 1 + $gap}]
    set ymax [expr {$v2 + $gap}]
    pin pd metal1 [expr {$ring + 0.4}] $t1 $x $t2
    pin vdd metal1 [expr {$x - $mtw / 2.0}] $v1 [expr {$x + $mtw / 2.0}] $v2
    guard_ring 0 0 [expr {$xmax + $ring}] [expr {$ymax + $ring}]
    finish $cell
}

# Test DAC in three rows inside one ring. Row 1 holds the 12/16 um units, interdigitated so that
# every bit is centred on MREF, with a dummy at each end. Row 2 holds the NMOS switches and logic
# and MPSW in a well of its own, row 3 the other PMOS in one n-well with tap columns. Each row's
# gates drop on Metal1 to Metal2 tracks below it and its diffusions rise to tracks above it. A net
# with tracks in more than one channel joins them on a Metal3 riser right of the array's centre.
proc test_dac {cell} {
    global ring gap unit_cover
    load $cell -silent
    set track_pitch 0.7
    set riser_pitch 0.7

    # Devices as name, type, fingers, finger width, length, drain, gate, source
    set units {}
    set count(3) 0; set count(2) 0; set count(1) 0
    foreach slot {D 3 2 3 1 3 2 3 0 R M 3 2 3 1 3 2 3 D} {
        switch $slot {
            D {set name MDUMMY[llength $units]; set drain vss}
            R {set name MREF; set drain ref_drain}
            M {set name MUM; set drain mid_cascode}
            0 {set name MU0; set drain bit0}
            default {
                set name MU$slot[string index ABCDEFGH $count($slot)]
                incr count($slot)
                set drain bit$slot
            }
        }
        set gate [expr {$slot eq "D" ? "vss" : "iref_test"}]
        lappend units [list $name n 1 12 16 $drain $gate vss]
    }
    set switches {{TAP0 tap vss} {MENN n 1 0.5 0.13 dac_en_n dac_en vss}}
    set pmos {{TAP0 tap vdd} {MENP p 1 1 0.13 dac_en_n dac_en vdd}}
    foreach b {0 1 2 3} {
        lappend switches [list MNAND${b}C n 1 1 0.13 dump$b code$b stack$b] \
            [list MNAND${b}D n 1 1 0.13 stack$b dac_en vss] [list MINV${b}N n 1 0.5 0.13 sink$b dump$b vss]
        lappend pmos [list MNAND${b}A p 1 1 0.13 dump$b code$b vdd] \
            [list MNAND${b}B p 1 1 0.13 dump$b dac_en vdd] [list MINV${b}P p 1 1 0.13 sink$b dump$b vdd]
        if {$b == 1} {
            lappend switches {TAP1 tap vss}
            lappend pmos {TAP1 tap vdd}
        }
    }
    lappend switches {TAP2 tap vss}
    foreach b {0 1 2 3} {
        lappend switches [list MDUMP$b n [expr {1 << $b}] 0.5 0.13 vdd dump$b bit$b]
    }
    foreach b {0 1 2 3} {
        lappend switches [list MSINK$b n [expr {1 << $b}] 0.5 0.13 pd sink$b bit$b]
    }
    lappend switches {TAP3 tap vss} {TAP4 tap vdd} {MPSW p 8 0.5 0.13 pd dac_en_n mid_drain} \
        {MMIDSW n 1 0.5 0.13 mid_gate dac_en mid_cascode} {MREFSW n 1 0.5 0.13 iref_test vdd ref_drain}
    lappend pmos {TAP2 tap vdd} {MPPARK p 1 0.5 0.13 mid_gate dac_en vdd} \
        {MPREFSW p 1 0.5 0.13 mid_gate dac_en_n mid_ref} {TAP3 tap vdd}
    foreach name {MPUA MPUB MPUC MPUD MPREF MPUE MPUF MPUG MPUH} {
        set drain [expr {$name eq "MPREF" ? "mid_ref" : "mid_drain"}]
        lappend pmos [list $name p 1 16 1 $drain mid_gate vdd]
    }
    lappend pmos {TAP4 tap vdd}
    set rows {}
    foreach row [list $units $switches $pmos] {
        set sized {}
        foreach dev $row {
            lassign $dev name type nf w l
            if {$type eq "tap"} {
                lappend sized [list $name tap 1 0 0 $nf $nf $nf 1]
            } else {
                lappend sized [linsert $dev end [expr {$nf * ($l + 0.38) + 0.3 + ($type eq "p" ? 0.62 : 0)}]]
            }
        }
        lappend rows $sized
    }

    # Channel c lies below row c: its lower tracks take row c-1's diffusions, its upper tracks
    # row c's gates. pd and the nets beside it come first, so that their finger strips are short,
    # and vss parts the bit drains from ref_drain.
    set lower(0) {}
    for {set r 0} {$r < 3} {incr r} {
        set upper($r) {}
        set lower([expr {$r + 1}]) {}
        foreach dev [lindex $rows $r] {
            lassign $dev name type nf w l drain gate source
            set nets [expr {$type eq "tap" ? $drain : [list $drain $source]}]
            foreach net $nets {
                if {$net ni $lower([expr {$r + 1}])} {lappend lower([expr {$r + 1}]) $net}
            }
            if {$type ne "tap" && $gate ni $upper($r)} {lappend upper($r) $gate}
        }
    }
    set upper(3) {}
    set first {pd mid_drain vss bit0 bit1 bit2 bit3}
    foreach c {1 2 3} {
        set lower($c) [concat [lmap net $first {expr {$net in $lower($c) ? $net : [continue]}}] \
            [lmap net $lower($c) {expr {$net in $first ? [continue] : $net}}]]
    }

    # Heights: each row's diffusions start 1 um above its last track, and its devices are
    # top-aligned so that a short device's finger strips stay short
    set y [expr {$ring + $gap + 0.15}]
    for {set c 0} {$c < 4} {incr c} {
        foreach net [concat $lower($c) $upper($c)] group [concat [lmap net $lower($c) {string cat lo}] \
                                                                 [lmap net $upper($c) {string cat up}]] {
            set track($c,$group,$net) $y
            lappend tracks($net) $c,$group,$net
            set y [expr {$y + $track_pitch}]
        }
        if {$c == 3} break
        set bottom($c) [expr {$y - $track_pitch + 1.15}]
        set tallest 0
        foreach dev [lindex $rows $c] {
            if {[lindex $dev 1] ne "tap"} {set tallest [expr {max($tallest, [lindex $dev 3])}]}
        }
        set top($c) [expr {$bottom($c) + $tallest}]
        set y [expr {$top($c) + ($c == 0 ? 1.5 : 0.7)}]
    }
    set ymax [expr {$y - $track_pitch + 0.15}]

    # Rows: units from the left, switches and PMOS ending left of MREF
    set x [expr {$ring + $gap + 0.6}]
    for {set r 0} {$r < 3} {incr r} {
        if {$r > 0} {
            set x [expr {$centre - 1.5}]
            foreach dev [lindex $rows $r] {set x [expr {$x - [lindex $dev 8] - 0.8}]}
            if {$r == 2} {set well_left [expr {$x - 0.3}]}
        }
        foreach dev [lindex $rows $r] {
            lassign $dev name type nf w l drain gate source size
            set x [expr {$x + $size / 2.0}]
            if {$type eq "tap"} {
                set above [expr {$r + 1}]
                lassign [expr {$drain eq "vdd" ? {nsd nsc} : {psd psc}}] diffusion contact
                rect $diffusion [expr {$x - 0.5}] $bottom($r) [expr {$x + 0.5}] $top($r)
                if {$drain eq "vdd"} {
                    rect nwell [expr {$x - 0.8}] [expr {$bottom($r) - 0.6}] [expr {$x + 0.8}] [expr {$top($r) + 0.6}]
                }
                rect $contact [expr {$x - 0.35}] [expr {$bottom($r) + 0.15}] [expr {$x + 0.35}] [expr {$top($r) - 0.15}]
                lappend joins($above,lo,$drain) $x
                rect metal1 [expr {$x - 0.13}] [expr {$top($r) - 0.5}] [expr {$x + 0.13}] [expr {$track($above,lo,$drain) + 0.15}]
                set x [expr {$x + $size / 2.0 + 0.8}]
                continue
            }
            set kind [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            device $kind $name $x [expr {$top($r) - $w / 2.0 - 0.095}] [list w $w l $l nf $nf m 1 guard 0 \
                diffcov [expr {$l > 1 ? $unit_cover : 50}] topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 conn_gates 0]
            if {$name eq "MREF"} {set centre $x}
            if {$type eq "p"} {
                rect nwell [expr {$x - $size / 2.0 - 0.9}] [expr {$top($r) - $w - 0.8}] [expr {$x + $size / 2.0}] \
                    [expr {$top($r) + 0.6}]
            }

            # gates strapped below, diffusions up
            set pitch [expr {$l + 0.38}]
            set x0 [expr {$x - $nf * $pitch / 2.0}]
            set b [expr {$top($r) - $w}]
            rect metal1 [expr {$x0 - 0.2}] [expr {$b - 0.52}] [expr {$x0 + $nf * $pitch + 0.2}] [expr {$b - 0.14}]
            set floor [expr {$gate eq "vss" ? $ring / 2.0 : $track($r,up,$gate) - 0.15}]
            rect metal1 [expr {$x - 0.13}] $floor [expr {$x + 0.13}] [expr {$b - 0.14}]
            lappend joins($r,up,$gate) $x
            for {set i 0} {$i <= $nf} {incr i} {
                set net [expr {$i % 2 ? $drain : $source}]
                set xc [expr {$x0 + $i * $pitch}]
                rect metal1 [expr {$xc - 0.13}] [expr {$b + $w / 2.0}] [expr {$xc + 0.13}] \
                    [expr {$track([expr {$r + 1}],lo,$net) + 0.15}]
                lappend joins([expr {$r + 1}],lo,$net) $xc
            }
            set x [expr {$x + $size / 2.0 + ($type eq "n" && $l > 1 ? 0.6 : 0.8)}]
        }
        set right($r) $x
    }
    rect nwell $well_left [expr {$bottom(2) - 0.6}] [expr {$right(2) - 0.5}] [expr {$top(2) + 0.6}]

    # Risers, iref_test at MREF so that the gate line is fed from its middle, and vss 1.5 um from
    # it. pd has one track in the switch row, so it needs none.
    set ports {iref_test pd vdd dac_en code3 code2 code1 code0}
    set risers {iref_test vss}
    foreach net [concat $ports [lsort [array names tracks]]] {
        if {[llength $tracks($net)] > 1 && $net ni $risers} {lappend risers $net}
    }
    set x $centre
    foreach net $risers {
        set riser($net) $x
        set x [expr {$x + ($net in {iref_test vss} ? 1.5 : $riser_pitch)}]
    }

    # Tracks with their vias
    foreach key [array names track] {
        set net [lindex [split $key ,] 2]
        set y $track($key)
        set xs [expr {[info exists joins($key)] ? $joins($key) : {}}]
        foreach xc $xs {
            rect via1 [expr {$xc - 0.1}] [expr {$y - 0.1}] [expr {$xc + 0.1}] [expr {$y + 0.1}]
        }
        if {[info exists riser($net)]} {
            lappend xs $riser($net)
            rect via2 [expr {$riser($net) - 0.1}] [expr {$y - 0.1}] [expr {$riser($net) + 0.1}] [expr {$y + 0.1}]
        }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set area [list $x1 [expr {$y - 0.15}] [expr {max([lindex $xs end] + 0.2, $x1 + 1)}] [expr {$y + 0.15}]]
        if {$net in $ports && ![info exists riser($net)]} {pin $net metal2 {*}$area} else {rect metal2 {*}$area}
    }
    foreach net $risers {
        set ys {}
        foreach key $tracks($net) {lappend ys $track($key)}
        set ys [lsort -real $ys]
        set area [list [expr {$riser($net) - 0.15}] [expr {[lindex $ys 0] - 0.15}] \
            [expr {$riser($net) + 0.15}] [expr {[lindex $ys end] + 0.15}]]
        if {$net in $ports} {pin $net metal3 {*}$area} else {rect metal3 {*}$area}
    }

    set xmax [expr {max($right(0), $riser([lindex $risers end]) + 0.5) + $gap}]
    guard_ring 0 0 [expr {$xmax + $ring}] [expr {$ymax + $gap + $ring}]
    finish $cell
}

# A row of devices under a routing channel, as the comparator, the bias cell and the servo use it. Every
# terminal that is not a supply source rises on its own Metal2 column to a Metal3 track of its
# net, and tracks share heights where their spans allow. PMOS sources on vdd run down on Metal1 to
# the n+ tap under their well, NMOS sources on vss to the ring (floor) or, with tied set, to the
# p+ tap under their run, which then gets vss columns as a well gets vdd ones. Each row entry is
# kind (n, p, or r, q, s for rhigh, rppd, rsil), name, fingers, length, finger width, gate net, the
# nets of the diffusion columns from left to right (a resistor's top and bottom), and where the gate
# column goes (l, r or both). The row starts at x with its diffusion
# tops at top and its taps depth below; the columns and the row's right end are returned.
proc row_devices {row x top depth floor {tied 0}} {
    set via_y [expr {$top - 0.22}]
    set gate_y [expr {$top + 0.22}]
    set tap_lo [expr {$top - $depth}]
    set tap_hi [expr {$tap_lo + 0.6}]
    if {$tied} { set floor [expr {$tap_lo + 0.15}] }
    set columns {}
    set last ""

    foreach entry $row {
        lassign $entry kind name nf l w gate nets side
        if {$last ne "" && $kind ne $last && ($kind eq "p" || $last eq "p")} {
            set x [expr {$x + 1.5}]
        }
        if {$kind eq "p" && $last ne "p"} {
            lappend columns [list vdd $x $tap_lo]
            set well_start $x
            set x [expr {$x + 0.75}]
        }

        # Resistor upright, top pad on via_y, bottom pad joined to a column beside it and on its
        # left where side is l, with room kept clear around it
        if {$kind in {r q s}} {
            set pad [expr {$kind eq "s" ? 0.2 : 0.24}]
            set jog [expr {($side eq "l" ? -1 : 1) * ($w / 2.0 + 0.35)}]
            set xr [expr {$x + ($side eq "l" ? 1.83 : 0.03) + $w / 2.0}]
            set yc [expr {$via_y - $l / 2.0 - $pad}]
            device [dict get {r rhigh q rppd s rsil} $kind] $name $xr $yc [list w $w l $l m 1 guard 0 bar 0]
            set bottom [expr {$yc - $l / 2.0 - $pad}]
            rect metal2 [expr {$xr + min($jog, 0) - 0.14}] [expr {$bottom - 0.185}] \
                [expr {$xr + max($jog, 0) + 0.14}] [expr {$bottom + 0.185}]
            lappend columns [list [lindex $nets 0] $xr $via_y] [list [lindex $nets 1] [expr {$xr + $jog}] $bottom]
            set x [expr {$xr + max($jog, 0.3) + 0.64}]
            set last $kind
            continue
        }

        # MOS with its gate contacted at the top and strapped out to a column beside it
        if {$kind eq "n" && $last ne "n"} {
            if {$tied} {
                lappend columns [list vss $x $tap_lo]
                set x [expr {$x + 0.75}]
            }
            set run_start $x
        }
        set pitch [expr {$l + 0.38}]
        set first [expr {$x + ($side eq "r" ? 0.15 : 0.7)}]
        set center [expr {$first + $nf * $pitch / 2.0}]
        set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        device $type $name $center [expr {$top - $w / 2.0 + 0.095}] [list w $w l $l nf $nf m 1 guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
        set gates {}
        if {$side ne "r"} { lappend gates [expr {$first - 0.55}] }
        if {$side ne "l"} { lappend gates [expr {$first + $nf * $pitch + 0.55}] }
        foreach xg $gates {
            rect metal1 [expr {min($xg, $center)}] [expr {$top + 0.14}] [expr {max($xg, $center)}] [expr {$top + 0.3}]
            rect metal1 [expr {$xg - 0.15}] [expr {$gate_y - 0.2}] [expr {$xg + 0.15}] [expr {$gate_y + 0.2}]
            rect via1 [expr {$xg - 0.1}] [expr {$gate_y - 0.1}] [expr {$xg + 0.1}] [expr {$gate_y + 0.1}]
            lappend columns [list $gate $xg [expr {$gate_y - 0.2}]]
        }
        set i 0
        foreach net $nets {
            set xd [expr {$first + $i * $pitch}]
            if {$net eq "vss"} {
                rect metal1 [expr {$xd - 0.13}] $floor [expr {$xd + 0.13}] [expr {$top - 0.1}]
            } elseif {$net eq "vdd"} {
                rect metal1 [expr {$xd - 0.13}] [expr {$tap_lo + 0.15}] [expr {$xd + 0.13}] [expr {$top - 0.1}]
            } else {
                rect via1 [expr {$xd - 0.1}] [expr {$via_y - 0.1}] [expr {$xd + 0.1}] [expr {$via_y + 0.1}]
                lappend columns [list $net $xd [expr {$via_y - 0.15}]]
                # a finger under 0.5 um leaves too little Metal1 around the via
                if {$w < 0.5} {
                    rect metal1 [expr {$xd - 0.13}] [expr {$via_y - 0.25}] [expr {$xd + 0.13}] [expr {$top - 0.05}]
                }
            }
            incr i
        }
        set x [expr {$first + $nf * $pitch + ($side eq "l" ? 0.15 : 0.7) + 0.45}]
        set last $kind

        # n-well and its tap, closed after the last PMOS of a run, and a substrate tap under each
        # NMOS run, since the ring alone is too far from the channel side of the devices
        set next [lindex $row [expr {[lsearch -exact $row $entry] + 1}] 0]
        if {$kind eq "n" && $next ne "n"} {
            if {$tied} {
                set x [expr {$x + 0.3}]
                lappend columns [list vss $x $tap_lo]
                foreach edge [list [expr {$run_start - 0.75}] $x] {
                    rect via1 [expr {$edge - 0.1}] [expr {$tap_lo + 0.2}] [expr {$edge + 0.1}] [expr {$tap_lo + 0.4}]
                }
                set run_start [expr {$run_start - 1.05}]
                set x [expr {$x + 0.3}]
            }
            rect psd $run_start $tap_lo $x $tap_hi
            rect psc [expr {$run_start + 0.15}] [expr {$tap_lo + 0.15}] [expr {$x - 0.15}] [expr {$tap_hi - 0.15}]
        }
        if {$kind eq "p" && $next ne "p"} {
            set x [expr {$x + 0.3}]
            lappend columns [list vdd $x $tap_lo]
            rect nwell [expr {$well_start - 0.65}] [expr {$tap_lo - 0.4}] [expr {$x + 0.65}] [expr {$top + 0.75}]
            rect nsd [expr {$well_start - 0.3}] $tap_lo [expr {$x + 0.3}] $tap_hi
            rect nsc [expr {$well_start - 0.15}] [expr {$tap_lo + 0.15}] [expr {$x + 0.15}] [expr {$tap_hi - 0.15}]
            foreach edge [list $well_start $x] {
                rect via1 [expr {$edge - 0.1}] [expr {$tap_lo + 0.2}] [expr {$edge + 0.1}] [expr {$tap_lo + 0.4}]
            }
            set x [expr {$x + 0.15}]
        }
    }
    return [list $columns $x]
}

# The channel over a row: tracks by the left-edge rule, lowest first, from the row's columns. A
# column whose foot is -1 takes a via to Metal1 at its track, and one whose foot is riser only
# reaches its net's track for a Metal4 riser. shielded lists single nets and pairs of nets that
# take the lowest tracks, each between vss shields. A pair's tracks are both as long as its union,
# so the two sides see the same neighbours, and the lower net's columns run on past its track to
# the upper one, which keeps every column of a pair the same length. ports are labelled. Returns
# the height above the top track and each net's track.
proc channel {columns top shielded ports} {
    global ring
    foreach column $columns {
        lassign $column net xc
        if {![info exists span($net)]} { set span($net) [list $xc $xc] }
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $xc)}] [expr {max($b, $xc)}]]
    }
    set ends {}
    set shields {}
    foreach group $shielded {
        lassign $group first second
        if {$second ne ""} {
            lassign $span($first) a b
            lassign $span($second) c d
            set span($first) [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
            set span($second) $span($first)
            set partner($first) $second
        }
        lappend shields [llength $ends]
        lappend ends 1e9
        foreach net $group {
            set track($net) [expr {$top + 1.1 + [llength $ends] * 0.7}]
            lappend ends 1e9
        }
    }
    if {[llength $shielded]} {
        lappend shields [llength $ends]
        lappend ends 1e9
    }
    set order [lsort -real -index 1 [lmap net [array names span] {list $net [lindex $span($net) 0]}]]
    foreach item $order {
        if {[info exists track([lindex $item 0])]} continue
        lassign $span([lindex $item 0]) a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $a - 0.8} { incr k }
        if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
        set track([lindex $item 0]) [expr {$top + 1.1 + $k * 0.7}]
    }

    foreach column $columns {
        lassign $column net xc y0
        set yt $track($net)
        if {$y0 eq "riser"} {
            rect via3 [expr {$xc - 0.1}] [expr {$yt - 0.1}] [expr {$xc + 0.1}] [expr {$yt + 0.1}]
            continue
        }
        if {$y0 < 0} {
            rect via1 [expr {$xc - 0.1}] [expr {$yt - 0.1}] [expr {$xc + 0.1}] [expr {$yt + 0.1}]
            set y0 [expr {$yt - 0.45}]
        }
        set end [expr {[info exists partner($net)] ? $track($partner($net)) : $yt}]
        rect metal2 [expr {$xc - 0.14}] $y0 [expr {$xc + 0.14}] [expr {$end + 0.2}]
        rect via2 [expr {$xc - 0.1}] [expr {$yt - 0.1}] [expr {$xc + 0.1}] [expr {$yt + 0.1}]
    }
    foreach net [array names span] {
        lassign $span($net) a b
        set y $track($net)
        if {$net in $ports} {
            pin $net metal3 [expr {$a - 0.25}] [expr {$y - 0.15}] [expr {$b + 0.25}] [expr {$y + 0.15}]
        } else {
            rect metal3 [expr {$a - 0.25}] [expr {$y - 0.15}] [expr {$b + 0.25}] [expr {$y + 0.15}]
        }
    }
    if {[llength $shielded]} {
        set reach [expr {[tcl::mathfunc::max {*}[lmap group $shielded {lindex $span([lindex $group 0]) 1}]] + 0.25}]
        foreach k $shields {
            set y [expr {$top + 1.1 + $k * 0.7}]
            rect metal3 0.05 [expr {$y - 0.15}] $reach [expr {$y + 0.15}]
            rect metal2 [expr {$ring / 2.0 - 0.14}] [expr {$y - 0.3}] [expr {$ring / 2.0 + 0.14}] [expr {$y + 0.3}]
            foreach layer {via1 via2} {
                rect $layer [expr {$ring / 2.0 - 0.1}] [expr {$y - 0.1}] [expr {$ring / 2.0 + 0.1}] [expr {$y + 0.1}]
            }
        }
    }
    return [list [expr {$top + 1.1 + [llength $ends] * 0.7}] [array get track]]
}

# Comparator: one row under its channel, vss reaching its track from the ring's left side. The
# latch core and the preamplifier are mirrored about their middles, and their pairs take the
# lowest tracks.
proc comparator {cell row} {
    global ring
    load $cell -silent
    set top 21.5          ;# diffusion tops and resistor top pads line up below the channel
    lassign [row_devices $row [expr {$ring + 1.0}] $top 4.2 [expr {$ring / 2.0}]] columns x
    lappend columns [list vss [expr {$ring / 2.0}] -1]
    lassign [channel $columns $top {{latch_p latch_m} {stage_p stage_m} {pre_p pre_m} {inp inm}} \
        {vdd out vth_a vth_b sel clk en q}] channel_top
    guard_ring 0 0 [expr {$x + 1.0 + $ring}] [expr {$channel_top + 0.6 + $ring}]
    finish $cell
}

# Bias cell: rows under their own channels, stacked, with the two MIM caps at the right. A net
# found in more than one row, or on a cap, joins its tracks on a Metal4 riser left of the rows,
# and each cap plate reaches its riser on Metal5 (bottom plate) or TopMetal1 (top plate). NMOS
# runs have their own p+ taps on vss, so no source strip crosses a lower row to the ring.
proc bias {cell rows caps} {
    global ring gap
    load $cell -silent
    set ports {vdd vss vsink vstar iservo bout pgate repdrain repsense}

    # Risers for nets that more than one row or a cap uses
    set index 0
    foreach row $rows {
        foreach entry $row {
            lassign $entry kind name nf l w gate nets
            foreach net [concat $nets [expr {$kind in {n p} ? $gate : ""}] [expr {$kind eq "p" ? "vdd" : ""}]] {
                if {![info exists seen($net)] || [lindex $seen($net) end] != $index} { lappend seen($net) $index }
            }
        }
        incr index
    }
    set x [expr {$ring + 1.0}]
    foreach net [lsort [array names seen]] {
        if {[llength $seen($net)] > 1 || $net in [concat {*}[lmap cap $caps {lrange $cap 1 2}]]} {
            set riser($net) $x
            set x [expr {$x + 0.8}]
        }
    }
    set start [expr {$x + 0.7}]

    # Rows, each over the last one's channel
    set top [expr {$ring + $gap + 6.5}]
    set right 0
    set labelled {}
    foreach row $rows {
        lassign [row_devices $row $start $top 5.0 0 1] columns x
        set right [expr {max($right, $x)}]
        set nets [lsort -unique [lmap column $columns {lindex $column 0}]]
        foreach net $nets {
            if {[info exists riser($net)]} { lappend columns [list $net $riser($net) riser] }
        }
        if {"vss" ni $nets} { lappend columns [list vss $riser(vss) riser] }
        lappend columns [list vss [expr {$ring / 2.0}] -1]
        lassign [channel $columns $top {} [lmap net $ports {expr {$net in $labelled ? "" : $net}}]] \
            channel_top tracks
        foreach {net y} $tracks {
            if {[info exists riser($net)]} { lappend levels($net) $y }
            lappend labelled $net
        }
        set top [expr {$channel_top + 7.2}]
    }
    set height [expr {$top - 6.6}]

    # Caps stacked at the right, bottom plate on Metal5 and top plate on TopMetal1 out to the
    # risers; the top plate is the first net of each entry
    set xc [expr {$right + 2.0 + 26.4}]
    set yc [expr {$ring + $gap + 26.4}]
    foreach cap $caps {
        lassign $cap name top_net bottom_net
        lassign [device cap_cmim $name $xc $yc {w 51.6 l 51.6 wmax 60 lmax 60 m 1 guard 0}] x1 y1 x2 y2
        set yb [expr {$yc - 15}]
        set yt [expr {$yc + 15}]
        set xb $riser($bottom_net)
        rect metal5 [expr {$xb - 0.3}] [expr {$yb - 0.5}] [expr {$x1 + 0.5}] [expr {$yb + 0.5}]
        rect via4 [expr {$xb - 0.1}] [expr {$yb - 0.1}] [expr {$xb + 0.1}] [expr {$yb + 0.1}]
        lappend levels($bottom_net) $yb
        set xt $riser($top_net)
        rect metal6 [expr {$xt - 1.0}] [expr {$yt - 1.0}] $xc [expr {$yt + 1.0}]
        rect via5 [expr {$xt - 0.45}] [expr {$yt - 0.45}] [expr {$xt + 0.45}] [expr {$yt + 0.45}]
        rect metal5 [expr {$xt - 0.65}] [expr {$yt - 0.65}] [expr {$xt + 0.65}] [expr {$yt + 0.65}]
        rect via4 [expr {$xt - 0.1}] [expr {$yt - 0.1}] [expr {$xt + 0.1}] [expr {$yt + 0.1}]
        lappend levels($top_net) $yt
        set yc [expr {$yc + 54.8}]
        set cap_right $x2
        set cap_top $y2
    }
    foreach net [array names riser] {
        set ys [lsort -real $levels($net)]
        rect metal4 [expr {$riser($net) - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$riser($net) + 0.2}] [expr {[lindex $ys end] + 0.2}]
    }
    guard_ring 0 0 [expr {$cap_right + $gap + $ring}] [expr {max($height, $cap_top + $gap) + $ring}]
    finish $cell
}

# Servo: one row under its channel, its diffusion tops low enough for the longest resistor and
# the widest finger, and its MIM caps in a row above the channel. Each cap is name, side, top
# plate net and bottom plate net; both plates drop to their tracks on Metal4 at a quarter of the
# side from the middle.
proc servo {cell ports shielded row caps} {
    global ring
    load $cell -silent
    set longest 0
    set widest 3
    foreach entry $row {
        lassign $entry kind name nf l w
        if {$kind in {r q s}} { set longest [expr {max($longest, $l)}] } else { set widest [expr {max($widest, $w)}] }
    }
    set top [expr {max($longest + 2.5, $widest + 6)}]
    lassign [row_devices $row [expr {$ring + 1.0}] $top [expr {$widest + 1.2}] [expr {$ring / 2.0}]] columns x

    # Plate columns
    set xc [expr {$ring + 1.0}]
    foreach cap $caps {
        lassign $cap name side top_net bottom_net
        set middle($name) [expr {$xc + $side / 2.0 + 0.6}]
        lappend columns [list $top_net [expr {$middle($name) - $side / 4.0}] riser] \
            [list $bottom_net [expr {$middle($name) + $side / 4.0}] riser]
        set xc [expr {$xc + $side + 3.2}]
    }
    set width [expr {max($x, $xc - 2.0) + 1.0 + $ring}]
    lappend columns [list vss [expr {$ring / 2.0}] -1]
    lassign [channel $columns $top $shielded $ports] channel_top tracks

    # Caps. The top plate reaches Metal4 through a TopMetal1 tab and a Metal5 island below the
    # cap, since Via4 must stay 0.81 um from the MIM. The bottom plate drops from a Metal5 tab.
    set base [expr {$channel_top + 5.1}]
    set tallest 0
    foreach cap $caps {
        lassign $cap name side top_net bottom_net
        set tallest [expr {max($tallest, $side)}]
        device cap_cmim $name $middle($name) [expr {$base + $side / 2.0 + 0.6}] [list w $side l $side m 1 lmax 75 wmax 75]
        set xt [expr {$middle($name) - $side / 4.0}]
        set xb [expr {$middle($name) + $side / 4.0}]
        rect metal6 [expr {$xt - 1}] [expr {$base - 4.2}] [expr {$xt + 1}] [expr {$base + 2}]
        rect metal5 [expr {$xt - 0.8}] [expr {$base - 4.2}] [expr {$xt + 0.8}] [expr {$base - 1.2}]
        rect via5 [expr {$xt - 0.31}] [expr {$base - 3.5}] [expr {$xt + 0.31}] [expr {$base - 2.88}]
        rect metal5 [expr {$xb - 0.5}] [expr {$base - 2.6}] [expr {$xb + 0.5}] [expr {$base + 0.1}]
        foreach xd [list $xt $xb] net [list $top_net $bottom_net] {
            set yt [dict get $tracks $net]
            rect metal4 [expr {$xd - 0.2}] [expr {$yt - 0.2}] [expr {$xd + 0.2}] [expr {$base - 1.6}]
            rect via4 [expr {$xd - 0.1}] [expr {$base - 1.9}] [expr {$xd + 0.1}] [expr {$base - 1.7}]
        }
    }
    guard_ring 0 0 $width [expr {$base + $tallest + 1.2 + 1.0 + $ring}]
    finish $cell
}

# Cells, sized as their schematics
stage gain_stage 4 1 5
stage first_stage 40 10 4.96 7.94

# Stages 2 to 4 repeat gain_stage; the last figure is each RP's length, which follows its L2
slices stage2 gain_stage 5 13.28
slices stage3 gain_stage 6 8.5
slices stage4 gain_stage 12 2.54
driver driver 98 10 3.23 10 4.0
input_term input_term 38 6 5.15 10 0.86
test_dac test_dac

# The comparator's row: dividers, loads and tail resistor, threshold gates and clock gate, the
# preamplifier, the latch core and the SR latch
comparator comparator {
    {r RO2 1 16.8 0.5 {} {top_out tap_out}}
    {r RO1 1 16.8 0.5 {} {tap_out out}}
    {r RA2 1 16.8 0.5 {} {top_a tap_a}}
    {r RA1 1 16.8 0.5 {} {tap_a vth_a}}
    {r RB2 1 16.8 0.5 {} {top_b tap_b}}
    {r RB1 1 16.8 0.5 {} {tap_b vth_b}}
    {q RT 1 19 0.5 {} {pre_tail tail_switch}}
    {q RLP 1 19 0.5 {} {vdd pre_p} l}
    {q RLM 1 19 0.5 {} {vdd pre_m}}
    {p MTOPO 1 0.13 0.5 en_n {vdd top_out} l}
    {p MTOPA 1 0.13 0.5 en_n {vdd top_a} l}
    {p MTOPB 1 0.13 0.5 en_n {vdd top_b} l}
    {p MTGOP 1 0.13 1 vss {tap_out inp} l}
    {p MTGXP 1 0.13 1 vdd {tap_out inp} l}
    {p MTGAP 1 0.13 1 sel {tap_a inm} l}
    {p MTGBP 1 0.13 1 sel_n {tap_b inm} l}
    {p MENP 1 0.13 1 en {vdd en_n} l}
    {p MSELP 1 0.13 1 sel {vdd sel_n} l}
    {p MCKA 1 0.13 2 clk {vdd clk_gate} l}
    {p MCKB 1 0.13 2 en {vdd clk_gate} l}
    {p MCKP 2 0.13 3 clk_gate {vdd clk_latch vdd} l}
    {n MTGON 1 0.13 0.5 vdd {tap_out inp} l}
    {n MTGXN 1 0.13 0.5 vss {tap_out inp} l}
    {n MTGAN 1 0.13 0.5 sel_n {tap_a inm} l}
    {n MTGBN 1 0.13 0.5 sel {tap_b inm} l}
    {n MENN 1 0.13 0.5 en {vss en_n} l}
    {n MSELN 1 0.13 0.5 sel {vss sel_n} l}
    {n MCKD 1 0.13 2 en {vss clk_stack} l}
    {n MCKC 1 0.13 2 clk {clk_stack clk_gate} l}
    {n MCKN 2 0.13 1.5 clk_gate {vss clk_latch vss} l}
    {n MPRESW 1 0.13 2 en {vss tail_switch} l}
    {n MPREP 2 0.26 2 inp {pre_tail pre_m pre_tail} l}
    {n MPREM 2 0.26 2 inm {pre_tail pre_p pre_tail} r}
    {p MPRE3 1 0.13 1 clk_latch {vdd stage_p} l}
    {p MPRE1 1 0.13 1 clk_latch {vdd latch_m} l}
    {p MCPP 1 0.13 2 latch_p {vdd latch_m} l}
    {n MCNP 1 0.13 2 latch_p {stage_p latch_m} l}
    {n MINP 2 0.2 2 pre_p {tail stage_p tail} l}
    {n MTAIL 2 0.13 2 clk_latch {vss tail vss} both}
    {n MINM 2 0.2 2 pre_m {tail stage_m tail} r}
    {n MCNM 1 0.13 2 latch_m {latch_p stage_m} r}
    {p MCPM 1 0.13 2 latch_m {latch_p vdd} r}
    {p MPRE2 1 0.13 1 clk_latch {latch_p vdd} r}
    {p MPRE4 1 0.13 1 clk_latch {stage_m vdd} r}
    {n MSETN 1 0.13 0.5 latch_m {vss set} l}
    {n MRSTN 1 0.13 0.5 latch_p {vss reset} l}
    {n MNOR3NA 1 0.13 0.5 reset {vss state} l}
    {n MNOR3NB 1 0.13 0.5 en_n {vss state} l}
    {n MNOR3NC 1 0.13 0.5 state_n {vss state} l}
    {n MNOR2NA 1 0.13 0.5 set {vss state_n} l}
    {n MNOR2NB 1 0.13 0.5 state {vss state_n} l}
    {n MQN 1 0.13 1 state_n {vss q} l}
    {p MSETP 1 0.13 1 latch_m {vdd set} l}
    {p MRSTP 1 0.13 1 latch_p {vdd reset} l}
    {p MNOR3PA 1 0.13 2 reset {vdd nor3_a} l}
    {p MNOR3PB 1 0.13 2 en_n {nor3_a nor3_b} l}
    {p MNOR3PC 1 0.13 2 state_n {nor3_b state} l}
    {p MNOR2PA 1 0.13 2 set {vdd nor2_a} l}
    {p MNOR2PB 1 0.13 2 state {nor2_a state_n} l}
    {p MQP 1 0.13 2 state_n {vdd q} l}
}
# The bias cell's rows. The reference (1), M2 (2) and replica (R) devices share one row, mirrored
# about its middle with a dummy at each end. R_B's three units of a string (a, b, c) are
# interleaved over two rows, each mirrored, and P1 and P2 are 44-finger pieces in two equal rows
# of P1 P2 P1 P1 P2 P1.
proc alternate {source drain nf} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} { lappend nets [expr {$i % 2 ? $drain : $source}] }
    return $nets
}
set half {1 2 1 R 1 2 1 1 2 1 R 1 2 1}
set array [list {n MDL 2 0.13 2.5 vss {vss vss vss} l}]
set count(1) 0; set count(2) 0; set count(R) 0
foreach slot [concat $half [lreverse $half]] {
    set letter [string index {ABCDEFGHIJKLMNOP} $count($slot)]
    incr count($slot)
    switch $slot {
        1 {lappend array [list n M1$letter 2 0.13 2.5 vstar {vss vstar vss} l]}
        2 {lappend array [list n M2$letter 12 0.13 2.5 vstar [alternate source2 drain2 12] l]}
        R {lappend array [list n MR$letter 2 0.13 2.75 vstar {vss repdrain vss} l]}
    }
}
lappend array {n MDR 2 0.13 2.5 vss {vss vss vss} r}
foreach letter {A B C D} {
    lappend array [list n MS$letter 2 0.5 2.75 vsink {vss repdrain vss} l]
}
set amplifiers {
    {n MB 2 1 4 nbias {vss nbias vss} l}
    {n MU2 1 0.13 1 vstar {vss kick} l}
    {n MU3 1 0.13 1 kick {vss pgate} l}
    {n BN5 1 1 4 nbias {vss btail} l}
    {n BN1 2 0.5 2.5 vstar {btail bminus btail} l}
    {n BN2 2 0.5 2.5 drain2 {btail bplus btail} r}
    {n BN3 1 1 2 bmirror {vss bmirror} l}
    {n BN4 1 1 2 bmirror {bout vss} r}
    {n RN5 4 1 4 nbias {vss rtail vss rtail vss} l}
    {n RN1 4 0.5 2.5 vstar {rtail rminus rtail rminus rtail} l}
    {n RN2 4 0.5 2.5 repsense {rtail rplus rtail rplus rtail} r}
    {n RN3 4 4 2 rmirror {vss rmirror vss rmirror vss} l}
    {n RN4 4 4 2 rmirror {vss vsink vss vsink vss} r}
}

foreach side {L R} {
    set units($side) [list [list q RBD${side}1 1 5 1 {} {vss vss}] [list q RBD${side}2 1 5 1 {} {vss vss}]]
    set order [concat [lrepeat 11 a b c] [lrepeat 11 c b a]]
    set k 0
    foreach unit $order {
        set nets [dict get {a {source2 rbmid} b {rbmid rbmid2} c {rbmid2 vss}} $unit]
        lappend units($side) [list q RB$side[incr k] 1 5 1 {} $nets]
    }
    lappend units($side) [list q RBD${side}3 1 5 1 {} {vss vss}] [list q RBD${side}4 1 5 1 {} {vss vss}]
}
set loads [list {q RRDL 1 5 1 {} {vss vss}}]
for {set k 1} {$k <= 8} {incr k} {
    lappend loads [list q RRT$k 1 5 1 {} [list vdd rload$k]] [list q RRB$k 1 5 1 {} [list rload$k repdrain]]
}
lappend loads {q RRDR 1 5 1 {} {vss vss}}

foreach row {A B} {
    set mirror($row) {}
    foreach piece {1 2 1 1 2 1} side {l l l r r r} {
        set drain [expr {$piece == 1 ? "vstar" : "drain2"}]
        lappend mirror($row) [list p P$piece$row[llength $mirror($row)] 44 0.3 2.5 pgate [alternate vdd $drain 44] $side]
    }
}
set loads_p {
    {p MU1 1 5 0.5 vss {vdd kick} l}
    {p P3 2 0.3 2.5 pgate {vdd iservo vdd} l}
    {p P4 1 0.3 2.5 pgate {vdd nbias} l}
    {p BP1 1 0.5 2 bminus {vdd bminus} l}
    {p BP3 1 0.5 2 bminus {vdd bmirror} l}
    {p BP4 1 0.5 2 bplus {bout vdd} r}
    {p BP2 1 0.5 2 bplus {bplus vdd} r}
}
set replica_p {
    {p RP1 4 2 2 rminus {vdd rminus vdd rminus vdd} l}
    {p RP3 4 2 2 rminus {vdd rmirror vdd rmirror vdd} l}
    {p RP4 4 2 2 rplus {vdd vsink vdd vsink vdd} r}
    {p RP2 4 2 2 rplus {vdd rplus vdd rplus vdd} r}
}
bias bias [list [concat $array $amplifiers] [concat $units(L) $loads] $units(R) \
    [concat $mirror(A) $loads_p] [concat $mirror(B) $replica_p]] {{CC bout vdd} {CS vsink vss}}

# The servo's row: the reference and sense dividers interleaved ABCD DCBA, the other resistors
# with RST beside RSR, the PMOS with MPR beside MPT between dummies and the input pair ABBA, then
# the NMOS. The amplifier's devices and C_C meet in the middle to keep its nodes short. vrefh is
# the amplifier's reference, so its track runs between vss shields and C_R stands at the end of the
# cap row, away from the plates of C_C and C_I.
servo servo {vdd out trim hold iservo integ gate_in sum amp_in} {vrefh} {
    {r RT1 1 30.5 0.5 {} {vdd rt_1}}
    {r RT2 1 30.5 0.5 {} {rt_1 rt_2}}
    {r RT3 1 30.5 0.5 {} {rt_2 rt_3}}
    {r RT4 1 30.5 0.5 {} {rt_3 rt_4}}
    {r RT5 1 30.5 0.5 {} {rt_4 rt_5}}
    {r RT6 1 30.5 0.5 {} {rt_5 vref}}
    {r RA1 1 27.025 0.5 {} {out ra_1}}
    {r RB1 1 27.025 0.5 {} {sense rb_1}}
    {r RC1 1 27.025 0.5 {} {vref rc_1}}
    {r RD1 1 27.025 0.5 {} {vrefh rd_1}}
    {r RD2 1 27.025 0.5 {} {rd_1 rd_2}}
    {r RC2 1 27.025 0.5 {} {rc_1 rc_2}}
    {r RB2 1 27.025 0.5 {} {rb_1 rb_2}}
    {r RA2 1 27.025 0.5 {} {ra_1 ra_2}}
    {r RA3 1 27.025 0.5 {} {ra_2 ra_3}}
    {r RB3 1 27.025 0.5 {} {rb_2 rb_3}}
    {r RC3 1 27.025 0.5 {} {rc_2 rc_3}}
    {r RD3 1 27.025 0.5 {} {rd_2 rd_3}}
    {r RD4 1 27.025 0.5 {} {rd_3 vss}}
    {r RC4 1 27.025 0.5 {} {rc_3 vrefh}}
    {r RB4 1 27.025 0.5 {} {rb_3 vss}}
    {r RA4 1 27.025 0.5 {} {ra_3 sense}}
    {r RF1 1 18 0.5 {} {dnode rf_1}}
    {r RF2 1 18 0.5 {} {rf_1 sinkg}}
    {q RG 1 28.9 0.5 {} {trimg gate_in}}
    {q R0 1 7.8 0.5 {} {s0 vss}}
    {q R1 1 7.8 0.5 {} {s1 vss}}
    {q RND 1 0.9 0.6 {} {sd vss}}
    {q RSN 1 0.9 6 {} {sinks vss}}
    {s RIN 1 20.3 1.5 {} {trim sinkd}}
    {q RIP 1 0.9 6 {} {trimp trim}}
    {q RST 1 1.2 5 {} {vdd srct}}
    {q RSR 1 1.2 0.5 {} {vdd srcr}}
    {r RS 1 10.7 0.5 {} {cimid integ}}
    {q RZ 1 4 0.5 {} {integ comp}}
    {p MP0 1 1 4 pbias {vdd pbias} l}
    {p MPQ 13 1 4 pbias {vdd dnode vdd dnode vdd dnode vdd dnode vdd dnode vdd dnode vdd dnode} l}
    {p MHP 1 0.13 0.6 hold {vdd hold_n} l}
    {p MSP 1 0.13 0.3 hold {sense sum} l}
    {p MDUMMYA 1 0.13 4.8 vdd {vdd vdd} l}
    {p MPR 1 0.13 4.8 trimg {srcr ra} l}
    {p MPT 10 0.13 4.8 trimg {srct trimp srct trimp srct trimp srct trimp srct trimp srct} l}
    {p MDUMMYB 1 0.13 4.8 vdd {vdd vdd} r}
    {p MP1 2 1 4 pbias {vdd tail vdd} l}
    {p M1A 1 2 4 amp_in {mirror tail} l}
    {p M2A 1 2 4 vrefh {tail stage1} r}
    {p M2B 1 2 4 vrefh {stage1 tail} l}
    {p M1B 1 2 4 amp_in {tail mirror} r}
    {p MP2 2 1 4 pbias {vdd integ vdd} l}
    {n M3 1 2 4 mirror {mirror vss} l}
    {n M4 1 2 4 mirror {vss stage1} r}
    {n M5 2 2 4 stage1 {vss integ vss} l}
    {n MNS 6 0.3 4 sinkg {sinks sinkd sinks sinkd sinks sinkd sinks} l}
    {n MND 1 0.3 2.4 dnode {sd dnode} l}
    {n MNA 1 0.5 2 ra {vss ra} l}
    {n MNB 1 0.5 4 ra {dnode vss} r}
    {n MHN 1 0.13 0.3 hold {vss hold_n} l}
    {n MSN 1 0.13 0.3 hold_n {sense sum} l}
    {n MN0 1 0.5 0.3 iservo {s0 iservo} l}
    {n MN1 1 0.5 0.3 iservo {s1 pbias} l}
} {
    {CR 52 vrefh vss}
    {CG 52 vdd trimg}
    {CF 52 sinkg vss}
    {CC 26 comp stage1}
    {CI 58 sum cimid}
}

quit -noprompt
