# Comparator slice layout

# preamp devices
set pair_w 5.5
set pair_l 0.5
set pair_units 8
set tail_w 16.0
set tail_l 2.0
set tail_units 4
set load_w 1.0
set load_l 146.0
set load_segments 2

# selector devices
set select_nw 2.0
set select_nl 0.5
set select_pw 4.0
set select_pl 0.3

# StrongARM devices
set sa_input_w 3.0
set sa_input_l 0.5
set sa_input_units 2
set sa_cross_pw 1.0
set sa_cross_pl 0.13
set sa_cross_nw 1.0
set sa_cross_nl 0.26
set sa_cross_units 2
set sa_tail_w 4.0
set sa_tail_l 0.13
set sa_reset_w 0.5
set sa_reset_l 0.13

# SR latch devices
set sr_pw 1.0
set sr_pl 0.13
set sr_nw 0.5
set sr_nl 0.13

# floorplan
set slice_width 40.0
set hv_pitch 1.6
set load_pitch 2.0
set lv_gap 0.4
set track_pitch 0.6
set latch_track_pitch 0.7
set latch_x 6.0
set latch_pitch 1.5
set track_width 0.28
set compensation_main 7.3
set compensation_twin 6.5
set channel_margin 0.45
set column_pitch 0.7
set column_width 0.28
set column_first 1.4
set edge_margin 0.6

# select lines of the crossbar gates
set main_low_n selb
set main_low_p sel
set main_high_n sel
set main_high_p selb

set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out_dir

units microns
drc off
snap internal

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    global y_offset
    box values [snap $x1] [snap [expr {$y1 + $y_offset}]] [snap $x2] [snap [expr {$y2 + $y_offset}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Dummy gates are the hv PMOS cell with its diffusion and drain and source
# metal taken out, so that they keep the poly pitch of the end units without
# extracting as transistors.
proc dummy_gate {w l} {
    set name [string map {. p} "dummy_gate_${w}_${l}"]
    set device [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $l nf 1 guard 0 topc 1 botc 0]
    load $device
    select top cell
    set bbox [box values]
    flatten $name
    load $name

    # gate contact and channel
    box values {*}$bbox
    select area pc
    set head [select bbox]
    select clear
    box values {*}$bbox
    select area hvpfet
    set gate [select bbox]
    select clear

    # diffusion and strap metal out, poly across the channel
    box values {*}$bbox
    erase hvpfet
    erase hvpdiff
    erase hvpdc
    box values [lindex $bbox 0] [lindex $bbox 1] [lindex $bbox 2] [expr {[lindex $head 1] - 0.09}]
    erase metal1
    erase via1
    erase metal2
    erase labels
    box values {*}$gate
    paint poly
    return $name
}

# device cells, generated once for each size
array set device_cache {}
proc device {model w l args} {
    global device_cache
    set key [list $model $w $l {*}$args]
    if {![info exists device_cache($key)]} {
        set fingers 1
        if {$model eq "rppd"} {
            set cell [magic::gencell_makecell sg13g2::rppd w $w l $l guard 0 bar 0 {*}$args]
            set labels {R1 R2}
        } elseif {$model eq "dummy_gate"} {
            set cell [dummy_gate $w $l]
            set labels {G}
        } elseif {[dict exists $args nf] && [dict get $args nf] > 1} {
            set fingers [dict get $args nf]
            set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $l guard 0 {*}$args]
            set labels {}
            for {set i 0} {$i < $fingers} {incr i} {
                lappend labels G$i
            }
            for {set i 0} {$i < $fingers} {incr i} {
                lappend labels [expr {$i % 2 ? "S$i" : "D$i"}]
            }
        } else {
            set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 guard 0 {*}$args]
            set labels {D S G}
        }
        load $cell
        select top cell
        set bbox [box values]
        set terminals {}
        foreach name $labels {
            findlabel $name
            set b [box values]
            dict set terminals $name [list [lindex $b 0] [lindex $b 1]]
        }

        # The generator labels every diffusion strip but the last one.
        if {$fingers > 1} {
            lassign [dict get $terminals [lindex $labels end]] x1 y1
            lassign [dict get $terminals [lindex $labels end-1]] x0 y0
            dict set terminals [expr {$fingers % 2 ? "S$fingers" : "D$fingers"}] [list [expr {2 * $x1 - $x0}] $y1]
        }
        set device_cache($key) [list $cell $bbox $terminals]
        load slice
    }
    return $device_cache($key)
}

# A unit is {name device pins}, each pin a terminal, its net and the channel it
# runs to (up or down). Every row is planned before anything is drawn, because the
# height of each channel follows from the nets in it.

# Give a narrow lv device its gate via beside the poly contact, because the kit's
# gate via sits too close to its drain and source vias (M2.b).
proc mos_unit {name model w l gate drain source direction} {
    if {$direction eq "up"} {
        set options {topc 1 botc 0}
        set sd down
    } else {
        set options {topc 0 botc 1}
        set sd up
    }
    if {[string match sg13_lv_* $model] && $w < 0.8} {
        lappend options viagate 0
    }
    return [list $name [list $model $w $l {*}$options] [list G $gate $direction D $drain $sd S $source $sd]]
}

proc dummy_unit {name w l gate} {
    return [list $name [list dummy_gate $w $l] [list G $gate up]]
}

# a multi-finger hv PMOS, its drain on the outer strips
proc finger_unit {name w l fingers gate drain source} {
    set pins {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend pins G$i $gate up
    }
    for {set i 0} {$i <= $fingers} {incr i} {
        if {$i % 2} {
            lappend pins S$i $source down
        } else {
            lappend pins D$i $drain down
        }
    }
    return [list $name [list sg13_hv_pmos $w $l nf $fingers topc 1 botc 0] $pins]
}

proc resistor_unit {name w l top bottom} {
    return [list $name [list rppd $w $l] [list R1 $top up R2 $bottom down]]
}

# cross-quad pattern, ABBA over BAAB
proc quad_pattern {units row} {
    if {$units % 4 != 0} {
        error "pair units must be a multiple of four"
    }
    set pattern {}
    for {set i 0} {$i < $units / 4} {incr i} {
        if {$row == 0} {
            lappend pattern A B B A
        } else {
            lappend pattern B A A B
        }
    }
    return $pattern
}

proc quad_row {prefix row vin vref outa outb tail} {
    global pair_w pair_l pair_units
    set units [list [dummy_unit ${prefix}_dummy_l$row $pair_w $pair_l vddh]]
    set count(A) 0
    set count(B) 0
    foreach half [quad_pattern $pair_units $row] {
        incr count($half)
        set index [expr {$row * $pair_units / 2 + $count($half)}]
        if {$half eq "A"} {
            lappend units [mos_unit ${prefix}_a$index sg13_hv_pmos $pair_w $pair_l $vin $outa $tail up]
        } else {
            lappend units [mos_unit ${prefix}_b$index sg13_hv_pmos $pair_w $pair_l $vref $outb $tail up]
        }
    }
    lappend units [dummy_unit ${prefix}_dummy_r$row $pair_w $pair_l vddh]
    return $units
}

# preamp tails
set tail_units_list {}
foreach prefix {main twin} {
    lappend tail_units_list [finger_unit ${prefix}_tail [expr {$tail_w / $tail_units}] $tail_l $tail_units vbias tail_$prefix vddh]
}

# cross-quads, main left and twin right
set quad_span [expr {($pair_units + 2) * $hv_pitch}]
set quad_gap 1.6
set main_x [expr {($slice_width - 2 * $quad_span - $quad_gap) / 2 + $hv_pitch / 2}]
set twin_x [expr {$main_x + $quad_span + $quad_gap}]
set main_tail_x [expr {$main_x - $hv_pitch / 2 + $quad_span / 2}]
set twin_tail_x [expr {$twin_x - $hv_pitch / 2 + $quad_span / 2}]

# load segments, interdigitated in a common-centroid order
set load_nets {pre_m pre_p twin_m twin_p}
set load_order {}
for {set s 0} {$s < $load_segments} {incr s} {
    if {$s % 2 == 0} {
        lappend load_order {*}$load_nets
    } else {
        lappend load_order {*}[lreverse $load_nets]
    }
}
set segment_l [expr {$load_l / $load_segments}]
set load_units {}
array set seen {}
foreach net $load_nets {
    set seen($net) 0
}
foreach net $load_order {
    incr seen($net)
    set s $seen($net)
    if {$s == 1} {
        set first $net
    } else {
        set first ${net}_load[expr {$s - 1}]
    }
    if {$s == $load_segments} {
        set last vss
    } else {
        set last ${net}_load$s
    }
    # odd segments run top to bottom, even ones back up
    if {$s % 2 == 1} {
        lappend load_units [resistor_unit r_${net}_$s $load_w $segment_l $first $last]
    } else {
        lappend load_units [resistor_unit r_${net}_$s $load_w $segment_l $last $first]
    }
}
set load_x [expr {($slice_width - [llength $load_order] * $load_pitch) / 2 + $load_pitch / 2}]

# selector row, PMOS in their own well on the left
set select_row {}
lappend select_row [mos_unit sel_p2 sg13_lv_pmos $select_pw $select_pl $main_low_p ref_main tlo up]
lappend select_row [mos_unit sel_p8 sg13_lv_pmos $select_pw $select_pl $main_high_p ref_twin tlo up]
lappend select_row [mos_unit sel_p4 sg13_lv_pmos $select_pw $select_pl $main_high_p ref_main thi up]
lappend select_row [mos_unit sel_p6 sg13_lv_pmos $select_pw $select_pl $main_low_p ref_twin thi up]
set select_nmos {}
lappend select_nmos [mos_unit sel_n1 sg13_lv_nmos $select_nw $select_nl $main_low_n ref_main tlo up]
lappend select_nmos [mos_unit sel_n7 sg13_lv_nmos $select_nw $select_nl $main_high_n ref_twin tlo up]
lappend select_nmos [mos_unit sel_n3 sg13_lv_nmos $select_nw $select_nl $main_high_n ref_main thi up]
lappend select_nmos [mos_unit sel_n5 sg13_lv_nmos $select_nw $select_nl $main_low_n ref_twin thi up]

# StrongARM input pair, common-centroid
set sa_inputs {}
set input_pattern {}
for {set i 0} {$i < $sa_input_units / 2} {incr i} {
    lappend input_pattern A B B A
}
if {$sa_input_units % 2 == 1} {
    lappend input_pattern A B
}
set count(A) 0
set count(B) 0
foreach half $input_pattern {
    incr count($half)
    if {$half eq "A"} {
        lappend sa_inputs [mos_unit sa_ia$count(A) sg13_lv_pmos $sa_input_w $sa_input_l pre_m nodep sa_tail up]
    } else {
        lappend sa_inputs [mos_unit sa_ib$count(B) sg13_lv_pmos $sa_input_w $sa_input_l pre_p nodem sa_tail up]
    }
}

# cross-coupled pairs, PMOS above NMOS
set cross_pattern [lrange {A B B A A B B A} 0 [expr {2 * $sa_cross_units - 1}]]
set sa_cross_p {}
set sa_cross_n {}
set count(A) 0
set count(B) 0
foreach half $cross_pattern {
    incr count($half)
    if {$half eq "A"} {
        lappend sa_cross_p [mos_unit sa_pa$count(A) sg13_lv_pmos $sa_cross_pw $sa_cross_pl reset set nodep up]
        lappend sa_cross_n [mos_unit sa_na$count(A) sg13_lv_nmos $sa_cross_nw $sa_cross_nl reset set vss down]
    } else {
        lappend sa_cross_p [mos_unit sa_pb$count(B) sg13_lv_pmos $sa_cross_pw $sa_cross_pl set reset nodem up]
        lappend sa_cross_n [mos_unit sa_nb$count(B) sg13_lv_nmos $sa_cross_nw $sa_cross_nl set reset vss down]
    }
}

# tail and reset switches
set sa_tail_unit [mos_unit sa_tail sg13_lv_pmos $sa_tail_w $sa_tail_l stbb sa_tail vdd up]
set sa_resets {}
lappend sa_resets [mos_unit sa_rst_set sg13_lv_nmos $sa_reset_w $sa_reset_l stbb set vss down]
lappend sa_resets [mos_unit sa_rst_reset sg13_lv_nmos $sa_reset_w $sa_reset_l stbb reset vss down]
lappend sa_resets [mos_unit sa_rst_p sg13_lv_nmos $sa_reset_w $sa_reset_l stbb nodep vss down]
lappend sa_resets [mos_unit sa_rst_m sg13_lv_nmos $sa_reset_w $sa_reset_l stbb nodem vss down]

# SR latch, PMOS above NMOS
set sr_p {}
lappend sr_p [mos_unit sr_p2 sg13_lv_pmos $sr_pw $sr_pl db d sr_mid1 up]
lappend sr_p [mos_unit sr_p1 sg13_lv_pmos $sr_pw $sr_pl reset sr_mid1 vdd up]
lappend sr_p [mos_unit sr_p5 sg13_lv_pmos $sr_pw $sr_pl set sr_mid2 vdd up]
lappend sr_p [mos_unit sr_p6 sg13_lv_pmos $sr_pw $sr_pl d db sr_mid2 up]
set sr_n {}
lappend sr_n [mos_unit sr_n4 sg13_lv_nmos $sr_nw $sr_nl db d vss down]
lappend sr_n [mos_unit sr_n3 sg13_lv_nmos $sr_nw $sr_nl reset d vss down]
lappend sr_n [mos_unit sr_n7 sg13_lv_nmos $sr_nw $sr_nl set db vss down]
lappend sr_n [mos_unit sr_n8 sg13_lv_nmos $sr_nw $sr_nl d db vss down]

# start the cell
cellname create slice
load slice
set y_offset 0.0

# unit positions: a fixed pitch, or packed by bounding box
proc at_pitch {units x_start pitch} {
    set placed {}
    set x $x_start
    foreach unit $units {
        lappend placed [list $unit [snap $x]]
        set x [expr {$x + $pitch}]
    }
    return $placed
}

proc packed {units x_start gap} {
    set placed {}
    set x $x_start
    foreach unit $units {
        set bbox [lindex [device {*}[lindex $unit 1]] 1]
        set x [expr {$x - [lindex $bbox 0]}]
        lappend placed [list $unit [snap $x]]
        set x [expr {$x + [lindex $bbox 2] + $gap}]
    }
    return $placed
}

proc centered {units center gap} {
    set placed [packed $units 0.0 $gap]
    set last [lindex $placed end]
    set right [expr {[lindex $last 1] + [lindex [device {*}[lindex $last 0 1]] 1 2]}]
    set shift [expr {$center - $right / 2.0}]
    set moved {}
    foreach item $placed {
        lappend moved [list [lindex $item 0] [snap [expr {[lindex $item 1] + $shift}]]]
    }
    return $moved
}

proc channel_nets {placed direction} {
    set nets {}
    foreach item $placed {
        foreach {terminal net dir} [lindex $item 0 2] {
            if {$dir eq $direction && [lsearch -exact $nets $net] < 0} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# plan: walk down from y = 0
set cursor 0.0
proc take {height} {
    global cursor
    set top $cursor
    set cursor [expr {$cursor - $height}]
    return [list $top $cursor]
}

# tracks of a channel, nets of the order list first and nearest the row
proc plan_channel {nets side order} {
    global track_pitch channel_margin
    set sorted {}
    foreach net $order {
        if {[lsearch -exact $nets $net] >= 0} {
            lappend sorted $net
        }
    }
    foreach net $nets {
        if {[lsearch -exact $sorted $net] < 0} {
            lappend sorted $net
        }
    }
    set height [expr {[llength $sorted] * $track_pitch + 2 * $channel_margin}]
    lassign [take $height] top bottom
    set tracks {}
    set i 0
    foreach net $sorted {
        if {$side eq "above"} {
            set y [expr {$bottom + $channel_margin + ($i + 0.5) * $track_pitch}]
        } else {
            set y [expr {$top - $channel_margin - ($i + 0.5) * $track_pitch}]
        }
        dict set tracks $net [snap $y]
        incr i
    }
    return $tracks
}

set planned_rows {}
proc plan_row {name placed {order {}} {down_order {}} {down_extra {}}} {
    global planned_rows
    if {$down_order eq {}} {
        set down_order $order
    }
    set up [plan_channel [channel_nets $placed up] above $order]
    set top_extent 0.0
    set bottom_extent 0.0
    foreach item $placed {
        set bbox [lindex [device {*}[lindex $item 0 1]] 1]
        set top_extent [expr {max($top_extent, [lindex $bbox 3])}]
        set bottom_extent [expr {min($bottom_extent, [lindex $bbox 1])}]
    }
    lassign [take [expr {$top_extent - $bottom_extent}]] top bottom
    set y_row [snap [expr {$top - $top_extent}]]
    set down [plan_channel [concat [channel_nets $placed down] $down_extra] below $down_order]
    lappend planned_rows [list $name $placed $y_row $up $down]
    return [list $top $bottom]
}

set straps {}
proc plan_strap {net width} {
    global straps
    lassign [take [expr {$width + 0.5}]] top bottom
    set y [snap [expr {$top - 0.25 - $width / 2.0}]]
    lappend straps [list $net $y $width]
}

set taps {}
proc plan_tap {net kind x1 x2 height} {
    global taps
    lassign [take [expr {$height + 0.8}]] top bottom
    set y [snap [expr {($top + $bottom) / 2.0}]]
    lappend taps [list $net $kind $x1 $x2 $y $height]
    return $y
}

# top straps
take 0.1
plan_strap vddh 1.0
plan_strap vbias 0.4
plan_strap vhold 0.4
take 0.6

# guard ring top side
set ring_width 0.6
set ring_x1 $edge_margin
set ring_x2 [expr {$slice_width - $edge_margin}]
set ring_top [lindex [take $ring_width] 0]
take 1.4

# preamp well, its tap and the preamp rows
set hv_well_top $cursor
set hv_well_x1 [expr {$ring_x1 + $ring_width + 1.4}]
set hv_well_x2 [expr {$ring_x2 - $ring_width - 1.4}]
take 0.3
plan_tap vddh hvntap [expr {$hv_well_x1 + 0.7}] [expr {$hv_well_x2 - 0.7}] 0.6
plan_row tail [concat \
    [at_pitch [lrange $tail_units_list 0 0] $main_tail_x 0] \
    [at_pitch [lrange $tail_units_list 1 1] $twin_tail_x 0]] \
    {vbias vddh tail_main tail_twin}
plan_row quad0 [concat \
    [at_pitch [quad_row main 0 vhold ref_main pre_m pre_p tail_main] $main_x $hv_pitch] \
    [at_pitch [quad_row twin 0 vhold ref_twin twin_m twin_p tail_twin] $twin_x $hv_pitch]] \
    {ref_main ref_twin vhold vddh} \
    {vddh tail_main tail_twin pre_m pre_p vhold twin_p twin_m} vhold
plan_row quad1 [concat \
    [at_pitch [quad_row main 1 vhold ref_main pre_m pre_p tail_main] $main_x $hv_pitch] \
    [at_pitch [quad_row twin 1 vhold ref_twin twin_m twin_p tail_twin] $twin_x $hv_pitch]] \
    {ref_twin ref_main vhold vddh} \
    {vddh tail_twin tail_main pre_m pre_p vhold twin_p twin_m} vhold
plan_tap vddh hvntap [expr {$hv_well_x1 + 0.7}] [expr {$hv_well_x2 - 0.7}] 0.6
take 0.3
set hv_well_bottom $cursor

# guard ring bottom side
take 1.4
set ring_bottom [lindex [take $ring_width] 1]
take 0.6

# loads
plan_row loads [at_pitch $load_units $load_x $load_pitch] $load_nets
take 0.6

# latch well, its tap and the PMOS row
set track_pitch $latch_track_pitch
set lv_well_top $cursor
take 0.3
plan_tap vdd ntap 1.6 [expr {$slice_width - 1.6}] 0.6
# Set and reset take turns nearest each row and sit on either side of the
# nodep and nodem or d and db tracks, so that both carry the same wire load.
set prow_up_order {set db d reset stbb pre_m pre_p}
set prow_down_order {set nodep nodem reset vdd d db}
set nrow_up_order {reset nodem nodep set vss d db}
set nrow_down_order {reset d db set stbb}
set cross_x [expr {$latch_x + [llength $sr_p] * $latch_pitch}]
set rest_x [expr {$cross_x + [llength $sa_cross_p] * $latch_pitch}]
set cross_center [expr {$cross_x + ([llength $sa_cross_p] - 1) * $latch_pitch / 2.0}]
plan_row prow [concat \
    [at_pitch $sr_p $latch_x $latch_pitch] \
    [at_pitch $sa_cross_p $cross_x $latch_pitch] \
    [packed [list {*}$sa_inputs $sa_tail_unit] $rest_x $lv_gap]] $prow_up_order $prow_down_order
set lv_well_bottom [expr {[lindex $planned_rows end 2] + [lindex [device {*}[lindex $sa_tail_unit 1]] 1 1] - 0.3}]

# NMOS row and the substrate tap
plan_row nrow [concat \
    [at_pitch $sr_n $latch_x $latch_pitch] \
    [at_pitch $sa_cross_n $cross_x $latch_pitch] \
    [at_pitch $sa_resets [expr {$rest_x + 0.4}] $latch_pitch]] $nrow_up_order $nrow_down_order
plan_tap vss ptap 1.6 [expr {$slice_width - 1.6}] 0.6
take 1.0

# selector with its own well and tap
set select_placed [packed $select_row 1.6 $lv_gap]
set select_well_x2 [expr {[lindex $select_placed end 1] + [lindex [device {*}[lindex $select_row end 1]] 1 2] + 0.3}]
set select_placed [concat $select_placed [packed $select_nmos [expr {$select_well_x2 + 1.0}] $lv_gap]]
set select_well_top $cursor
take 0.3
plan_tap vdd ntap 1.6 [expr {$select_well_x2 - 0.7}] 0.6
plan_row select $select_placed {sel selb ref_main ref_twin}
set select_well_bottom [expr {[lindex $planned_rows end 2] + [lindex [device {*}[lindex $select_row 0 1]] 1 1] - 0.3}]
take 0.4

# bottom straps
plan_strap sel 0.4
plan_strap selb 0.4
plan_strap stb 0.4
plan_strap stbb 0.4
plan_strap vdd 1.0
plan_strap vss 1.0
take 0.1

set slice_height [snap [expr {-$cursor}]]
set y_offset $slice_height
puts "slice: width $slice_width um, height $slice_height um"

# draw the rows and record where each net meets a track
set track_spans {}
proc extend_track {key x} {
    global track_spans
    if {[dict exists $track_spans $key]} {
        lassign [dict get $track_spans $key] x1 x2
        dict set track_spans $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set track_spans $key [list $x $x]
    }
}

set track_channels {}
set instance_count 0
foreach planned $planned_rows {
    lassign $planned name placed y_row up down
    foreach item $placed {
        lassign $item unit x
        lassign $unit unit_name spec pins
        lassign [device {*}$spec] cell bbox terminals
        box values $x [snap [expr {$y_row + $y_offset}]] $x [snap [expr {$y_row + $y_offset}]]
        set instance [getcell $cell child 0 0]
        identify $unit_name
        incr instance_count
        foreach {terminal net dir} $pins {
            lassign [dict get $terminals $terminal] tx ty
            set px [expr {$x + $tx}]
            set py [expr {$y_row + $ty}]
            if {$terminal eq "G" && [lsearch -exact $spec viagate] >= 0} {
                set step [expr {$dir eq "up" ? 0.3 : -0.3}]
                if {$step > 0} {
                    rect metal1 [expr {$px - 0.15}] [expr {$py - 0.1}] [expr {$px + 0.15}] [expr {$py + $step + 0.15}]
                } else {
                    rect metal1 [expr {$px - 0.15}] [expr {$py + $step - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.1}]
                }
                set py [expr {$py + $step}]
                square via1 $px $py 0.1
            }
            if {$dir eq "up"} {
                set ty_track [dict get $up $net]
                rect metal2 [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {$ty_track + 0.15}]
            } else {
                set ty_track [dict get $down $net]
                rect metal2 [expr {$px - 0.1}] [expr {$ty_track - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
            }
            square via2 $px $ty_track 0.1
            extend_track [list $net $ty_track] $px
            dict set track_channels [list $net $ty_track] [list $name $dir]
        }
    }
}
puts "placed $instance_count devices"

# Run a vhold track beside pre_p and twin_p below each quad row, because the
# vhold gates already couple to pre_m and twin_m inside the A units.
foreach planned $planned_rows {
    lassign $planned name placed y_row up down
    if {[dict exists $down vhold]} {
        set y [dict get $down vhold]
        extend_track [list vhold $y] [expr {$slice_width / 2.0 - $compensation_main}]
        extend_track [list vhold $y] [expr {$slice_width / 2.0 + $compensation_twin}]
        dict set track_channels [list vhold $y] [list $name down]
    }
}

# guard ring between the preamp and the latch
proc ring {x1 y1 x2 y2 width} {
    set inset 0.12
    foreach side [list \
        [list $x1 [expr {$y1 - $width}] $x2 $y1] \
        [list $x1 $y2 $x2 [expr {$y2 + $width}]] \
        [list $x1 $y2 [expr {$x1 + $width}] $y1] \
        [list [expr {$x2 - $width}] $y2 $x2 $y1]] {
        lassign $side a b c d
        rect psd $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach side [list \
        [list $x1 [expr {$y1 - $width}] $x2 $y1] \
        [list $x1 $y2 $x2 [expr {$y2 + $width}]] \
        [list $x1 $y2 [expr {$x1 + $width}] $y1] \
        [list [expr {$x2 - $width}] $y2 $x2 $y1]] {
        lassign $side a b c d
        rect psc [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
}
ring $ring_x1 $ring_top $ring_x2 $ring_bottom $ring_width
lappend taps [list vss ring $ring_x1 $ring_x2 [expr {$ring_top - $ring_width / 2.0}] $ring_width]
lappend taps [list vss ring $ring_x1 $ring_x2 [expr {$ring_bottom + $ring_width / 2.0}] $ring_width]

# wells
rect nwell $hv_well_x1 $hv_well_bottom $hv_well_x2 $hv_well_top
rect nwell 1.0 $lv_well_bottom [expr {$slice_width - 1.0}] $lv_well_top
rect nwell 1.0 $select_well_bottom $select_well_x2 $select_well_top

# taps
foreach tap $taps {
    lassign $tap net kind x1 x2 y height
    if {$kind eq "ring"} {
        continue
    }
    set y1 [expr {$y - $height / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    switch $kind {
        hvntap {set diffusion hvnsd; set contact hvnsc}
        ntap {set diffusion nsd; set contact nsc}
        ptap {set diffusion psd; set contact psc}
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# straps across the slice
foreach strap $straps {
    lassign $strap net y width
    rect metal3 0 [expr {$y - $width / 2.0}] $slice_width [expr {$y + $width / 2.0}]
}

# columns: every net found in more than one place gets a vertical on Metal4
set places {}
dict for {key span} $track_spans {
    lassign $key net y
    dict lappend places $net [list track $y [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]]
}
foreach strap $straps {
    lassign $strap net y width
    dict lappend places $net [list strap $y {}]
}
foreach tap $taps {
    lassign $tap net kind x1 x2 y height
    dict lappend places $net [list tap $y [expr {($x1 + $x2) / 2.0}]]
}
set edge_ports {tlo thi}

# The tap columns stay clear of pre_m and pre_p, and the vss column is placed
# where set and reset extract equal capacitance.
set column_hints [dict create \
    pre_m [expr {$main_x + ($pair_units + 1) * $hv_pitch / 2.0 - $column_pitch}] \
    pre_p [expr {$main_x + ($pair_units + 1) * $hv_pitch / 2.0 + $column_pitch}] \
    twin_m [expr {$twin_x + ($pair_units + 1) * $hv_pitch / 2.0 - $column_pitch}] \
    twin_p [expr {$twin_x + ($pair_units + 1) * $hv_pitch / 2.0 + $column_pitch}] \
    set [expr {$cross_x - $latch_pitch / 2.0}] \
    reset [expr {$rest_x - $latch_pitch / 2.0}] \
    vhold [expr {$slice_width / 2.0}] \
    ref_main 4.2 \
    ref_twin [expr {$slice_width - 4.2}] \
    vss 18.95 \
    nodep 21.7 \
    nodem 22.4 \
    vdd 2.4]

set free_columns {}
for {set x $column_first} {$x <= $slice_width - $column_first} {set x [expr {$x + $column_pitch}]} {
    lappend free_columns [snap $x]
}

proc take_column {preferred {low -1e9} {high 1e9}} {
    global free_columns column_pitch
    set best {}
    foreach x $free_columns {
        if {$x < $low || $x > $high} {
            continue
        }
        if {$best eq {} || abs($x - $preferred) < abs($best - $preferred)} {
            set best $x
        }
    }
    if {$best eq {}} {
        error "no free Metal4 column left"
    }
    set free_columns [lsearch -all -inline -not -exact $free_columns $best]
    return $best
}

# hinted columns are taken before the rest
dict for {net x} $column_hints {
    set kept {}
    foreach free $free_columns {
        if {abs($free - $x) >= $column_pitch} {
            lappend kept $free
        }
    }
    set free_columns $kept
}

set columns {}
set tap_columns {}
dict for {net list} $places {
    set edge [expr {[lsearch -exact $edge_ports $net] >= 0}]
    if {[llength $list] < 2 && !$edge} {
        continue
    }
    if {[dict exists $column_hints $net]} {
        set x [snap [dict get $column_hints $net]]
    } else {
        set sum 0.0
        set found 0
        foreach place $list {
            if {[lindex $place 2] ne {}} {
                set sum [expr {$sum + [lindex $place 2]}]
                incr found
            }
        }
        set preferred [expr {$found > 0 ? $sum / $found : $slice_width / 2.0}]
        set x [take_column $preferred]
    }
    set ys {}
    foreach place $list {
        lassign $place kind y
        lappend ys $y
        switch $kind {
            track {
                extend_track [list $net $y] $x
                square via3 $x $y 0.1
            }
            strap {
                square via3 $x $y 0.1
            }
            tap {
                set tap_x1 [lindex [lsearch -inline -index 4 [lsearch -all -inline -index 0 $taps $net] $y] 2]
                set tap_x2 [lindex [lsearch -inline -index 4 [lsearch -all -inline -index 0 $taps $net] $y] 3]
                if {$x < $tap_x1 + 0.3 || $x > $tap_x2 - 0.3} {
                    lappend tap_columns [list $net $y $tap_x1 $tap_x2]
                    continue
                }
                square metal2 $x $y 0.2
                square metal3 $x $y 0.2
                square via1 $x $y 0.1
                square via2 $x $y 0.1
                square via3 $x $y 0.1
            }
        }
    }
    if {$edge} {
        lappend ys [expr {-$slice_height}]
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {$edge} {
        set y1 [expr {-$slice_height}]
    }
    rect metal4 [expr {$x - $column_width / 2.0}] $y1 [expr {$x + $column_width / 2.0}] $y2
    dict set columns $net [list $x $y1 $y2]
    puts [format "column %-10s x %6.2f, y %7.2f to %7.2f" $net $x [expr {$y1 + $y_offset}] [expr {$y2 + $y_offset}]]
}

# a tap out of reach of its net's column gets its own column down to the strap
foreach item $tap_columns {
    lassign $item net y tap_x1 tap_x2
    set x [take_column [expr {($tap_x1 + $tap_x2) / 2.0}] [expr {$tap_x1 + 0.3}] [expr {$tap_x2 - 0.3}]]
    set strap_y [lindex [lsearch -inline -index 0 $straps $net] 1]
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via1 $x $y 0.1
    square via2 $x $y 0.1
    square via3 $x $y 0.1
    square via3 $x $strap_y 0.1
    rect metal4 [expr {$x - $column_width / 2.0}] [expr {min($y, $strap_y) - 0.15}] [expr {$x + $column_width / 2.0}] [expr {max($y, $strap_y) + 0.15}]
}

# Give the gate tracks of vhold and both taps one span in both quad rows, because
# their lengths set the coupling from vhold to ref_main and ref_twin.
foreach net {vhold ref_main ref_twin} {
    set keys {}
    set span {}
    foreach key [dict keys $track_spans] {
        lassign [dict get $track_channels $key] channel direction
        if {[lindex $key 0] ne $net || ![string match quad* $channel] || $direction ne "up"} {
            continue
        }
        lappend keys $key
        lassign [dict get $track_spans $key] x1 x2
        if {$span eq {}} {
            set span [list $x1 $x2]
        } else {
            set span [list [expr {min($x1, [lindex $span 0])}] [expr {max($x2, [lindex $span 1])}]]
        }
    }
    foreach key $keys {
        dict set track_spans $key $span
    }
}

# matched nets get tracks of equal span in every channel they share
set matched {{pre_p pre_m} {twin_p twin_m} {set reset} {nodep nodem} {d db} {sr_mid1 sr_mid2}}
foreach pair $matched {
    lassign $pair first second
    foreach key [dict keys $track_spans] {
        lassign $key net y
        if {$net ne $first} {
            continue
        }
        set channel [dict get $track_channels $key]
        foreach other [dict keys $track_spans] {
            if {[lindex $other 0] eq $second && [dict get $track_channels $other] eq $channel} {
                lassign [dict get $track_spans $key] a1 a2
                lassign [dict get $track_spans $other] b1 b2
                set span [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
                dict set track_spans $key $span
                dict set track_spans $other $span
            }
        }
    }
}

# tracks, drawn last to cover their columns
dict for {key span} $track_spans {
    lassign $key net y
    lassign $span x1 x2
    rect metal3 [expr {$x1 - 0.25}] [expr {$y - $track_width / 2.0}] [expr {$x2 + 0.25}] [expr {$y + $track_width / 2.0}]
}

# port labels on metal in this cell
set port_order {vhold tlo thi sel selb stb stbb vbias d vdd vddh vss}
set index 0
foreach net $port_order {
    incr index
    set strap [lsearch -inline -index 0 $straps $net]
    if {$strap ne {}} {
        lassign $strap net y width
        box values 0 [snap [expr {$y - $width / 2.0 + $y_offset}]] 1.0 [snap [expr {$y + $width / 2.0 + $y_offset}]]
        label $net c metal3
    } else {
        lassign [dict get $columns $net] x y1 y2
        set y_low [expr {$y1 + $y_offset}]
        box values [snap [expr {$x - $column_width / 2.0}]] [snap $y_low] [snap [expr {$x + $column_width / 2.0}]] [snap [expr {$y_low + 0.5}]]
        label $net c metal4
    }
    port make $index
}

# lengths across 32 slices
set array_length [expr {32 * $slice_width}]
puts "32 slices: vhold, sel, selb, stb and stbb straps are each $array_length um long"

# write
select top cell
cd $out_dir
save slice
writeall force
gds write slice.gds
puts "wrote $out_dir/slice.mag and slice.gds"
quit -noprompt
