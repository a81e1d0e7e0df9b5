# LAT_UNIT and LAT_TRIM are the sides of the attenuating units and of the trim
# pair in um; the schematic carries the same sizes.

foreach {name value} {LAYOUT_DIR build/layout LAT_UNIT 29.12 LAT_TRIM 24.32} {
    if {[info exists env($name)]} {set $name $env($name)} else {set $name $value}
}
drc off
cellname create vinlog_latch_core
load vinlog_latch_core

# drawing
proc um {v} {return "[format %.3f [expr {round($v * 200) / 200.0}]]um"}
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer y x1 x2 {width 0.38}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# via stacks: pads go first, and lower pads stretch along y to clear the next strip
proc stack {x y low high} {
    set levels {m1 via1 0.13 0 m2 via2 0.14 0.05 m3 via3 0.16 0.05 m4 via4 0.59 0.21 m5}
    set first [lsearch $levels $low]
    set last [lsearch $levels $high]
    for {set i $first} {$i < $last} {incr i 4} {
        lassign [lrange $levels $i [expr {$i + 4}]] bottom cut half grow top
        rect $bottom [expr {$x - $half}] [expr {$y - $half - 0.05}] [expr {$x + $half}] [expr {$y + $half + 0.05}]
        rect $top [expr {$x - $half - $grow}] [expr {$y - $half - max($grow, 0.05)}] [expr {$x + $half + $grow}] [expr {$y + $half + max($grow, 0.05)}]
    }
    if {$first < 8 && $last > 8} {rect m3 [expr {$x - 0.19}] [expr {$y - 0.35}] [expr {$x + 0.19}] [expr {$y + 0.35}]}
    for {set i $first} {$i < $last} {incr i 4} {
        lassign [lrange $levels $i [expr {$i + 2}]] bottom cut half
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}
proc port_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# kit device generators
proc device {model args} {
    global cells
    set key [list $model {*}$args]
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    }
    return $cells($key)
}
proc place {cell x y {orient ""}} {
    load vinlog_latch_core
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
}

# a MIM cap with its plate centred on (x, y); flipped puts its bottom-plate
# contact on the left
proc mim {kind size x y {flipped 0}} {
    if {$kind eq "m3_1"} {set offset 0.73} else {set offset 1.345}
    set cell [device cap_mim_$kind w $size l $size]
    if {$flipped} {place $cell [expr {$x - $offset}] $y h} else {place $cell [expr {$x + $offset}] $y}
}

# m3_2 over m3_1 centred on (x, y), with the outer plates (m3 and m5) joined
# at the right and the middle plate (m4) left to the caller
# The m3_2 sits 0.2 um left of its m3_1, so that the m3_1 contact strip keeps
# 1.34 um from the upper cap.
proc stacked {size x y} {
    mim m3_1 $size $x $y
    mim m3_2 $size [expr {$x - 0.2}] $y 1
    set edge [expr {$x + $size / 2.0}]
    rect m5 [expr {$edge - 0.28}] [expr {$y - 0.8}] [expr {$edge + 3.03}] [expr {$y + 0.8}]
    stack [expr {$edge + 2.23}] $y m4 m5
    rect m4 [expr {$edge + 1.6}] [expr {$y - 0.64}] [expr {$edge + 1.7}] [expr {$y + 0.64}]
}

# rows and channels
# A row device is {model w l nf left right gate}, its strips alternating left
# and right. Strips drop on m2 to the upper tracks (m3) of the channel below,
# gates rise to the lower tracks of the channel above, and every track runs out
# to its net's joiners (m2) at the sides.
proc channel {name groups} {
    global cursor track taps
    foreach {group nets} $groups {
        if {$group in {ptap ntap}} {
            set cursor [expr {$cursor + 0.9}]
            lappend taps [list $group $cursor {*}$nets]
            set cursor [expr {$cursor + 0.3}]
            continue
        }
        foreach net $nets {
            set cursor [expr {$cursor + 0.72}]
            set track($name,$group,$net) $cursor
        }
    }
    set cursor [expr {$cursor + 0.9}]
}
proc stub {x y key} {
    global stubs span
    lappend stubs [list $x $y $key]
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}
proc row {below above gap devices} {
    global cursor origin
    set width 0
    set tall 0
    foreach item $devices {
        lassign $item model w l nf
        set width [expr {$width + $nf * ($l + 0.29) + 0.29 + $gap}]
        set tall [expr {max($tall, $w)}]
    }
    set y [expr {$cursor + $tall / 2.0 + 0.55}]
    set x [expr {$origin - ($width - $gap) / 2.0}]
    foreach item $devices {
        lassign $item model w l nf left right gate
        set pitch [expr {$l + 0.29}]
        set size [expr {$nf * $pitch + 0.29}]
        set middle [expr {$x + $size / 2.0}]
        place [device $model w $w l $l nf $nf guard 0] $middle $y
        for {set k 0} {$k <= $nf} {incr k} {
            set strip [expr {$middle + ($k - $nf / 2.0) * $pitch}]
            stack $strip $y m1 m2
            stub $strip $y $below,sd,[expr {$k % 2 ? $right : $left}]
        }
        # gate contacts as the generator places them; the unused lower one of a
        # short device is under the m1 minimum area, so it gets a patch too
        if {[string match p* $model]} {set space 0.205} else {set space 0.16}
        set pad [expr {$y + $w / 2.0 + $space}]
        set first [expr {$middle + (0.5 - $nf / 2.0) * $pitch}]
        rect m1 [expr {$first - 0.18}] $pad [expr {2 * $middle - $first + 0.18}] [expr {$pad + 0.23}]
        rect m1 [expr {$middle - 0.18}] $pad [expr {$middle + 0.18}] [expr {$pad + 0.61}]
        rect m1 [expr {$middle - 0.18}] [expr {2 * $y - $pad}] [expr {$middle + 0.18}] [expr {2 * $y - $pad - 0.43}]
        stack $middle [expr {$pad + 0.43}] m1 m2
        stub $middle [expr {$pad + 0.43}] $above,g,$gate
        set x [expr {$x + $size + $gap}]
    }
    set cursor [expr {$y + $tall / 2.0 + 0.85}]
}

# sampling capacitor, unit 0 in the middle, dummies at the ends
set sample 7.75
set pitch [expr {$sample + 3.0}]
set cursor 0
set row_y [expr {$sample / 2.0 + 0.5}]
set top_y [expr {$row_y + $sample / 2.0 + 2.2}]
foreach net {VSS BOT7 BOT7 BOT7 BOT7 BOT0 BOT7 BOT7 BOT7 VSS} k {0 1 2 3 4 5 6 7 8 9} {
    set x [expr {-72.6 + $sample / 2.0 + 0.2 + $k * $pitch}]
    mim m3_1 $sample $x $row_y
    set right [expr {$x + $sample / 2.0}]
    if {$net eq "VSS"} {
        rect m4 [expr {$right - 0.195}] [expr {$row_y - 1}] [expr {$right + 1.16}] [expr {$row_y + 1}]
    } else {
        rect m4 [expr {$x - 0.5}] [expr {$row_y + $sample / 2.0 - 0.195}] [expr {$x + 0.5}] [expr {$top_y + 0.5}]
        stack [expr {$x + 0.6}] $top_y m2 m4
        stub [expr {$x + 0.6}] $top_y b0,g,TOP
    }
    stack [expr {$right + 0.8}] $row_y m2 m3
    stub [expr {$right + 0.8}] $row_y b0,g,$net
}
set cursor [expr {$top_y + 0.5}]
channel b0 {g {TOP VSS BOT0 BOT7} ptap {-60 -40 VSS {-28.5}} sd {TOP OUTL SENSE_P VCAL SENSE_N BOT0 BOT7}}
set base $cursor

# sampling switches
# The transfer switch ends each row, away from unit 0's switches, TOP is joined
# right of the rows and BOT0 outermost on the left, so that unit 0's bottom
# plate couples to TOP and OUTL no more than a BOT7 unit's does.
set origin -50
row b0 b1 0.6 {
    {nfet_01v8_lvt 0.42 0.15 1 BOT0 SENSE_P LAT_SP}
    {nfet_01v8_lvt 0.42 0.15 1 BOT0 VCAL LAT_SC0}
    {nfet_01v8_lvt 0.42 0.15 1 BOT0 SENSE_N LAT_SN0}
    {nfet_01v8_lvt 1 0.15 1 BOT7 SENSE_P LAT_SP}
    {nfet_01v8_lvt 1 0.15 1 BOT7 VCAL LAT_SC7}
    {nfet_01v8_lvt 1 0.15 1 BOT7 SENSE_N LAT_SN7}
    {nfet_01v8_lvt 0.42 0.15 1 TOP OUTL LAT_ST}
}
channel b1 {g {LAT_ST LAT_SP LAT_SC0 LAT_SN0 LAT_SC7 LAT_SN7} ptap {-60 -40 VSS {-28.5}}
    ntap {-60 -40 VDD {-31}} sd {TOP OUTL SENSE_P VCAL SENSE_N BOT0 BOT7}}
row b1 b2 0.6 {
    {pfet_01v8_lvt 0.42 0.35 1 BOT0 SENSE_P LAT_SP_N}
    {pfet_01v8_lvt 0.42 0.35 1 BOT0 VCAL LAT_SC0_N}
    {pfet_01v8_lvt 0.42 0.35 1 BOT0 SENSE_N LAT_SN0_N}
    {pfet_01v8_lvt 2 0.35 1 BOT7 SENSE_P LAT_SP_N}
    {pfet_01v8_lvt 2 0.35 1 BOT7 VCAL LAT_SC7_N}
    {pfet_01v8_lvt 2 0.35 1 BOT7 SENSE_N LAT_SN7_N}
    {pfet_01v8_lvt 0.42 0.35 1 TOP OUTL LAT_ST_N}
}
channel b2 {g {LAT_ST_N LAT_SP_N LAT_SC0_N LAT_SN0_N LAT_SC7_N LAT_SN7_N} ntap {-60 -40 VDD {-31}}}

# latch, mirrored about x = 0, inverter halves in ABBA order, dummies at the row ends
set origin 0
set cursor $base
channel c0 {ptap {-25.5 25.5 VSS {-28.5 28.5}} sd {VSS TAIL ILAT}}
row c0 c1 0.6 {
    {nfet_01v8 1 4 1 VSS VSS VSS}
    {nfet_01v8 1 4 4 VSS TAIL ILAT}
    {nfet_01v8 1 4 1 VSS ILAT ILAT}
    {nfet_01v8 1 4 4 VSS TAIL ILAT}
    {nfet_01v8 1 4 1 VSS VSS VSS}
}
channel c1 {g {ILAT VSS} sd {VSS TAIL}}
row c1 c2 0.6 {
    {nfet_01v8 1 4 1 VSS VSS VSS}
    {nfet_01v8 1 4 4 VSS TAIL ILAT}
    {nfet_01v8 1 4 4 VSS TAIL ILAT}
    {nfet_01v8 1 4 1 VSS VSS VSS}
}
channel c2 {g {ILAT VSS} sd {TAIL OUTL OUTR VSS}}
row c2 c3 0.8 {
    {nfet_01v8_lvt 0.5 2 1 VSS VSS VSS}
    {nfet_01v8_lvt 0.5 2 1 TAIL OUTL GATEL}
    {nfet_01v8_lvt 0.5 2 1 TAIL OUTR GATER}
    {nfet_01v8_lvt 0.5 2 1 OUTR TAIL GATER}
    {nfet_01v8_lvt 0.5 2 1 OUTL TAIL GATEL}
    {nfet_01v8_lvt 0.5 2 1 VSS VSS VSS}
}
channel c3 {g {GATEL GATER VSS} sd {VSS OUTL GATEL OUTR GATER}}
row c3 c4 0.6 {
    {nfet_01v8 1 0.15 1 VSS VSS VSS}
    {nfet_01v8 1 0.15 1 VSS OUTL LAT_EN_N}
    {nfet_01v8_lvt 0.42 0.15 1 OUTL GATEL LAT_AZ}
    {nfet_01v8_lvt 0.42 0.15 1 GATER OUTR LAT_AZ}
    {nfet_01v8 1 0.15 1 OUTR VSS LAT_EN_N}
    {nfet_01v8 1 0.15 1 VSS VSS VSS}
}
channel c4 {g {LAT_EN_N LAT_AZ VSS} ptap {-12 12 VSS {-28.5 28.5}} ntap {-12 12 VDD {-18 18}}
    sd {VDD GATEL OUTL GATER OUTR}}
row c4 c5 0.6 {
    {pfet_01v8 0.42 1 1 VDD VDD VDD}
    {pfet_01v8 4 1 1 VDD GATEL LAT_EN}
    {pfet_01v8_lvt 0.42 0.35 1 OUTL GATEL LAT_AZ_N}
    {pfet_01v8_lvt 0.42 0.35 1 GATER OUTR LAT_AZ_N}
    {pfet_01v8 4 1 1 GATER VDD LAT_EN}
    {pfet_01v8 0.42 1 1 VDD VDD VDD}
}
channel c5 {g {LAT_EN LAT_AZ_N VDD} sd {VDD OUTL OUTR}}
row c5 c6 0.8 {
    {pfet_01v8_lvt 3 2 1 VDD VDD VDD}
    {pfet_01v8_lvt 3 2 1 VDD OUTL GATEL}
    {pfet_01v8_lvt 3 2 1 VDD OUTR GATER}
    {pfet_01v8_lvt 3 2 1 OUTR VDD GATER}
    {pfet_01v8_lvt 3 2 1 OUTL VDD GATEL}
    {pfet_01v8_lvt 3 2 1 VDD VDD VDD}
}
channel c6 {g {GATEL GATER VDD} ntap {-12 12 VDD {-18 18}}}

# wells
foreach tap $taps {
    lassign $tap kind y x1
    if {$kind eq "ntap"} {lappend wells([expr {$x1 < -30}]) $y}
}
foreach {side x1 x2} {0 -12.6 12.6 1 -60.6 -39.4} {
    set ys [lsort -real $wells($side)]
    rect nwell $x1 [expr {[lindex $ys 0] - 0.6}] $x2 [expr {[lindex $ys end] + 0.6}]
}

# coupling capacitors, CCL in the outer columns and CCR in the inner ones
# Each site is stacked as the attenuating ones are, with the gate on the middle
# plate, so the other latch node on both outer plates shields the floating gate.
# Every column drops to a bus of its own below the array, outer buses lower.
set couple 28.9
set pitch_x [expr {$couple + 8.2}]
set pitch_y [expr {$couple + 2.5}]
set buses [dict create OUTR [expr {$cursor + 1.5}] GATEL [expr {$cursor + 3}] \
    OUTL [expr {$cursor + 4.5}] GATER [expr {$cursor + 6}]]
set bottom [expr {$cursor + 8.2 + $couple / 2.0}]
set sheet [expr {$bottom - $couple / 2.0 - 0.2}]
set top [expr {$bottom + 2 * $pitch_y}]
foreach c {0 1 2 3} gate {GATEL GATER GATER GATEL} out {OUTR OUTL OUTL OUTR} {
    set x [expr {($c - 1.5) * $pitch_x}]
    for {set r 0} {$r < 3} {incr r} {
        stacked $couple $x [expr {$bottom + $r * $pitch_y}]
    }
    rect m4 [expr {$x - 1}] [expr {[dict get $buses $gate] - 0.5}] [expr {$x + 1}] $top
    rect m3 [expr {$x - $couple / 2.0 - 0.2}] $sheet [expr {$x + $couple / 2.0 + 1.66}] [expr {$top + $couple / 2.0 + 0.2}]
    rect m3 [expr {$x - 1}] [expr {[dict get $buses $out] - 0.5}] [expr {$x + 1}] $sheet
}
foreach {net reach layer x} {OUTR 1.5 m3 15 GATEL 1.5 m4 -16.5 OUTL 0.5 m3 -15 GATER 0.5 m4 16.5} {
    set y [dict get $buses $net]
    hwire $layer $y [expr {-$reach * $pitch_x}] [expr {$reach * $pitch_x}] 1.0
    stack $x $y m2 $layer
    lappend reached($net,$x) $y
}
set cursor [expr {$top + $couple / 2.0 + 2}]

# attenuating capacitors, stacked, with the m3 and m5 plates on VSS and the
# latch node on m4 between them; trim pair in OUTL's last site
set columns {OUTL OUTR OUTR OUTL}
set pitch_x [expr {$LAT_UNIT + 8.2}]
set pitch_y [expr {$LAT_UNIT + 2.5}]
set bus_r [expr {$cursor + 1}]
set bus_l [expr {$cursor + 3.5}]
set bottom [expr {$cursor + 7 + $LAT_UNIT / 2.0}]
for {set c 0} {$c < 4} {incr c} {
    set x [expr {($c - 1.5) * $pitch_x}]
    set net [lindex $columns $c]
    set below [expr {$bottom - $LAT_UNIT / 2.0 - 0.4}]
    if {$net eq "OUTR"} {
        rect m4 [expr {$x - 1}] $below [expr {$x + 1}] [expr {$bus_r - 1}]
    } else {
        rect m4 [expr {$x - 1}] $below [expr {$x + 1}] [expr {$bus_l - 0.8}]
        stack $x $bus_l m4 m5
    }
    for {set r 0} {$r < 4} {incr r} {
        set y [expr {$bottom + $r * $pitch_y}]
        if {$c == 3 && $r == 3} {set size $LAT_TRIM} else {set size $LAT_UNIT}
        stacked $size $x $y
        if {$r > 0} {rect m4 [expr {$x - 1}] $below [expr {$x + 1}] [expr {$y - $size / 2.0 - 0.4}]}
        set below [expr {$y + $size / 2.0 + 0.4}]
    }
}
hwire m4 $bus_r [expr {-0.5 * $pitch_x}] [expr {0.5 * $pitch_x}] 2.0
hwire m5 $bus_l [expr {-1.5 * $pitch_x}] [expr {1.5 * $pitch_x}] 1.6
stack 15 $bus_r m2 m4
lappend reached(OUTR,15) $bus_r
stack -15 $bus_l m2 m5
lappend reached(OUTL,-15) $bus_l
set sheet [expr {$bottom - $LAT_UNIT / 2.0 - 0.2}]
rect m3 [expr {-1.5 * $pitch_x - $LAT_UNIT / 2.0 - 0.2}] $sheet [expr {1.5 * $pitch_x + $LAT_UNIT / 2.0 + 1.66}] [expr {$bottom + 3 * $pitch_y + $LAT_UNIT / 2.0 + 0.2}]
foreach x {-28.5 28.5} {
    stack $x [expr {$sheet - 0.6}] m2 m3
    rect m3 [expr {$x - 0.19}] [expr {$sheet - 0.6}] [expr {$x + 0.19}] $sheet
    lappend reached(VSS,$x) [expr {$sheet - 0.6}]
}

# wiring
set joiners {
    b {TOP -40 BOT0 -67.5 BOT7 -66 OUTL -33 SENSE_P -34.5 VCAL -36 SENSE_N -37.5 VSS {-28.5 -64.5}}
    c {OUTL {-15 -33} GATEL -16.5 VDD {-18 18 -31} TAIL -27 VSS {-28.5 28.5} OUTR 15 GATER 16.5 ILAT 27}
}
foreach item $stubs {
    lassign $item x y key
    vwire m2 $x $y $track($key)
    stack $x $track($key) m2 m3
}
foreach key [lsort [array names track]] {
    lassign [split $key ,] channel group net
    set sides [dict get $joiners [string index $channel 0]]
    if {[dict exists $sides $net]} {
        foreach x [dict get $sides $net] {
            stub $x $track($key) $key
            stack $x $track($key) m2 m3
            lappend reached($net,$x) $track($key)
        }
    }
    if {[string match LAT_* $net]} {
        stub [expr {$channel eq "b1" || $channel eq "b2" ? -62 : 22}] $track($key) $key
    }
    if {[info exists span($key)]} {
        lassign $span($key) low high
        hwire m3 $track($key) $low $high
    }
}
foreach tap $taps {
    lassign $tap kind y x1 x2 net vias
    box [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    if {$kind eq "ptap"} {
        sky130::subconn_draw
    } else {
        paint nsc
        box grow e 0.08um
        box grow w 0.08um
        paint li
        box grow e 0.04um
        box grow w 0.04um
        paint nsd
    }
    box [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
    foreach x $vias {
        hwire m1 $y $x1 $x 0.3
        hwire m1 $y $x2 $x 0.3
        stack $x $y m1 m2
        lappend reached($net,$x) $y
    }
}
foreach name [array names reached] {
    lassign [split $name ,] net x
    set ys [lsort -real $reached($name)]
    vwire m2 $x [lindex $ys 0] [lindex $ys end] 0.3
    set joined($net) [list $x [lindex $ys 0]]
}

# ports
foreach net {VDD VSS ILAT OUTL OUTR SENSE_P SENSE_N VCAL} {
    lassign $joined($net) x y
    port_label $net m2 $x [expr {$y + 0.5}]
}
foreach key [array names track] {
    lassign [split $key ,] channel group net
    if {[string match LAT_* $net]} {
        lassign $span($key) low high
        port_label $net m3 [expr {$low > -30 ? $high : $low}] $track($key)
    }
}

file mkdir $LAYOUT_DIR
gds write $LAYOUT_DIR/vinlog_latch_core.gds
select top cell
puts "vinlog_latch_core area [format %.0f [expr {[box width] * [box height] / 40000.0}]] um2"
quit -noprompt
