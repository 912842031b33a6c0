# DIPSHA core layout

file mkdir build/layout
cd build/layout

# snap to the 5 nm grid
proc q {v} {return [format %.3fum [expr {round($v * 200) / 200.0}]]}

proc rect {layer x0 y0 x1 y1} {
    box values [q [expr {min($x0, $x1)}]] [q [expr {min($y0, $y1)}]] \
        [q [expr {max($x0, $x1)}]] [q [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {w 0.3}} {rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}]}
proc vwire {layer x y0 y1 {w 0.3}} {rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1}

# join metal n to metal n + 1
proc via {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    box values [q [expr {$x - $h}]] [q [expr {$y - $h}]] [q [expr {$x + $h}]] [q [expr {$y + $h}]]
    sky130::via${n}_draw
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from} {rect m$n [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
    }
}

# join met2 at y0 and y1 on met3
proc riser {x y0 y1} {
    via 2 $x $y0
    vwire m3 $x $y0 $y1 0.4
    via 2 $x $y1
}

# draw a tap strip with its met1 rail
proc tap {kind x0 y0 x1 y1} {
    set dx [expr {$y0 == $y1}]
    set dy [expr {1 - $dx}]
    foreach {layer a e} [list [dict get {p psd n nsd} $kind] 0.205 0 [dict get {p psc n nsc} $kind] 0.085 0.12 \
            li 0.085 -0.085 mcon 0.085 0.2 m1 0.25 0.1] {
        rect $layer [expr {$x0 + $dx * $e - $dy * $a}] [expr {$y0 + $dy * $e - $dx * $a}] \
            [expr {$x1 - $dx * $e + $dy * $a}] [expr {$y1 - $dy * $e + $dx * $a}]
    }
}

proc netname {name layer x y} {
    box values [q [expr {$x - 0.1}]] [q [expr {$y - 0.1}]] [q [expr {$x + 0.1}]] [q [expr {$y + 0.1}]]
    label $name c $layer
}

proc pin {name layer x y index} {
    box values [q [expr {$x - 0.1}]] [q [expr {$y - 0.1}]] [q [expr {$x + 0.1}]] [q [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# Generate a device in its own cell and place it centred at x y. Its contact
# columns and gate rows are read back from the saved cell, because the
# generator snaps its finger pitch to the grid.
proc device {name model x y params} {
    global cell dev
    set sub ${cell}_$name
    cellname create $sub
    load $sub
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
    save $sub
    load $cell
    box values 0 0 0 0
    getcell $sub child 0 0 parent [q $x] [q $y]

    set layer ""
    set xs {}
    set ys {}
    set file [open $sub.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} continue
        if {$layer in {ndiffc pdiffc}} {lappend xs [expr {$x + ($x0 + $x1) / 400.0}]}
        if {$layer eq "polycont"} {lappend ys [expr {$y + ($y0 + $y1) / 400.0}]}
    }
    close $file
    set dev($name,x) [lsort -real -unique $xs]
    set dev($name,gy) [lsort -real -unique $ys]
}

proc mos {name model x y w l nf} {
    device $name $model $x $y [list w $w l $l nf $nf guard 0 topc 1 botc 1]
}

# list the drain (even) or source (odd) contact columns
proc columns {name side} {
    global dev
    set out {}
    set k 0
    foreach x $dev($name,x) {
        if {$k % 2 == ($side eq "s")} {lappend out $x}
        incr k
    }
    return $out
}

# strap drain or source columns on met2
proc strap {name side y} {
    set xs [columns $name $side]
    foreach x $xs {via 1 $x $y}
    hwire m2 $y [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}] 0.36
}

# join the top or bottom gate contacts on met1
proc gate {name side {ext 0.5}} {
    global dev
    set y [expr {$side eq "t" ? [lindex $dev($name,gy) end] : [lindex $dev($name,gy) 0]}]
    hwire m1 $y [expr {[lindex $dev($name,x) 0] - $ext}] [expr {[lindex $dev($name,x) end] + $ext}] 0.23
    return $y
}

proc newcell {name} {
    global cell
    set cell $name
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc finish {} {
    global cell
    select top cell
    set bb [box values]
    set area [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1]) / 40000.0}]
    puts [format "layout: %s area %.1f um2" $cell $area]
    save $cell
    gds write $cell.gds
}

# CMFB with transmission gates in columns over a met2 channel
proc cmfb {} {
    newcell dipsha_cmfb
    set yn 0
    set yp 11.3
    set nets {outp outn cmc vcm vbref rop1 ron1 rc1 rop2 ron2 rc2}
    set phases {c1 c1_b c2 c2_b}
    set right 73
    foreach net $nets {
        set track($net) [expr {2.2 + 0.7 * [lsearch $nets $net]}]
        hwire m2 $track($net) -0.3 $right
    }
    foreach phase $phases {
        set i [lsearch $phases $phase]
        set low($phase) [expr {-2.2 - 0.7 * $i}]
        set high($phase) [expr {$yp + 2.2 + 0.7 * $i}]
        hwire m2 $low($phase) [expr {-3.5 + 0.7 * $i}] $right
        hwire m2 $high($phase) [expr {-3.5 + 0.7 * $i}] $right
        riser [expr {-3.3 + 0.7 * $i}] $low($phase) $high($phase)
    }

    # draw the transmission gates
    set gates {
        {rop1 outp c1 c1_b} {rop1 vcm c1_b c1} {ron1 outn c1 c1_b} {ron1 vcm c1_b c1}
        {rc1 cmc c1 c1_b} {rc1 vbref c1_b c1} {rop2 outp c2 c2_b} {rop2 vcm c2_b c2}
        {ron2 outn c2 c2_b} {ron2 vcm c2_b c2} {rc2 cmc c2 c2_b} {rc2 vbref c2_b c2}
    }
    set j 0
    foreach g $gates {
        lassign $g a b ngate pgate
        set x [expr {3 + 6 * $j}]
        mos n$j sky130_fd_pr__nfet_01v8_lvt $x $yn 2 0.35 1
        mos p$j sky130_fd_pr__pfet_01v8_lvt $x $yp 2 0.35 1
        foreach {name y} [list n$j $yn p$j $yp] {
            lassign [set ::dev($name,x)] xa xb
            via 1 $xa $y
            via 1 $xb $y
            hwire m2 $y [expr {$x - 1.22}] $xa
            hwire m2 $y $xb [expr {$x + 1.22}]
        }
        foreach net [list $a $b] xv [list [expr {$x - 1.22}] [expr {$x + 1.22}]] {
            riser $xv $yn $yp
            via 2 $xv $track($net)
        }
        gate n$j t 0.3
        gate p$j b 0.3
        set y [gate n$j b 0.3]
        vwire m1 $x $y $low($ngate)
        via 1 $x $low($ngate)
        set y [gate p$j t 0.3]
        vwire m1 $x $y $high($pgate)
        via 1 $x $high($pgate)
        incr j
    }

    # place the capacitors and take each plate up to its track
    set caps {{cmc outp} {cmc outn} {rc1 rop1} {rc1 ron1} {rc2 rop2} {rc2 ron2}}
    set yc -10.5
    set c 0
    foreach pair $caps {
        lassign $pair top bottom
        set xc [expr {12 * $c + 5}]
        device C$c sky130_fd_pr__cap_mim_m3_1 $xc $yc {w 8.5 l 8.5}
        set xt [expr {12 * $c + 6}]
        set xb [expr {12 * $c + 12}]
        vwire m4 $xt $yc $track($top) 0.4
        stack $xt $track($top) 2 4
        set ystrip [expr {$yc + 4.9}]
        vwire m4 [expr {$xc + 4.92}] [expr {$yc + 4.0}] $ystrip 0.4
        hwire m4 $ystrip [expr {$xc + 4.72}] [expr {$xb + 0.2}] 0.4
        vwire m4 $xb $ystrip $track($bottom) 0.4
        stack $xb $track($bottom) 2 4
        incr c
    }

    # draw the taps
    tap p -4 -5.3 $right -5.3
    tap n -4 [expr {$yp + 5.3}] $right [expr {$yp + 5.3}]
    rect nwell -4.4 [expr {$yp - 1.8}] [expr {$right + 0.4}] [expr {$yp + 5.9}]

    # label the ports
    set index 0
    foreach net {outp outn vcm vbref cmc} {pin $net m2 0 $track($net) [incr index]}
    foreach phase $phases {pin $phase m2 [expr {$right - 0.5}] $low($phase) [incr index]}
    pin vdd m1 0 [expr {$yp + 5.3}] [incr index]
    pin vss m1 0 -5.3 [incr index]
    finish
}

# input pairs as a common-centroid quad in a substrate ring
proc quad {} {
    set rows {
        28.0 {dummy xp xn yp yn yn yp xn xp dummy}
        18.5 {dummy yn yp xn xp xp xn yp yn dummy}
    }
    set role {xp {fn csx sxp} xn {fp csx sxn} yp {fn csy syp} yn {fp csy syn}}
    set offset {fn 2.0 fp 0.7 csx -0.7 csy -2.0 sxp 3.8 sxn 4.4 syp 5.0 syn 5.6}
    foreach {y units} $rows {
        # run the tracks of the row
        foreach {net dy} $offset {
            hwire m2 [expr {$y + $dy}] -19.6 22.8 [expr {$dy > 3 ? 0.3 : 0.36}]
        }
        # draw the units and tie the dummies to the ring
        set i 0
        foreach unit $units {
            set x [expr {($i - 4.5) * 3.4}]
            set name q[expr {int($y)}]_$i
            mos $name sky130_fd_pr__nfet_01v8 $x $y 5.75 1 2
            if {$unit eq "dummy"} {
                set edge [expr {$x < 0 ? -17.6 : 17.6}]
                rect m1 $edge [expr {$y - 3.3}] [expr {$x + 1.5 * ($x < 0 ? 1 : -1)}] [expr {$y + 3.3}]
            } else {
                lassign [dict get $role $unit] drain source g
                foreach xd [columns $name d] {via 1 $xd [expr {$y + [dict get $offset $drain]}]}
                via 1 [columns $name s] [expr {$y + [dict get $offset $source]}]
                gate $name b 0.3
                set yg [gate $name t 0.3]
                set yt [expr {$y + [dict get $offset $g]}]
                vwire m1 $x $yg $yt
                via 1 $x $yt
            }
            incr i
        }
    }

    # join the rows
    foreach {net x} {fp -18.5 csx -19.3 fn 18.5 csy 19.3 sxp 20.1 sxn 20.9 syp 21.7 syn 22.5} {
        riser $x [expr {18.5 + [dict get $offset $net]}] [expr {28.0 + [dict get $offset $net]}]
    }

    # draw the substrate ring
    tap p -17.5 14.5 17.5 14.5
    tap p -17.5 34.5 17.5 34.5
    tap p -17.5 14.5 -17.5 34.5
    tap p 17.5 14.5 17.5 34.5
}

# amplifier with the quad in the centre and the n-well rows on top
proc amp {} {
    global dev
    newcell dipsha_amp
    quad

    # draw the tail, steering switches and cross-coupled sinks
    mos Mt sky130_fd_pr__nfet_01v8 0 7 10 0.5 8
    mos Msx sky130_fd_pr__nfet_01v8 -6 7 5 0.15 2
    mos Msy sky130_fd_pr__nfet_01v8 6 7 5 0.15 2
    foreach {name x} {Mkpa -23 Mkpb -27 Mkna 23 Mknb 27} {
        mos $name sky130_fd_pr__nfet_01v8 $x 7 7 0.4 2
        gate $name b 0.5
        gate $name t 0.5
        strap $name s 4.3
        strap $name d 9.3
    }
    hwire m2 9.3 -27.8 -22.2 0.36
    hwire m2 9.3 22.2 27.8 0.36
    gate Mt b
    gate Mt t
    strap Mt s 4.3
    strap Mt d 7.5
    hwire m2 4.3 -28.8 28.8 0.36
    foreach name {Msx Msy} {
        set xl [expr {[lindex $dev($name,x) 0] - 0.55}]
        vwire m1 $xl [gate $name b 0.7] [gate $name t 0.7]
        strap $name s 7.5
        strap $name d 9.0
    }
    hwire m2 7.5 -6 6 0.36
    hwire m2 9.0 -19.3 -5.5
    hwire m2 9.0 5.5 19.3
    riser -19.3 9.0 18.5
    riser 19.3 9.0 18.5

    # name the tail and pair-source nets, which the loop bench probes
    foreach {net x y} {t 0 7.5 csx -12 9.0 csy 12 9.0} {
        netname $net m2 $x $y
    }

    # draw the cascode sinks and the second stage
    foreach {name x} {Mncp -25 Mncn 25} {
        mos $name sky130_fd_pr__nfet_01v8 $x 20 5 0.35 8
        gate $name t
        gate $name b 0.8
        strap $name d 21.5
        strap $name s 18.5
        stack [expr {$x < 0 ? -21.9 : 21.9}] [lindex $dev($name,gy) 0] 1 4
    }
    hwire m4 [lindex $dev(Mncp,gy) 0] -21.9 21.9 0.4
    foreach {name x} {M2p -42 M2n 42} {
        mos $name sky130_fd_pr__nfet_01v8 $x 20 7.25 0.4 8
        gate $name b
        gate $name t
        strap $name d 22
        strap $name s 18
    }

    # draw the p-channel rows
    foreach {name x model nf l y} {
        Mlp -42 sky130_fd_pr__pfet_01v8_lvt 16 0.6 55  Mln 42 sky130_fd_pr__pfet_01v8_lvt 16 0.6 55
        Mpfp -25 sky130_fd_pr__pfet_01v8 16 0.5 55  Mpfn 25 sky130_fd_pr__pfet_01v8 16 0.5 55
        Mpcp -25 sky130_fd_pr__pfet_01v8 10 0.5 43  Mpcn 25 sky130_fd_pr__pfet_01v8 10 0.5 43
    } {
        mos $name $model $x $y 10 $l $nf
        gate $name b
        gate $name t
        strap $name d [expr {$y - 2.5}]
        strap $name s [expr {$y + 2.5}]
    }
    set ytop [lindex $dev(Mpfp,gy) end]
    hwire m1 $ytop -25 25 0.23
    hwire m1 [lindex $dev(Mpcp,gy) end] -25 25 0.23
    via 1 -42 $ytop
    via 1 42 $ytop
    hwire m2 $ytop -42 42
    hwire m2 57.5 -50 50 0.36
    foreach x {-50 50} {
        via 1 $x 57.5
        vwire m1 $x 37 62
    }
    tap n -50.3 62 50.3 62
    tap n -50.3 37 50.3 37
    rect nwell -50.8 36.4 50.8 62.6

    # place the compensation capacitors
    device Ccp sky130_fd_pr__cap_mim_m3_1 -38 -12 {w 19.8 l 19.8}
    device Ccn sky130_fd_pr__cap_mim_m3_1 38 -12 {w 19.8 l 19.8}

    # route each side of the mirrored nets
    foreach s {-1 1} {
        # join fp and fn from the quad to the p-channel rows
        riser [expr {$s * 18.5}] [expr {$s > 0 ? 30.0 : 28.7}] 45.5
        hwire m2 45.5 [expr {$s * 18.5}] [expr {$s * 21.8}]
        riser [expr {$s * 22}] 45.5 52.5

        # join o1p and o1n to the second stage and the sinks
        set x [expr {$s * 24}]
        riser $x 10.775 40.5
        via 2 $x 21.5
        via 2 $x 25.0
        via 1 $x 10.775
        hwire m2 25.0 $x [expr {$s * 38.9}]
        vwire m2 [expr {$s * 38.9}] [lindex $dev(M2p,gy) end] 25.0
        via 1 [expr {$s * 38.9}] [lindex $dev(M2p,gy) end]
        stack $x [expr {$s > 0 ? 12.7 : 13.5}] 3 4
        stack [expr {-$s * 27}] 10.775 1 4
        set y [expr {$s > 0 ? 12.7 : 13.5}]
        vwire m4 [expr {-$s * 27}] 10.775 [expr {$y + 0.2}] 0.4
        hwire m4 $y [expr {-$s * 27.2}] $x 0.4

        # join np and nn to the sinks and the capacitor top plates
        set x [expr {$s * 26}]
        riser $x 1.5 18.5
        via 2 $x 9.3
        via 3 $x 1.5
        hwire m4 1.5 $x [expr {$s * 31.2}] 0.4
        vwire m4 [expr {$s * 31}] -3.0 1.7 0.4

        # join outp and outn to the capacitor bottom plates
        set x [expr {$s * 43}]
        via 2 $x 52.5
        vwire m3 $x -2.8 52.5 0.4
        via 2 $x 22

        # tie the second-stage sources and the ring to the rail
        riser [expr {$s * 41}] 0 18
        via 1 [expr {$s * 41}] 0
        vwire m1 [expr {$s * 28.8}] 0 4.3
        via 1 [expr {$s * 28.8}] 4.3
        vwire m1 [expr {$s * 10}] 0 14.5
        via 1 [expr {$s * 10}] 4.3
    }
    tap p -50.3 0 50.3 0
    foreach x {-46.5 46.5} {
        tap p $x 0.6 $x 24
        vwire m1 $x 0 1 0.5
    }

    # label the ports; ex_b and ey_b drive nothing in the amplifier, so they get pads of their own
    set index 0
    foreach {net layer x y} {
        sxp m2 22.0 31.8  sxn m2 22.0 32.4  syp m2 22.0 33.0  syn m2 22.0 33.6
        outp m3 -43 30  outn m3 43 30  ex m1 -6 4.225  ex_b m2 -9 11
        ey m1 6 4.225  ey_b m2 9 11  cmc m2 0 60.32  vbp m1 -10 60.32
        vbpc m1 0 48.32  vbnc m4 0 17.225  vbn m1 0 12.275  vdd m1 0 62  vss m1 0 0
    } {
        if {$net in {ex_b ey_b}} {rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
        pin $net $layer $x $y [incr index]
    }
    finish
}

amp
cmfb
quit -noprompt
