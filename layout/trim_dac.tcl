# Trim DAC layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain trim_dac*.mag trim_dac.gds] {
    file delete $old
}
snap internal

# Geometry in um. Every device has the top of its diffusion at y = 0, so the
# gate contacts of one row line up on one metal1 bar.
set slot 2.6
set switch_x0 33.4
set switch_pitch 1.2
set row_bottom -4.0
set track_pitch 0.7
set tracks {vss b4 b3 b2 b1 b0 bh dacin}
set top_edge 2.0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Draw one kit transistor in its own cell and remember its gate box.
# Contact and gate offsets follow the generator's finger pitch, which is
# stretched to 0.185 um of gate for multi-finger devices shorter than that.
proc device {name w l nf gate} {
    global cells
    load $name
    set contacts [expr {$gate eq "top"}]
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l nf $nf guard 0 topc $contacts botc [expr {1 - $contacts}]]]
    sky130::sky130_fd_pr__nfet_01v8_draw $parameters
    box values -100000 -100000 100000 100000
    select area nfet
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set effective [expr {$nf > 1 && $l < 0.185 ? 0.185 : $l}]
    dict set cells $name [dict create w $w l $l nf $nf \
        pitch [expr {$effective + 0.29}] \
        cx [magic::i2u [expr {($x1 + $x2) / 2}]] top [magic::i2u $y2]]
    save $name
}

# Place a device cell with the centre of its diffusion top at (x, 0).
proc place {instance name x} {
    global cells
    set cx [dict get $cells $name cx]
    set top [dict get $cells $name top]
    box 0 0 0 0
    getcell $name child 0 0 parent [um [expr {$x - $cx}]] [um [expr {-$top}]]
    identify $instance
    select clear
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

proc track_y {net} {
    global tracks track_pitch row_bottom
    set first [expr {$row_bottom - $track_pitch}]
    return [expr {$first - [lsearch $tracks $net] * $track_pitch}]
}

proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] \
        [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

# Run a metal1 strip from a source or drain contact down to its net's track.
proc drop {name x index net} {
    global cells reach
    set cx [contact_x $name $x $index]
    set y [track_y $net]
    set w [dict get $cells $name w]
    rect m1 [expr {$cx - 0.115}] [expr {-$w / 2.0}] [expr {$cx + 0.115}] $y
    via1 $cx $y
    lappend reach($net) $cx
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
device trim_dac_unit16 3.06 0.5 2 top
device trim_dac_unit8 3.10 0.5 2 top
device trim_dac_unit4 3.14 0.5 1 top
device trim_dac_unit2 3.49 0.5 1 top
device trim_dac_unit1 1.90 0.5 1 top
device trim_dac_unit_half 1.06 0.5 1 top
device trim_dac_dummy 3.06 0.5 2 bottom
device trim_dac_switch4 4.0 0.15 1 top
device trim_dac_switch2 2.0 0.15 1 top
device trim_dac_switch1 1.0 0.15 1 top
device trim_dac_switch_half 0.5 0.15 1 top

load trim_dac

# Place the current sources
# MU4, MU3 and MU2 are split into mirror-image pieces, MU1 sits at the
# centre and MU0 and MUH flank it, one slot either side.
puts "placing the unit row"
set row {
    DL trim_dac_dummy     vss
    MU4 trim_dac_unit16   b4
    MU3 trim_dac_unit8    b3
    MU4 trim_dac_unit16   b4
    MU2 trim_dac_unit4    b2
    MU0 trim_dac_unit1    b0
    MU1 trim_dac_unit2    b1
    MUH trim_dac_unit_half bh
    MU2 trim_dac_unit4    b2
    MU4 trim_dac_unit16   b4
    MU3 trim_dac_unit8    b3
    MU4 trim_dac_unit16   b4
    DR trim_dac_dummy     vss
}
set index 0
set gates {}
foreach {device name net} $row {
    set x [expr {$index * $slot}]
    place ${device}_$index $name $x
    set nf [dict get $cells $name nf]
    for {set contact 0} {$contact <= $nf} {incr contact} {
        drop $name $x $contact [expr {$contact % 2 ? $net : "vss"}]
    }
    if {$net ne "vss"} {
        for {set finger 0} {$finger < $nf} {incr finger} {
            lappend gates [gate_x $name $x $finger]
        }
    }
    incr index
}

# Short the dummies
# Their gate contacts are at the bottom, so one metal1 bar ties gate, source
# and drain to vss.
foreach x [list 0 [expr {($index - 1) * $slot}]] {
    set y [expr {-[dict get $cells trim_dac_dummy w] - 0.275}]
    rect m1 [expr {[contact_x trim_dac_dummy $x 0] - 0.115}] [expr {$y - 0.115}] \
        [expr {[contact_x trim_dac_dummy $x 2] + 0.115}] [expr {$y + 0.115}]
}
set row_end [expr {($index - 1) * $slot}]

# Join the unit gates on the nbias bar
set nbias_x -1.2
rect m1 [expr {$nbias_x - 0.115}] 0.16 [expr {[lindex $gates end] + 0.23}] 0.39
rect m1 [expr {$nbias_x - 0.115}] 0.16 [expr {$nbias_x + 0.115}] $top_edge

# Place the switches
# MW4 is two W = 4 devices in parallel, to keep the row as short as MW3.
puts "placing the switches"
set switches {
    MW4A trim_dac_switch4     b4 trim4
    MW4B trim_dac_switch4     b4 trim4
    MW3  trim_dac_switch4     b3 trim3
    MW2  trim_dac_switch2     b2 trim2
    MW1  trim_dac_switch1     b1 trim1
    MW0  trim_dac_switch_half b0 trim0
    MWH  trim_dac_switch_half bh trim_half
}
set index 0
foreach {device name net gate} $switches {
    set x [expr {$switch_x0 + $index * $switch_pitch}]
    place $device $name $x
    drop $name $x 0 dacin
    drop $name $x 1 $net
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
set ring_left -2.0
set ring_right [expr {$switch_end + 1.4}]
set ring_top 1.3
set ring_bottom [expr {[track_y dacin] - 0.9}]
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
