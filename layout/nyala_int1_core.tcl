# ----------------------------------------------------------------------------
# nyala_int1_core.tcl  first integrator core layout from kit generators
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# W is the total width over ng fingers. W and L in um.

set sizes {
    {M1}                                       pmos  384    2      32
    {M2 M3}                                    pmos  40     0.5    8
    {M4 M5}                                    nmos  48     2      12
    {M24 M25}                                  nmos  120    2      30
    {M6 M7}                                    nmos  192    1      24
    {M8 M9}                                    pmos  288    1      24
    {M10 M11}                                  pmos  144    2      12
    {M12 M14 M16 M17 M18 M20 M22 M23}          nmos  0.5    0.13   1
    {M13 M15 M19 M21}                          pmos  1      0.13   1
    {C1 C2}                                    cmim  16.33  16.33  1
    {C3 C4}                                    cmim  11.55  11.55  1
    {MN1}                                      nmos  2      0.13   1
    {MP1}                                      pmos  3      0.13   1
    {xsw_csp3 xsw_csn3 xsw_csp5 xsw_csn5}      nmos  2      0.13   2
    {xsw_csp6 xsw_csn6 xsw_ccp1 xsw_ccn1}      nmos  2      0.13   2
    {xsw_ccp2 xsw_ccn2}                        nmos  2      0.13   2
    {xsw_csp4 xsw_csn4}                        pmos  4      0.13   2
    {xsw_cs2p2 xsw_cs2n2 xsw_cs2p4 xsw_cs2n4}  nmos  1      0.13   1
    {xsw_cs2p5 xsw_cs2n5 xsw_cf2p1 xsw_cf2n1}  nmos  1      0.13   1
    {xsw_cf2p2 xsw_cf2n2}                      nmos  1      0.13   1
    {xsw_cs2p3 xsw_cs2n3}                      pmos  2      0.13   1
    {unit}                                     cmim  22.36  22.36  1
}

# ----------------------------------------------------------------------------
# Connections
# ----------------------------------------------------------------------------
# Drain, gate, source and body, or top and bottom plate. The OTA's own
# nets bp and bn are obp and obn here, apart from the core's summing nodes.

set connections {
    M1            {tail   vbp   vdd    vdd}
    M2            {foldp  ap    tail   tail}
    M3            {foldn  an    tail   tail}
    M4            {foldp  cmfb  vss    vss}
    M5            {foldn  cmfb  vss    vss}
    M24           {foldp  vbn   vss    vss}
    M25           {foldn  vbn   vss    vss}
    M6            {outp   vbnc  foldp  vss}
    M7            {outn   vbnc  foldn  vss}
    M8            {outp   vbpc  srcp   vdd}
    M9            {outn   vbpc  srcn   vdd}
    M10           {srcp   vbp   vdd    vdd}
    M11           {srcn   vbp   vdd    vdd}
    M12           {tp     p1    vcm    vss}
    M13           {tp     p1b   vcm    vdd}
    M14           {tn     p1    vcm    vss}
    M15           {tn     p1b   vcm    vdd}
    M16           {obp    p1    vbn    vss}
    M17           {obn    p1    vbn    vss}
    M18           {tp     p2    outp   vss}
    M19           {tp     p2b   outp   vdd}
    M20           {tn     p2    outn   vss}
    M21           {tn     p2b   outn   vdd}
    M22           {obp    p2    cmfb   vss}
    M23           {obn    p2    cmfb   vss}
    C1            {cmfb   outp}
    C2            {cmfb   outn}
    C3            {obp    tp}
    C4            {obn    tn}
    xsw_csp1/MN1  {inp    p1d   csp1   vss}
    xsw_csp1/MP1  {csp1   p1db  inp    vdd}
    xsw_csp2/MN1  {inp    p1d   csp1   vss}
    xsw_csp2/MP1  {csp1   p1db  inp    vdd}
    xsw_csp3      {csp2   p1    vcmx   vss}
    xsw_csp4      {csp1   d2pp  vrefp  vdd}
    xsw_csp5      {csp1   d2pn  vrefn  vss}
    xsw_csp6      {csp2   p2    bp     vss}
    xsw_ccp1      {ccp    p1    vcmx   vss}
    xsw_ccp2      {ccp    p2    bp     vss}
    xsw_cs2p1/MN1 {inp    p2d   cs2p1  vss}
    xsw_cs2p1/MP1 {cs2p1  p2db  inp    vdd}
    xsw_cs2p2     {cs2p2  p2    vcmx   vss}
    xsw_cs2p3     {cs2p1  d1pp  vrefp  vdd}
    xsw_cs2p4     {cs2p1  d1pn  vrefn  vss}
    xsw_cs2p5     {cs2p2  p1    ap     vss}
    xsw_cf2p1     {cf2p   p1    ap     vss}
    xsw_cf2p2     {cf2p   p2    vcmx   vss}
    xsw_csn1/MN1  {inn    p1d   csn1   vss}
    xsw_csn1/MP1  {csn1   p1db  inn    vdd}
    xsw_csn2/MN1  {inn    p1d   csn1   vss}
    xsw_csn2/MP1  {csn1   p1db  inn    vdd}
    xsw_csn3      {csn2   p1    vcmx   vss}
    xsw_csn4      {csn1   d2np  vrefp  vdd}
    xsw_csn5      {csn1   d2nn  vrefn  vss}
    xsw_csn6      {csn2   p2    bn     vss}
    xsw_ccn1      {ccn    p1    vcmx   vss}
    xsw_ccn2      {ccn    p2    bn     vss}
    xsw_cs2n1/MN1 {inn    p2d   cs2n1  vss}
    xsw_cs2n1/MP1 {cs2n1  p2db  inn    vdd}
    xsw_cs2n2     {cs2n2  p2    vcmx   vss}
    xsw_cs2n3     {cs2n1  d1np  vrefp  vdd}
    xsw_cs2n4     {cs2n1  d1nn  vrefn  vss}
    xsw_cs2n5     {cs2n2  p1    an     vss}
    xsw_cf2n1     {cf2n   p1    an     vss}
    xsw_cf2n2     {cf2n   p2    vcmx   vss}
}

set ports {
    inp inn outp outn vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
    d1pp d1pn d1np d1nn d2pp d2pn d2np d2nn vbp vbpc vbnc vbn vdd vss
}

# Tracks in a channel are stacked from its row upward in this order, class
# by class and within a class as listed, so the sensitive nets have the
# shortest risers and a supply track lies between them and the clocks.
# The common-mode nets keep the two sides of the circuit apart.
set net_classes {
    sensitive  {foldp srcp outp tp obp bp ap tail cmfb an bn obn tn outn srcn foldn}
    signal     {ccp csp2 cf2p cs2p2 csp1 cs2p1 inp inn cs2n1 csn1 cs2n2 cf2n csn2 ccn}
    bias       {vbn vbnc vbpc vbp vcm vcmx vrefn vrefp}
    supply     {vss vdd}
    clock      {p1 p1b p2 p2b p1d p1db p2d p2db d1pp d1pn d1np d1nn d2pp d2pn d2np d2nn}
}

# These classes run out to a field of spines on the left. Every other net
# joins its channels by a vertical of its own beside its pins.
set field_classes {bias supply clock}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Rows from the bottom up: kind, tie net, left edge, items. A bare name is a
# whole device. inter interdigitates two devices in groups of fingers
# (ABBA), split cuts one device into groups, and both add a dummy at each
# end. half is half of a device's fingers, dummy one finger tied to the tie
# net. The left edges put the input quad beside the tail source's drains
# and the switches below the middle of the array, to keep their nets short.

set rows {
    nmos  vss   0     {{inter M4 M5} {inter M6 M7} {inter M24 M25}}
    pmos  tail  150   {{dummy M2} {half M2} {half M3} {dummy M2}}
    pmos  tail  150   {{dummy M2} {half M3} {half M2} {dummy M2}}
    pmos  vdd   0     {{inter M10 M11} {inter M8 M9} {split M1}}
    nmos  vss   130   {
        M12 M14 M16 M17 M18 M20 M22 M23
        xsw_csp1/MN1 xsw_csp2/MN1 xsw_csp3 xsw_csp5 xsw_csp6 xsw_ccp1 xsw_ccp2
        xsw_cs2p1/MN1 xsw_cs2p2 xsw_cs2p4 xsw_cs2p5 xsw_cf2p1 xsw_cf2p2
        xsw_csn1/MN1 xsw_csn2/MN1 xsw_csn3 xsw_csn5 xsw_csn6 xsw_ccn1 xsw_ccn2
        xsw_cs2n1/MN1 xsw_cs2n2 xsw_cs2n4 xsw_cs2n5 xsw_cf2n1 xsw_cf2n2
    }
    pmos  vdd   130   {
        M13 M15 M19 M21
        xsw_csp1/MP1 xsw_csp2/MP1 xsw_csp4 xsw_cs2p1/MP1 xsw_cs2p3
        xsw_csn1/MP1 xsw_csn2/MP1 xsw_csn4 xsw_cs2n1/MP1 xsw_cs2n3
    }
    cmim  -     0     {C1 C2 C3 C4}
}

# Unit capacitor array, top row first, positive side in capitals: F Cf,
# S Cs, C Cc, G Cf2, T Cs2. The map is point-symmetric with the sides
# exchanged, and every capacitor's units are spread about the centre.
set capmap {
    fFfFFfFf
    FcCgGCcf
    fsSGTSsF
    fSstgsSF
    FCcgGcCf
    FfFffFfF
}

# top plate, bottom plate
set capnets {
    F {bp    outp}    f {bn    outn}
    S {csp2  csp1}    s {csn2  csn1}
    C {ap    ccp}     c {an    ccn}
    G {cf2p  outp}    g {cf2n  outn}
    T {cs2p2 cs2p1}   t {cs2n2 cs2n1}
    D {vss   vss}
}

# Tracks in each gap of the array, from the left. The two plates of
# a capacitor lie side by side, and the dummies' vss keeps the sides apart.
set array_order {
    ap ccp outp bp csp2 csp1 cs2p1 cs2p2 cf2p vss cf2n cs2n2 cs2n1 csn1 csn2 bn outn ccn an
}

# ----------------------------------------------------------------------------
# Rules and pitches
# ----------------------------------------------------------------------------

set grid            0.005
set part_gap        1.0
set max_group       8
set tap_to_device   1.5
set channel_margin  1.0
set track_pitch     0.9
set spine_pitch     1.2
set spine_start     -3.0
set cap_gap         3.0
set unit_gap        2.0
set array_track     1.2
set array_first     1.8
set array_last      1.8
set stub_offset     6.0
set stub_inset      4.0
set vertical_step   0.6
set vertical_space  1.0

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value / $::grid) * $::grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {kind x y} {
    square $kind $x $y [expr {$kind eq "via5" ? 0.31 : 0.1}]
}

proc extent {layer x1 y1 x2 y2} {
    select clear
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select area $layer
    set found [select bbox]
    select clear
    if {[lindex $found 2] - [lindex $found 0] < 0.01} {
        error "no $layer in $x1 $y1 $x2 $y2 of [cellname list self]"
    }
    return $found
}

proc size_of {device} {
    set key [lindex [split $device /] end]
    foreach {names type width length fingers} $::sizes {
        if {$key in $names} {
            return [list $type $width $length $fingers]
        }
    }
    error "no size for $device"
}

proc nets_of {device} {
    if {![dict exists $::connections $device]} {
        error "no connections for $device"
    }
    return [dict get $::connections $device]
}

# ----------------------------------------------------------------------------
# Generator cells
# ----------------------------------------------------------------------------
# Each cell is measured once: its box, the first metal, the drain and source
# columns on the second metal, and the gate strip at the top of the poly.

proc mos_cell {type width length fingers} {
    global cell_info
    set key [list $type $width $length $fingers]
    if {[info exists cell_info($key)]} {
        return $cell_info($key)
    }
    set name [magic::gencell_makecell sg13g2::sg13_lv_$type \
        w $width l $length nf $fingers topc 1 botc 0 conn_gates 1 \
        viagate 0 doports 0]
    load $name
    select top cell
    set bbox [box values]
    lassign $bbox x1 y1 x2 y2
    set poly [extent poly $x1 $y1 $x2 $y2]
    set gate [extent m1 $x1 [expr {[lindex $poly 3] - 0.4}] $x2 [lindex $poly 3]]
    set info [dict create name $name bbox $bbox fingers $fingers \
        m1 [extent m1 $x1 $y1 $x2 $y2] m2 [extent m2 $x1 $y1 $x2 $y2] gate $gate]
    load $::top
    set cell_info($key) $info
    return $info
}

proc cap_cell {width length} {
    global cell_info
    set key [list cmim $width $length]
    if {![info exists cell_info($key)]} {
        set name [magic::gencell_makecell sg13g2::cap_cmim w $width l $length doports 0]
        load $name
        select top cell
        set cell_info($key) [dict create name $name bbox [box values]]
        load $::top
    }
    return $cell_info($key)
}

# Place a cell with its box's lower left corner at x y. Returns the shift
# from the cell's coordinates to the top cell's.
proc place {info x y} {
    lassign [dict get $info bbox] x1 y1
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $info name]
    return [list [expr {$x - $x1}] [expr {$y - $y1}]]
}

# ----------------------------------------------------------------------------
# Pins and channels
# ----------------------------------------------------------------------------
# Every row routes into the channel above it: a riser on the second metal
# from each terminal to its net's track on the third metal. Verticals and
# spines on the fourth metal join the channels.

proc add_pin {channel net x y {layer m2} {top 0}} {
    global pins channel_nets
    lappend pins($channel) [list $net $x $y $layer $top]
    if {$net ni $channel_nets($channel)} {
        lappend channel_nets($channel) $net
    }
}

proc new_channel {channel} {
    global pins channel_nets
    set pins($channel) {}
    set channel_nets($channel) [dict get $::net_classes supply]
}

proc net_rank {net} {
    set rank 0
    foreach {class nets} $::net_classes {
        set index [lsearch -exact $nets $net]
        if {$index >= 0} {
            return [expr {$rank + $index}]
        }
        incr rank 100
    }
    error "the net $net has no class"
}

proc stacked {nets} {
    return [lsort -command {apply {{first second} {
        expr {[net_rank $first] - [net_rank $second]}
    }}} $nets]
}

proc is_field {net} {
    foreach class $::field_classes {
        if {$net in [dict get $::net_classes $class]} {
            return 1
        }
    }
    return 0
}

proc track_y {channel index} {
    return [expr {$::channel_base($channel) + $::channel_margin / 2 + $index * $::track_pitch}]
}

proc net_track_y {channel net} {
    return [track_y $channel [lsearch -exact [stacked $::channel_nets($channel)] $net]]
}

proc channel_height {channel} {
    return [expr {$::channel_margin + [llength $::channel_nets($channel)] * $::track_pitch}]
}

proc check_risers {channel} {
    set risers [lsort -real -index 1 [lmap pin $::pins($channel) {
        if {[lindex $pin 3] ne "m2"} continue
        set pin
    }]]
    for {set i 1} {$i < [llength $risers]} {incr i} {
        lassign [lindex $risers [expr {$i - 1}]] net1 x1
        lassign [lindex $risers $i] net2 x2
        if {$x2 - $x1 < 0.41} {
            error "risers of $net1 and $net2 at $x1 and $x2 in channel $channel are too close"
        }
    }
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

proc parts_of {item tie} {
    set kind [lindex $item 0]
    if {[llength $item] == 1 && $kind ni {inter split half dummy}} {
        set fingers [lindex [size_of $item] 3]
        return [list [list $item $fingers [nets_of $item]]]
    }
    switch $kind {
        inter {
            lassign $item - first second
            set fingers [lindex [size_of $first] 3]
            if {[lindex [size_of $second] 3] != $fingers} {
                error "$first and $second differ in fingers"
            }
            set group [group_size $fingers]
            set count [expr {2 * $fingers / $group}]
            set parts [list [dummy_part $first $tie]]
            for {set i 0} {$i < $count} {incr i} {
                set device [expr {(($i + 1) / 2) % 2 ? $second : $first}]
                lappend parts [list $device $group [nets_of $device]]
            }
            lappend parts [dummy_part $first $tie]
            return $parts
        }
        split {
            set device [lindex $item 1]
            set fingers [lindex [size_of $device] 3]
            set group [group_size $fingers]
            set parts [list [dummy_part $device $tie]]
            for {set i 0} {$i < $fingers / $group} {incr i} {
                lappend parts [list $device $group [nets_of $device]]
            }
            lappend parts [dummy_part $device $tie]
            return $parts
        }
        half {
            set device [lindex $item 1]
            set fingers [lindex [size_of $device] 3]
            if {$fingers % 2} {
                error "$device has an odd number of fingers"
            }
            return [list [list $device [expr {$fingers / 2}] [nets_of $device]]]
        }
        dummy {
            return [list [dummy_part [lindex $item 1] $tie]]
        }
    }
}

# The largest group up to max_group fingers that divides ng, preferring an
# even count of groups so that an ABBA pattern is common-centroid.
proc group_size {fingers} {
    for {set size $::max_group} {$size > 0} {incr size -1} {
        if {$fingers % $size == 0 && ($fingers / $size) % 2 == 0} {
            return $size
        }
    }
    for {set size $::max_group} {$size > 0} {incr size -1} {
        if {$fingers % $size == 0} {
            return $size
        }
    }
}

proc dummy_part {device tie} {
    set body [lindex [nets_of $device] 3]
    return [list $device 1 [list $tie $tie $tie $body]]
}

proc draw_mos_row {index kind tie left items base} {
    set channel row$index
    new_channel $channel
    set cursor $left
    set top [expr {$base + $::tap_to_device}]
    set device_bottom [expr {$base + $::tap_to_device}]

    foreach item $items {
        foreach part [parts_of $item $tie] {
            lassign $part device fingers nets
            lassign [size_of $device] type width length total
            if {$type ne $kind} {
                error "$device is $type in a $kind row"
            }
            if {[lindex $nets 3] ne $tie} {
                error "$device has body [lindex $nets 3] in a row tied to $tie"
            }
            set finger [expr {round($width / $total / $::grid) * $::grid}]
            set info [mos_cell $type $finger $length $fingers]
            lassign [dict get $info m1] m1x1
            lassign [dict get $info bbox] bx1
            set shift [place $info [expr {$cursor + 0.6 - ($m1x1 - $bx1)}] $device_bottom]
            lassign $shift dx dy

            # drain and source columns
            lassign [dict get $info m2] c1 - c2 ctop
            set pitch [expr {($c2 - $c1 - 0.2) / $fingers}]
            for {set column 0} {$column <= $fingers} {incr column} {
                set net [lindex $nets [expr {$column % 2 ? 0 : 2}]]
                add_pin $channel $net [expr {$c1 + 0.1 + $column * $pitch + $dx}] \
                    [expr {$ctop - 0.2 + $dy}]
            }

            # gate strip out to a riser on the left
            lassign [dict get $info gate] g1 gy1 g2 gy2
            set x [expr {$cursor + 0.15}]
            set y [expr {($gy1 + $gy2) / 2 + $dy}]
            rect m1 [expr {$x - 0.15}] [expr {$gy1 + $dy}] [expr {$g1 + $dx + 0.05}] [expr {$gy2 + $dy}]
            square m1 $x $y 0.15
            via via1 $x $y
            add_pin $channel [lindex $nets 1] $x [expr {$y - 0.15}]

            lassign [dict get $info m1] - - m1x2
            set cursor [expr {$m1x2 + $dx + $::part_gap - 0.6}]
            set top [expr {max($top, [lindex [dict get $info bbox] 3] + $dy)}]
        }
    }
    set right [expr {$cursor + 0.6}]

    # tie strip below the devices, with a riser left of the row
    if {$kind eq "nmos"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion [expr {$left - 1.07}] [expr {$base + 0.03}] [expr {$right + 0.07}] [expr {$base + 0.47}]
    rect $contact [expr {$left - 1.0}] [expr {$base + 0.1}] $right [expr {$base + 0.4}]
    rect m1 [expr {$left - 1.05}] [expr {$base + 0.05}] [expr {$right + 0.05}] [expr {$base + 0.45}]
    via via1 [expr {$left - 0.6}] [expr {$base + 0.25}]
    add_pin $channel $tie [expr {$left - 0.6}] [expr {$base + 0.1}]

    if {$kind eq "pmos"} {
        rect nwell [expr {$left - 1.6}] [expr {$base - 0.45}] [expr {$right + 1.0}] [expr {$top + 0.3}]
    }
    return [list $channel $top $right]
}

proc draw_cap_row {index left items base} {
    set channel row$index
    new_channel $channel
    set cursor $left
    set top $base
    foreach device $items {
        lassign [size_of $device] type width length
        lassign [nets_of $device] plus minus
        set info [cap_cell $width $length]
        lassign [place $info $cursor $base] dx dy
        lassign [dict get $info bbox] x1 y1 x2 y2
        set x1 [expr {$x1 + $dx}]
        set x2 [expr {$x2 + $dx}]
        set y2 [expr {$y2 + $dy}]

        # bottom plate: a tab on the fifth metal, then vias down
        set x [expr {$x2 - 0.6}]
        set y [expr {$y2 + 1.4}]
        rect m5 [expr {$x2 - 1.2}] [expr {$y2 - 0.1}] $x2 [expr {$y2 + 2.0}]
        via via4 $x $y
        square m4 $x $y 0.2
        via via3 $x $y
        square m3 $x $y 0.2
        via via2 $x $y
        add_pin $channel $minus $x [expr {$y - 0.15}]

        # top plate: a tab on the top metal, then vias down
        set x [expr {$x1 + 0.8 + 0.82}]
        set y [expr {$y2 + 3.6}]
        rect m6 [expr {$x1 + 0.8}] [expr {$y2 - 1.3}] [expr {$x1 + 2.44}] [expr {$y2 + 4.6}]
        via via5 $x $y
        square m5 $x $y 0.5
        via via4 $x $y
        square m4 $x $y 0.2
        via via3 $x $y
        square m3 $x $y 0.2
        via via2 $x $y
        add_pin $channel $plus $x [expr {$y - 0.15}]

        # no vertical passes under a plate or its tabs
        lappend ::blocked [list [expr {$x1 - 0.5}] $base [expr {$x2 + 0.5}] [expr {$y2 + 4.6}]]

        set cursor [expr {$x2 + $::cap_gap}]
        set top [expr {max($top, $y2 + 4.6)}]
    }
    return [list $channel $top $cursor]
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# The columns face each other in pairs across a gap that holds the tracks
# of both. Each unit reaches a track in its gap: its top plate with a stub
# on the top metal, its bottom plate with a stub on the fifth metal. The
# tracks run down to the channel below the array on the fourth metal. The
# right column's stubs sit nearer the unit's centre, so that stubs of
# different nets never meet. A ring of dummy units has both plates on vss.

proc array_letters {} {
    set width [string length [lindex $::capmap 0]]
    if {$width % 2} {
        error "the capacitor map needs an even number of columns"
    }
    set ring [string repeat D [expr {$width + 2}]]
    set letters [list $ring]
    foreach line $::capmap {
        if {[string length $line] != $width} {
            error "the capacitor map's rows differ in length"
        }
        lappend letters D${line}D
    }
    lappend letters $ring
    # bottom row first
    return [lreverse $letters]
}

# The tracks of each gap, in the order of array_order
proc array_gaps {letters} {
    set gaps {}
    set count [string length [lindex $letters 0]]
    for {set pair 0} {$pair < $count / 2} {incr pair} {
        set nets {}
        foreach line $letters {
            foreach letter [split [string range $line [expr {2 * $pair}] [expr {2 * $pair + 1}]] ""] {
                if {![dict exists $::capnets $letter]} {
                    error "unknown letter $letter in the capacitor map"
                }
                foreach net [dict get $::capnets $letter] {
                    if {$net ni $::array_order} {
                        error "the net $net has no place beside the array's columns"
                    }
                    if {$net ni $nets} {
                        lappend nets $net
                    }
                }
            }
        }
        lappend gaps [lmap net $::array_order {
            if {$net ni $nets} continue
            set net
        }]
    }
    return $gaps
}

proc draw_array {letters gaps channel base} {
    set info [cap_cell [lindex [size_of unit] 1] [lindex [size_of unit] 2]]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set side [expr {$bx2 - $bx1}]
    set widest [tcl::mathfunc::max {*}[lmap nets $gaps {llength $nets}]]
    set gap [expr {$::array_first + ($widest - 1) * $::array_track + $::array_last}]
    set pitch [expr {2 * $side + $gap + $::cap_gap}]

    set row 0
    foreach line $letters {
        set bottom [expr {$base + $row * ($side + $::unit_gap)}]
        set centre_y [expr {$bottom + $side / 2}]
        for {set column 0} {$column < [string length $line]} {incr column} {
            set pair [expr {$column / 2}]
            set gap_left [expr {$pair * $pitch + $side}]
            if {$column % 2} {
                set unit_left [expr {$gap_left + $gap}]
                set edge $unit_left
                set inset $::stub_inset
            } else {
                set unit_left [expr {$gap_left - $side}]
                set edge $gap_left
                set inset 0.0
            }
            set centre_x [expr {$unit_left + $side / 2}]
            place $info $unit_left $bottom
            lassign [dict get $::capnets [string index $line $column]] plus minus
            set nets [lindex $gaps $pair]
            set top_x [expr {$gap_left + $::array_first + [lsearch -exact $nets $plus] * $::array_track}]
            set bottom_x [expr {$gap_left + $::array_first + [lsearch -exact $nets $minus] * $::array_track}]

            # top plate
            set y [expr {$centre_y + $::stub_offset - $inset}]
            rect m6 [expr {min($top_x - 0.8, $centre_x)}] [expr {$y - 1.0}] \
                [expr {max($top_x + 0.8, $centre_x)}] [expr {$y + 1.0}]
            via via5 $top_x $y
            square m5 $top_x $y 0.5
            via via4 $top_x $y
            lappend reach($pair,$plus) $y

            # bottom plate
            set y [expr {$centre_y - $::stub_offset + $inset}]
            rect m5 [expr {min($bottom_x, $edge) - 0.5}] [expr {$y - 0.5}] \
                [expr {max($bottom_x, $edge) + 0.5}] [expr {$y + 0.5}]
            via via4 $bottom_x $y
            lappend reach($pair,$minus) $y
        }
        incr row
    }

    # tracks down to the channel
    for {set pair 0} {$pair < [llength $gaps]} {incr pair} {
        set gap_left [expr {$pair * $pitch + $side}]
        set highest [tcl::mathfunc::max {*}[concat {*}[lmap key [array names reach $pair,*] {set reach($key)}]]]
        set index 0
        foreach net [lindex $gaps $pair] {
            set x [expr {$gap_left + $::array_first + $index * $::array_track}]
            set y [expr {($net eq "vss" ? $highest : [tcl::mathfunc::max {*}$reach($pair,$net)]) + 0.3}]
            add_pin $channel $net $x 0 m4 $y
            incr index
        }
    }
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# Cost of a vertical at x: the track length it adds in the channels it joins.
proc extension {net channels x} {
    set cost 0.0
    foreach channel $channels {
        lassign $::span($channel,$net) low high
        set cost [expr {$cost + max(0.0, $low - $x) + max(0.0, $x - $high)}]
    }
    return $cost
}

# Fourth metal that a vertical keeps clear of: the array's tracks, the
# capacitor row and the verticals drawn so far
proc is_free {x low high} {
    set reach [expr {0.15 + $::vertical_space}]
    foreach box $::blocked {
        lassign $box x1 y1 x2 y2
        if {$y1 < $high + $::vertical_space && $y2 > $low - $::vertical_space
                && $x + $reach > $x1 && $x - $reach < $x2} {
            return 0
        }
    }
    return 1
}

# The free place nearest the net's pins that adds the least track.
proc vertical_x {net channels low high} {
    set places {}
    foreach channel $channels {
        foreach pin $::pins($channel) {
            if {[lindex $pin 0] eq $net && [lindex $pin 1] ni $places} {
                lappend places [lindex $pin 1]
            }
        }
    }
    set candidates {}
    foreach place $places {
        for {set step -200} {$step <= 200} {incr step} {
            set x [expr {$place + $step * $::vertical_step}]
            lappend candidates [list [extension $net $channels $x] [expr {abs($step)}] $x]
        }
    }
    set edge [expr {$::spine_start + 1.0}]
    foreach candidate [lsort -real -index 0 [lsort -integer -index 1 $candidates]] {
        set x [lindex $candidate 2]
        if {$x > $edge && [is_free $x $low $high]} {
            return $x
        }
    }
    error "no room for a vertical of $net"
}

proc route {channels} {
    global pins span
    set nets {}
    foreach channel $channels {
        foreach net $::channel_nets($channel) {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }

    # spine field
    set index 0
    foreach net [stacked $nets] {
        if {[is_field $net]} {
            set spine_x($net) [expr {$::spine_start - $index * $::spine_pitch}]
            incr index
        }
    }

    # risers
    foreach channel $channels {
        check_risers $channel
        set right($channel) [tcl::mathfunc::max {*}[lmap pin $pins($channel) {lindex $pin 1}]]
        foreach pin $pins($channel) {
            lassign $pin net x start layer top
            set y [net_track_y $channel $net]
            if {$layer eq "m2"} {
                rect m2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] [expr {$y + 0.15}]
                via via2 $x $y
            } else {
                rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $top
                via via3 $x $y
                lappend ::blocked [list [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $top]
            }
            if {[info exists span($channel,$net)]} {
                lassign $span($channel,$net) low high
                set span($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                set span($channel,$net) [list $x $x]
            }
        }
    }

    # verticals, the most spread nets first
    set local {}
    foreach net $nets {
        set joined [lmap channel $channels {
            if {![info exists span($channel,$net)]} continue
            set channel
        }]
        if {![is_field $net] && [llength $joined] > 1} {
            lappend local [list $net $joined]
        }
    }
    foreach item [lsort -decreasing -command {apply {{first second} {
        expr {[llength [lindex $first 1]] - [llength [lindex $second 1]]}
    }}} $local] {
        lassign $item net joined
        set heights [lmap channel $joined {net_track_y $channel $net}]
        set low [expr {[tcl::mathfunc::min {*}$heights] - 0.15}]
        set high [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
        set x [vertical_x $net $joined $low $high]
        rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        lappend ::blocked [list [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high]
        foreach channel $joined y $heights {
            via via3 $x $y
            lassign $span($channel,$net) first last
            set span($channel,$net) [list [expr {min($first, $x)}] [expr {max($last, $x)}]]
        }
    }

    # tracks
    foreach channel $channels {
        foreach net $::channel_nets($channel) {
            set y [net_track_y $channel $net]
            if {[is_field $net]} {
                set low $spine_x($net)
                set high $low
                if {$net in [dict get $::net_classes supply]} {
                    set high $right($channel)
                } elseif {[info exists span($channel,$net)]} {
                    set high [lindex $span($channel,$net) 1]
                }
                via via3 $low $y
            } else {
                lassign $span($channel,$net) low high
            }
            set high [expr {max($high, $low + 1.0)}]
            rect m3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
            lappend reach($net) $y
            if {![info exists label_at($net)]} {
                set label_at($net) [list $low $y]
            }
        }
    }

    # spines
    foreach net [array names spine_x] {
        set low [tcl::mathfunc::min {*}$reach($net)]
        set high [expr {max([tcl::mathfunc::max {*}$reach($net)], $low + 1.0)}]
        set x $spine_x($net)
        rect m4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        set label_at($net) [list $x [expr {($low + $high) / 2}]]
    }

    # port labels, on a spine or else on a track
    foreach net $::ports {
        if {![info exists label_at($net)]} {
            error "the port $net is connected to nothing"
        }
        lassign $label_at($net) x y
        set layer [expr {[info exists spine_x($net)] ? "m4" : "m3"}]
        square $layer $x $y 0.15
        label $net c $layer
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

proc build {} {
    set ::top nyala_int1_core
    load $::top

    set base 0.0
    set channels {}
    set index 0
    set ::blocked {}
    foreach {kind tie left items} $::rows {
        if {$kind eq "cmim"} {
            lassign [draw_cap_row $index $left $items $base] channel top
        } else {
            lassign [draw_mos_row $index $kind $tie $left $items $base] channel top
        }
        set ::channel_base($channel) [expr {$top + $::channel_margin}]
        lappend channels $channel
        set last $channel
        set base [expr {$top + $::channel_margin + [channel_height $channel] + $::channel_margin}]
        incr index
    }

    # the array's nets join the top row's channel before its height is known
    set letters [array_letters]
    set gaps [array_gaps $letters]
    foreach nets $gaps {
        foreach net $nets {
            if {$net ni $::channel_nets($last)} {
                lappend ::channel_nets($last) $net
            }
        }
    }
    set base [expr {$::channel_base($last) + [channel_height $last] + $::channel_margin}]
    draw_array $letters $gaps $last $base

    route $channels

    select top cell
    file mkdir build
    gds write build/nyala_int1_core.gds
}

if {[catch {build} problem]} {
    puts stderr "nyala_int1_core.tcl: $problem"
    exit 1
}
quit -noprompt
