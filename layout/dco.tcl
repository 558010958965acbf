drc off
snap internal
cellname create dco
load dco -silent
box values 0 0 0 0

proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# cut tile and landing pads a side
set via_sizes {via1 {0.26 m1 0.32 m2 0.32} via2 {0.28 m2 0.37 m3 0.37} via3 {0.32 m3 0.4 m4 0.4} mcon {0.17 li 0.17 m1 0.29}}

proc via {kind x y} {
    set sizes [dict get $::via_sizes $kind]
    foreach {layer size} [lrange $sizes 1 end] {
        set h [expr {$size / 2.0}]
        r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {[lindex $sizes 0] / 2.0}]
    r $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# net name on metal, for probes into the extracted netlist
proc name {net layer x y} {
    box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $net c $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    r $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    r $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# tap ring on li and m1, box on the contact centre lines
proc ring {kind x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    if {$kind eq "ptap"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        r m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        if {$a == $c} {
            r mcon [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
        } else {
            r mcon [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
        }
    }
}

# substrate tap strip on li, box on the contact centre line
proc tap_strip {x y1 y2} {
    box values [expr {$x - 0.085}]um ${y1}um [expr {$x + 0.085}]um ${y2}um
    sky130::subconn_draw
}

proc place {device name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args guard 0
}

# a transistor with its fingers combed out on m2: even diffusion stripes to a bus above
# (a), odd ones to a bus below (b), and the gate contacts joined on the left (g)
proc fet {device name x y w l nf} {
    place $device $name $x $y w $w l $l nf $nf m 1
    select cell $name
    set box [box values]
    set cx [expr {([lindex $box 0] + [lindex $box 2]) / 400.0}]
    set cy [expr {([lindex $box 1] + [lindex $box 3]) / 400.0}]
    set pitch [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
    set offset [expr {[string match *pfet* $device] ? 0.205 : 0.16}]
    set hw [expr {$w / 2.0}]
    set pads {}
    for {set k 0} {$k <= $nf} {incr k} {lappend pads [expr {$cx + ($k - $nf / 2.0) * $pitch}]}
    set x0 [lindex $pads 0]
    set xn [lindex $pads end]

    set gx [expr {$x0 - 0.55}]
    set top [expr {$cy + $hw + $offset}]
    set bottom [expr {$cy - $hw - $offset}]
    r m1 [expr {$gx - 0.15}] [expr {$top}] $xn [expr {$top + 0.23}]
    r m1 [expr {$gx - 0.15}] [expr {$bottom - 0.23}] $xn $bottom
    r m1 [expr {$gx - 0.15}] [expr {$bottom - 0.23}] [expr {$gx + 0.15}] [expr {$top + 0.23}]
    via via1 $gx $cy

    set ya [expr {$top + 0.25}]
    set yb [expr {$bottom - 0.25}]
    set shift [expr {$w < 1 ? 0 : $hw - 0.2}]
    set a {}
    set b {}
    foreach px $pads k [lsearch -all $pads *] {
        if {$k % 2 == 0} {
            via via1 $px [expr {$cy + $shift}]
            vwire m2 $px [expr {$cy + $shift}] $ya 0.32
            lappend a $px
        } else {
            via via1 $px [expr {$cy - $shift}]
            vwire m2 $px [expr {$cy - $shift}] $yb 0.32
            lappend b $px
        }
    }
    hwire m2 $ya [lindex $a 0] [lindex $a end]
    hwire m2 $yb [lindex $b 0] [lindex $b end]
    return [dict create a $ya b $yb ax $a bx $b gx $gx gy $cy x0 [expr {$gx - 0.3}] x1 [expr {$xn + 0.3}]]
}

# terminal to a line: via2 on the m2 terminal, m3 up or down, via3 on the m4 line
proc drop {x y line} {
    via via2 $x $y
    vwire m3 $x $y $line 0.34
    via via3 $x $line
}

# unit array
# the units of w 0.5 l 16 in 8 active columns, rows as the counts need, with a dummy
# column at each side and a dummy row at top and bottom. every row half of four units
# carries at most two drain nets, on m3 tracks a and b, and leaves on its own side.
set unit_pitch 18.0
set row_pitch 1.59
set columns 10

proc source_x {column} {expr {$column * $::unit_pitch + 0.145}}
proc drain_x {column} {expr {$column * $::unit_pitch + 16.435}}
proc row_y {row} {expr {$row * $::row_pitch}}

set unit_counts {fix 1050 ibias 60 src7 128 src6 64 src5 32 src4 16 src3 8 src2 4 src1 2 src0 1 cbp 10}

# halves: four units each, pure where the count allows, the rest paired up
set halves {}
set rest {}
foreach {net count} $unit_counts {
    for {set k 0} {$k < $count / 4} {incr k} {lappend halves [list $net $net $net $net]}
    if {$count % 4} {lappend rest $net [expr {$count % 4}]}
}
set slots {}
foreach {net count} $rest {
    for {set k 0} {$k < $count} {incr k} {lappend slots $net}
}
while {[llength $slots]} {
    set first [lindex $slots 0]
    set nets [lsort -unique [lrange $slots 0 3]]
    if {[llength $nets] > 2} {
        set half {}
        foreach net $slots {
            if {[llength $half] < 4 && [llength [lsort -unique [concat $half $net]]] <= 2} {lappend half $net}
        }
    } else {
        set half [lrange $slots 0 3]
    }
    foreach net $half {
        set at [lsearch $slots $net]
        set slots [lreplace $slots $at $at]
    }
    while {[llength $half] < 4} {lappend half dummy}
    lappend halves $half
}
set rows [expr {([llength $halves] + 1) / 2 + 2}]
if {[llength $halves] % 2} {lappend halves {dummy dummy dummy dummy}}
for {set column 0} {$column < $columns} {incr column} {
    place sky130_fd_pr__nfet_01v8 unit$column [expr {$column * $unit_pitch}] 0 w 0.5 l 16 nf 1 m $rows
}

# interleave: each net's halves spread evenly down the array
set keyed {}
set seen [dict create]
foreach half $halves {
    set net [lindex $half 0]
    dict incr seen $net
}
set index [dict create]
set order 0
foreach half $halves {
    set net [lindex $half 0]
    dict incr index $net
    lappend keyed [list [expr {([dict get $index $net] - 0.5) / [dict get $seen $net]}] $order $half]
    incr order
}
set placed {}
foreach item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {lappend placed [lindex $item 2]}

# the reference diode's halves sit on the left of their row, so that a row splits its
# gate strip at most once, ibias on the left and vref on the right
for {set k 0} {$k < [llength $placed]} {incr k 2} {
    set left [lindex $placed $k]
    set right [lindex $placed [expr {$k + 1}]]
    if {"ibias" in $right && "ibias" ni $left} {
        set placed [lreplace $placed $k [expr {$k + 1}] $right $left]
    }
}

set bus_nets {ibias fix src7 src6 src5 src4 src3 src2 src1 src0 cbp}
set top_row [expr {$rows - 1}]
set array_right [expr {$columns * $unit_pitch}]
foreach net $bus_nets {
    set k [lsearch $bus_nets $net]
    dict set left_bus $net [expr {-1.2 - $k * 0.8}]
    dict set right_bus $net [expr {$array_right + 0.8 + $k * 0.8}]
}
set array_top [expr {[row_y $rows] + 0.3}]
set band_y [expr {$array_top + 1.6}]
foreach net $bus_nets {
    dict set band $net [expr {$band_y + [lsearch $bus_nets $net] * 0.8}]
}

# taps between the columns, since no n diffusion may lie 15 um from a tap
set ring_bottom -2.2
set ring_top [expr {$array_top + 0.9}]
ring ptap [expr {[dict get $left_bus cbp] - 1.2}] $ring_bottom [expr {[dict get $right_bus cbp] + 1.2}] $ring_top
for {set column 0} {$column <= $columns} {incr column} {
    tap_strip [expr {$column * $unit_pitch - 0.71}] $ring_bottom $ring_top
}

# sources on m2 columns, tied above and below and to the ring
set vss_lines {}
for {set column 0} {$column < $columns} {incr column} {lappend vss_lines [source_x $column]}
lappend vss_lines [drain_x [expr {$columns - 1}]]
foreach x $vss_lines {
    vwire m2 $x $ring_bottom $ring_top 0.32
    for {set row 0} {$row < $rows} {incr row} {via via1 $x [expr {[row_y $row] + 0.69}]}
    via via1 $x $ring_bottom
    via via1 $x $ring_top
}
hwire m2 -0.5 [source_x 0] $x 0.6
hwire m2 $array_top [source_x 0] $x 0.6

# gates: one m1 strip a row over the top contacts. the reference diode's units take
# ibias from a column between the two halves and all other active units take vref from
# a column over the first right-hand unit; dummies at the ends of a row and the dummy
# rows are strapped to vss, so that extraction drops them as shorted devices
proc half_order {half side} {
    set dummies [lsearch -all -inline $half dummy]
    set units [lsearch -all -inline -not $half dummy]
    if {$side == 0} {return [concat $dummies $units]}
    return [concat $units $dummies]
}
set placed_rows {}
foreach {left right} $placed {lappend placed_rows [concat [half_order $left 0] [half_order $right 1]]}

set ibias_x [expr {4 * $unit_pitch + 17.29}]
set vref_x [expr {5 * $unit_pitch + 4.0}]
set vss_strap_left [source_x 0]
set vss_strap_right [drain_x [expr {$columns - 1}]]
proc gate_strip {first last y} {
    r m1 [expr {$first * $::unit_pitch + 0.2}] [expr {$y + 1.1}] [expr {$last * $::unit_pitch + 16.38}] [expr {$y + 1.33}]
}

# a strap from a strip down to the vss pad beside it
proc vss_strap {x y} {r m1 [expr {$x - 0.16}] [expr {$y + 0.53}] [expr {$x + 0.16}] [expr {$y + 1.33}]}

foreach row [list 0 $top_row] {
    set y [row_y $row]
    r m1 [expr {$vss_strap_left - 0.16}] [expr {$y + 1.1}] [expr {$vss_strap_right + 0.16}] [expr {$y + 1.33}]
    vss_strap $vss_strap_left $y
    vss_strap $vss_strap_right $y
}
for {set row 1} {$row < $top_row} {incr row} {
    set y [row_y $row]
    set units [lindex $placed_rows [expr {$row - 1}]]
    set first [expr {[lsearch -not $units dummy] + 1}]
    set last [expr {[lindex [lsearch -all -not $units dummy] end] + 1}]
    set gates {}
    foreach side {0 1} {
        set half [lrange $units [expr {$side * 4}] [expr {$side * 4 + 3}]]
        if {[lsearch -not $half dummy] < 0} {lappend gates {}} elseif {"ibias" in $half} {lappend gates ibias} else {lappend gates vref}
    }
    set x1 [expr {$first * $unit_pitch + 0.2}]
    set x2 [expr {$last * $unit_pitch + 16.38}]
    if {[lindex $gates 0] eq "ibias" && [lindex $gates 1] eq "vref"} {
        r m1 $x1 [expr {$y + 1.1}] [expr {$ibias_x + 0.16}] [expr {$y + 1.33}]
        r m1 [expr {5 * $unit_pitch + 0.2}] [expr {$y + 1.1}] $x2 [expr {$y + 1.33}]
        via via1 $ibias_x [expr {$y + 1.215}]
        via via1 $vref_x [expr {$y + 1.215}]
    } else {
        set net [expr {"ibias" in $gates ? "ibias" : "vref"}]
        set gx [set ${net}_x]
        r m1 [expr {min($x1, $gx - 0.2)}] [expr {$y + 1.1}] [expr {max($x2, $gx + 0.2)}] [expr {$y + 1.33}]
        via via1 $gx [expr {$y + 1.215}]
    }
    gate_strip 0 [expr {$first - 1}] $y
    r m1 [expr {$vss_strap_left - 0.16}] [expr {$y + 1.1}] 1.0 [expr {$y + 1.33}]
    vss_strap $vss_strap_left $y
    gate_strip [expr {$last + 1}] [expr {$columns - 1}] $y
    r m1 [expr {$vss_strap_right - 1.0}] [expr {$y + 1.1}] [expr {$vss_strap_right + 0.16}] [expr {$y + 1.33}]
    vss_strap $vss_strap_right $y
}
vwire m2 $ibias_x [expr {[row_y 1] + 1.215}] [expr {$array_top - 0.7}] 0.32
via via2 $ibias_x [expr {$array_top - 0.7}]
vwire m3 $ibias_x [expr {$array_top - 0.7}] [dict get $band ibias] 0.34

# vref hops the top vss line on m3 and crosses the drain band on m2
vwire m2 $vref_x [expr {[row_y 1] + 1.215}] [expr {$array_top - 0.7}] 0.32
via via2 $vref_x [expr {$array_top - 0.7}]
vwire m3 $vref_x [expr {$array_top - 0.7}] [expr {$array_top + 0.85}] 0.34
via via2 $vref_x [expr {$array_top + 0.85}]

# dummies: drain to the next column's source
proc tie_dummy {column row} {
    set y [expr {[row_y $row] + 0.69}]
    if {$column == $::columns - 1} return
    r m1 [expr {[drain_x $column] - 0.16}] [expr {$y - 0.16}] [expr {[source_x [expr {$column + 1}]] + 0.16}] [expr {$y + 0.16}]
}
for {set column 0} {$column < $columns} {incr column} {
    tie_dummy $column 0
    tie_dummy $column $top_row
}
for {set row 1} {$row < $top_row} {incr row} {
    tie_dummy 0 $row
}

# drains: via stack up to the half's track, track out to the side column
for {set row 1} {$row < $top_row} {incr row} {
    set y [row_y $row]
    foreach side {0 1} {
        set half [lrange [lindex $placed_rows [expr {$row - 1}]] [expr {$side * 4}] [expr {$side * 4 + 3}]]
        set nets {}
        foreach net $half {if {$net ne "dummy" && $net ni $nets} {lappend nets $net}}
        foreach net $nets track {0.55 1.25} {
            if {$net eq ""} continue
            set ty [expr {$y + $track}]
            set xs {}
            foreach net_here $half slot {1 2 3 4} {
                set column [expr {$side * 4 + $slot}]
                if {$net_here ne $net} continue
                set dx [drain_x $column]
                lappend xs $dx
                via via1 $dx [expr {$y + 0.69}]
                vwire m2 $dx [expr {$y + 0.69}] $ty 0.32
                via via2 $dx $ty
            }
            if {$side == 0} {
                set bx [dict get $left_bus $net]
                hwire m3 $ty $bx [tcl::mathfunc::max {*}$xs] 0.34
            } else {
                set bx [dict get $right_bus $net]
                hwire m3 $ty [tcl::mathfunc::min {*}$xs] $bx 0.34
            }
            via via2 $bx $ty
        }
        foreach net_here $half slot {1 2 3 4} {
            if {$net_here eq "dummy"} {tie_dummy [expr {$side * 4 + $slot}] $row}
        }
    }
}

# side columns up to the band, which joins the two sides
foreach net $bus_nets {
    set y [dict get $band $net]
    vwire m2 [dict get $left_bus $net] -0.5 $y
    vwire m2 [dict get $right_bus $net] -0.5 $y
    hwire m3 $y [dict get $left_bus $net] [dict get $right_bus $net]
    via via2 [dict get $left_bus $net] $y
    via via2 [dict get $right_bus $net] $y
}

# a resistor turned to lie along x, with its terminals on li
proc resistor {name x y l args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $name l $l {*}$args guard 0
    select cell $name
    rotate 90
    select cell $name
    move to ${x}um ${y}um
}

# reference filter over the drain band, vref end on the vref column, ibias end down to the band
set band_top [dict get $band cbp]
set resistor_y [expr {$band_top + 1.0}]
resistor r_ref [expr {$vref_x - 1.08}] $resistor_y 9
set y [expr {$resistor_y + 0.175}]
vwire m2 $vref_x [expr {$array_top + 0.85}] $y 0.32
via via1 $vref_x $y
set x [expr {$vref_x + 11.0}]
via via1 $x $y
vwire m2 $x $y [dict get $band ibias] 0.32
via via2 $x [dict get $band ibias]

# steering slices above the array, one a bit, the fixed part's cascode first
# rows from the bottom: cascodes, steering switches, inverter nfets, inverter pfets
set slice_width 11.5
set fix_width 19.0
set vcas_y [expr {$band_top + 2.6}]
set cascode_y [expr {$vcas_y + 1.2}]
set dac_y [expr {$cascode_y + 13.6}]
set steer_y [expr {$dac_y + 1.5}]
set channel_y [expr {$steer_y + 3.2}]
foreach {net k} {vbp 0 dump 1 fine 2 off 3} {dict set lane $net [expr {$channel_y + $k * 0.8}]}
set inverter_y [expr {$channel_y + 4.4}]
set pmos_y [expr {$inverter_y + 4.0}]
set vdd_y [expr {$pmos_y + 4.0}]
set vss_y [expr {$vdd_y + 0.8}]

proc cascode_size {bit} {
    set width [dict get {7 22.4 6 11.2 5 5.6 4 2.8 3 1.4 2 1.4 1 1.4 0 1.4} $bit]
    set fingers [expr {$bit >= 6 ? 2 : 1}]
    list [expr {$width / $fingers}] $fingers
}

set slices {fix 7 6 5 4 3 2 1 0}
set vcas_drops {}
set vbp_drops {}
foreach bit $slices s [lsearch -all $slices *] {
    set xs [expr {$s == 0 ? 0 : $fix_width + ($s - 1) * $slice_width}]
    if {$bit eq "fix"} {
        set cas [fet sky130_fd_pr__nfet_01v8 cas_fix [expr {$xs + 1.0}] $cascode_y 9.1875 0.5 20]
        set source fix
    } else {
        lassign [cascode_size $bit] w nf
        set cas [fet sky130_fd_pr__nfet_01v8 cas$bit [expr {$xs + 1.0}] $cascode_y $w 0.5 $nf]
        set source src$bit
    }
    # source straight down to the band on m2, gate to vcas
    set bx [lindex [dict get $cas bx] 0]
    vwire m2 $bx [dict get $cas b] [dict get $band $source] 0.32
    via via2 $bx [dict get $band $source]
    drop [dict get $cas gx] [dict get $cas gy] $vcas_y
    lappend vcas_drops [dict get $cas gx]
    set ax [expr {[lindex [dict get $cas ax] end] + 0.55}]
    hwire m2 [dict get $cas a] [lindex [dict get $cas ax] end] $ax
    if {$bit eq "fix"} {
        drop $ax [dict get $cas a] [dict get $lane vbp]
        continue
    }
    drop $ax [dict get $cas a] $dac_y

    set w [expr {$bit == 7 ? 0.84 : 0.42}]
    set steer [fet sky130_fd_pr__nfet_01v8 steer$bit [expr {$xs + 3.5}] $steer_y $w 0.15 1]
    set dump [fet sky130_fd_pr__nfet_01v8 dump$bit [expr {$xs + 5.5}] $steer_y $w 0.15 1]
    set dummy [fet sky130_fd_pr__nfet_01v8 dummy$bit [expr {$xs + 7.5}] $steer_y $w 0.15 1]

    # dac node: cascode drain to both switches
    foreach device [list $steer $dump] {
        set x [dict get $device bx]
        drop $x [dict get $device b] $dac_y
    }
    hwire m4 $dac_y $ax [dict get $dump bx]

    # switch tops and gates up to the channel
    foreach {device net} [list $steer vbp $dump dump] {
        set x [expr {[dict get $device ax] + 0.55}]
        hwire m2 [dict get $device a] [dict get $device ax] $x
        drop $x [dict get $device a] [dict get $lane $net]
    }
    set x [expr {[dict get $dummy bx] + 0.5}]
    hwire m2 [dict get $dummy a] [dict get $dummy ax] $x
    hwire m2 [dict get $dummy b] [dict get $dummy bx] $x
    vwire m2 $x [dict get $dummy b] [dict get $dummy a] 0.32
    drop $x [dict get $dummy a] [dict get $lane vbp]
    drop [dict get $steer gx] [dict get $steer gy] [dict get $lane fine]
    drop [dict get $dump gx] [dict get $dump gy] [dict get $lane off]
    drop [dict get $dummy gx] [dict get $dummy gy] [dict get $lane off]

    # inverter for the dump side
    set n [fet sky130_fd_pr__nfet_01v8 off_n$bit [expr {$xs + 1.0}] $inverter_y 0.42 0.15 1]
    set p [fet sky130_fd_pr__pfet_01v8 off_p$bit [expr {$xs + 9.0}] $pmos_y 0.84 0.15 1]
    foreach device [list $n $p] supply [list $vss_y $vdd_y] {
        drop [dict get $device gx] [dict get $device gy] [dict get $lane fine]
        drop [dict get $device bx] [dict get $device b] [dict get $lane off]
        drop [dict get $device ax] [dict get $device a] $supply
    }
    hwire m4 [dict get $lane fine] [dict get $n gx] [dict get $p gx]
    hwire m4 [dict get $lane off] [dict get $n bx] [dict get $p bx]
    dict set fine_pin $bit [list [dict get $p gx] [dict get $lane fine]]
}
set slices_right [expr {$fix_width + ([llength $slices] - 1) * $slice_width}]
hwire m4 $vcas_y 0 $slices_right
hwire m4 [dict get $lane vbp] 0 $slices_right
hwire m4 [dict get $lane dump] $fix_width $slices_right

# taps: substrate ring round the nfet rows, well ring round the pfet row
set nring [list -0.8 [expr {$cascode_y - 0.8}] [expr {$slices_right - 0.3}] [expr {$inverter_y + 2.0}]]
ring ptap {*}$nring
set pring [list -0.8 [expr {$pmos_y - 0.9}] [expr {$slices_right - 0.3}] [expr {$pmos_y + 2.8}]]
ring ntap {*}$pring
foreach {ring_box supply x} [list $nring $vss_y 0.2 $pring $vdd_y -0.8] {
    via via1 $x [lindex $ring_box 3]
    drop $x [lindex $ring_box 3] $supply
}
hwire m4 $vdd_y -0.8 $slices_right
hwire m4 $vss_y -0.8 $slices_right

# bias devices right of the slices, supply and bias spines at the right edge
set spine [dict create vbp 200.0 vbn 200.8 vdd 201.6 vss 202.4]
set bias_x 117.0
set vbn_y [expr {$cascode_y + 7.0}]
set vcasd_y [expr {$cascode_y + 8.0}]

proc riser {x y1 y2} {
    via via3 $x $y1
    vwire m3 $x $y1 $y2 0.34
    via via3 $x $y2
}

set copy_n [fet sky130_fd_pr__nfet_01v8 copy_n $bias_x $cascode_y 4.2 2 12]
set casb [fet sky130_fd_pr__nfet_01v8 casb [expr {$bias_x + 31.0}] $cascode_y 0.42 4 1]
set bias_nring [list [expr {$bias_x - 1.5}] [expr {$cascode_y - 0.8}] [expr {$bias_x + 37.0}] [expr {$cascode_y + 6.0}]]
ring ptap {*}$bias_nring
foreach device [list $copy_n $casb] {
    set x [lindex [dict get $device bx] 0]
    vwire m2 $x [dict get $device b] [lindex $bias_nring 1] 0.32
    via via1 $x [lindex $bias_nring 1]
}
set x [expr {$bias_x - 0.5}]
via via1 $x [lindex $bias_nring 1]
vwire m2 $x [lindex $bias_nring 1] $array_top 0.32
via via1 0.2 [lindex $nring 1]
vwire m2 0.2 [lindex $nring 1] $array_top 0.32

# vbn diode and the cascode bias diode
set x [expr {[lindex [dict get $copy_n ax] end] + 0.55}]
hwire m2 [dict get $copy_n a] [lindex [dict get $copy_n ax] end] $x
drop $x [dict get $copy_n a] $vbn_y
drop [dict get $copy_n gx] [dict get $copy_n gy] $vbn_y
set x [expr {[dict get $casb ax] + 0.55}]
hwire m2 [dict get $casb a] [dict get $casb ax] $x
drop $x [dict get $casb a] $vcasd_y
drop [dict get $casb gx] [dict get $casb gy] $vcasd_y
hwire m4 $vbn_y [dict get $copy_n gx] [dict get $spine vbn]
via via3 [dict get $spine vbn] $vbn_y

# pfet mirrors and the band shares in one well, with a gap for the vcas riser
set x $bias_x
foreach {name w l fingers} {copy_p 2.13 0.5 8 sum 3.125 0.5 7 dump_p 3.75 0.5 1 cb 1 1 1 cbcopy 1 1 1} {
    set $name [fet sky130_fd_pr__pfet_01v8_lvt $name $x $inverter_y $w $l $fingers]
    set x [expr {[dict get [set $name] x1] + 2.0}]
}
set mirrors [list $copy_p $sum $dump_p $cb $cbcopy]

# each band bit's share of the copy in series with its switch, share's drain bus to the
# switch's lower bus, switch's upper bus to vbn
set shares {}
set x [expr {$x + 1.0}]
foreach bit {4 3 2 1 0} {
    set fingers [expr {max(1, (1 << $bit) / 2)}]
    set w [expr {$bit == 0 ? 1.03 : 2.13}]
    set share [fet sky130_fd_pr__pfet_01v8_lvt share$bit $x $inverter_y $w 0.5 $fingers]
    set x [expr {[dict get $share x1] + 1.8}]
    set switch [fet sky130_fd_pr__pfet_01v8 bandsw$bit $x $inverter_y [expr {$bit == 0 ? 2.13 : 4.26}] 0.15 [expr {max(1, (1 << $bit) / 2)}]]
    set x [expr {[dict get $switch x1] + 2.0}]
    if {$bit == 4} {
        set riser_x [expr {max($x + 1.8, $bias_x + 40.0)}]
        set cap_x [expr {$riser_x - 2.0}]
        set x [expr {$riser_x + 2.0}]
    }
    lappend mirrors $share
    lappend shares $bit $share $switch

    set from [lindex [dict get $share bx] end]
    set to [lindex [dict get $switch bx] 0]
    set middle [expr {([dict get $share x1] + [dict get $switch x0]) / 2.0}]
    hwire m2 [dict get $share b] $from $middle 0.32
    vwire m2 $middle [dict get $share b] [dict get $switch b] 0.32
    hwire m2 [dict get $switch b] $middle $to 0.32
    name share$bit m2 $middle [dict get $share b]
    drop [dict get $share gx] [dict get $share gy] [dict get $lane vbp]
    set ax [expr {[lindex [dict get $switch ax] end] + 0.55}]
    hwire m2 [dict get $switch a] [lindex [dict get $switch ax] end] $ax
    drop $ax [dict get $switch a] $vbn_y
}
set bias_right [expr {[dict get $switch x1] + 1.0}]
set bias_pring [list [expr {$bias_x - 1.5}] [expr {$inverter_y - 0.9}] $bias_right [expr {$inverter_y + 6.5}]]
ring ntap {*}$bias_pring
via via1 [lindex $bias_pring 0] [lindex $bias_pring 3]
drop [lindex $bias_pring 0] [lindex $bias_pring 3] $vdd_y
foreach device $mirrors {
    foreach x [lrange [dict get $device ax] 1 end] {drop $x [dict get $device a] $vdd_y}
    if {[llength [dict get $device ax]] == 1} {
        set x [expr {[dict get $device ax] + 0.55}]
        hwire m2 [dict get $device a] [dict get $device ax] $x
        drop $x [dict get $device a] $vdd_y
    }
}
drop [dict get $copy_p gx] [dict get $copy_p gy] [dict get $lane vbp]
foreach x [lrange [dict get $copy_p bx] 1 end-1] {drop $x [dict get $copy_p b] $vbn_y}
drop [dict get $sum gx] [dict get $sum gy] [dict get $lane vbp]
drop [lindex [dict get $sum bx] end] [dict get $sum b] [dict get $lane vbp]
drop [dict get $dump_p gx] [dict get $dump_p gy] [dict get $lane dump]
drop [dict get $dump_p bx] [dict get $dump_p b] [dict get $lane dump]
drop [dict get $cbcopy bx] [dict get $cbcopy b] $vcasd_y
foreach {x y} [list [dict get $cb gx] [dict get $cb gy] [dict get $cb bx] [dict get $cb b] [dict get $cbcopy gx] [dict get $cbcopy gy]] {
    via via2 $x $y
    vwire m3 $x $y [dict get $band cbp] 0.34
}
hwire m4 [dict get $lane vbp] $slices_right [dict get $spine vbp]
via via3 [dict get $spine vbp] [dict get $lane vbp]
hwire m4 [dict get $lane dump] $slices_right [dict get $dump_p bx]
hwire m4 $vcas_y $slices_right [expr {$riser_x + 0.5}]
hwire m4 $vdd_y $slices_right [dict get $spine vdd]
via via3 [dict get $spine vdd] $vdd_y
hwire m4 $vss_y $slices_right [dict get $spine vss]
via via3 [dict get $spine vss] $vss_y

# cascode bias filter resistor beside the riser: upper terminal onto the riser, lower one
# to the vcasd line, which joins the two diodes
set y [expr {$cascode_y + 10.0}]
resistor r_vcas [expr {$riser_x - 0.6}] $y 34.33 nx 2 snake 1
via mcon $riser_x [expr {$y + 1.005}]
via via1 $riser_x [expr {$y + 1.005}]
via via2 $riser_x [expr {$y + 1.005}]
set x [expr {$riser_x + 1.0}]
via mcon $x [expr {$y + 0.175}]
via via1 $x [expr {$y + 0.175}]
hwire m2 [expr {$y + 0.175}] $x [expr {$riser_x - 1.2}] 0.32
drop [expr {$riser_x - 1.2}] [expr {$y + 0.175}] $vcasd_y
hwire m4 $vcasd_y [dict get $cbcopy bx] [expr {$riser_x - 1.2}]

# ring: bands and their switches at the bottom, then the mim banks, the nfets of the
# three stages, and their pfets in one well at the top
set ring_y [expr {$vss_y + 2.6}]
foreach b {0 1 2 3 4} {dict set band_line $b [expr {$ring_y + $b * 0.8}]}
set switch_vss [expr {$ring_y + 4.0}]
set switch_y [expr {$ring_y + 6.0}]

# bank: units a node and unit side a bit
set bank_counts {1 {4 5 3 3 2 1 1 1 0 0} 2 {4 5 3 3 2 2 1 1 0 0} 3 {4 6 3 2 2 1 1 0 0 1}}
set mim_units {4 2.24 3 2.21 2 2.31 1 2.22 0 2.55}
set bank_low [expr {$switch_y + 4.8}]
set unit_top 0
dict for {stage counts} $bank_counts {
    dict for {bit count} $counts {
        if {$count == 0} continue
        set u [dict get $mim_units $bit]
        set unit_top [expr {max($unit_top, ($count - 1) * ($u + 1.6) + $u)}]
    }
}
set bank_top [expr {$bank_low + $unit_top + 1.9}]
set run_y [expr {$bank_top + 1.0}]
set sink_vbn [expr {$bank_top + 1.8}]
set sink_vss [expr {$bank_top + 2.8}]
set sink_y [expr {$bank_top + 4.5}]
set pmos_ring_y [expr {$sink_y + 21.5}]
set vbp_y [expr {$pmos_ring_y + 10.5}]
set vdd_ring_y [expr {$pmos_ring_y + 12.5}]
set stage_pitch 32.0
set buffer_x [expr {3 * $stage_pitch + 2.0}]
set ring_right [expr {$buffer_x + 15.0}]

# cascode bias capacitor beside the stage devices, between the ring's vss and vbp lines,
# bottom plate to the vss line
set cap_y [expr {$bank_top + 5.5}]
box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c_vcas w 30 l 30 nx 1 ny 1
riser $riser_x $vcas_y [expr {$cap_y - 1.6}]
r m4 [expr {$cap_x + 1.0}] [expr {$cap_y - 1.8}] [expr {$cap_x + 4.0}] [expr {$cap_y + 0.6}]
vwire m4 [expr {$cap_x + 31.6}] $sink_vss [expr {$cap_y + 1.0}] 0.48

# mim bank of one stage: one column a bit, every column on a common bottom row, tops
# joined above, bottoms below. the bottoms are aligned so that every bit's switched node
# has the same short route to its switch; a longer one on the small bits made the band
# steps uneven
proc bank {stage x} {
    set low $::bank_low
    set top [expr {$low + $::unit_top}]
    set left [expr {$x + 2.0}]
    set right $left
    foreach bit {4 3 2 1 0} {
        set u [dict get $::mim_units $bit]
        set ny [dict get $::bank_counts $stage $bit]
        dict set ::column_left $stage $bit $left
        if {$ny == 0} {
            set left [expr {$left + $u + 3.06}]
            continue
        }
        set row [expr {$u + 1.6}]
        set py [expr {$low + ($ny - 1) * $row}]
        box values ${left}um ${py}um ${left}um ${py}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c${stage}_$bit w $u l $u nx 1 ny $ny
        for {set j 0} {$j < $ny} {incr j} {
            set y [expr {$py - $j * $row}]
            r m3 $left $y [expr {$left + $u + 1.86}] [expr {$y + $u + 0.4}]
        }
        set spine [expr {$left + 0.2 + $u / 2.0}]
        r m4 [expr {$left + 0.395}] [expr {$py + 1.5}] [expr {$left + $u + 0.005}] [expr {$py + $u + 1.0}]
        r m4 [expr {$spine - 0.2}] [expr {$py + $u}] [expr {$spine + 0.2}] [expr {$top + 2.1}]
        r m4 [expr {$left + $u + 1.34}] [expr {$low - 1.8}] [expr {$left + $u + 1.86}] [expr {$low + 1.0}]
        r m4 $left [expr {$low - 1.8}] [expr {$left + $u + 1.86}] [expr {$low - 1.4}]
        dict set ::bottom $stage $bit [list $left [expr {$left + $u + 1.86}] [expr {$low - 1.6}]]
        set right [expr {$left + $u + 0.005}]
        set left [expr {$left + $u + 3.06}]
    }
    r m4 [expr {$x + 2.395}] [expr {$top + 1.7}] $right [expr {$top + 2.1}]
}

proc nearer {target a b} {
    expr {abs($a - $target) < abs($b - $target) ? -1 : (abs($a - $target) > abs($b - $target) ? 1 : 0)}
}

# m2 jog from a gate pad to a spine, m3 spine
proc gate_jog {device x} {
    hwire m2 [dict get $device gy] $x [dict get $device gx] 0.32
    via via2 $x [dict get $device gy]
}

foreach stage {1 2 3} {
    set x [expr {($stage - 1) * $stage_pitch}]
    bank $stage $x

    # band switches, one under each column
    foreach bit {4 3 2 1 0} {
        set count [dict get $bank_counts $stage $bit]
        if {$count == 0} continue
        set sw [fet sky130_fd_pr__nfet_01v8 band${stage}_$bit [expr {[dict get $column_left $stage $bit] + 0.8}] $switch_y 0.84 0.15 $count]
        lassign [dict get $bottom $stage $bit] left right y
        set middle [expr {($left + $right) / 2.0}]
        set ax [lindex [lsort -command [list nearer $middle] [dict get $sw ax]] 0]
        drop $ax [dict get $sw a] $y
        drop [dict get $sw gx] [dict get $sw gy] [dict get $band_line $bit]
        drop [lindex [dict get $sw bx] 0] [dict get $sw b] $switch_vss
    }

    # stage devices
    set sink [fet sky130_fd_pr__nfet_01v8 sink$stage [expr {$x + 4.0}] $sink_y 1.5 0.5 12]
    if {$stage == 3} {
        set core_n [fet sky130_fd_pr__nfet_01v8 core_n$stage [expr {$x + 4.0}] [expr {$sink_y + 10.0}] 2.857 0.15 14]
        set run_n [fet sky130_fd_pr__nfet_01v8 run_n [expr {$x + 4.0}] [expr {$sink_y + 5.0}] 2.857 0.15 14]
        set lower $run_n
    } else {
        set core_n [fet sky130_fd_pr__nfet_01v8 core_n$stage [expr {$x + 4.0}] [expr {$sink_y + 10.0}] 3.333 0.15 6]
        set lower $core_n
    }
    set core_p [fet sky130_fd_pr__pfet_01v8 core_p$stage [expr {$x + 4.0}] $pmos_ring_y 3.0 0.15 10]
    set source [fet sky130_fd_pr__pfet_01v8_lvt source$stage [expr {$x + 4.0}] [expr {$pmos_ring_y + 5.2}] 3.125 0.5 16]

    # source to core pfet, core pfet to core nfet, core nfet down to the sink
    foreach dx {1.0 3.0 5.0} {
        set xx [expr {$x + 4.0 + $dx}]
        via via2 $xx [dict get $core_p a]
        vwire m3 $xx [dict get $core_p a] [dict get $source b] 0.34
        via via2 $xx [dict get $source b]
    }
    name up$stage m3 [expr {$x + 5.0}] [expr {([dict get $core_p a] + [dict get $source b]) / 2.0}]
    foreach dx {1.5 2.5} {
        set xx [expr {$x + 4.0 + $dx}]
        via via2 $xx [dict get $core_n a]
        vwire m3 $xx [dict get $core_n a] [dict get $core_p b] 0.34
        via via2 $xx [dict get $core_p b]
    }
    set dn_dx [expr {$stage == 3 ? {1.0 3.0 5.0} : {1.0 2.2}}]
    foreach dx $dn_dx {
        set xx [expr {$x + 4.0 + $dx}]
        via via2 $xx [dict get $sink a]
        vwire m3 $xx [dict get $sink a] [dict get $lower b] 0.34
        via via2 $xx [dict get $lower b]
        if {$stage == 3} {
            via via2 $xx [dict get $run_n a]
            vwire m3 $xx [dict get $run_n a] [dict get $core_n b] 0.34
            via via2 $xx [dict get $core_n b]
        }
    }

    name dn$stage m3 [expr {$x + 5.0}] [expr {([dict get $sink a] + [dict get $lower b]) / 2.0}]
    if {$stage == 3} {name x3 m3 [expr {$x + 5.0}] [expr {([dict get $run_n a] + [dict get $core_n b]) / 2.0}]}

    # node: down to its bank, up to the next stage's gates
    set node_x [expr {$x + 16.0}]
    hwire m2 [dict get $core_n a] [lindex [dict get $core_n ax] end] [expr {$stage == 3 ? $x + 22.3 : $node_x}]
    dict set node_line $stage [expr {$sink_y + 15.2 + $stage * 1.4}]
    via via2 $node_x [dict get $core_n a]
    vwire m3 $node_x $bank_top [dict get $node_line $stage] 0.34
    via via3 $node_x $bank_top
    via via3 $node_x [dict get $node_line $stage]
    name n$stage m3 $node_x [expr {$bank_top + 2.0}]

    # gates
    set gate_x [expr {$x + 2.5}]
    gate_jog $core_n $gate_x
    gate_jog $core_p $gate_x
    vwire m3 $gate_x [dict get $core_n gy] [dict get $core_p gy] 0.34
    dict set gate_spine $stage $gate_x
    gate_jog $sink [expr {$x + 1.5}]
    vwire m3 [expr {$x + 1.5}] [dict get $sink gy] $sink_vbn 0.34
    via via3 [expr {$x + 1.5}] $sink_vbn
    gate_jog $source [expr {$x + 1.5}]
    vwire m3 [expr {$x + 1.5}] [dict get $source gy] $vbp_y 0.34
    via via3 [expr {$x + 1.5}] $vbp_y

    # supplies
    foreach k {3 7 11} {drop [lindex [dict get $sink bx] [expr {$k / 2}]] [dict get $sink b] $sink_vss}
    foreach k {1 3 5 7} {drop [lindex [dict get $source ax] $k] [dict get $source a] $vdd_ring_y}
}

# stop and restart: run on the series nfet and the small pfet of stage 3
set x [expr {2 * $stage_pitch}]
gate_jog $run_n [expr {$x + 2.5}]
vwire m3 [expr {$x + 2.5}] [dict get $run_n gy] $run_y 0.34
via via3 [expr {$x + 2.5}] $run_y
set run_p [fet sky130_fd_pr__pfet_01v8 run_p [expr {$x + 21.0}] $pmos_ring_y 0.42 0.15 1]
set xx [expr {[dict get $run_p ax] + 0.55}]
hwire m2 [dict get $run_p a] [dict get $run_p ax] $xx
drop $xx [dict get $run_p a] $vdd_ring_y
via via2 [dict get $run_p bx] [dict get $run_p b]
vwire m3 [dict get $run_p bx] [dict get $run_p b] [dict get $core_n a] 0.34
via via2 [dict get $run_p bx] [dict get $core_n a]
gate_jog $run_p [expr {$x + 20.0}]
vwire m3 [expr {$x + 20.0}] [dict get $run_p gy] $run_y 0.34
via via3 [expr {$x + 20.0}] $run_y

# each node to the next stage's gates, the last back to the first and the buffer
foreach stage {1 2 3} next {2 3 1} {
    set from [expr {($stage - 1) * $stage_pitch + 16.0}]
    set to [dict get $gate_spine $next]
    set y [dict get $node_line $stage]
    hwire m4 $y $from $to
    via via3 $to $y
}

# output buffer, three inverters so that out is low while stopped
set input_line [dict get $node_line 3]
set buffer_lines [list [dict get $node_line 1] [dict get $node_line 2]]
foreach k {1 2 3} wn {0.42 0.84 2.0} wp {0.84 1.68 4.0} {
    set bx [expr {$buffer_x + ($k - 1) * 5.0}]
    set n [fet sky130_fd_pr__nfet_01v8 buf_n$k $bx [expr {$sink_y + 10.0}] $wn 0.15 1]
    set p [fet sky130_fd_pr__pfet_01v8 buf_p$k $bx $pmos_ring_y $wp 0.15 1]
    set gate_x [expr {$bx - 1.0}]
    gate_jog $n $gate_x
    gate_jog $p $gate_x
    vwire m3 $gate_x [dict get $n gy] [dict get $p gy] 0.34
    via via3 $gate_x $input_line
    set out_x [expr {$bx + 1.3}]
    hwire m2 [dict get $n a] [dict get $n ax] $out_x
    hwire m2 [dict get $p b] [dict get $p bx] $out_x
    via via2 $out_x [dict get $n a]
    via via2 $out_x [dict get $p b]
    vwire m3 $out_x [dict get $n a] [dict get $p b] 0.34
    drop [dict get $n bx] [dict get $n b] $sink_vss
    drop [dict get $p ax] [dict get $p a] $vdd_ring_y
    if {$k < 3} {
        name buf$k m3 $out_x [expr {([dict get $n a] + [dict get $p b]) / 2.0}]
        set input_line [lindex $buffer_lines [expr {$k - 1}]]
        via via3 $out_x $input_line
        hwire m4 $input_line $out_x [expr {$bx + 4.0}]
    }
}
set out_x [expr {$buffer_x + 11.3}]
hwire m4 [dict get $node_line 3] [dict get $gate_spine 3] [expr {$buffer_x - 1.0}]

# lines along the ring
foreach {bit share switch} $shares {
    drop [dict get $switch gx] [dict get $switch gy] [dict get $band_line $bit]
}
foreach b {0 1 2 3 4} {hwire m4 [dict get $band_line $b] -1.0 [expr {$bias_right - 1.0}]}
hwire m4 $switch_vss -1.0 [dict get $spine vss]
via via3 [dict get $spine vss] $switch_vss
hwire m4 $run_y [expr {2 * $stage_pitch + 1.0}] [expr {2 * $stage_pitch + 20.0}]
hwire m4 $sink_vbn 1.0 [dict get $spine vbn]
via via3 [dict get $spine vbn] $sink_vbn
# the ring's supply lines carry the three stages' current from the pins
hwire m4 $sink_vss -1.0 [dict get $spine vss] 1.0
via via3 [dict get $spine vss] $sink_vss
hwire m4 $vbp_y 1.0 [dict get $spine vbp]
via via3 [dict get $spine vbp] $vbp_y
hwire m4 $vdd_ring_y -1.0 [dict get $spine vdd] 2.0
via via3 [dict get $spine vdd] $vdd_ring_y
foreach net {vbp vbn vdd vss} bottom [list [dict get $lane vbp] $vbn_y $vdd_y $vss_y] top [list $vbp_y $sink_vbn $vdd_ring_y $sink_vss] {
    vwire m3 [dict get $spine $net] $bottom $top 0.34
}

# taps round the switches, the stage nfets and the stage pfets
set switch_ring [list -1.0 [expr {$switch_y - 0.9}] $ring_right [expr {$switch_y + 2.7}]]
set stage_nring [list -1.0 [expr {$sink_y - 0.8}] $ring_right [expr {$sink_y + 15.0}]]
set stage_pring [list -1.0 [expr {$pmos_ring_y - 0.9}] $ring_right [expr {$pmos_ring_y + 10.0}]]
ring ptap {*}$switch_ring
ring ptap {*}$stage_nring
ring ntap {*}$stage_pring
via via1 -1.0 [lindex $switch_ring 1]
drop -1.0 [lindex $switch_ring 1] $switch_vss
via via1 -1.0 [lindex $stage_nring 1]
drop -1.0 [lindex $stage_nring 1] $sink_vss
via via1 -1.0 [lindex $stage_pring 3]
drop -1.0 [lindex $stage_pring 3] $vdd_ring_y

foreach {net layer x y} [list vbp m4 5.0 [dict get $lane vbp] dump m4 15.0 [dict get $lane dump] \
        vcas m4 5.0 $vcas_y vbn m4 [expr {$bias_x + 20.0}] $vbn_y \
        cbp m3 5.0 [dict get $band cbp] fix m3 5.0 [dict get $band fix] \
        vref m2 $vref_x [expr {$array_top + 1.0}] vcasd m4 [expr {$riser_x - 1.2}] $vcasd_y] {
    name $net $layer $x $y
}

# ports, in the subcircuit's order
proc pin {name layer x y index} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make $index
}
pin vdd m4 0 $vdd_ring_y 1
pin vss m4 0 $sink_vss 2
pin run m4 [expr {2 * $stage_pitch + 1.0}] $run_y 3
pin ibias m3 5.0 [dict get $band ibias] 4
foreach b {4 3 2 1 0} k {5 6 7 8 9} {pin band$b m4 0 [dict get $band_line $b] $k}
foreach b {7 6 5 4 3 2 1 0} k {10 11 12 13 14 15 16 17} {pin fine$b m4 {*}[dict get $fine_pin $b] $k}
pin out m3 $out_x [expr {$sink_y + 14.0}] 18

select top cell
file mkdir build/layout
gds write build/layout/dco.gds

# capacitance-only extraction of the flattened cell, for layout/merge.py
flatten dco_flat
load dco_flat
cd build/layout
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o dco_magic.spice
quit -noprompt
