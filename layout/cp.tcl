# Charge pump layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain cp.mag cp_*.mag cp.gds] {
    file delete $old
}
snap internal

# Geometry in um. Every row has the bottom of its diffusion at its own y0,
# gate tracks above the tallest device and source and drain tracks below.
set device_gap 1.1
set group_gap 2.6
set track_pitch 0.7
set column_pitch 0.9
set ring_margin 1.4
set row_gap 3.0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] \
        [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] \
        [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

# Draw one kit transistor in its own cell and remember its geometry.
# Contacts sit at the generator's finger pitch. Devices shorter than 0.185 um
# are drawn one finger a cell, because the generator puts every other gate
# contact of such fingers at the bottom.
proc device {name type w l nf} {
    global cells
    load $name
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    sky130::sky130_fd_pr__${type}_draw $parameters
    set gate [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt
        pfet_01v8 pfet pfet_01v8_lvt pfetlvt} $type]
    box values -100000 -100000 100000 100000
    select area $gate
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select area pc
    lassign [select bbox] p1 q1 p2 q2
    select clear
    set effective [expr {$nf > 1 && $l < 0.185 ? 0.185 : $l}]
    dict set cells $name [dict create w $w l $l nf $nf \
        pitch [expr {$effective + 0.29}] \
        cx [magic::i2u [expr {($x1 + $x2) / 2}]] bottom [magic::i2u $y1] \
        gate_y [expr {[magic::i2u [expr {$q2 - $y1}]] - 0.085}]]
    save $name
}

proc contact_x {name x index} {
    global cells
    set pitch [dict get $cells $name pitch]
    set nf [dict get $cells $name nf]
    return [expr {$x + ($index - $nf / 2.0) * $pitch}]
}

proc gate_x {name x index} {
    global cells
    set pitch [dict get $cells $name pitch]
    set nf [dict get $cells $name nf]
    return [expr {$x + ($index - ($nf - 1) / 2.0) * $pitch}]
}

proc half_span {name} {
    global cells
    if {$name eq "tap"} {
        return 0.3
    }
    return [expr {[dict get $cells $name nf] / 2.0 * [dict get $cells $name pitch]}]
}

# Place a device cell with the centre of its diffusion bottom at (x, y).
proc place {instance name x y} {
    global cells
    set cx [dict get $cells $name cx]
    set bottom [dict get $cells $name bottom]
    box 0 0 0 0
    getcell $name child 0 0 parent [um [expr {$x - $cx}]] [um [expr {$y - $bottom}]]
    identify $instance
    select clear
}

# Draw a tap strip with metal1 from y1 to y2
proc tap {kind x y1 y2} {
    set y [expr {($y1 + $y2) / 2}]
    set h [expr {$y2 - $y1}]
    box [um $x] [um $y] [um $x] [um $y]
    if {$kind eq "pmos"} {
        sky130::draw_contact 0 $h 0.12 0.08 0.17 nsd nsc li vert
    } else {
        sky130::draw_contact 0 $h 0.12 0.08 0.17 psd psc li vert
    }
    box [um [expr {$x - 0.085}]] [um [expr {$y1 + 0.1}]] \
        [um [expr {$x + 0.085}]] [um [expr {$y2 - 0.1}]]
    sky130::mcon_draw vert
}

# Draw the device cells (w is the width of one finger)
# Draw the cascodes with few wide fingers, because every finger is a device in
# the extracted netlist. Keep the steering switches narrow, because a wide
# finger's poly delays the switch edges and extraction adds no gate resistance.
puts "drawing device cells"
set cells [dict create]
device cp_up_source   pfet_01v8     66.2  0.5  1
device cp_up_ref      pfet_01v8     43.7  0.5  1
device cp_up_diode    pfet_01v8     6     0.5  1
device cp_start_pull  pfet_01v8     0.42  4    1
device cp_up_cascode  pfet_01v8_lvt 37.5  0.35 4
device cp_up_end      pfet_01v8_lvt 37.5  0.35 1
device cp_ref_cascode pfet_01v8_lvt 32.76 0.35 1
device cp_dio_cascode pfet_01v8_lvt 5     0.35 1
device cp_up_switch   pfet_01v8_lvt 10    0.35 6
device cp_vbpc_diode  pfet_01v8_lvt 6     1    1
device cp_amp_load    pfet_01v8_lvt 8     0.5  1
device cp_dn_source   nfet_01v8     21.26 0.5  1
device cp_dn_cascode  nfet_01v8     20    0.3  4
device cp_dn_end      nfet_01v8     20    0.3  1
device cp_dn_ref_casc nfet_01v8     20    0.3  1
device cp_dn_switch   nfet_01v8_lvt 6     0.15 1
device cp_weak_diode  nfet_01v8     1     2    1
device cp_vbpc_sink   nfet_01v8     2     0.5  1
device cp_start_sense nfet_01v8     4     0.5  1
device cp_start_vbpc  nfet_01v8     0.42  1    1
device cp_start_ibias nfet_01v8     1     0.5  1
device cp_amp_tail    nfet_01v8     6.4   0.5  1
device cp_amp_input   nfet_01v8     8     1    1
device cp_amp_fold    nfet_01v8     4     1    1

load cp

# Rows, top to bottom
# Each entry is instance, cell, gate, source and drain. A gap parts two
# groups, and a tap strip keeps every diffusion within the 15 um of a tap that
# the latch-up rules ask. A row placed beside another sits between that row's
# gate and source tracks, whose wires pass above and below it to the columns.
# The sources sit around their references with shorted dummies at both ends,
# and each cascode is split in halves around the cascodes of the references.
# The steering switches sit at the right-hand end next to the out and dummy
# columns, and su and sd take the first track below their rows to stay short.
set rows {
    pmos below {
        DU1 cp_up_source vdd vdd vdd
        MPS0 cp_up_source ibias vdd pu1
        MPS1 cp_up_source ibias vdd pu1
        MPS2 cp_up_source ibias vdd pu1
        tap
        MPD cp_up_diode ibias vdd pd1
        MPR cp_up_ref ibias vdd pr1
        MPB cp_up_diode ibias vdd nbiasc
        tap
        MPS3 cp_up_source ibias vdd pu1
        MPS4 cp_up_source ibias vdd pu1
        MPS5 cp_up_source ibias vdd pu1
        DU2 cp_up_source vdd vdd vdd
        gap
        MSTP cp_start_pull vss vdd start
    }
    nmos beside {
        DD1 cp_dn_source vss vss vss
        MNS0 cp_dn_source nbias vss dacin
        MNS1 cp_dn_source nbias vss dacin
        MNS2 cp_dn_source nbias vss dacin
        MNS3 cp_dn_source nbias vss dacin
        MND cp_dn_source nbias vss nd1
        MNS4 cp_dn_source nbias vss dacin
        MNS5 cp_dn_source nbias vss dacin
        MNS6 cp_dn_source nbias vss dacin
        MNS7 cp_dn_source nbias vss dacin
        DD2 cp_dn_source vss vss vss
    }
    pmos below {
        MPCD cp_vbpc_diode vbpc vdd vbpc
        MPLU cp_amp_load au vdd au
        MPMU cp_amp_load au vdd af
        MPMR cp_amp_load ar vdd vgc
        MPLR cp_amp_load ar vdd ar
        gap
        DC1 cp_up_end vdd vdd vdd
        MPC_A cp_up_cascode vgc pu1 su
        MPRC cp_ref_cascode vbpc pr1 nbias
        tap
        MPDC cp_dio_cascode vbpc pd1 ibias
        MPC_B cp_up_cascode vgc pu1 su
        DC2 cp_up_end vdd vdd vdd
        gap
        MPY cp_up_switch up su dummy
        tap
        MPO cp_up_switch upb su out
    }
    nmos below {
        MNCD cp_weak_diode nbiasc vss nbiasc
        MNB_A cp_vbpc_sink nbias vss vbpc
        MNB_B cp_vbpc_sink nbias vss vbpc
        MSTN cp_start_sense nbias vss start
        MSTB cp_start_vbpc start vss vbpc
        MSTI cp_start_ibias start vss ibias
        tap
        MNIT cp_amp_tail nbias vss at
        MNIU cp_amp_input pu1 at au
        MNIR cp_amp_input pd1 at ar
        MNLF cp_amp_fold af vss af
        MNMF cp_amp_fold af vss vgc
        gap
        DN1 cp_dn_end vss vss vss
        MNC_A cp_dn_cascode nbiasc dacin sd
        tap
        MNDC cp_dn_ref_casc nbiasc nd1 nbias
        tap
        MNC_B cp_dn_cascode nbiasc dacin sd
        DN2 cp_dn_end vss vss vss
        gap
        MNY_0 cp_dn_switch dnb sd dummy
        MNY_1 cp_dn_switch dnb sd dummy
        MNY_2 cp_dn_switch dnb sd dummy
        MNY_3 cp_dn_switch dnb sd dummy
        tap
        MNO_0 cp_dn_switch dn sd out
        MNO_1 cp_dn_switch dn sd out
        MNO_2 cp_dn_switch dn sd out
        MNO_3 cp_dn_switch dn sd out
    }
}
set ports {up upb dn dnb out dummy dacin nbias ibias vdd vss}
set first_tracks {su sd out dummy}
# The switch gates swing the whole supply on every edge, and a few fF from
# them onto a bias net (vgc, dacin) leaves a charge that calibration does not
# see. Their gate tracks come first, next to the devices, with the row's
# supply track beside them as a shield, and their columns sit between the
# two supply columns. An empty slot (-) parts each complementary pair, whose
# opposite swings would otherwise double the coupling between them and slow
# both edges.
set switch_gates {up upb dnb dn}
set first_columns {out dummy vdd up - upb dnb - dn vss}

# The nets of first that are in nets, in first's order, then the rest of nets
proc put_first {first nets} {
    set result [lmap net $first {expr {[lsearch $nets $net] >= 0 ? $net : [continue]}}]
    foreach net $nets {
        if {[lsearch $result $net] < 0} {lappend result $net}
    }
    return $result
}

# Lay out each row in x and list its tracks
puts "placing the rows"
set row_count 0
foreach {kind place devices} $rows {
    set x 0
    set previous ""
    set height 0
    set gate_nets {}
    set side_nets {}
    set placed {}
    set gap 0
    foreach entry [split [string trim $devices] \n] {
        set entry [string trim $entry]
        if {$entry eq "gap"} {
            set gap 1
            continue
        }
        lassign $entry instance name gate source drain
        if {$instance eq "tap"} {
            set name tap
        }
        set half [half_span $name]
        if {$previous eq ""} {
            set x $half
        } else {
            set x [expr {$x + [half_span $previous] + $half + ($gap ? $group_gap : $device_gap)}]
        }
        set gap 0
        lappend placed [list $instance $name $gate $source $drain $x]
        set previous $name
        if {$name eq "tap"} continue
        set height [expr {max($height, [dict get $cells $name w])}]
        if {[lsearch $gate_nets $gate] < 0} {lappend gate_nets $gate}
        foreach net [list $source $drain] {
            if {[lsearch $side_nets $net] < 0} {lappend side_nets $net}
        }
    }
    set switches [lmap net $switch_gates {expr {[lsearch $gate_nets $net] >= 0 ? $net : [continue]}}]
    if {[llength $switches] > 0} {
        lappend switches [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    }
    set row($row_count) [dict create kind $kind place $place placed $placed \
        height $height width [expr {$x + [half_span $previous]}] \
        gate_nets [put_first $switches $gate_nets] \
        side_nets [put_first $first_tracks $side_nets]]
    incr row_count
}

# Stack the rows
set top 0
set right_edge 0
for {set index 0} {$index < $row_count} {incr index} {
    set height [dict get $row($index) height]
    set gates [llength [dict get $row($index) gate_nets]]
    set sides [llength [dict get $row($index) side_nets]]
    set above [expr {0.9 + ($gates - 1) * $track_pitch + 1.3}]
    set below [expr {1.0 + ($sides - 1) * $track_pitch + 0.9}]
    set offset 0
    if {[dict get $row($index) place] eq "beside"} {
        set last $row([expr {$index - 1}])
        set offset [expr {[dict get $last ring_right] + $row_gap + $ring_margin + 0.6}]
        set middle [expr {[dict get $last y0] + [dict get $last height] / 2}]
        set y0 [expr {$middle - ($height + $above - $below) / 2}]
    } else {
        set y0 [expr {$top - $above - $height}]
    }
    set ring_bottom [expr {$y0 - $below}]
    dict set row($index) offset $offset
    dict set row($index) y0 $y0
    dict set row($index) ring_top [expr {$y0 + $height + $above}]
    dict set row($index) ring_bottom $ring_bottom
    dict set row($index) ring_left [expr {$offset - $ring_margin - 0.6}]
    dict set row($index) ring_right [expr {$offset + [dict get $row($index) width] + $ring_margin}]
    set right_edge [expr {max($right_edge, [dict get $row($index) ring_right])}]
    if {[dict get $row($index) place] ne "beside"} {
        set top [expr {$ring_bottom - $row_gap}]
    }
}

proc gate_track {index net} {
    global row track_pitch
    set y0 [dict get $row($index) y0]
    set height [dict get $row($index) height]
    set position [lsearch [dict get $row($index) gate_nets] $net]
    return [expr {$y0 + $height + 1.3 + $position * $track_pitch}]
}

proc side_track {index net} {
    global row track_pitch
    set y0 [dict get $row($index) y0]
    set position [lsearch [dict get $row($index) side_nets] $net]
    return [expr {$y0 - 1.0 - $position * $track_pitch}]
}

# Place and wire the devices
# Contacts alternate source and drain from the left. Every finger's gate
# contact is on top, joined by one metal1 bar with one strip up to its track.
puts "wiring the devices"
for {set index 0} {$index < $row_count} {incr index} {
    set y0 [dict get $row($index) y0]
    set kind [dict get $row($index) kind]
    set supply [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    foreach entry [dict get $row($index) placed] {
        lassign $entry instance name gate source drain x
        set x [expr {$x + [dict get $row($index) offset]}]
        if {$instance eq "tap"} {
            set y [side_track $index $supply]
            tap $kind $x $y0 [expr {$y0 + [dict get $row($index) height]}]
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y0 + 0.5}]
            via1 $x $y
            lappend reach($index,side,$supply) $x
            continue
        }
        place $instance $name $x $y0
        set w [dict get $cells $name w]
        set nf [dict get $cells $name nf]
        for {set contact 0} {$contact <= $nf} {incr contact} {
            set net [expr {$contact % 2 ? $drain : $source}]
            set cx [contact_x $name $x $contact]
            set y [side_track $index $net]
            rect m1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] [expr {$y0 + $w / 2.0}]
            via1 $cx $y
            lappend reach($index,side,$net) $cx
        }
        set bar [expr {$y0 + [dict get $cells $name gate_y]}]
        rect m1 [expr {[gate_x $name $x 0] - 0.145}] [expr {$bar - 0.115}] \
            [expr {[gate_x $name $x [expr {$nf - 1}]] + 0.145}] [expr {$bar + 0.115}]
        set gx [gate_x $name $x [expr {$nf / 2}]]
        set y [gate_track $index $gate]
        rect m1 [expr {$gx - 0.115}] [expr {$bar - 0.115}] [expr {$gx + 0.115}] $y
        via1 $gx $y
        lappend reach($index,gate,$gate) $gx
    }
}

# Give a column to every port and to every net on more than one track
set track_sets {}
foreach key [array names reach] {
    lassign [split $key ,] index side net
    dict lappend track_sets $net $key
}
set columns {}
foreach net [concat $first_columns $ports [lsort [dict keys $track_sets]]] {
    if {$net eq "-"} {
        lappend columns $net
        continue
    }
    if {[lsearch $columns $net] >= 0} continue
    if {[lsearch $ports $net] >= 0 || [llength [dict get $track_sets $net]] > 1} {
        lappend columns $net
    }
}
proc column_x {net} {
    global columns right_edge column_pitch
    return [expr {$right_edge + 1.5 + [lsearch $columns $net] * $column_pitch}]
}

# Draw the tracks
# The supply track of each row runs across the whole ring and ties both of
# its sides, so the ring is the body contact for the row.
puts "drawing the tracks and rings"
foreach key [array names reach] {
    lassign [split $key ,] index side net
    set xs [lsort -real $reach($key)]
    set x1 [expr {[lindex $xs 0] - 0.13}]
    set x2 [expr {[lindex $xs end] + 0.13}]
    set kind [dict get $row($index) kind]
    set supply [expr {$side eq "side" && (($kind eq "pmos" && $net eq "vdd") || \
        ($kind eq "nmos" && $net eq "vss"))}]
    set y [expr {$side eq "gate" ? [gate_track $index $net] : [side_track $index $net]}]
    set ring_left [dict get $row($index) ring_left]
    set ring_right [dict get $row($index) ring_right]
    if {$supply} {
        set x1 [expr {$ring_left - 0.13}]
        set x2 [expr {max($x2, $ring_right + 0.13)}]
        via1 $ring_left $y
        via1 $ring_right $y
    }
    if {[lsearch $columns $net] >= 0} {
        set cx [column_x $net]
        set x2 [expr {$cx + 0.14}]
        via2 $cx $y
        lappend column_y($net) $y
    }
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Draw the tap rings and the n-well
for {set index 0} {$index < $row_count} {incr index} {
    set kind [dict get $row($index) kind]
    set ring_top [dict get $row($index) ring_top]
    set ring_bottom [dict get $row($index) ring_bottom]
    set ring_left [dict get $row($index) ring_left]
    set ring_right [dict get $row($index) ring_right]
    set cx [expr {($ring_left + $ring_right) / 2}]
    set cy [expr {($ring_top + $ring_bottom) / 2}]
    box [um $cx] [um $cy] [um $cx] [um $cy]
    if {$kind eq "pmos"} {
        set style {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        rect nwell [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] \
            [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
        box [um $cx] [um $cy] [um $cx] [um $cy]
    } else {
        set style {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
        [dict merge $sky130::ruleset $style {full_metal 1 viagl 100 viagr 100}]
}

# Draw the columns and label the ports
puts "drawing the columns and ports"
set bottom [dict get $row([expr {$row_count - 1}]) ring_bottom]
set pin_y [expr {$bottom - 1.0}]
foreach net $columns {
    if {$net eq "-"} continue
    set x [column_x $net]
    set ys [lsort -real $column_y($net)]
    set y1 [expr {[lindex $ys 0] - 0.2}]
    set y2 [expr {[lindex $ys end] + 0.2}]
    set index [lsearch $ports $net]
    if {$index >= 0} {
        set y1 $pin_y
    }
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    if {$index >= 0} {
        box [um [expr {$x - 0.2}]] [um $pin_y] [um [expr {$x + 0.2}]] [um [expr {$pin_y + 0.4}]]
        label $net c m3
        port make [expr {$index + 1}]
        port use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
    }
}

# Write the views
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cp is %.2f x %.2f um" [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
drc catchup
drc count total
save cp
gds write cp
puts "wrote $out/cp.mag and cp.gds"
quit -noprompt
