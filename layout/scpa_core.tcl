# ============================================================================
# scpa_core.tcl : drawn core, last stage, switch, MIM and decoupling
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

#                  device           width  length  fingers  multiplier
set mos(xsw)      {nfet_g5v0d10v5   600    0.5     60       1}
set mos(xlsn)     {nfet_01v8_lvt    156    0.15    26       1}
set mos(xlsp)     {pfet_01v8        400    0.15    80       1}
set mos(xlsh)     {pfet_01v8        2880   0.15    120      1}
set mos(xclamp)   {nfet_01v8_lvt    20     0.15    4        1}
set mos(xdvf)     {nfet_01v8        500    2       20       2}
set mos(xdvs)     {nfet_01v8        375    16      15       3}

#                  width  length  count
set mim(xcsh)     {5.35   5.35    1}
set mim(xctk)     {12.43  12.43   1}
set mim(xcs)      {28.09  28.09   2}
set mim(xct)      {10.33  10.33   1}
set mim(xcm)      {1.00   1.00    1}
set mim(xdpa)     {30     30      14}
set mim(xdpd)     {30     30      19}

#                  device            width  length
set res(xrgd)     {res_high_po_0p69  0.69   7.5}
set res(xrdp)     {res_generic_po    16     2.5}

# ----------------------------------------------------------------------------
# Exits
# ----------------------------------------------------------------------------

# Metal widths across the current, in um
#                        width
set exit(gate)           3.2
set exit(link)           2.3
set exit(drop)           0.5
set exit(supply)         2.6
set exit(rail)           2.9
set exit(source)         6.0
set exit(source_east)    2.5
set exit(drain)          3.8

# Via arrays at the layer changes
#                         via    columns  rows
set cuts(rail)           {via2   6        12}
set cuts(source_east)    {via2   7        5}
set cuts(drain_m3)       {via2   6        9}
set cuts(drain_m4)       {via3   6        9}
set cuts(vss_supply)     {via2   10       3}
set cuts(vdd_supply)     {via2   9        3}
set cuts(vdd_trunk)      {via3   6        6}
set cuts(link)           {via4   1        2}

# n-well guard ring around the switch, in um
set guard(gap)           1.1
set guard(well)          1.0

# ----------------------------------------------------------------------------
# Generator geometry
# ----------------------------------------------------------------------------

# Poly contact offset from the finger end and the shortest gate that sets
# the finger pitch, as the kit's generator draws them. The generator rounds
# half the gate to the 5 nm grid, so the pitch is rounded the same way.
#                      contact  shortest
set kit(nfet_01v8)      {0.275   0.185}
set kit(nfet_01v8_lvt)  {0.275   0.185}
set kit(pfet_01v8)      {0.32    0.185}
set kit(nfet_g5v0d10v5) {0.275   0}

proc ongrid {value} {expr {round($value * 200.0) / 200.0}}

# The generator's fixed box of a cell, in um, about its origin.
proc fixed_box {cell} {
    lmap value [cellname list property $cell FIXED_BBOX] {magic::i2u $value}
}

proc area {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc via {type x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    sky130::${type}_draw
}

# Via array of the given columns and rows of cuts, centred on x, y. Half a
# pitch is left to spare, because the cuts snap to a grid and an exact fit
# can lose a row.
proc cuts {name x y} {
    global cuts
    lassign $cuts($name) type columns rows
    lassign [dict get {via1 {0.15 0.17 0.055} via2 {0.2 0.2 0.04}
        via3 {0.2 0.2 0.06} via4 {0.8 0.8 0.19}} $type] size space border
    set pitch [expr {$size + $space}]
    set width [expr {$columns * $pitch - $space + 2 * $border + $pitch / 2}]
    set height [expr {$rows * $pitch - $space + 2 * $border + $pitch / 2}]
    via $type [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# Generate one row of a transistor in its ring and keep its geometry.
proc mos {name args} {
    global mos kit geo
    lassign $mos($name) device width length fingers multiplier
    lassign $kit($device) contact shortest
    set finger [expr {double($width) / $fingers}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device w $finger \
        l $length nf $fingers m 1 guard 1 full_metal 1 {*}$args]
    set geo($name) [dict create cell $cell finger $finger fingers $fingers \
        multiplier $multiplier pad [expr {$finger / 2 + $contact}] ring [fixed_box $cell] \
        pitch [expr {0.01 * (round(100 * max($length, $shortest) + 1e-6) + 29)}]]
}

# Place a generated cell with its origin at x, y.
proc put {name cell x y} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    getcell $cell child 0 0
    identify $name
}

proc place {name x y} {
    global geo
    set x [ongrid $x]
    set y [ongrid $y]
    put $name [dict get $geo($name) cell] $x $y
    lassign [dict get $geo($name) ring] x1 y1 x2 y2
    dict set geo($name) x $x
    dict set geo($name) y $y
    dict set geo($name) box [list [expr {$x + $x1}] [expr {$y + $y1}] \
        [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc half {name dimension} {
    global geo
    lassign [dict get $geo($name) ring] x1 y1 x2 y2
    expr {$dimension eq "x" ? $x2 : $y2}
}

proc value {name key} {
    global geo
    dict get $geo($name) $key
}

proc stripe {name index} {
    global geo
    dict with geo($name) {
        return [ongrid [expr {$x + ($index - $fingers / 2.0) * $pitch}]]
    }
}

# Via1 on every second stripe from the first, over y1 to y2 about the
# device centre, joined by a metal2 strap.
proc strap {name first y1 y2 {every 2}} {
    set centre [value $name y]
    set fingers [value $name fingers]
    for {set index $first} {$index <= $fingers} {incr index $every} {
        set x [stripe $name $index]
        area m1 [expr {$x - 0.13}] [expr {$centre + $y1 - 0.05}] \
            [expr {$x + 0.13}] [expr {$centre + $y2 + 0.05}]
        area via1 [expr {$x - 0.13}] [expr {$centre + $y1}] \
            [expr {$x + 0.13}] [expr {$centre + $y2}]
        lappend used $x
    }
    area m2 [expr {[lindex $used 0] - 0.13}] [expr {$centre + $y1 - 0.05}] \
        [expr {[lindex $used end] + 0.13}] [expr {$centre + $y2 + 0.05}]
}

# Carry a strap up one metal, with vias over the stripes between the ones
# that the strap contacts.
proc stack {name first y1 y2 metal} {
    set centre [value $name y]
    set via [dict get {m3 via2 m4 via3} $metal]
    set fingers [value $name fingers]
    for {set index $first} {$index <= $fingers} {incr index 2} {
        set x [stripe $name $index]
        via $via [expr {$x - 0.16}] [expr {$centre + $y1}] [expr {$x + 0.16}] [expr {$centre + $y2}]
        lappend used $x
    }
    area $metal [expr {[lindex $used 0] - 0.5}] [expr {$centre + $y1 - 0.05}] \
        [expr {[lindex $used end] + 0.5}] [expr {$centre + $y2 + 0.05}]
}

# Place a MIM capacitor with the lower left corner of its bottom plate at x, y.
# Units in parallel are placed in a row, their bottom plates joined across
# each gap and their top plates over a bridge that clears the contacts.
# Returns the corners of the first plate and the right edge of the last
# bottom-plate contact.
proc capacitor {name x y} {
    global mim
    lassign $mim($name) width length count
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length]
    lassign [fixed_box $cell] x1 y1 x2 y2
    set span [expr {$x2 - $x1}]
    set ceiling [expr {$y + $y2 - $y1}]
    for {set index 0} {$index < $count} {incr index} {
        set unit [expr {$count > 1 ? "${name}_$index" : $name}]
        set left [expr {$index == 0 ? $x : $right + 1.0}]
        put $unit $cell [expr {$left - $x1}] [expr {$y - $y1}]
        select cell $unit
        lassign [box values] bx1 by1 bx2 by2
        set right [magic::i2u $bx2]
        if {$count > 1} {
            area m4 [expr {$left + 1.0}] [expr {$ceiling - 1.0}] [expr {$left + $span - 1.0}] [expr {$ceiling + 1.5}]
        }
        if {$index > 0} {
            area m3 [expr {$left - 1.2}] $y [expr {$left + 0.2}] $ceiling
        }
    }
    if {$count > 1} {
        area m4 [expr {$x + 1.0}] [expr {$ceiling + 0.5}] [expr {$left + $span - 1.0}] [expr {$ceiling + 1.5}]
    }
    return [list $x $y [expr {$x + $span}] $ceiling $right]
}

# Join the bottom-plate contact of one capacitor to the top plate of the
# next one east, by a metal4 bar at the middle of the height they share.
proc cascade {lower upper} {
    lassign $lower lx1 ly1 lx2 ly2 lright
    lassign $upper ux1 uy1 ux2 uy2
    set y [expr {(max($ly1, $uy1) + min($ly2, $uy2)) / 2}]
    area m4 [expr {$lright - 1.0}] [expr {$y - 0.5}] [expr {($ux1 + $ux2) / 2}] [expr {$y + 0.5}]
}

proc label_port {name layer index x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    label $name c $layer
    port make $index
}

box values 0 0 0 0
load scpa_core

# ----------------------------------------------------------------------------
# Class-E switch
# ----------------------------------------------------------------------------

mos xsw viagl 100 viagr 100
place xsw 0 0
lassign [value xsw box] sx1 sy1 sx2 sy2
set finger [value xsw finger]
set pad    [value xsw pad]
set inner1 [expr {$sx1 + 0.4}]
set inner2 [expr {$sx2 - 0.4}]

# Gate bars at both finger ends, joined by a metal4 link at the west side and
# a metal5 link at the east side. The links stay off metal3, which carries the
# source out at both ends, and the east one also clears the drain exit. The
# metal1 stays on the row of poly contacts and metal2 crosses the ring, to keep
# the gate off the ring's local interconnect. The upper bar takes the last
# stage's current and is the wider one.
set gate_low    [expr {$pad - 0.16}]
set gate_top    [expr {$gate_low + $exit(gate)}]
set gate_bottom [expr {$sy1 - 1.2}]
set west        [expr {$sx1 - 2.2}]
set east        [expr {$sx2 + 2.2}]
set link_half   [expr {$exit(link) / 2}]
foreach side {1 -1} {
    set far [expr {$side > 0 ? $gate_top : $gate_bottom}]
    set b1 [expr {$side * ($pad - 0.135)}]
    set b2 [expr {$side * ($pad + 0.18)}]
    area m1 $inner1 [expr {min($b1, $b2)}] $inner2 [expr {max($b1, $b2)}]
    set v1 [expr {$side * ($pad - 0.11)}]
    set v2 [expr {$side * ($pad + 0.15)}]
    area via1 [expr {$inner1 + 0.1}] [expr {min($v1, $v2)}] [expr {$inner2 - 0.1}] [expr {max($v1, $v2)}]
    set metal [expr {$side * ($pad - 0.16)}]
    set low [expr {min($metal, $far)}]
    set high [expr {max($metal, $far)}]
    area m2 [expr {$sx1 - 3.2}] $low [expr {$sx2 + 3.2}] $high
    foreach x [list $west $east] {
        via via2 [expr {$x - 0.9}] [expr {$low + 0.15}] [expr {$x + 0.9}] [expr {$high - 0.15}]
        via via3 [expr {$x - 0.9}] [expr {$low + 0.15}] [expr {$x + 0.9}] [expr {$high - 0.15}]
    }

    # via4 landing beyond the bar, clear of the drain exit
    set inside [expr {$side * ($pad - 0.02)}]
    set outside [expr {$side * ($pad + 3.6)}]
    area m4 [expr {$east - $link_half}] [expr {min($inside, $outside)}] [expr {$east + $link_half}] [expr {max($inside, $outside)}]
    cuts link $east [expr {($inside + $outside) / 2}]
}
area m4 [expr {$west - $link_half}] $gate_bottom [expr {$west + $link_half}] $gate_top
area m5 [expr {$east - $link_half}] [expr {-$pad - 3.75}] [expr {$east + $link_half}] [expr {$pad + 3.75}]

# Source and drain take thin straps over the fingers, because a strap there
# couples the drain to every source stripe under it. The drain strap runs
# across the middle of the fingers, away from both gate bars. Beyond the
# fingers every exit widens.
set band 1.5
set rail1 [expr {$sx1 - 6.5}]
set rail2 [expr {$rail1 + $exit(rail)}]

# source strap on the even stripes, tied to the ring
set source2 [expr {$finger / 2 - 0.4}]
set source1 [expr {$source2 - $band}]
strap xsw 0 $source1 $source2
stack xsw 1 $source1 $source2 m3
foreach x [list $sx1 $sx2] {
    area m1 [expr {$x - 0.13}] [expr {$source1 - 0.05}] [expr {$x + 0.13}] [expr {$source2 + 0.05}]
    area via1 [expr {$x - 0.13}] $source1 [expr {$x + 0.13}] $source2
}
area m2 $rail1 [expr {$source1 - 0.05}] [expr {$sx2 + 0.2}] [expr {$source2 + 0.05}]

# The source leaves at both ends of the fingers, west to the vss rail and east
# to the vss plane. Metal2 and metal3 run side by side into each exit, so that
# a via2 column over the fingers carries only what its own stripes hand up.
set first [expr {[stripe xsw 1] - 0.45}]
set last [expr {[stripe xsw [expr {[value xsw fingers] - 1}]] + 0.45}]

# west exit into the vss rail
set west2 [expr {$source2 + 0.05}]
set west1 [expr {$west2 - $exit(source)}]
foreach metal {m2 m3} {
    area $metal $rail1 $west1 $first $west2
}
cuts rail [expr {($rail1 + $rail2) / 2}] [expr {($west1 + $west2) / 2}]

# east exit, metal2 up to metal3 beside the ring, metal3 on to the vss plane
set east2 [expr {$gate_low - 0.3}]
set east1 [expr {$east2 - $exit(source_east)}]
foreach metal {m2 m3} {
    area $metal $last $east1 [expr {$sx2 + 3.2}] $east2
}
cuts source_east [expr {$sx2 + 1.6}] [expr {($east1 + $east2) / 2}]

# drain strap on the odd stripes, out to the drain pad under the gate link
set pad1 [expr {$sx2 + 4.2}]
set pad2 [expr {$sx2 + 7.0}]
set drain2 [expr {$band / 2 + 0.05}]
set drain1 [expr {-$drain2}]
strap xsw 1 [expr {$drain1 + 0.05}] [expr {$drain2 - 0.05}]
stack xsw 2 [expr {$drain1 + 0.05}] [expr {$drain2 - 0.05}] m3
stack xsw 2 [expr {$drain1 + 0.05}] [expr {$drain2 - 0.05}] m4
area m2 [stripe xsw 1] $drain1 $pad2 $drain2
area m3 [stripe xsw 2] $drain1 $sx2 $drain2
area m4 [expr {$sx1 + 0.5}] $drain1 $pad2 $drain2

# drain exit and pad in metal2 to metal4, each metal carried to the pad
set exit1 [expr {-$exit(drain) / 2}]
set exit2 [expr {$exit(drain) / 2}]
foreach metal {m2 m3 m4} {
    area $metal $sx2 $exit1 $pad2 $exit2
}
cuts drain_m3 [expr {($pad1 + $pad2) / 2}] 0
cuts drain_m4 [expr {($pad1 + $pad2) / 2}] 0

# ----------------------------------------------------------------------------
# Last driver stage, header, clamp and pull-down
# ----------------------------------------------------------------------------

# Supply on a strap over the far end of the fingers, on the even stripes and
# the ring. Side is 1 when the far end is at the top.
proc supply {name side width} {
    global geo
    lassign [value $name box] x1 y1 x2 y2
    set centre [value $name y]
    set far [expr {$side * ([value $name finger] / 2 - 0.1)}]
    set low [expr {min($far, $far - $side * $width)}]
    set high [expr {max($far, $far - $side * $width)}]
    strap $name 0 $low $high
    stack $name 1 $low $high m3
    foreach x [list $x1 $x2] {
        area m1 [expr {$x - 0.13}] [expr {$centre + $low - 0.05}] [expr {$x + 0.13}] [expr {$centre + $high + 0.05}]
        area via1 [expr {$x - 0.13}] [expr {$centre + $low}] [expr {$x + 0.13}] [expr {$centre + $high}]
    }
    area m2 [expr {$x1 - 0.2}] [expr {$centre + $low - 0.05}] [expr {$x2 + 0.2}] [expr {$centre + $high + 0.05}]
    dict set geo($name) supply [list [expr {$centre + $low - 0.05}] [expr {$centre + $high + 0.05}]]
}

# Gate taken from both rows of poly contacts to an input bar beyond the far
# end, the near row through side links.
proc inputs {name side input1 input2} {
    lassign [value $name box] x1 y1 x2 y2
    set centre [value $name y]
    set pad [value $name pad]
    set edge [expr {$side > 0 ? $input2 : $input1}]
    set row [expr {$centre - $side * $pad}]
    area m1 [expr {$x1 - 1.1}] [expr {$row - 0.115}] [expr {$x2 + 1.1}] [expr {$row + 0.115}]
    set row [expr {$centre + $side * $pad}]
    area m1 [expr {$x1 + 0.4}] [expr {min($row - $side * 0.115, $edge)}] [expr {$x2 - 0.4}] [expr {max($row - $side * 0.115, $edge)}]
    area via1 [expr {$x1 + 0.5}] [expr {$input1 + 0.1}] [expr {$x2 - 0.5}] [expr {$input2 - 0.1}]
    foreach x [list [expr {$x1 - 0.85}] [expr {$x2 + 0.85}]] {
        set row [expr {$centre - $side * ($pad + 0.115)}]
        area m1 [expr {$x - 0.25}] [expr {min($row, $edge)}] [expr {$x + 0.25}] [expr {max($row, $edge)}]
        area via1 [expr {$x - 0.23}] [expr {$input1 + 0.1}] [expr {$x + 0.23}] [expr {$input2 - 0.1}]
    }
    area m2 [expr {$x1 - 1.1}] $input1 [expr {$x2 + 1.1}] $input2
}

# Output stripes dropped one by one onto a switch gate bar at the near end of
# the fingers, supply on a strap at the far end, and the input taken to a bar
# beyond the far end. Side is 1 for a gate bar below the device and -1 for
# one above.
proc driver {name side reach input1 input2} {
    global band exit
    set centre [value $name y]
    set finger [value $name finger]
    set fingers [value $name fingers]
    set width [expr {min($band, ($finger - 0.8) / 2)}]

    # output on the odd stripes
    set drop [expr {$exit(drop) / 2}]
    set near [expr {$centre - $side * ($finger / 2 - 0.1)}]
    set inner [expr {$near + $side * $width}]
    set low [expr {min($near, $inner)}]
    set high [expr {max($near, $inner)}]
    for {set index 1} {$index <= $fingers} {incr index 2} {
        set x [stripe $name $index]
        area m1 [expr {$x - 0.13}] [expr {$low - 0.05}] [expr {$x + 0.13}] [expr {$high + 0.05}]
        area via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
        area m2 [expr {$x - $drop}] [expr {min($reach, $low - 0.05)}] [expr {$x + $drop}] [expr {max($reach, $high + 0.05)}]
    }

    supply $name $side $width
    inputs $name $side $input1 $input2
}

# Header with its drain on a strap over the near end of the fingers, at the
# bottom, and its source on a strap over the far end.
proc header {name width input1 input2} {
    global geo
    set centre [value $name y]
    set near [expr {[value $name finger] / 2 - 0.1}]
    set low [expr {-$near}]
    set high [expr {$width - $near}]

    # drain on the odd stripes
    strap $name 1 $low $high
    stack $name 2 $low $high m3
    area m2 [expr {[stripe $name 0] - 0.13}] [expr {$centre + $low - 0.05}] \
        [expr {[stripe $name [value $name fingers]] + 0.13}] [expr {$centre + $high + 0.05}]
    dict set geo($name) drain [list [expr {$centre + $low - 0.05}] [expr {$centre + $high + 0.05}]]

    supply $name 1 $width
    inputs $name 1 $input1 $input2
}

# Short fingers take their poly contacts at alternate ends, so both rows of
# contacts are strapped. The ring metal covers only the far part of each side,
# to let the near row of contacts out to the side links.
mos xlsn viagl -60 viagr -60
mos xlsp viagl -60 viagr -60
mos xlsh viagl -60 viagr -60
mos xclamp viagl +60 viagr +60

# last stage over the switch, nfet to the west, both rings level at the top
set ring_top [expr {$gate_top + 1.6 + 2 * max([half xlsn y], [half xlsp y])}]
set gap 2.5
place xlsn [expr {-$gap / 2 - [half xlsn x]}] [expr {$ring_top - [half xlsn y]}]
place xlsp [expr {$gap / 2 + [half xlsp x]}] [expr {$ring_top - [half xlsp y]}]
set drv_bottom [expr {$ring_top + 0.25}]
set drv_top [expr {$drv_bottom + 1.0}]
driver xlsn 1 [expr {$gate_top - 1.0}] $drv_bottom $drv_top
driver xlsp 1 [expr {$gate_top - 1.0}] $drv_bottom $drv_top
lassign [value xlsn box] nx1 ny1 nx2 ny2
lassign [value xlsp box] px1 py1 px2 py2
area m2 [expr {$nx1 - 1.1}] $drv_bottom [expr {$px2 + 1.1}] $drv_top
area m2 [expr {min($sx1 - 3.2, $nx1)}] $gate_low [expr {max($sx2 + 3.2, $px2)}] $gate_top

# Nfet source west to the vss rail. The metal3 widens over the far end of the
# ring, and the metal2 strap runs on beside it to a via array of its own.
lassign [value xlsn supply] supply1 supply2
set supply_top [expr {$supply1 + $exit(supply)}]
area m2 $rail1 $supply1 $nx1 $supply2
area m3 $rail1 $supply1 [expr {$nx2 - 0.5}] $supply_top
cuts vss_supply [expr {$rail1 + 2.15}] [expr {($supply1 + $supply2) / 2}]

# Header over the pfet, flush with its east end. The two wells are on
# different nets, so the header ring stands a well spacing clear of the pfet
# ring, beyond the drv bar.
place xlsh [expr {$px2 - [half xlsh x]}] [expr {$drv_top + 1.0 + [half xlsh y]}]
lassign [value xlsh box] ex1 ey1 ex2 ey2
set pd_low [expr {$ey2 + 0.25}]
set pd_high [expr {$pd_low + 1.0}]
header xlsh $exit(supply) $pd_low $pd_high

# vls, a metal3 sheet over the drv bar from the pfet supply strap up to the
# header drain strap
lassign [value xlsp supply] vls1 vls2
lassign [value xlsh drain] drain1 drain2
area m3 [expr {$px1 + 0.5}] $vls1 [expr {$px2 - 0.5}] $drain2

# header source east to the vdd trunk, the metal2 strap beside the metal3 to
# a via array of its own
lassign [value xlsh supply] vdd1 vdd2
set island1 [expr {max($pad1, $ex2 + 1.5)}]
set island2 [expr {$island1 + 2.8}]
area m2 $ex2 $vdd1 $island2 $vdd2
area m3 [expr {$ex1 + 0.5}] $vdd1 $island2 $vdd2
cuts vdd_supply [expr {$island2 - 1.95}] [expr {($vdd1 + $vdd2) / 2}]
cuts vdd_trunk [expr {($island1 + $island2) / 2}] [expr {($vdd1 + $vdd2) / 2}]

# clamp under the switch, with pd on a bar below it
place xclamp [expr {$sx1 + 4.0 + [half xclamp x]}] [expr {$gate_bottom - 1.6 - [half xclamp y]}]
lassign [value xclamp box] cx1 cy1 cx2 cy2
set pd_bar [list [expr {$cx1 - 1.1}] [expr {$cy1 - 1.25}] [expr {$cx2 + 1.1}] [expr {$cy1 - 0.25}]]
driver xclamp -1 [expr {$gate_bottom + 1.0}] [lindex $pd_bar 1] [lindex $pd_bar 3]
lassign [value xclamp supply] clamp1 clamp2
set clamp_vss [list [expr {$cx1 - 3.5}] [expr {$cx1 - 2.0}] $clamp2]
area m3 [lindex $clamp_vss 0] $clamp1 [expr {$cx2 - 0.5}] $clamp2

# pd from the clamp bar to the header bar, in metal1 under the vss rail
set pd_column [expr {($rail1 + $rail2) / 2}]
area m2 [expr {$pd_column - 0.3}] [lindex $pd_bar 1] [lindex $pd_bar 0] [lindex $pd_bar 3]
area m2 [expr {$pd_column - 0.3}] $pd_low [expr {$ex1 - 1.1}] $pd_high
area m1 [expr {$pd_column - 0.3}] [lindex $pd_bar 1] [expr {$pd_column + 0.3}] $pd_high
foreach bar [list [lindex $pd_bar 1] $pd_low] {
    via via1 [expr {$pd_column - 0.2}] [expr {$bar + 0.1}] [expr {$pd_column + 0.2}] [expr {$bar + 0.9}]
}

# Gate pull-down west of the last stage nfet, its gate end dropped onto the
# upper gate bar and its vss end carried up to the nfet supply strap.
lassign $res(xrgd) device width length
set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device w $width l $length viagt 100]
lassign [fixed_box $cell] rx1 ry1 rx2 ry2
set rx [ongrid [expr {$ex1 - 2.0 - $rx2}]]
set ry [ongrid [expr {$gate_top + 1.0 - $ry1}]]
put xrgd $cell $rx $ry

# The generator draws each contact head 2.05 um long beyond the end of the
# body.
set head [expr {$length / 2}]
set head_end [expr {$length / 2 + 2.05}]

# gate end down to the upper gate bar
via via1 [expr {$rx - 0.2}] [expr {$ry - $head_end + 0.1}] [expr {$rx + 0.2}] [expr {$ry - $head - 0.1}]
area m2 [expr {$rx - 0.25}] [expr {$gate_top - 1.0}] [expr {$rx + 0.25}] [expr {$ry - $head}]

# vss end up to the nfet supply strap, with the ring tied to it
foreach type {via1 via2} {
    via $type [expr {$rx - 0.2}] [expr {$ry + $head + 0.1}] [expr {$rx + 0.2}] [expr {$ry + $head_end - 0.1}]
}
area m3 [expr {$rx - 0.3}] [expr {$supply_top - 0.3}] [expr {$rx + 0.3}] [expr {$ry + $head_end}]
area m1 [expr {$rx - 0.295}] [expr {$ry + $head}] [expr {$rx + 0.295}] [expr {$ry + $ry2}]

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

# The drain swings below ground at the fast corner, so its junction injects
# into the substrate beside the last stage. An n-well ring on vdd around the
# switch's own ring collects that charge.
proc guard {x1 y1 x2 y2} {
    global guard
    set half [expr {$guard(well) / 2}]
    set sides [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2]
    foreach {a1 b1 a2 b2} $sides {
        area nwell [expr {$a1 - $half}] [expr {$b1 - $half}] [expr {$a2 + $half}] [expr {$b2 + $half}]
    }

    # tap on the centre line of the well, contacted to metal1 all round
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    tech unlock *
    sky130::guard_ring_draw nsc nsd
    tech revert
    foreach {a1 b1 a2 b2} $sides {
        if {$b1 == $b2} {
            area mcon [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] [expr {$a2 - 0.3}] [expr {$b2 + 0.085}]
        } else {
            area mcon [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]
        }
        area m1 [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
    }
}

set ring [expr {$guard(gap) + $guard(well) / 2}]
set gx1 [expr {[lindex [value xsw box] 0] - $ring}]
set gy1 [expr {[lindex [value xsw box] 1] - $ring}]
set gx2 [expr {[lindex [value xsw box] 2] + $ring}]
set gy2 [expr {[lindex [value xsw box] 3] + $ring}]
guard $gx1 $gy1 $gx2 $gy2

# tie to vdd along the top of the ring, up to the trunk island
set tie1 [expr {$island1 + 0.3}]
set tie2 [expr {$island2 - 0.3}]
area m1 $gx2 [expr {$gy2 - 0.145}] $tie2 [expr {$gy2 + 0.145}]
via via1 $tie1 [expr {$gy2 - 0.2}] $tie2 [expr {$gy2 + 0.2}]
via via2 $tie1 [expr {$gy2 - 0.2}] $tie2 [expr {$gy2 + 0.2}]
area m3 [expr {$tie1 - 0.05}] [expr {$gy2 - 0.25}] [expr {$tie2 + 0.05}] $vdd1

# ----------------------------------------------------------------------------
# Shunt fill
# ----------------------------------------------------------------------------

# The vddpa bank starts below the clamp, and the plate of every capacitor on
# vss reaches down to its bottom-plate sheet.
set top [expr {[lindex $pd_bar 1] - 2.5}]
set shunt [capacitor xcsh [expr {$pad2 + 1.5}] [expr {-[lindex $mim(xcsh) 1] / 2 - 0.2}]]
lassign $shunt hx1 hy1 hx2 hy2
area m3 $hx1 $top [expr {$hx1 + 1.4}] $hy1
area m4 $pad2 -0.3 [expr {($hx1 + $hx2) / 2}] 0.3

# ----------------------------------------------------------------------------
# vdd decoupling banks
# ----------------------------------------------------------------------------

# Every row is drawn as its own device in its own ring, so that no diffusion
# is more than 15 um from a substrate tap. Neighbouring rows share the ring.
proc bank {name left bottom} {
    global geo
    mos $name viagt 100 viagb 100
    set rows [value $name multiplier]
    set height [expr {2 * [half $name y]}]
    set finger [value $name finger]
    set pad [value $name pad]
    set pitch [value $name pitch]
    for {set index 0} {$index < $rows} {incr index} {
        set y [expr {$bottom + ($index + 0.5) * $height}]
        place $name [expr {$left + [half $name x]}] $y
        identify ${name}_$index
        lassign [value $name box] x1 y1 x2 y2

        # source and drain through the ring sheet to the vss plane
        strap $name 0 [expr {-$finger / 2 + 0.1}] [expr {$finger / 2 - 0.1}] 1
        for {set gate 0} {$gate < [value $name fingers]} {incr gate} {
            set x [expr {[stripe $name $gate] + $pitch / 2}]
            via via2 [expr {$x - ($pitch - 0.9) / 2}] [expr {$y - $finger / 2 + 0.2}] \
                [expr {$x + ($pitch - 0.9) / 2}] [expr {$y + $finger / 2 - 0.2}]
        }
        foreach ring [list $y1 $y2] {
            area m1 [expr {$x1 + 0.45}] [expr {$ring - 0.13}] [expr {$x2 - 0.45}] [expr {$ring + 0.13}]
            area via1 [expr {$x1 + 0.5}] [expr {$ring - 0.13}] [expr {$x2 - 0.5}] [expr {$ring + 0.13}]
        }
        area m2 [expr {$x1 + 0.4}] [expr {$y1 - 0.5}] [expr {$x2 - 0.4}] [expr {$y2 + 0.5}]

        # gate contacts out to the vdd rails at both sides
        foreach side {-1 1} {
            set bar [expr {$y + $side * $pad}]
            area m1 [expr {$x1 - 1.6}] [expr {$bar - 0.115}] [expr {$x2 + 1.6}] [expr {$bar + 0.115}]
            foreach x [list [expr {$x1 - 1.1}] [expr {$x2 + 1.1}]] {
                area m1 [expr {$x - 0.45}] [expr {$bar - 0.13}] [expr {$x + 0.45}] [expr {$bar + 0.13}]
                area via1 [expr {$x - 0.4}] [expr {$bar - 0.13}] [expr {$x + 0.4}] [expr {$bar + 0.13}]
            }
        }
    }

    # vdd rails up to the vdd plane in metal4
    set top [expr {$bottom + $rows * $height}]
    dict set geo($name) box [list $x1 $bottom $x2 $top]
    foreach x [list [expr {$x1 - 1.1}] [expr {$x2 + 1.1}]] {
        area m2 [expr {$x - 0.5}] [expr {$bottom + 0.3}] [expr {$x + 0.5}] [expr {$top - 0.3}]
        set y [expr {($bottom + $top) / 2}]
        via via2 [expr {$x - 0.45}] [expr {$y - 0.6}] [expr {$x + 0.45}] [expr {$y + 0.6}]
        area m3 [expr {$x - 0.5}] [expr {$y - 0.7}] [expr {$x + 0.5}] [expr {$y + 0.7}]
        via via3 [expr {$x - 0.45}] [expr {$y - 0.6}] [expr {$x + 0.45}] [expr {$y + 0.6}]
    }
    area m4 [expr {$x1 - 1.6}] [expr {$bottom - 0.5}] [expr {$x2 + 1.6}] [expr {$top + 0.5}]
    area m3 [expr {$x1 - 0.2}] [expr {$bottom - 0.5}] [expr {$x2 + 0.2}] [expr {$top + 0.5}]
}

# short-channel bank beside the last stage, long-channel bank above both
set fast_left [expr {max([lindex $shunt 4], $island2) + 3.5}]
bank xdvf $fast_left [expr {$top + 2.0}]
lassign [value xdvf box] fx1 fy1 fx2 fy2
set slow_bottom [expr {max($fy2, $pd_high) + 3.0}]
bank xdvs [expr {$rail1 + 5.5}] $slow_bottom
lassign [value xdvs box] vx1 vy1 vx2 vy2

# vss plane down to the vddpa bank, vdd plane up to the long-channel bank
area m3 [expr {$fx1 - 0.2}] $top [expr {$fx2 + 0.2}] $slow_bottom
area m4 [expr {$fx1 - 1.6}] $fy2 [expr {$fx2 + 1.6}] $slow_bottom
area m4 $island1 $vdd1 [expr {$fx1 - 1.6}] $vdd2

# switch source east to the vss plane, over the shunt fill's bottom plate
area m3 $last $east1 [expr {$fx1 - 0.2}] $east2

# vss rail from the vddpa bank to the last-stage nfet
area m3 $rail1 $top $rail2 $supply_top
area m3 [lindex $clamp_vss 0] $top [lindex $clamp_vss 1] [lindex $clamp_vss 2]

# ----------------------------------------------------------------------------
# Series, trap and match capacitors
# ----------------------------------------------------------------------------

# The tank capacitor stands on the trap one. In one row with the others it
# would push the match capacitor past the end of the vss sheet below.
set floor [expr {$top + 1.6}]
set trap [capacitor xct [expr {$fx2 + 5.0}] $floor]
set tank [capacitor xctk [expr {$fx2 + 5.0}] [expr {[lindex $trap 3] + 2.5}]]
set series [capacitor xcs [expr {max([lindex $trap 4], [lindex $tank 4]) + 2.5}] $floor]
set match [capacitor xcm [expr {[lindex $series 4] + 2.5}] $floor]
foreach cap [list $trap $match] {
    lassign $cap x1 y1 x2 y2
    area m3 $x1 $top [expr {$x1 + 1.4}] $y1
}

# tank to series to match, each bottom plate to the next top plate
cascade $tank $series
cascade $series $match

# ----------------------------------------------------------------------------
# vddpa decoupling bank
# ----------------------------------------------------------------------------

# Units are tiled below the rest of the core, as many columns as fit under
# the long-channel bank. The plain units fill the upper rows and the damped
# ones the rows below, each group on its own metal3 sheet that is their
# bottom plate.
lassign $mim(xdpa) width length direct
set damped [lindex $mim(xdpd) 2]
set count [expr {$direct + $damped}]
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length]
lassign [fixed_box $unit] ux1 uy1 ux2 uy2
put xdpa_0 $unit 0 0
select cell xdpa_0
lassign [box values] bx1 by1 bx2 by2
delete
set pitch_x [magic::i2u [expr {$bx2 - $bx1}]]
set pitch_y [expr {$uy2 - $uy1 + 1.0}]
set columns [expr {max(1, min($count, int(($vx2 + 1.6 - $rail1) / $pitch_x)))}]
set rows [expr {($count + $columns - 1) / $columns}]
set columns [expr {($count + $rows - 1) / $rows}]
if {$direct % $columns != 0} {
    error "the plain vddpa units fill [expr {$direct / double($columns)}] rows of $columns"
}
set origin_x [expr {$rail1 - $ux1}]
set origin_y [expr {$top - $uy2}]

# The gap between the two sheets is widened to keep the plates 1.34 um
# from the other sheet.
set widen 0.5
for {set index 0} {$index < $count} {incr index} {
    set name [expr {$index < $direct ? "xdpa_$index" : "xdpd_[expr {$index - $direct}]"}]
    set drop [expr {$index < $direct ? 0 : $widen}]
    put $name $unit [expr {$origin_x + ($index % $columns) * $pitch_x}] \
        [expr {$origin_y - ($index / $columns) * $pitch_y - $drop}]
}
set bank_bottom [expr {$top - $rows * $pitch_y + 1.0 - $widen}]
set bank_right [expr {$rail1 + $columns * $pitch_x}]
set split [expr {$origin_y - ($direct / $columns) * $pitch_y + $uy2 + (1.0 - $widen) / 2}]
area m3 $rail1 [expr {$split + (1.0 + $widen) / 2}] $bank_right $top
area m3 $rail1 $bank_bottom $bank_right [expr {$split - (1.0 + $widen) / 2}]

# top plates joined by columns and a bar along the bottom
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$origin_x + $column * $pitch_x + ($ux1 + $ux2) / 2}]
    area m4 [expr {$x - $width / 3}] [expr {$bank_bottom - 3.0}] [expr {$x + $width / 3}] $origin_y
}
area m4 $rail1 [expr {$bank_bottom - 3.0}] $bank_right [expr {$bank_bottom - 1.0}]

# Damping resistor east of the bank, across the gap between the two sheets,
# its upper head and its ring on the plain sheet and its lower head on the
# damped one. The generator draws each head's metal1 from 0.055 um to
# 2.1 um beyond the end of the body.
lassign $res(xrdp) device width length
set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device w $width l $length]
lassign [fixed_box $cell] rx1 ry1 rx2 ry2
set rx [ongrid [expr {$bank_right + 1.5 - $rx1}]]
set ry [ongrid $split]
put xrdp $cell $rx $ry

set head1 [expr {$length / 2 + 0.15}]
set head2 [expr {$length / 2 + 2.0}]
set reach [expr {$width / 2 - 0.2}]
foreach side {1 -1} {
    set y1 [expr {$ry + $side * $head1}]
    set y2 [expr {$ry + $side * $head2}]
    foreach type {via1 via2} {
        via $type [expr {$rx - $reach}] [expr {min($y1, $y2)}] [expr {$rx + $reach}] [expr {max($y1, $y2)}]
    }
}
area m3 [expr {$bank_right - 0.1}] [expr {$ry + $head1 - 0.1}] [expr {$rx + $reach + 0.1}] [expr {$ry + $ry2 + 0.5}]
area m3 [expr {$bank_right - 0.1}] [expr {$ry - $head2 - 0.1}] [expr {$rx + $reach + 0.1}] [expr {$ry - $head1 + 0.1}]

# ring tied up to the plain sheet along its upper side
area m1 [expr {$rx - $reach}] [expr {$ry + $ry2 - 0.2}] [expr {$rx + $reach}] [expr {$ry + $ry2 + 0.45}]
foreach type {via1 via2} {
    via $type [expr {$rx - $reach}] [expr {$ry + $ry2 - 0.1}] [expr {$rx + $reach}] [expr {$ry + $ry2 + 0.45}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc middle {box} {
    lassign $box x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2 - 0.5}] [expr {($y1 + $y2) / 2 - 0.5}] \
        [expr {($x1 + $x2) / 2 + 0.5}] [expr {($y1 + $y2) / 2 + 0.5}]
}

label_port drv   m2 1  -0.5 $drv_bottom 0.5 $drv_top
label_port gate  m2 2  -0.5 $gate_low 0.5 $gate_top
label_port pd    m2 3  {*}$pd_bar
label_port drain m4 4  $pad1 $exit1 $pad2 $exit2
label_port ser   m4 5  {*}[middle $tank]
label_port tank  m4 6  {*}[middle $series]
label_port mid   m4 7  {*}[middle $match]
label_port trap  m4 8  {*}[middle $trap]
label_port vdd   m4 9  $island1 $vdd1 $island2 $vdd2
label_port vddpa m4 10 $rail1 [expr {$bank_bottom - 3.0}] [expr {$rail1 + 2.0}] [expr {$bank_bottom - 1.0}]
label_port vss   m3 11 $rail1 $source1 $rail2 $source2

gds write build/gds/scpa_core.gds
quit -noprompt
