# bdc_vdacgen layout, drawn from the SG13G2 device generators of Magic

# transistor sizes: total W (um), L (um), fingers
array set size {
    xmtail      {8 4 1}
    xmtailen    {1 0.45 1}
    xmina1      {0.6 20 2}
    xmina2      {4 0.5 2}
    xminb1      {0.6 20 2}
    xminb2      {4 0.5 2}
    xmload      {1 4 2}
    xmloadout   {1 4 2}
    xmout       {40 0.5 4}
    xmsinken    {4 0.45 1}
    xmsink      {48 4 8}
    xmoff       {0.5 0.4 1}
    xmpre       {2 0.4 1}
    xmsample    {6 0.4 1}
    xmdummy     {3 0.4 1}
    xmgatep     {2 0.4 1}
    xmgaten     {1 0.45 1}
    xmdummyp    {1 0.4 1}
    xmdummyn    {1 0.45 1}
    xmjoin      {0.5 0.4 1}
    xmreset     {0.5 0.45 1}
    xmnor1p1    {0.5 2 1}
    xmnor1p2    {0.5 2 1}
    xmnor2p1    {0.5 2 1}
    xmnor2p2    {0.5 2 1}
    xmnor1n1    {0.5 0.45 1}
    xmnor1n2    {0.5 0.45 1}
    xmnor2n1    {0.5 0.45 1}
    xmnor2n2    {0.5 0.45 1}
    xminvp      {0.5 2 1}
    xminvn      {0.5 2 1}
}

# capacitor sides (um). The rail is six units, because MIM.g allows 5625 um2 in one MIM:
# six of 62.05 um hold the schematic's four of 76 um to within 0.01 % of their area.
set unit_side 16.28
set comp_side 31.5
set gate_side 25.7
set rail_side 62.05
set sample_res {1 12}

# The ten C_EXS units (e) ring the divider unit (x) at the centre of a 5 x 3 core. The
# core corners and a ring around the core are dummies (d) with both plates on vss.
set role_rows {
    {d d d d d d d}
    {d d e e e d d}
    {d e e x e e d}
    {d d e e e d d}
    {d d d d d d d}
}
# Units stand 0.52 um apart, so that unlike top plates keep 1.64 um (TM1.b).
set pitch 18.0
set plate_half [expr {$unit_side / 2.0 - 0.2}]
set metal5_half [expr {$unit_side / 2.0 + 0.6}]

# rows, listed outwards from the spine: name {drain gate source}
# The output sink sits west and the sampler's NMOS gate drivers east. That keeps the east
# row, with its four 20 um input halves, within the width of the rail.
set nmos_west {
    xmreset  {div reset_gate vss}
    xmnor1n1 {reset_gate share_h vss}
    xmnor1n2 {reset_gate join_gate vss}
    xmnor2n1 {join_gate share_hb vss}
    xmnor2n2 {join_gate reset_gate vss}
    xminvn   {join_gate_b join_gate vss}
    xmsinken {vdac ota_en_h sink_switch}
    xmsink   {sink_switch nbias vss}
}
set nmos_east {
    xmgaten  {sample_gate spl_h vss}
    xmdummyn {dummy_gate sample_gate vss}
    xmtailen {tail ota_en_h tail_switch}
    xmtail   {tail_switch nbias vss}
    xmina2   {mirror vfb split_minus}
    xmina1   {split_minus vfb tail}
    xminb1   {split_plus exs tail}
    xminb2   {stage1 exs split_plus}
}
set pmos_west {
    xmjoin   {div join_gate_b exs}
    xmdummy  {exs dummy_gate exs}
    xmsample {exs sample_gate sample_mid}
    xmnor1p1 {nor1_mid share_h vh}
    xmnor1p2 {reset_gate join_gate nor1_mid}
    xmnor2p1 {nor2_mid share_hb vh}
    xmnor2p2 {join_gate reset_gate nor2_mid}
    xminvp   {join_gate_b join_gate vh}
    xmgatep  {sample_gate spl_h vh}
    xmdummyp {dummy_gate sample_gate vh}
}
set pmos_east {
    xmpre     {vdac pre_hb vh}
    xmoff     {stage1 ota_en_h vh}
    xmload    {mirror mirror vh}
    xmloadout {stage1 mirror vh}
    xmout     {vdac stage1 vh}
}

# Matched pairs. With an even finger count each device is split into halves, and the pair
# is laid A B in the first device's place and B A in the second's, so that nested pairs
# share one centroid. With one finger they stand side by side in mirror order.
set matched {{xmina2 xminb2} {xmina1 xminb1} {xmload xmloadout}}

# Routing channels, tracks listed from the bottom. div sits between tracks that never run
# beside it, and stage1 keeps away from split_plus.
set tracks(south) {stage1 vh split_plus vdac}
set tracks(ngate) {nbias ota_en_h vfb exs reset_gate share_h join_gate share_hb spl_h sample_gate}
set tracks(nsd)   {vss reset_gate join_gate join_gate_b sample_gate dummy_gate
                   tail_switch div tail split_minus split_plus mirror stage1 sink_switch vdac}
set tracks(psd)   {vh exs sample_mid vex nor1_mid nor2_mid reset_gate join_gate join_gate_b
                   sample_gate dummy_gate mirror div stage1 vdac}
set tracks(pgate) {spl_h sample_gate dummy_gate join_gate_b share_h join_gate share_hb reset_gate
                   mirror stage1 ota_en_h pre_hb}

# spine of vertical Metal4 lines, west to east, over the centre column of the array
set spine {vss vh vdac div pre_hb ota_en_h nbias vfb spl_h share_h share_hb vex sample_gate
           exs dummy_gate reset_gate join_gate join_gate_b mirror stage1 split_plus}
set ports {vh vex vdac vfb spl_h share_h share_hb pre_hb ota_en_h nbias vss}
set wide {vss vh vdac}

# drawing helpers
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# One via level at (x, y). Metal4 and below take pads of at least 0.3 um with the cut
# region 0.05 um inside. TopVia1 and TopVia2 regions carry the kit's own borders.
proc via {level x y {width 0.3} {height 0.3}} {
    set metals {m1 m2 m3 m4 m5 m6 m7}
    set lower [lindex $metals [expr {$level - 1}]]
    set upper [lindex $metals $level]
    if {$level <= 4} {
        set width [expr {max($width, 0.3)}]
        set height [expr {max($height, 0.3)}]
        centred $lower $x $y $width $height
        centred $upper $x $y $width $height
        centred via$level $x $y [expr {$width - 0.1}] [expr {$height - 0.1}]
    } elseif {$level == 5} {
        set width [expr {max($width, 0.62)}]
        set height [expr {max($height, 0.62)}]
        centred m5 $x $y $width $height
        centred m6 $x $y [expr {max($width + 0.66, 1.64)}] [expr {max($height + 0.66, 1.64)}]
        centred via5 $x $y $width $height
    } else {
        set width [expr {max($width, 1.9)}]
        set height [expr {max($height, 1.9)}]
        centred m6 $x $y [expr {$width + 0.1}] [expr {$height + 0.1}]
        centred m7 $x $y [expr {$width + 0.1}] [expr {$height + 0.1}]
        centred via6 $x $y $width $height
    }
}

proc stack {from to x y {width 0.3} {height 0.3}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $width $height
    }
}

proc pin_label {name layer x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $name c $layer
}

# Places a generator cell with its origin at (x, y) and names the instance.
proc put_cell {name cell x y {orient {}}} {
    box values 0 0 0 0
    set instance [getcell $cell {*}$orient child 0 0 parent [on_grid $x] [on_grid $y]]
    select cell $instance
    identify $name
    select clear
}


# Finger geometry of the generator's MOS cells: contacts 0.19 um from each gate edge and
# 0.15 um from the diffusion end.
proc finger_pitch {length} {
    return [expr {$length + 0.38}]
}

proc mos_width {length fingers} {
    return [expr {0.3 + $fingers * [finger_pitch $length]}]
}

proc tallest {groups} {
    global size
    set tallest 0
    foreach group $groups {
        foreach {name nets} $group {
            lassign $size($name) total length fingers
            set tallest [expr {max($tallest, $total / double($fingers))}]
        }
    }
    return $tallest
}

# Draws one transistor whose diffusion starts at x. An nmos hangs from its diffusion top
# at y with its gate contacts below, a pmos stands on its diffusion bottom at y with its
# gate contacts above. Returns {channel net x y} for every source and drain strip, at the
# end that faces the channel between the rows, and for the gate.
proc place_mos {name device fingers kind nets x y} {
    global size
    lassign $size($device) total length count
    set width [expr {$total / double($count)}]
    set pitch [finger_pitch $length]

    # Via pads sit 0.225 um into the diffusion. On fingers narrower than 0.5 um they move
    # out past its edge, so that they keep 0.18 um from the gate contact strip (M1.b).
    set inset [expr {min(0.225, $width - 0.275)}]

    # With one row of gate contacts the generator centres the cell 0.095 um off the
    # diffusion, towards the contacts.
    if {$kind eq "n"} {
        set model sg13_hv_nmos
        set contacts {topc 0 botc 1}
        set centre [expr {$y - $width / 2.0 - 0.095}]
        set gate_y [expr {$y - $width - 0.22}]
        set out [expr {$gate_y - 0.5}]
        set strip_y [expr {$y - $inset}]
        set channels {nsd ngate}
    } else {
        set model sg13_hv_pmos
        set contacts {topc 1 botc 0}
        set centre [expr {$y + $width / 2.0 + 0.095}]
        set gate_y [expr {$y + $width + 0.22}]
        set out [expr {$gate_y + 0.5}]
        set strip_y [expr {$y + $inset}]
        set channels {psd pgate}
    }
    set cell [magic::gencell_makecell sg13g2::$model w $width l $length nf $fingers m 1 \
        {*}$contacts viasrc 0 viadrn 0 viagate 0 guard 0]
    put_cell $name $cell [expr {$x + [mos_width $length $fingers] / 2.0}] $centre

    lassign $nets drain gate source
    lassign $channels strips gates
    set terminals {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        lappend terminals [list $strips $net [expr {$x + 0.15 + $k * $pitch}] $strip_y]
    }

    # Join the gate contacts and bring the middle one out.
    set first [expr {$x + 0.15 + 0.5 * $pitch}]
    set last [expr {$first + ($fingers - 1) * $pitch}]
    set middle [expr {$first + ($fingers / 2) * $pitch}]
    rect m1 [expr {$first - 0.15}] [expr {$gate_y - 0.105}] [expr {$last + 0.15}] [expr {$gate_y + 0.105}]
    rect m1 [expr {$middle - 0.15}] $gate_y [expr {$middle + 0.15}] $out
    lappend terminals [list $gates $gate $middle $out]
    return $terminals
}

proc attach {channel net x y} {
    global pins
    lappend pins($channel) [list $net $x $y]
}

# Stubs from terminals to their tracks: via1 at the terminal, Metal2 to the track, via2.
proc stubs {channel} {
    global pins track_y
    if {![info exists pins($channel)]} return
    foreach pin $pins($channel) {
        lassign $pin net x y
        set target $track_y($channel,$net)
        via 1 $x $y
        rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $target
        via 2 $x $target
    }
}

# Lays the tracks of a channel upwards from base and returns the channel's top.
proc channel {name base} {
    global tracks track_y track_w wide
    set y $base
    set previous 0
    foreach net $tracks($name) {
        set width [expr {$net in $wide ? 1.0 : 0.3}]
        set gap [expr {$previous > 0.5 || $width > 0.5 ? 0.5 : 0.3}]
        if {$previous == 0} {set gap 0}
        set y [expr {$y + $previous / 2.0 + $gap + $width / 2.0}]
        set track_y($name,$net) $y
        set track_w($name,$net) $width
        set previous $width
    }
    return [expr {$y + $previous / 2.0}]
}

# Draws the Metal3 tracks of a channel over the span of their pins and spine line.
proc draw_tracks {name} {
    global tracks track_y track_w pins spine_x spine reach
    foreach net $tracks($name) {
        set xs {}
        if {[info exists pins($name)]} {
            foreach pin $pins($name) {
                if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
            }
        }
        if {[info exists reach($name,$net)]} {lappend xs {*}$reach($name,$net)}
        if {$net in $spine} {lappend xs $spine_x($net)}
        if {[llength $xs] == 0} {error "track $net in $name has no pins"}
        set y $track_y($name,$net)
        set half [expr {$track_w($name,$net) / 2.0}]
        set west [expr {[tcl::mathfunc::min {*}$xs] - max($half, 0.15)}]
        set east [expr {[tcl::mathfunc::max {*}$xs] + max($half, 0.15)}]
        rect m3 $west [expr {$y - $half}] $east [expr {$y + $half}]
        if {$net in $spine} {
            set pad [expr {max(2 * $half, 0.3)}]
            via 3 $spine_x($net) $y $pad $pad
        }
    }
}

load bdc_vdacgen -silent
catch {cellname delete (UNNAMED)}
box values 0 0 0 0


# Floorplan

# Spine positions, relative for now. div keeps clear of its neighbours, since every fF
# on it to anything but exs pulls the 10/11 ratio down.
set x 0.0
set previous 0
set previous_net ""
foreach net $spine {
    set width [expr {$net in $wide ? 1.0 : 0.3}]
    set gap [expr {$previous > 0.5 || $width > 0.5 ? 0.5 : 0.3}]
    if {$net eq "div" || $previous_net eq "div"} {set gap 1.5}
    if {$previous == 0} {set gap 0}
    set x [expr {$x + $previous / 2.0 + $gap + $width / 2.0}]
    set spine_x($net) $x
    set spine_w($net) $width
    set previous $width
    set previous_net $net
}
set spine_span [expr {$x + $previous / 2.0}]

set rail_pitch [expr {$rail_side + 1.2 + 0.52}]
set rail_metal [expr {$rail_side + 1.2}]
set rail_top [expr {2 * $rail_pitch - 0.52}]
set rail_east [expr {3 * $rail_pitch - 0.52}]
set gap_height 10.0
set plane_bottom [expr {$rail_top + $gap_height}]

# The array sits at the west edge, its centre column under the spine.
set array_x [expr {3.0 + $metal5_half}]
set array_y [expr {$plane_bottom + 3.0 + $metal5_half}]
set array_top [expr {$array_y + 4 * $pitch + $metal5_half}]
set array_east [expr {$array_x + 6 * $pitch + $metal5_half + 3.0}]
set stack_y [expr {$array_top + 2.0}]
set shift [expr {$array_x + 3 * $pitch - ($spine_x(div) + $spine_x(exs)) / 2.0}]
foreach net $spine {
    set spine_x($net) [on_grid [expr {$spine_x($net) + $shift}]]
}
set spine_west $shift
set spine_east [expr {$shift + $spine_span}]


# Capacitor array

set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit_side l $unit_side]
set rows [lreverse $role_rows]
set exs_index 0
for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 7} {incr i} {
        set unit_x($i,$j) [expr {$array_x + $i * $pitch}]
        set unit_y($i,$j) [expr {$array_y + $j * $pitch}]
        set role_of($i,$j) [lindex $rows $j $i]
        switch $role_of($i,$j) {
            x {set name xcdiv}
            e {set name xcexs$exs_index; incr exs_index}
            d {set name xcdummy_${i}_$j}
        }
        put_cell $name $unit_cell $unit_x($i,$j) $unit_y($i,$j)
    }
}

# Bottom plates: one vss sheet of Metal5 with a margin for the dummy ties.
rect m5 0 $plane_bottom $array_east $array_top

# Top plates: straps join like neighbours. The four core corners hang on the ring.
proc strap_units {i1 j1 i2 j2} {
    global unit_x unit_y
    set x1 $unit_x($i1,$j1); set y1 $unit_y($i1,$j1)
    set x2 $unit_x($i2,$j2); set y2 $unit_y($i2,$j2)
    if {$y1 == $y2} {
        rect m6 $x1 [expr {$y1 - 3}] $x2 [expr {$y1 + 3}]
    } else {
        rect m6 [expr {$x1 - 3}] $y1 [expr {$x1 + 3}] $y2
    }
}
for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 7} {incr i} {
        if {$i < 6} {
            set a $role_of($i,$j); set b $role_of([expr {$i + 1}],$j)
            set outer [expr {$j == 0 || $j == 4 || $i == 0 || $i == 5}]
            if {($a eq "e" && $b eq "e") || ($a eq "d" && $b eq "d" && $outer)} {
                strap_units $i $j [expr {$i + 1}] $j
            }
        }
        if {$j < 4} {
            set a $role_of($i,$j); set b $role_of($i,[expr {$j + 1}])
            if {($a eq "e" && $b eq "e") || ($a eq "d" && $b eq "d" && ($i == 0 || $i == 6))} {
                strap_units $i $j $i [expr {$j + 1}]
            }
        }
    }
}

# Dummy tops reach the sheet through TopVia1 outside the ring.
set reach_out [expr {$plate_half + 2.0}]
for {set i 0} {$i < 7} {incr i} {
    set x $unit_x($i,0); set y $unit_y($i,0)
    rect m6 [expr {$x - 1}] $y [expr {$x + 1}] [expr {$y - $reach_out}]
    via 5 $x [expr {$y - $reach_out}]
}
foreach i {0 6} {
    set side [expr {$i == 0 ? -1 : 1}]
    for {set j 0} {$j < 5} {incr j} {
        set x $unit_x($i,$j); set y $unit_y($i,$j)
        set end [expr {$x + $side * $reach_out}]
        rect m6 $x [expr {$y - 1}] $end [expr {$y + 1}]
        via 5 $end $y
    }
}

# exs leaves the array on TopMetal2 and drops to its spine line. div stays on TopMetal2
# up to its own channel, clear of the Metal4 lines, and is joined there further down.
set x $spine_x(exs)
via 6 $x $unit_y(3,3)
rect m7 [expr {$x - 1}] $unit_y(3,3) [expr {$x + 1}] $stack_y
stack 4 7 $x $stack_y
set x $spine_x(vss)
rect m5 [expr {$x - 1}] [expr {$array_top - 0.5}] [expr {$x + 1}] [expr {$stack_y + 0.5}]
via 4 $x $stack_y 1.0 1.0


# Rail, Miller and gate capacitors

set rail_cell [magic::gencell_makecell sg13g2::cap_cmim w $rail_side l $rail_side]
set rail_half [expr {$rail_side / 2.0}]
for {set n 0} {$n < 6} {incr n} {
    set rail_x($n) [expr {($n % 3) * $rail_pitch + $rail_metal / 2.0}]
    set rail_y($n) [expr {($n / 3) * $rail_pitch + $rail_metal / 2.0}]
    put_cell xcrail$n $rail_cell $rail_x($n) $rail_y($n)
}
rect m5 0 0 $rail_east $rail_top
foreach {a b} {0 1 1 2 3 4 4 5} {
    rect m6 $rail_x($a) [expr {$rail_y($a) - 5}] $rail_x($b) [expr {$rail_y($a) + 5}]
}
foreach {a b} {0 3 1 4 2 5} {
    rect m6 [expr {$rail_x($a) - 5}] $rail_y($a) [expr {$rail_x($a) + 5}] $rail_y($b)
}

# vss sheets of the rail and the array meet across the gap.
foreach x {15 60 105} {
    rect m5 [expr {$x - 2}] [expr {$rail_top - 1}] [expr {$x + 2}] [expr {$plane_bottom + 1}]
}

# Gate capacitor over the Miller capacitor, east of the array
set comp_half [expr {$comp_side / 2.0}]
set gate_half [expr {$gate_side / 2.0}]
set column_x [expr {$array_east + 3.0}]
set comp_x [expr {$column_x + $comp_half + 0.6}]
set comp_y [expr {$plane_bottom + $comp_half + 0.6}]
set gate_x [expr {$column_x + $gate_half + 0.6}]
set gate_y [expr {$array_top - $gate_half - 0.6}]
put_cell xccomp [magic::gencell_makecell sg13g2::cap_cmim w $comp_side l $comp_side] $comp_x $comp_y
put_cell xcgate [magic::gencell_makecell sg13g2::cap_cmim w $gate_side l $gate_side] $gate_x $gate_y

# The rail's top plates meet the Miller capacitor's bottom plate in the gap below it.
set x [expr {$comp_x - 6}]
set y [expr {$rail_top + 0.5 * $gap_height}]
rect m5 [expr {$x - 1}] $y [expr {$x + 1}] [expr {$comp_y - $comp_half}]
rect m6 [expr {$x - 1}] [expr {$rail_y(5) + $rail_half - 0.2}] [expr {$x + 1}] $y
via 5 $x $y

# Terminal stacks east of the column, one height each, so their tabs cross no stack.
set column_east [expr {$column_x + 2 * max($comp_half, $gate_half) + 1.2}]
set drop_x(stage1) [expr {$column_east + 2.0}]
set drop_x(vh) [expr {$column_east + 3.5}]
set drop_x(split_plus) [expr {$column_east + 5.0}]
set drop_x(vdac) [expr {$column_east + 6.5}]
set drop_y(vdac) [expr {$comp_y - 8}]
set drop_y(split_plus) [expr {$comp_y + 8}]
set drop_y(stage1) [expr {$gate_y - 6}]
set drop_y(vh) [expr {$gate_y + 6}]

set y $drop_y(vdac)
rect m5 $comp_x [expr {$y - 1}] $drop_x(vdac) [expr {$y + 1}]
via 4 $drop_x(vdac) $y 1.0 1.0
set y $drop_y(split_plus)
rect m6 $comp_x [expr {$y - 1}] $drop_x(split_plus) [expr {$y + 1}]
stack 4 6 $drop_x(split_plus) $y
set y $drop_y(stage1)
rect m6 $gate_x [expr {$y - 1}] $drop_x(stage1) [expr {$y + 1}]
stack 4 6 $drop_x(stage1) $y
set y $drop_y(vh)
rect m5 $gate_x [expr {$y - 1}] $drop_x(vh) [expr {$y + 1}]
via 4 $drop_x(vh) $y 1.0 1.0


# Transistor block

set south_base [expr {$stack_y + 2.5}]
set south_top [channel south $south_base]
set ngate_top [channel ngate [expr {$south_top + 1.5}]]

set max_n [tallest [list $nmos_west $nmos_east]]
set max_p [tallest [list $pmos_west $pmos_east]]
set ptap_y [expr {$ngate_top + 0.8}]
set nmos_top [expr {$ptap_y + 0.2 + 0.4 + 0.87 + $max_n}]
set nsd_top [channel nsd [expr {$nmos_top + 0.8}]]
set psd_top [channel psd [expr {$nsd_top + 1.5}]]
set pmos_bottom [expr {$psd_top + 0.8}]
set ntap_y [expr {$pmos_bottom + $max_p + 0.87 + 0.6}]
set pgate_top [channel pgate [expr {$ntap_y + 0.8}]]
set block_top [expr {$pgate_top + 1.0}]

# The slots of a row group, {instance device fingers nets} each, with matched pairs split.
proc arrange {group} {
    global size matched
    array set nets_of $group
    set split {}
    foreach pair $matched {
        lassign $pair first second
        set fingers [lindex $size($first) 2]
        if {$fingers % 2 == 0 && $fingers == [lindex $size($second) 2]} {
            dict set split $first [list $first $second]
            dict set split $second [list ${second}_2 ${first}_2]
        }
    }
    set slots {}
    foreach {name nets} $group {
        if {![dict exists $split $name]} {
            lappend slots [list $name $name [lindex $size($name) 2] $nets]
            continue
        }
        foreach instance [dict get $split $name] {
            set device [regsub {_2$} $instance ""]
            set half [expr {[lindex $size($device) 2] / 2}]
            lappend slots [list $instance $device $half $nets_of($device)]
        }
    }
    return $slots
}

# Rows grow outwards from the spine, 1 um apart.
foreach {group kind y side} [list $nmos_west n $nmos_top west $nmos_east n $nmos_top east \
                                  $pmos_west p $pmos_bottom west $pmos_east p $pmos_bottom east] {
    set cursor [expr {$side eq "west" ? $spine_west - 2.0 : $spine_east + 2.0}]
    foreach slot [arrange $group] {
        lassign $slot name device fingers nets
        set width [mos_width [lindex $size($device) 1] $fingers]
        set x [expr {$side eq "west" ? $cursor - $width : $cursor}]
        foreach terminal [place_mos $name $device $fingers $kind $nets $x $y] {
            attach {*}$terminal
        }
        set cursor [expr {$side eq "west" ? $x - 1.0 : $x + $width + 1.0}]
    }
    set edge($kind,$side) $cursor
}

# C_EXS sample resistor, in line with the PMOS row and 2 um clear of its well
lassign $sample_res res_w res_l
set res_cell [magic::gencell_makecell sg13g2::rppd w $res_w l $res_l m 1 nx 1 bar 0 guard 0 vias 0]
set res_end [expr {$res_l / 2.0 + 0.28}]
set res_x [expr {$edge(p,west) - 4.0 - $res_end}]
set res_y [expr {$pmos_bottom + 0.8}]
put_cell xrsample $res_cell $res_x $res_y 90
attach psd vex [expr {$res_x - $res_end}] $res_y
attach psd sample_mid [expr {$res_x + $res_end}] $res_y
set west_end [expr {min($edge(n,west), $edge(p,west))}]
set east_end [expr {max($edge(n,east), $edge(p,east))}]

# Substrate and well ties along the rows.
box values [on_grid $west_end] [on_grid [expr {$ptap_y - 0.15}]] [on_grid $east_end] [on_grid [expr {$ptap_y + 0.15}]]
sg13g2::hvsubconn_draw
stack 1 4 $spine_x(vss) $ptap_y 1.0 1.0

set ntap_west [expr {$edge(p,west) - 0.5}]
set ntap_east [expr {$edge(p,east) + 0.5}]
rect hvnsd [expr {$ntap_west - 0.07}] [expr {$ntap_y - 0.22}] [expr {$ntap_east + 0.07}] [expr {$ntap_y + 0.22}]
rect hvnsc $ntap_west [expr {$ntap_y - 0.15}] $ntap_east [expr {$ntap_y + 0.15}]
rect m1 [expr {$ntap_west - 0.05}] [expr {$ntap_y - 0.15}] [expr {$ntap_east + 0.05}] [expr {$ntap_y + 0.15}]
rect nwell [expr {$ntap_west - 1.0}] [expr {$pmos_bottom - 1.0}] [expr {$ntap_east + 1.0}] [expr {$ntap_y + 1.0}]
stack 1 4 $spine_x(vh) $ntap_y 1.0 1.0

# Stubs, tracks and the south channel's ends
foreach channel {ngate nsd psd pgate} {stubs $channel}
foreach net $tracks(south) {
    set reach(south,$net) [list $drop_x($net)]
}
foreach channel {south ngate nsd psd pgate} {draw_tracks $channel}

foreach net $tracks(south) {
    set x $drop_x($net)
    set half [expr {$net in $wide ? 0.5 : 0.15}]
    via 3 $x $track_y(south,$net) [expr {2 * $half}] [expr {2 * $half}]
    rect m4 [expr {$x - $half}] [expr {$drop_y($net) - $half}] [expr {$x + $half}] $track_y(south,$net)
}

# div on TopMetal2 from the array up to its channel
set x $spine_x(div)
via 6 $x $unit_y(3,2)
rect m7 [expr {$x - 1}] $unit_y(3,2) [expr {$x + 1}] $track_y(nsd,div)
stack 3 7 $x $track_y(nsd,div)

# Spine lines from their lowest to their highest track; ports run up to the top edge.
foreach net $spine {
    set ys {}
    foreach channel {south ngate nsd psd pgate} {
        if {[info exists track_y($channel,$net)]} {lappend ys $track_y($channel,$net)}
    }
    if {$net in {exs vss}} {lappend ys $stack_y}
    if {$net eq "vss"} {lappend ys $ptap_y}
    if {$net eq "vh"} {lappend ys $ntap_y}
    if {$net in $ports} {lappend ys $block_top}
    set half [expr {$spine_w($net) / 2.0}]
    set x $spine_x($net)
    rect m4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
    if {$net in $ports} {pin_label $net m4 $x [expr {$block_top - 0.2}]}
}


# Output

select top cell
writeall force
gds write bdc_vdacgen
quit -noprompt
