# calfe layout: Magic's IHP device generators, placed and wired by this script
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
file delete -force calfe.mag

drc off
snap internal
load calfe -force
box 0 0 0 0

# geometry helpers, in microns
proc um {v} {return [format %.3fum $v]}
proc snap {v} {return [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [um [snap $x1]] [um [snap $y1]] [um [snap $x2]] [um [snap $y2]]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer [expr {$x1 - $w / 2}] [expr {$y - $w / 2}] [expr {$x2 + $w / 2}] [expr {$y + $w / 2}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $w / 2}] [expr {$y1 - $w / 2}] [expr {$x + $w / 2}] [expr {$y2 + $w / 2}]
}

# one cut between two metals, pads of 0.3 um on both
proc via {n x y} {
    set lower metal$n
    set upper metal[expr {$n + 1}]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# pads of 0.4 um, so a lone pad meets the minimum metal area
proc stack {x y from to} {
    for {set n $from} {$n <= $to} {incr n} {
        rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set n $from} {$n < $to} {incr n} {
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# thick metals: TopVia1 from metal5 to TopMetal1, TopVia2 from TopMetal1 to TopMetal2
# Magic cuts a via only where the painted area holds the cut and its border, so these are large
proc topvia1 {x y} {
    rect metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect via5 [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
}
proc topvia2 {x y} {
    rect metal6 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    rect metal7 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    rect via6 [expr {$x - 0.96}] [expr {$y - 0.96}] [expr {$x + 0.96}] [expr {$y + 0.96}]
}

# generated cells, one per size, placed by their centre
array set generated {}
proc device {kind args} {
    global generated
    set key [list $kind {*}$args]
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$kind scratch {*}$args
        set generated($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $generated($key)
}
proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um [snap $x]] [um [snap $y]]
    select clear
}

# taps: a ring of contacted tap around a box, metal1 on it
proc ring {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect metal1 [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2] {
        rect $cont [expr {$a + 0.3}] [expr {$b + 0.22}] [expr {$c - 0.3}] [expr {$d - 0.22}]
    }
    foreach {a b c d} [list $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $cont [expr {$a + 0.22}] [expr {$b + 0.8}] [expr {$c - 0.22}] [expr {$d - 0.8}]
    }
}

# pins: each row's pins go up on metal2 to a metal3 track of their net
set pins {}
proc pin {row net x y} {
    global pins
    lappend pins [list $row $net $x $y]
}

# transistors
# a device is {kind finger_width length fingers strips gate}: strips are the nets of the
# source and drain strips from left to right, "-" for a shared strip inside a stack
proc mos {row x y spec} {
    lassign $spec kind wf l nf strips gate
    set cell [device $kind w $wf l $l nf $nf m 1 guard 0 viasrc 0 viadrn 0 viagate 0]
    set p [expr {$l + 0.38}]
    set x0 [expr {$x + 0.4}]
    set centre [expr {$x0 + $nf * $p / 2.0}]
    place $cell $centre $y
    lappend ::placed [list $row [lindex $strips end] $centre $y]

    # source and drain strips
    set top [expr {$y + $wf / 2.0 - 0.22}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {$net eq "-"} continue
        set xs [expr {$x0 + $k * $p}]
        rect metal2 [expr {$xs - 0.13}] [expr {$top - 0.15}] [expr {$xs + 0.13}] [expr {$top + 0.15}]
        rect via1 [expr {$xs - 0.1}] [expr {$top - 0.1}] [expr {$xs + 0.1}] [expr {$top + 0.1}]
        pin $row $net $xs $top
    }

    # gates joined above and below the channel, one via right of the last strip.
    # The bar below also gives the bottom contacts of a short gate the minimum metal1 area.
    set yg [expr {$y + $wf / 2.0 + 0.22}]
    set xg [expr {$x0 + $nf * $p + 0.6}]
    rect metal1 [expr {$x0 + $p / 2.0 - 0.1}] [expr {$yg - 0.08}] [expr {$xg + 0.15}] [expr {$yg + 0.08}]
    set yb [expr {$y - $wf / 2.0 - 0.22}]
    rect metal1 [expr {$x0 + $p / 2.0 - 0.1}] [expr {$yb - 0.08}] [expr {$xg + 0.15}] [expr {$yb + 0.08}]
    rect metal1 [expr {$xg - 0.15}] [expr {$yg - 0.08}] [expr {$xg + 0.15}] [expr {$yg + 0.32}]
    rect metal2 [expr {$xg - 0.13}] [expr {$yg - 0.03}] [expr {$xg + 0.13}] [expr {$yg + 0.27}]
    rect via1 [expr {$xg - 0.1}] [expr {$yg + 0.02}] [expr {$xg + 0.1}] [expr {$yg + 0.22}]
    pin $row $gate $xg [expr {$yg + 0.12}]
    return [expr {$xg + 1.0}]
}

# a group: devices in one tap ring, PMOS in one well, body to the ring
proc group {row x y type body devices} {
    set height 0
    foreach spec $devices {
        set height [expr {max($height, [lindex $spec 1])}]
    }
    set inner [expr {$height / 2.0 + 1.0}]
    set xd [expr {$x + 1.4}]
    foreach spec $devices {
        set xd [mos $row $xd $y $spec]
    }
    set x2 [expr {$xd + 0.6}]
    set y1 [expr {$y - $inner - 0.6}]
    set y2 [expr {$y + $inner + 0.6}]
    if {$type eq "p"} {
        rect nwell [expr {$x - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
        ring n $x $y1 $x2 $y2
    } else {
        ring p $x $y1 $x2 $y2
    }
    rect metal2 [expr {$x + 0.17}] [expr {$y2 - 0.45}] [expr {$x + 0.43}] [expr {$y2 - 0.15}]
    rect via1 [expr {$x + 0.2}] [expr {$y2 - 0.4}] [expr {$x + 0.4}] [expr {$y2 - 0.2}]
    pin $row $body [expr {$x + 0.3}] [expr {$y2 - 0.3}]
    return [list [expr {$x2 + 2.5}] $y2]
}

# a row of groups; returns the top of its rings
proc row {row x y groups} {
    global rowtop rowright
    set top $y
    foreach g $groups {
        lassign [group $row $x $y {*}$g] x gtop
        set top [expr {max($top, $gtop)}]
    }
    set rowtop($row) $top
    set rowright($row) $x
}

# unit resistor arrays
# rows run in alternate directions within each string, units joined in a serpentine on metal1.
# String ends on the net star leave over the top to one strap, the star point, and extra free
# places for lines of the caller's are kept left of the side tracks.
set rcell [device rppd w 1.0 l 3.6 m 1 nx 1 bar 0 guard 0]
proc resarray {name x0 y0 perrow order strings {star {}} {extra 0}} {
    global rcell sidetracks outer
    set pitchx 2.0
    set pitchy 6.0
    set nrows [llength $order]
    set xl [expr {$x0}]
    set xr [expr {$x0 + ($perrow + 1) * $pitchx}]
    set yb [expr {$y0}]
    set yt [expr {$y0 + ($nrows + 1) * $pitchy}]

    # units, dummies around
    for {set r -1} {$r <= $nrows} {incr r} {
        for {set c -1} {$c <= $perrow} {incr c} {
            place $rcell [expr {$x0 + ($c + 1) * $pitchx}] [expr {$y0 + ($r + 1) * $pitchy}]
        }
    }

    # dummies tied together on metal1, then to vss
    set xdl [expr {$xl - 1.0}]
    set xdr [expr {$xr + 1.0}]
    foreach r [list -1 $nrows] {
        set y [expr {$y0 + ($r + 1) * $pitchy}]
        foreach s {2.04 -2.04} {
            rect metal1 $xdl [expr {$y + $s - 0.145}] $xdr [expr {$y + $s + 0.145}]
        }
    }
    for {set r 0} {$r < $nrows} {incr r} {
        set y [expr {$y0 + ($r + 1) * $pitchy}]
        foreach s {2.04 -2.04} {
            rect metal1 $xdl [expr {$y + $s - 0.145}] [expr {$xl + 0.48}] [expr {$y + $s + 0.145}]
            rect metal1 [expr {$xr - 0.48}] [expr {$y + $s - 0.145}] $xdr [expr {$y + $s + 0.145}]
        }
    }
    rect metal1 [expr {$xdl - 0.15}] [expr {$yb - 2.2}] [expr {$xdl + 0.15}] [expr {$yt + 2.2}]
    rect metal1 [expr {$xdr - 0.15}] [expr {$yb - 2.2}] [expr {$xdr + 0.15}] [expr {$yt + 2.2}]
    rect metal1 [expr {$xdl - 0.15}] [expr {$yb - 4.0}] [expr {$xdl + 0.15}] [expr {$yb - 2.0}]
    stack $xdl [expr {$yb - 3.8}] 1 4
    lappend sidetracks($name) [list vss $xdl [expr {$yb - 3.8}]]

    # strings
    set links {}
    foreach {string ends} $strings {
        lassign $ends first last
        set rows {}
        for {set r 0} {$r < $nrows} {incr r} {
            if {[lindex $order $r] eq $string} {lappend rows $r}
        }
        set previous {}
        set i 0
        foreach r $rows {
            set y [expr {$y0 + ($r + 1) * $pitchy}]
            set cols {}
            for {set c 0} {$c < $perrow} {incr c} {lappend cols $c}
            if {$i % 2} {set cols [lreverse $cols]}
            set side [expr {$i % 2 ? "right" : "left"}]
            set exitside [expr {$i % 2 ? "left" : "right"}]

            # serpentine: unit t enters at the bottom when t is even
            for {set t 0} {$t < $perrow - 1} {incr t} {
                set ya [expr {$t % 2 ? $y - 2.04 : $y + 2.04}]
                set xa [expr {$x0 + ([lindex $cols $t] + 1) * $pitchx}]
                set xb [expr {$x0 + ([lindex $cols [expr {$t + 1}]] + 1) * $pitchx}]
                rect metal1 [expr {min($xa, $xb) - 0.3}] [expr {$ya - 0.145}] [expr {max($xa, $xb) + 0.3}] [expr {$ya + 0.145}]
            }
            set xin [expr {$x0 + ([lindex $cols 0] + 1) * $pitchx}]
            set yin [expr {$y - 2.04}]
            set xout [expr {$x0 + ([lindex $cols end] + 1) * $pitchx}]
            set yout [expr {($perrow - 1) % 2 ? $y - 2.04 : $y + 2.04}]
            via 2 $xin $yin
            via 2 $xout $yout
            set entry [list $side $xin $yin]
            set exit [list $exitside $xout $yout]
            if {$previous eq {}} {
                lappend links [list $first $entry]
            } else {
                lappend links [list link $previous $entry]
            }
            set previous $exit
            incr i
        }
        lappend links [list $last $previous]
    }

    # side tracks: metal3 out of the row, metal4 along the side
    set count(left) 0
    set count(right) 0
    set bottom [expr {$yb - 6.0}]
    set ystar [expr {$yt + 1.0}]
    set stars {}
    foreach link $links {
        if {[lindex $link 0] eq "link"} {
            lassign $link - a b
            set side [lindex $a 0]
            set n [incr count($side)]
            set xt [expr {$side eq "left" ? $xdl - 0.9 - $n * 0.8 : $xdr + 0.9 + $n * 0.8}]
            foreach point [list $a $b] {
                lassign $point - xp yp
                hwire metal3 $yp $xp $xt
                via 3 $xt $yp
            }
            vwire metal4 $xt [lindex $a 2] [lindex $b 2]
        } else {
            lassign $link net point
            lassign $point side xp yp
            set n [incr count($side)]
            set xt [expr {$side eq "left" ? $xdl - 0.9 - $n * 0.8 : $xdr + 0.9 + $n * 0.8}]
            hwire metal3 $yp $xp $xt
            via 3 $xt $yp
            if {$net eq $star} {
                if {$side ne "left"} {error "$name: a $star end on the right"}
                vwire metal4 $xt $yp $ystar
                via 3 $xt $ystar
                lappend stars $xt
                continue
            }
            vwire metal4 $xt $yp $bottom
            lappend sidetracks($name) [list $net $xt $bottom]
        }
    }

    # free places outside the side tracks; the star strap, 1 um wide, runs out to the last
    set outer($name) {}
    for {set k 0} {$k < $extra} {incr k} {
        set n [incr count(left)]
        lappend outer($name) [expr {$xdl - 0.9 - $n * 0.8}]
    }
    if {$stars ne {}} {
        hwire metal3 $ystar [tcl::mathfunc::max {*}$stars] [lindex $outer($name) end] 1.0
        set ::star($name) $ystar
    }

    # tap ring round the array and its side tracks
    set gx1 [expr {$xdl - 2.2 - $count(left) * 0.8}]
    set gx2 [expr {$xdr + 2.2 + $count(right) * 0.8}]
    ring p $gx1 [expr {$yb - 5.0}] $gx2 [expr {$yt + 3.6}]
    set ::arraybox($name) [list $gx1 [expr {$yb - 6.5}] $gx2 [expr {$yt + 3.6}]]
    stack [expr {$gx1 + 0.3}] [expr {$yb - 4.7}] 1 4
    lappend sidetracks($name) [list vss [expr {$gx1 + 0.3}] [expr {$yb - 4.7}]]
    return $gx2
}

# unit capacitor array: C_t in the middle rows, the divider capacitors above them, dummies round both
set ccell [device cap_cmim w 5.7 l 5.7 nx 1 m 1]
proc caparray {name x0 y0} {
    global ccell sidetracks
    set pitch 7.0
    set cols 25
    set rows 8
    proc cx {c} "expr {$x0 + \$c * $pitch}"
    proc cy {r} "expr {$y0 + \$r * $pitch}"
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            place $ccell [cx $c] [cy $r]
        }
    }

    # bottom plates: one metal5 sheet on the quiet return, which meets vss only at the divider's star
    # point. The vss vertical passes left of the sheet.
    set xe [cx [expr {$cols - 1}]]
    set ye [cy [expr {$rows - 1}]]
    rect metal5 [expr {$x0 - 6.0}] [expr {$y0 - 3.45}] [expr {$xe + 3.45}] [expr {$ye + 3.45}]
    stack [expr {$x0 - 5.0}] [cy 3] 4 5
    lappend sidetracks($name) [list qvss [expr {$x0 - 5.0}] [cy 3]]
    lappend sidetracks($name) [list vss [expr {$x0 - 8.0}] [cy 3]]

    # top plates joined on TopMetal1, row by row
    # C_t is 89 units: the last unit of rows 1 to 3 is a dummy on the dummy column. Each unit adds about
    # 1.1 fF of fringe to the ramp node, 0.6 fF of it between its plates as in a filter unit and the rest
    # from its top plate to the substrate, so 89 units make the 200 periods.
    foreach {r c1 c2} {0 0 24  1 1 22  1 23 24  2 1 22  2 23 24  3 1 22  3 23 24  4 1 23  5 0 24  6 1 8  6 9 12  6 13 24  7 0 24} {
        rect metal6 [cx $c1] [expr {[cy $r] - 1.0}] [cx $c2] [expr {[cy $r] + 1.0}]
    }

    # dummies: both columns of ends and the dummy rows, tied to the sheet
    foreach c {0 24} {
        rect metal6 [expr {[cx $c] - 1.0}] [cy 0] [expr {[cx $c] + 1.0}] [cy 7]
    }
    rect metal6 [expr {$x0 - 5.45}] [expr {[cy 0] - 1.0}] [cx 0] [expr {[cy 0] + 1.0}]
    topvia1 [expr {$x0 - 4.5}] [cy 0]

    # C_t rises to TopMetal2 and leaves under the array
    set xt [cx 12]
    foreach r {1 2 3 4} {topvia2 $xt [cy $r]}
    set yout [expr {$y0 - 9.0}]
    rect metal7 [expr {$xt - 1.1}] $yout [expr {$xt + 1.1}] [cy 4]
    topvia2 $xt $yout
    topvia1 $xt $yout
    stack $xt $yout 4 5
    lappend sidetracks($name) [list ramp $xt $yout]

    # divider capacitors leave over the dummy row on TopMetal2
    set ytop [expr {$ye + 9.0}]
    foreach {net c} {vcm 4 vth 10} {
        topvia2 [cx $c] [cy 6]
        rect metal7 [expr {[cx $c] - 1.1}] [cy 6] [expr {[cx $c] + 1.1}] $ytop
        topvia2 [cx $c] $ytop
        topvia1 [cx $c] $ytop
        stack [cx $c] $ytop 4 5
        lappend sidetracks($name) [list $net [cx $c] $ytop]
    }
    return [expr {$xe + 3.45}]
}

# floorplan: buses at the bottom, C_t above them with the transistor rows on top, the divider
# array to the right of the rows. The comparator's load array sits under its NMOS row, which
# lies under its PMOS row, so that no comparator net runs past an array.
set arraybase 30.0
set x0cap 26.0
set xcap [caparray caps $x0cap [expr {$arraybase + 12.0}]]
set bottomarrays {caps divider}

# transistor rows
# mirror units are stacks of two 5 um fingers with the shared strip between them.
# Twenty reference units and the two output units sit in three rows of eleven places about the
# replica unit, dummies at the ends, so that every row is centred on the output units' column.
set unitl 10
proc unit {out gate} {
    global unitl
    return [list sg13_lv_pmos 5 $unitl 2 [list vdd - $out] $gate]
}
proc fingers {n a b} {
    set strips {}
    for {set k 0} {$k <= $n} {incr k} {lappend strips [expr {$k % 2 ? $b : $a}]}
    return $strips
}
set dummy [list sg13_lv_pmos 5 $unitl 2 {vdd vdd vdd} vdd]
set ref [unit vfb g]
set inverter_p {sg13_lv_pmos 1.12 0.13 1}
set inverter_n {sg13_lv_nmos 0.74 0.13 1}

# comparator and ramp devices on the left of each row, V-to-I devices to their right
set y [expr {$arraybase + 71.0}]
set rows {
    nmos_a {
        {h vss {
            {sg13_hv_nmos 6 0.45 1 {ramp qvss} cal_rst}
            {sg13_hv_nmos 2 0.45 1 {g kx} kon}
        }}
        {n vss {
            {sg13_lv_nmos 1 10 3 {[fingers 3 vcas vss]} nb}
            {sg13_lv_nmos 4 0.5 1 {pb ib} cal_en}
            {sg13_lv_nmos 1 0.5 1 {ib vdd} en_b}
            {sg13_lv_nmos 1 0.5 1 {nb vss} en_b}
            {sg13_lv_nmos 1 0.5 1 {vbc vss} en_b}
            {sg13_lv_nmos 1 0.5 1 {j vss} en_b}
            {sg13_lv_nmos 1 10 10 {[fingers 10 nb vss]} nb}
            {sg13_lv_nmos 1 10 3 {[fingers 3 tail vss]} nb}
            {sg13_lv_nmos 1 10 1 {vbc tail} vbc}
        }}
    }
    gain array
    nmos_b {
        {n vss {
            {sg13_lv_nmos 12 1 1 {d3 vss} d3}
            {sg13_lv_nmos 12 1 1 {o2 vss} d3}
            {sg13_lv_nmos 6 2 1 {o4 vss} o2}
            {sg13_lv_nmos 1 0.5 1 {o2 vss} en_b}
            {sg13_lv_nmos 1 0.5 1 {o4 vss} en_b}
            {$inverter_n {n1 vss} o4}
            {$inverter_n {cmp vss} n1}
            {sg13_lv_nmos 10 5 8 {[fingers 8 da vss]} da}
            {sg13_lv_nmos 10 5 8 {[fingers 8 o1 vss]} da}
            {sg13_lv_nmos 10 10 4 {c1 m1 tail m1 c1} fb}
            {sg13_lv_nmos 10 10 4 {c2 m2 tail m2 c2} vrefs}
            {sg13_lv_nmos 10 1 1 {d1 c1} vbc}
            {sg13_lv_nmos 10 1 1 {g c2} vbc}
            {sg13_lv_nmos 1 1 1 {r vss} r}
            {sg13_lv_nmos 1 1 4 {[fingers 4 j vss]} r}
            {sg13_lv_nmos 8 1 1 {kx vss} nb}
            {$inverter_n {en_b vss} cal_en}
            {$inverter_n {kb vss} j}
            {$inverter_n {kon vss} kb}
        }}
    }
    pmos_other {
        {p vdd {
            {sg13_lv_pmos 4 2 2 {o4 vdd o4} pb}
            {$inverter_p {n1 vdd} o4}
            {$inverter_p {cmp vdd} n1}
        }}
        {p cs2 {
            {sg13_lv_pmos 10 0.5 3 {[fingers 3 d3 cs2]} da}
            {sg13_lv_pmos 10 0.5 3 {[fingers 3 o2 cs2]} o1}
        }}
        {p cs {
            {sg13_lv_pmos 10 1 10 {[fingers 10 da cs]} ramp}
            {sg13_lv_pmos 10 1 10 {[fingers 10 o1 cs]} vth}
        }}
        {p mo {
            {sg13_lv_pmos 5 1 1 {ramp mo} vcas}
        }}
        {p vref {
            {sg13_lv_pmos 5 1 1 {vcas vref} vcas}
        }}
    }
    pmos_bias {
        {p vdd {
            {sg13_lv_pmos 4 2 20 {[fingers 20 cs vdd]} pb}
            {sg13_lv_pmos 4 2 8 {[fingers 8 cs2 vdd]} pb}
            {sg13_lv_pmos 4 2 10 {[fingers 10 pb vdd]} pb}
            {sg13_lv_pmos 1 1 1 {pb vdd} cal_en}
            {sg13_lv_pmos 4 2 1 {nb vdd} pb}
            {sg13_lv_pmos 0.6 2 1 {vbc vdd} pb}
            {sg13_lv_pmos 2.5 5 2 {vdd - d1} d1}
            {sg13_lv_pmos 2.5 5 2 {vdd - g} d1}
            {sg13_lv_pmos 1 1 1 {g vdd} cal_en}
            {sg13_lv_pmos 1.6 2 1 {j vdd} pb}
            {$inverter_p {en_b vdd} cal_en}
            {$inverter_p {kb vdd} j}
            {$inverter_p {kon vdd} kb}
        }}
    }
    mirror_a {
        {p vdd {
            {$dummy} {$dummy} {$ref} {$ref} {$ref} {[unit mo g]} {$ref} {$ref} {$ref} {$dummy} {$dummy}
        }}
    }
    mirror_b {
        {p vdd {
            {$dummy} {$ref} {$ref} {$ref} {$ref} {[unit r g]} {$ref} {$ref} {$ref} {$ref} {$dummy}
        }}
    }
    mirror_c {
        {p vdd {
            {$dummy} {$dummy} {$ref} {$ref} {$ref} {[unit mo g]} {$ref} {$ref} {$ref} {$dummy} {$dummy}
        }}
    }
}
set rowx 20.0
set rownames {}
foreach {name groups} $rows {
    if {$groups eq "array"} {
        # the load array of the comparator, between its NMOS and PMOS rows
        set y [expr {$y + 8.0}]
        resarray $name [expr {$rowx + 12.0}] $y 20 \
            {ro ro2 ro ro2 ro ro2 ro ro2 ro ro2 ro} \
            {ro {o1 da} ro2 {o2 d3}}
        set y [expr {$y + 12 * 6.0 + 8.0}]
        continue
    }
    lappend rownames $name
    set groups [subst $groups]
    set height 0
    foreach g $groups {
        foreach d [lindex $g 2] {set height [expr {max($height, [lindex $d 1])}]}
    }
    set y [expr {$y + $height / 2.0 + 3.0}]
    row $name $rowx $y $groups
    set nets {}
    foreach p $pins {
        if {[lindex $p 0] eq $name} {lappend nets [lindex $p 1]}
    }
    set y [expr {$rowtop($name) + 2.0 + [llength [lsort -unique $nets]] * 0.6}]
}
set top [expr {$y + 2.0}]

# channel tracks: a metal3 line per net above each row, metal2 up from every pin
array set tracks {}
foreach name $rownames {
    set nets {}
    foreach p $pins {
        if {[lindex $p 0] eq $name} {lappend nets [lindex $p 1]}
    }
    set i 0
    foreach net [lsort -unique $nets] {
        set track [expr {$rowtop($name) + 2.0 + $i * 0.6}]
        lappend tracks($net) [list $name $track]
        incr i
    }
}
# the divider array right of the rows, with room for the verticals placed beside the last pins
# vfbs is the feedback node's own line from the top of R_t to its pin, and fb the amplifier's
# input: the V-to-I loop closes outside the block, where a bench can open it
set ports {vref ib cal_en cal_rst cmp vcm vfbs fb vdd vss}
array set labels {vfbs vfb}
set arraynets {vfb vref vth vcm vss ramp o1 da o2 d3 qvss vrefs vfbs}
set rowsright 0
foreach {k v} [array get rowright] {set rowsright [expr {max($rowsright, $v)}]}
set nfree 0
foreach net [array names tracks] {
    if {[lsearch $arraynets $net] < 0 && ([llength $tracks($net)] > 1 || [lsearch $ports $net] >= 0)} {
        incr nfree
    }
}
set xr1 [resarray divider [expr {$rowsright + 30.0 + $nfree * 0.8}] $arraybase 25 \
    {d rt b a rt c rt d b rt rt b d rt c rt a b rt d} \
    {rt {vfb vss} a {vref vth} b {vth vss} c {vref vcm} d {vcm vss}} vss 6]

# returns and references of the divider array, on its outer places: the quiet return to C_t and
# the reset switch from the star point, the amplifier's vref from the divider's vref bus, the
# feedback pin's line from the top of R_t, and the wide return of the star point to vss
lassign $outer(divider) xquiet xsense xfeedback - xreturn -
set ybottom [expr {$arraybase - 6.0}]
lappend sidetracks(divider) [list qvss $xquiet $star(divider)] [list vss $xreturn $star(divider)]
via 3 $xquiet $star(divider)
foreach dx {-0.4 0.4} {via 3 [expr {$xreturn + $dx}] $star(divider)}

proc trackof {row net} {
    global tracks
    foreach t $tracks($net) {
        if {[lindex $t 0] eq $row} {return [lindex $t 1]}
    }
}
array set xs {}
foreach p $pins {
    lassign $p row net x yp
    set track [trackof $row $net]
    rect metal2 [expr {$x - 0.13}] $yp [expr {$x + 0.13}] [expr {$track + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] [expr {$track + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    lappend xs($row,$net) $x
}

# verticals on metal4: one per net that leaves its row, placed at its own array point where
# it has one, so that the comparator and ramp nets stay short
array set vertical {}
array set busx {}
foreach name $bottomarrays {
    foreach t $sidetracks($name) {
        lassign $t net x yp
        lappend busx($net) [list $x $yp]
        if {![info exists vertical($net)]} {
            set vertical($net) [list $x $yp]
        }
    }
}

# the amplifier's vref from the vref bus, and the feedback pin's line from R_t's own line
lappend busx(vref) [list $xsense $ybottom]
set vertical(vrefs) [list $xsense $ybottom]
set vertical(vfbs) [list $xfeedback $ybottom]
lassign $vertical(vfb) x yp
if {$yp != $ybottom} {error "R_t's line ends at $yp, not at $ybottom"}
hwire metal3 $ybottom $x $xfeedback
via 3 $x $ybottom
via 3 $xfeedback $ybottom
foreach t $sidetracks(gain) {
    lassign $t net x yp
    if {$net eq "vss"} {
        # dummies and ring of the load array: down to the vss track of the row below
        set track [trackof nmos_a vss]
        vwire metal4 $x $yp $track
        via 3 $x $track
        lappend xs(nmos_a,vss) $x
    } else {
        set vertical($net) [list $x $yp]
    }
}
set used {}
foreach net [array names vertical] {lappend used [lindex $vertical($net) 0]}
# the others just right of their last pin, clear of every other vertical and of the load array
lassign $arraybox(gain) gx1 gy1 gx2 gy2
foreach net [lsort [array names tracks]] {
    if {[info exists vertical($net)]} continue
    if {[llength $tracks($net)] < 2 && [lsearch $ports $net] < 0} continue
    set x 0
    set ys {}
    foreach p $pins {
        if {[lindex $p 1] eq $net} {set x [expr {max($x, [lindex $p 2])}]}
    }
    foreach t $tracks($net) {lappend ys [lindex $t 1]}
    if {[lsearch $ports $net] >= 0} {lappend ys $top}
    set crosses [expr {[tcl::mathfunc::min {*}$ys] < $gy2 && [tcl::mathfunc::max {*}$ys] > $gy1}]
    set x [expr {$x + 1.5}]
    while 1 {
        set clear 1
        foreach u $used {
            if {abs($u - $x) < 0.8} {set clear 0}
        }
        if {$crosses && $x > $gx1 - 1.0 && $x < $gx2 + 1.0} {set clear 0}
        if {$clear} break
        set x [expr {$x + 0.8}]
    }
    set vertical($net) [list $x {}]
    lappend used $x
}

foreach net [array names vertical] {
    lassign $vertical($net) x yp
    set ys {}
    if {$yp ne {}} {lappend ys $yp}
    if {[info exists tracks($net)]} {
        foreach t $tracks($net) {
            lassign $t row track
            lappend ys $track
            lappend xs($row,$net) $x
            via 3 $x $track
        }
    }
    if {[lsearch $ports $net] >= 0} {lappend ys $top}
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    set vspan($net) [list $ylo $yhi]
}

# buses under the arrays for nets with more than one array point; vss, which carries the return
# of the divider array, is a 2 um strap below the others
set nets {}
foreach net [lsort [array names busx]] {
    if {[llength $busx($net)] > 1 && $net ne "vss"} {lappend nets $net}
}
lappend nets vss
set i 0
foreach net $nets {
    set y0 [expr {$arraybase - 12.0 - $i * 0.8}]
    set width 0.3
    if {$net eq "vss"} {
        set y0 [expr {$y0 - 1.0}]
        set width 2.0
    }
    set bx {}
    foreach point $busx($net) {
        lassign $point x yp
        vwire metal4 $x $yp $y0
        via 3 $x $y0
        lappend bx $x
    }
    hwire metal3 $y0 [tcl::mathfunc::min {*}$bx] [tcl::mathfunc::max {*}$bx] $width
    lassign $vspan($net) ylo yhi
    set vspan($net) [list [expr {min($ylo, $y0)}] $yhi]
    incr i
}

# the star point's wide return down to the vss strap, and the vss vertical onto it
vwire metal4 $xreturn $star(divider) $y0 1.5
foreach dx {-0.45 0.45} {via 3 [expr {$xreturn + $dx}] $y0}
vwire metal4 [expr {$x0cap - 8.0}] [expr {$y0 - 0.6}] [expr {$y0 + 0.6}]
foreach dy {-0.6 0.6} {via 3 [expr {$x0cap - 8.0}] [expr {$y0 + $dy}]}
foreach net [array names vertical] {
    lassign $vspan($net) ylo yhi
    vwire metal4 [lindex $vertical($net) 0] $ylo $yhi
}

# tracks from their first pin or vertical to their last
foreach key [array names xs] {
    lassign [split $key ,] row net
    set track [trackof $row $net]
    hwire metal3 $track [tcl::mathfunc::min {*}$xs($key)] [tcl::mathfunc::max {*}$xs($key)]
}

# ports labelled at the top of their verticals
set index 1
foreach net $ports {
    set x [lindex $vertical($net) 0]
    box [um [expr {$x - 0.15}]] [um [expr {$top - 0.3}]] [um [expr {$x + 0.15}]] [um $top]
    set name [expr {[info exists labels($net)] ? $labels($net) : $net}]
    label $name FreeSans 0.3um 0 0 0 c metal4
    port make $index
    incr index
}

# centroids of the ramp mirror's units, by the net on their drains
set out [open calfe_centroids.txt w]
foreach {net kind} {vfb reference mo output r replica} {
    set n 0
    set sx 0.0
    set sy 0.0
    foreach unit $::placed {
        lassign $unit row drain x y
        if {![string match mirror_* $row] || $drain ne $net} continue
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    puts $out [format "%-9s units %2d  x %.3f um  y %.3f um" $kind $n [expr {$sx / $n}] [expr {$sy / $n}]]
}
close $out

# write
select top cell
gds write calfe.gds
quit -noprompt
