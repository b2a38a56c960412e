# Trim DAC layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain trim_dac*.mag trim_dac.gds] {
    file delete $old
}
snap internal

# Geometry in um. The upper row has the top of its diffusion at y = 0 and its
# gates on a metal1 bar above; the lower row is its mirror image below the
# track channel, with its gate bar at the bottom.
set slot 2.4
set switch_pitch 1.2
set row_bottom -3.3
set track_pitch 0.7
set tracks {vss b4 b3 b2 b1 b0 bh bhm dacin}
set top_edge 2.0
set nbias_x -1.6

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw one kit transistor in its own cell and remember its geometry
proc device {name w l gate} {
    global cells
    load $name
    set contacts [expr {$gate eq "top"}]
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l nf 1 guard 0 topc $contacts botc [expr {1 - $contacts}]]]
    sky130::sky130_fd_pr__nfet_01v8_draw $parameters
    box values -100000 -100000 100000 100000
    select area nfet
    lassign [select bbox] x1 y1 x2 y2
    select clear
    dict set cells $name [dict create w $w pitch [expr {$l + 0.29}] \
        cx [magic::i2u [expr {($x1 + $x2) / 2}]] top [magic::i2u $y2]]
    save $name
}

# Place a device cell with the centre of its diffusion top at (x, y)
proc place {instance name x y} {
    global cells
    set cx [dict get $cells $name cx]
    set top [dict get $cells $name top]
    box 0 0 0 0
    getcell $name child 0 0 parent [um [expr {$x - $cx}]] [um [expr {$y - $top}]]
    identify $instance
    select clear
}

# Source is contact 0 on the left, drain contact 1 on the right
proc contact_x {name x index} {
    global cells
    return [expr {$x + ($index - 0.5) * [dict get $cells $name pitch]}]
}

proc track_y {net} {
    global tracks track_pitch row_bottom
    return [expr {$row_bottom - (1 + [lsearch $tracks $net]) * $track_pitch}]
}

proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] \
        [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

# Run a metal1 strip from a source or drain contact to its net's track
proc drop {name x y index net} {
    global cells reach
    set cx [contact_x $name $x $index]
    set track [track_y $net]
    set w [dict get $cells $name w]
    rect m1 [expr {$cx - 0.115}] [expr {$y - $w / 2.0}] [expr {$cx + 0.115}] $track
    via1 $cx $track
    lappend reach($net) $cx
}

# Tie a dummy's gate contact to its source and drain
proc tie {name x y} {
    rect m1 [expr {[contact_x $name $x 0] - 0.115}] [expr {$y - 0.115}] \
        [expr {[contact_x $name $x 1] + 0.115}] [expr {$y + 0.115}]
}

proc pin {name layer index use x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name c $layer
    port make $index
    port use $use
}

# Draw the device cells
puts "drawing device cells"
set cells [dict create]
device trim_dac_unit_up 2.62 1.5 top
device trim_dac_unit_down 2.62 1.5 bottom
device trim_dac_switch2 2.0 0.15 top
device trim_dac_switch1 1.0 0.15 top
device trim_dac_switch_half 0.5 0.15 top

load trim_dac
set unit_w [dict get $cells trim_dac_unit_up w]
set lower_top [expr {[track_y dacin] - 0.8}]

# Lay out the two rows
# Each row is mirrored about the same centre line, so every bit has its
# centroid on it. The upper row holds bit 0 in the centre, the lower row the
# two series units of the half bit either side of the centre.
puts "placing the unit rows"
set upper_side {b1 b4 b3 b4 b2 b4 b3 b4}
set lower_side {bh b4 b3 b4 b2 b4 b3 b4}
set upper [list vss vss]
foreach net [lreverse $upper_side] {
    lappend upper vss $net
}
lappend upper vss b0
foreach net $upper_side {
    lappend upper vss $net
}
lappend upper vss vss
set lower [list vss vss]
foreach net [lreverse $lower_side] {
    lappend lower {*}[expr {$net eq "bh" ? {bhm bh} : [list vss $net]}]
}
foreach net $lower_side {
    lappend lower {*}[expr {$net eq "bh" ? {vss bhm} : [list vss $net]}]
}
lappend lower vss vss

# Place the upper row, dummies at both ends
set count [expr {[llength $upper] / 2}]
set index 0
foreach {source drain} $upper {
    set x [expr {$index * $slot}]
    if {$index == 0 || $index == $count - 1} {
        place upper_$index trim_dac_unit_down $x 0
        tie trim_dac_unit_down $x [expr {-$unit_w - 0.275}]
        drop trim_dac_unit_down $x 0 0 vss
        drop trim_dac_unit_down $x 0 1 vss
    } else {
        place upper_$index trim_dac_unit_up $x 0
        drop trim_dac_unit_up $x 0 0 $source
        drop trim_dac_unit_up $x 0 1 $drain
        lappend upper_gates $x
    }
    incr index
}
set upper_end [expr {($count - 1) * $slot}]

# Place the lower row, offset by half a slot so that its strips pass
# between those of the upper row
set count [expr {[llength $lower] / 2}]
set index 0
foreach {source drain} $lower {
    set x [expr {($index + 0.5) * $slot}]
    if {$index == 0 || $index == $count - 1} {
        place lower_$index trim_dac_unit_up $x $lower_top
        tie trim_dac_unit_up $x [expr {$lower_top + 0.275}]
        drop trim_dac_unit_up $x $lower_top 0 vss
        drop trim_dac_unit_up $x $lower_top 1 vss
    } else {
        place lower_$index trim_dac_unit_down $x $lower_top
        drop trim_dac_unit_down $x $lower_top 0 $source
        drop trim_dac_unit_down $x $lower_top 1 $drain
        lappend lower_gates $x
    }
    incr index
}

# Join the unit gates on the nbias bars
set lower_bar [expr {$lower_top - $unit_w - 0.275}]
rect m1 [expr {$nbias_x - 0.115}] 0.16 [expr {[lindex $upper_gates end] + 0.23}] 0.39
rect m1 [expr {$nbias_x - 0.115}] [expr {$lower_bar - 0.115}] \
    [expr {[lindex $lower_gates end] + 0.23}] [expr {$lower_bar + 0.115}]
rect m1 [expr {$nbias_x - 0.115}] [expr {$lower_bar - 0.115}] [expr {$nbias_x + 0.115}] $top_edge

# Place the switches
# Wide switches are split into 2 um pieces in parallel, so that no device
# reaches into the track channel.
puts "placing the switches"
set switches {
    MW4A trim_dac_switch2     b4 trim4
    MW4B trim_dac_switch2     b4 trim4
    MW4C trim_dac_switch2     b4 trim4
    MW4D trim_dac_switch2     b4 trim4
    MW3A trim_dac_switch2     b3 trim3
    MW3B trim_dac_switch2     b3 trim3
    MW2  trim_dac_switch2     b2 trim2
    MW1  trim_dac_switch1     b1 trim1
    MW0  trim_dac_switch_half b0 trim0
    MWH  trim_dac_switch_half bh trim_half
}
set switch_x0 [expr {$upper_end + 1.8}]
set index 0
foreach {device name net gate} $switches {
    set x [expr {$switch_x0 + $index * $switch_pitch}]
    place $device $name $x 0
    drop $name $x 0 0 dacin
    drop $name $x 0 1 $net
    lappend gate_at($gate) $x
    incr index
}
set switch_end [expr {$switch_x0 + ($index - 1) * $switch_pitch}]

# Bring each trim gate up to the top edge
set trim_pins {}
foreach gate {trim4 trim3 trim2 trim1 trim0 trim_half} {
    set xs $gate_at($gate)
    set x [lindex $xs 0]
    rect m1 [expr {$x - 0.145}] 0.16 [expr {[lindex $xs end] + 0.145}] 0.39
    rect m1 [expr {$x - 0.115}] 0.16 [expr {$x + 0.115}] $top_edge
    lappend trim_pins $gate $x
}

# Draw the substrate ring
puts "drawing the tap ring and tracks"
set ring_left -2.4
set ring_right [expr {$switch_end + 1.4}]
set ring_top 1.3
set ring_bottom [expr {$lower_bar - 0.7}]
box [um [expr {($ring_left + $ring_right) / 2}]] [um [expr {($ring_top + $ring_bottom) / 2}]] \
    [um [expr {($ring_left + $ring_right) / 2}]] [um [expr {($ring_top + $ring_bottom) / 2}]]
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc \
        sub_type psub full_metal 1 viagl 100 viagr 100}]

# Draw the metal2 tracks
set left_edge [expr {$ring_left - 0.6}]
set right_edge [expr {$ring_right + 0.6}]
foreach net $tracks {
    set xs [lsort -real $reach($net)]
    set x1 [expr {[lindex $xs 0] - 0.13}]
    set x2 [expr {[lindex $xs end] + 0.13}]
    if {$net eq "vss"} {
        set x1 $left_edge
        set x2 $ring_right
    } elseif {$net eq "dacin"} {
        set x2 $right_edge
    }
    set y [track_y $net]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
via1 $ring_left [track_y vss]
via1 $ring_right [track_y vss]

# Label the ports
# vdd has no device in the schematic. It is drawn as a floating metal2 rail
# below the ring so that the level above can run its supply through.
puts "labelling the ports"
set index 1
foreach {gate x} $trim_pins {
    pin $gate m1 $index signal [expr {$x - 0.115}] [expr {$top_edge - 0.3}] \
        [expr {$x + 0.115}] $top_edge
    incr index
}
set y [track_y dacin]
pin dacin m2 7 signal [expr {$right_edge - 0.3}] [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
pin nbias m1 8 signal [expr {$nbias_x - 0.115}] [expr {$top_edge - 0.3}] \
    [expr {$nbias_x + 0.115}] $top_edge
set y [expr {$ring_bottom - 0.8}]
pin vdd m2 9 power $left_edge [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
set y [track_y vss]
pin vss m2 10 ground $left_edge [expr {$y - 0.15}] [expr {$left_edge + 0.3}] [expr {$y + 0.15}]

# Write the views
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "trim_dac is %.2f x %.2f um" [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
drc catchup
drc count total
save trim_dac
gds write trim_dac
puts "wrote $out/trim_dac.mag and trim_dac.gds"
quit -noprompt
