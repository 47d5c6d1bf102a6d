# unit capacitors: a lone unit and a strapped row of ten for each size, extracted as sign-off extracts
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout unitcap]
file delete -force $out
file mkdir $out
cd $out

drc off
snap internal

proc um {v} {return [format %.3fum $v]}
proc snap {v} {return [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [um [snap $x1]] [um [snap $y1]] [um [snap $x2]] [um [snap $y2]]
    paint $layer
}
proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um [snap $x]] [um [snap $y]]
    select clear
}
proc netlabel {net layer x y} {
    box [um [snap $x]] [um [snap $y]] [um [snap $x]] [um [snap $y]]
    label $net FreeSans 0.1um 0 0 0 c $layer
}

# Sign-off extracts a flat GDS that holds the top cell's labels only. The GDS round trip matters:
# read back, the MIM top plate becomes the Vmim cut area, smaller than the plate Magic drew, and
# the drawn cell gives a larger fringe.
proc extract_as_signoff {drawn name ports} {
    load $drawn
    select top cell
    flatten -nolabels $name
    load $name
    foreach p $ports {netlabel {*}$p}
    select top cell
    gds write $name.gds
    load $drawn
    cellname delete $name

    gds read $name.gds
    load $name
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $name.spice
}

# the filter's unit sizes, on pitches that keep 1.3 um between MIM plates
set sizes {ucap 5.7 ucap_half 4.0 ucap_quarter 2.85 ucap_eighth 2.0}
set units 10
foreach {name w} $sizes {
    load scratch_top -force
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim scratch w $w l $w nx 1 m 1
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    set half [expr {$w / 2.0}]
    set edge [expr {$half + 0.6}]
    set pitch [expr {$w + 1.3}]

    # lone unit, labelled on its top plate and on the margin of its bottom plate
    load ${name}_lone_drawn -force
    place $cell 0 0
    extract_as_signoff ${name}_lone_drawn ${name}_lone \
        [list {top metal6 0 0} [list bot metal5 [expr {$half + 0.3}] 0]]

    # row drawn as the front end's C_t, a metal5 sheet under the bottom plates and a 2 um TopMetal1 strap
    # along the centres
    load ${name}_row_drawn -force
    for {set c 0} {$c < $units} {incr c} {
        place $cell [expr {$c * $pitch}] 0
    }
    set xe [expr {($units - 1) * $pitch}]
    rect metal5 [expr {-$edge}] [expr {-$edge}] [expr {$xe + $edge}] $edge
    rect metal6 0 -1.0 $xe 1.0
    extract_as_signoff ${name}_row_drawn ${name}_row \
        [list [list top metal6 [expr {$pitch / 2.0}] 0] [list bot metal5 [expr {-$half - 0.3}] 0]]
}
quit -noprompt
