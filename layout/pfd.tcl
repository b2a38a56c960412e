# PFD layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain pfd.mag pfd_*.mag pfd.gds] {
    file delete $old
}
snap internal

# Device sizes in um, as in xschem/pfd.sch
# Delay cells 2 to 17 (MI2 to MI17 with R2 to R17) take the delay_ entries,
# and the cal latch's keeper RL is drawn as rl_segments equal pieces in
# series.
set sizes {
    MIRAP  pfet_01v8_lvt 14   0.5
    MIRAN  nfet_01v8_lvt 8    0.35
    MIRBP  pfet_01v8     4    0.15
    MIRBN  nfet_01v8     2    0.15
    MIFAP  pfet_01v8_lvt 14   0.5
    MIFAN  nfet_01v8_lvt 8    0.35
    MIFBP  pfet_01v8     4    0.15
    MIFBN  nfet_01v8     2    0.15

    MRBP   pfet_01v8     0.84 0.15
    MRBN   nfet_01v8     0.42 0.15
    MRCP   pfet_01v8     0.84 0.15
    MRCN   nfet_01v8     0.42 0.15
    MFBP   pfet_01v8     0.84 0.15
    MFBN   nfet_01v8     0.42 0.15
    MLTP   pfet_01v8     0.42 0.15
    MLTN   nfet_01v8     0.42 0.15
    MLAP   pfet_01v8     0.84 0.15
    MLAN   nfet_01v8     0.42 0.15
    MLBP   pfet_01v8     0.84 0.15
    MLBN   nfet_01v8     0.42 0.15
    RL     res_high_po   0.35 50
    MGP1   pfet_01v8     0.5  0.15
    MGP2   pfet_01v8     0.5  0.15
    MGP3   pfet_01v8     0.5  0.15
    MGN1   nfet_01v8     0.75 0.15
    MGN2   nfet_01v8     0.75 0.15
    MGN3   nfet_01v8     0.75 0.15

    MSAUP1 pfet_01v8     0.42 0.15
    MSAUP2 pfet_01v8     2    0.15
    MSAUN1 nfet_01v8     8    0.15
    MSAUN2 nfet_01v8     8    0.15
    MSBUP1 pfet_01v8     8    0.15
    MSBUP2 pfet_01v8     2    0.15
    MSBUN1 nfet_01v8     2    0.15
    MSBUN2 nfet_01v8     2    0.15
    MYUP1  pfet_01v8     2    0.15
    MYUP2  pfet_01v8     2    0.5
    MYUN1  nfet_01v8     5    0.15
    MYUN2  nfet_01v8     5    0.15
    MYUN3  nfet_01v8     1    0.15
    MXUP   pfet_01v8_lvt 15   0.35
    MXUN1  nfet_01v8     7.5  0.15
    MXUN2  nfet_01v8     7.5  0.15
    MKU    nfet_01v8     0.42 0.5
    MQUP   pfet_01v8_lvt 3    0.35
    MQUN   nfet_01v8     1.5  0.15
    MHUP   pfet_01v8     16   0.15
    MHUN   nfet_01v8     8    0.15
    MCUP   pfet_01v8     4.4  0.15
    MCUN   nfet_01v8     2.2  0.15
    MTUP   pfet_01v8     2.6  0.15
    MTUN   nfet_01v8     1.3  0.15
    MFUP   pfet_01v8     12   0.15
    MFUN   nfet_01v8     7.8  0.15
    MFUBP  pfet_01v8     12   0.15
    MFUBN  nfet_01v8     7.8  0.15

    MSADP1 pfet_01v8     0.42 0.15
    MSADP2 pfet_01v8     2    0.15
    MSADN1 nfet_01v8     8    0.15
    MSADN2 nfet_01v8     8    0.15
    MSBDP1 pfet_01v8     8    0.15
    MSBDP2 pfet_01v8     2    0.15
    MSBDN1 nfet_01v8     2    0.15
    MSBDN2 nfet_01v8     2    0.15
    MYDP1  pfet_01v8     2    0.15
    MYDP2  pfet_01v8     2    0.5
    MYDN1  nfet_01v8     5    0.15
    MYDN2  nfet_01v8     5    0.15
    MYDN3  nfet_01v8     1    0.15
    MXDP   pfet_01v8_lvt 15   0.35
    MXDN1  nfet_01v8     7.5  0.15
    MXDN2  nfet_01v8     7.5  0.15
    MKD    nfet_01v8     0.42 0.5
    MQDP   pfet_01v8_lvt 3    0.35
    MQDN   nfet_01v8     1.5  0.15
    MHDP   pfet_01v8     20   0.15
    MHDN   nfet_01v8     10   0.15
    MCDP   pfet_01v8     7    0.15
    MCDN   nfet_01v8     3.5  0.15
    MTDP   pfet_01v8     4    0.15
    MTDN   nfet_01v8     2    0.15
    MFDP   pfet_01v8     36   0.15
    MFDN   nfet_01v8     8.7  0.15
    MFDBP  pfet_01v8     36   0.15
    MFDBN  nfet_01v8     8.7  0.15

    MDP1   pfet_01v8     3    0.15
    MDP2   pfet_01v8     3    0.15
    MDN1   nfet_01v8     4    0.15
    MDN2   nfet_01v8     4    0.15
    MCP1   pfet_01v8     1    0.15
    MCP2   pfet_01v8     1    0.15
    MCP3   pfet_01v8     1    0.15
    MCN1   nfet_01v8     1    0.15
    MCN2   nfet_01v8     1    0.15
    MCN3   nfet_01v8     1    0.15
    MMP    pfet_01v8     1    0.5
    MMN    nfet_01v8     1    0.15
    MMIP   pfet_01v8     1    0.15
    MMIN   nfet_01v8     0.5  0.15
    MEP1   pfet_01v8     2    0.15
    MEP2   pfet_01v8     2    0.15
    MEP3   pfet_01v8     2    0.15
    MEN1   nfet_01v8     1    0.15
    MEN2   nfet_01v8     1    0.15
    MEN3   nfet_01v8     1    0.15
    MERP   pfet_01v8     2    0.15
    MERN   nfet_01v8     1    0.15

    MI1P   pfet_01v8_lvt 18   0.35
    MI1N   nfet_01v8     6    0.15
    R1     res_high_po   1.05 2

    delay_p pfet_01v8_lvt 6   0.35
    delay_n nfet_01v8     2   0.15
    delay_r res_high_po  0.35 4
}
set rl_segments 10
set finger_max 4.0

# Geometry in um
set device_gap 0.7
set track_pitch 0.7
set gate_offset 1.0
set side_offset 0.7
set track_margin 0.8
set segment_gap 0.6
set column_pitch 0.9
set ring_margin 1.6
set row_gap 2.0
set cell_pitch 1.6

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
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

proc bbox_of {layer} {
    box values -100000 -100000 100000 100000
    select area $layer
    set corners [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $corners
}

# Draw one kit transistor in its own cell, gate contact on top or bottom.
# base is the diffusion edge on the far side from the gate contact, and bar
# the gate contact's distance from it.
proc transistor {name type w l side} {
    global cells
    if {[dict exists $cells $name]} return
    load $name
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf 1 guard 0 topc [expr {$side eq "top"}] botc [expr {$side ne "top"}]]]
    sky130::sky130_fd_pr__${type}_draw $parameters
    set gate [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt
        pfet_01v8 pfet pfet_01v8_lvt pfetlvt} $type]
    lassign [bbox_of $gate] x1 y1 x2 y2
    lassign [bbox_of pc] p1 q1 p2 q2
    if {$side eq "top"} {
        set base $y1
        set bar [expr {$q2 - 0.085 - $y1}]
    } else {
        set base $y2
        set bar [expr {$y2 - $q1 - 0.085}]
    }
    dict set cells $name [dict create w $w pitch [expr {$l + 0.29}] \
        cx [expr {($x1 + $x2) / 2}] base $base bar $bar]
    save $name
}

# Draw one poly resistor standing upright
# The kit draws every width with its 0.35 um procedure; Magic extracts a
# width other than 0.35 um as the plain res_high_po.
proc resistor {name w l} {
    global cells
    if {[dict exists $cells $name]} return
    load $name
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w $w l $l guard 0]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters
    lassign [bbox_of xpc] x1 y1 x2 y2
    dict set cells $name [dict create w [expr {$y2 - $y1}] cx [expr {($x1 + $x2) / 2}] base $y1]
    save $name
}

proc size_of {key} {
    global sizes
    set index [lsearch -exact $sizes $key]
    return [lrange $sizes [expr {$index + 1}] [expr {$index + 3}]]
}

# Name and draw the cell of one instance
# Devices wider than finger_max, or than the given width, are split into
# equal parallel fingers.
proc cell_for {instance side {split 1} {widest 0}} {
    global rl_segments finger_max
    set key $instance
    if {[regexp {^RL\d+$} $instance]} {
        set key RL
    }
    lassign [size_of $key] type w l
    if {$type eq "res_high_po"} {
        if {$key eq "RL"} {
            set l [expr {$l / double($rl_segments)}]
        }
        set name [string map {. p} "pfd_res_${w}_$l"]
        resistor $name $w $l
        return [list $name 1]
    }
    if {$widest == 0} {
        set widest $finger_max
    }
    set fingers [expr {$split ? int(ceil($w / $widest - 1e-9)) : 1}]
    set w [expr {round(double($w) / $fingers * 200) / 200.0}]
    set name [string map {. p} "pfd_${type}_${w}_${l}_$side"]
    transistor $name $type $w $l $side
    return [list $name $fingers]
}

# Draw an n-well tap strip with its contacts from y1 to y2
proc tap {x y1 y2} {
    set y [expr {($y1 + $y2) / 2}]
    box [um $x] [um $y] [um $x] [um $y]
    sky130::draw_contact 0 [expr {$y2 - $y1}] 0.12 0.08 0.17 nsd nsc li vert
    box [um [expr {$x - 0.085}]] [um [expr {$y1 + 0.1}]] [um [expr {$x + 0.085}]] [um [expr {$y2 - 0.1}]]
    sky130::mcon_draw vert
}

# Rows, top to bottom
# A row holds an upper and a lower line of devices that face each other
# across one gate channel. Each entry is a gate net with the upper device
# and the lower device on it, each as instance, source and drain, or - where
# a line has none there. The upper line's sources and drains take the
# channel above it, the lower line's the channel below. After push the
# entries move right so that the output drivers share one edge, and a tap
# ties the n-well of the row's p-channel line. Taps stand on both sides of
# the push gap and between the two output drivers, so that no p-diffusion is
# 15 um or more from one (LU.3).
set up_path {
    tap
    refi MIRAP vdd ria MIRAN vss ria
    refi MRBP vdd refb MRBN vss refb
    ria MIRBP vdd rib MIRBN vss rib
    rib MSAUP1 vdd ua MSAUN1 uas ua
    calb MSAUP2 vdd ua MSAUN2 vss uas
    ua MSBUP1 vdd ku MSBUN1 kus ku
    gb MSBUP2 vdd ku MSBUN2 vss kus
    tap
    rst MYUP1 vdd uys MYUN3 vss uy
    ku MYUP2 uys uy MXUN1 uxs xu
    x1 - - - MYUN1 uyn uy
    calb - - - MYUN2 vss uyn
    uy MXUP vdd xu MXUN2 vss uxs
    qu - - - MKU vss xu
    xu MQUP vdd qu MQUN vss qu
    tap
    push
    tap
    xu MHUP vdd uh MHUN vss uh
    vss MTUP ut uh - - -
    vdd - - - MTUN ut uh
    uh MCUP vdd uc MCUN vss uc
    uc MFUP vdd up MFUN vss up
    tap
    ut MFUBP vdd upb MFUBN vss upb
    tap
}
set mirror {
    MIRA MIFA MIRB MIFB MRB MFB MSAU MSAD MSBU MSBD MYU MYD MXU MXD MKU MKD MQU MQD
    MHU MHD MTU MTD MCU MCD MFUB MFDB MFU MFD
    refi fb refb fbd ria fia rib fib ua da uas das ku kd kus kds uys dys uy dy uyn dyn
    xu xd uxs dxs qu qd uh dh ut dt uc dc upb dnb up dn
}

# Turn the up path into the down path: rename, and swap the two lines
proc mirrored {entries} {
    global mirror
    set result ""
    foreach line [split $entries \n] {
        set words {}
        foreach word $line {
            set swapped $word
            foreach {up down} $mirror {
                if {$word eq $up || ([string match M* $up] && [string match ${up}* $word])} {
                    set swapped $down[string range $word [string length $up] end]
                    break
                }
            }
            lappend words $swapped
        }
        if {[llength $words] == 7} {
            set words [concat [lindex $words 0] [lrange $words 4 6] [lrange $words 1 3]]
        }
        append result [join $words] \n
    }
    return $result
}

# Cal latch, then the detect, clear and reset gates
# The latch's input inverter on refi stands in the up path and its dummy on
# fb in the down path, so that both input pins carry the same wiring.
set gates {
    tap
    refb MRCP vdd refc MRCN vss refc
    refb - - - MLTN lat cal
    refc MLTP cal lat - - -
    tap
    lat MLAP vdd calb MLAN vss calb
    calb MLBP vdd call MLBN vss call
    refc MGP1 vdd gb MGN1 gs1 gb
    call MGP3 vdd gb MGN2 gs2 gs1
    pump_en MGP2 vdd gb MGN3 vss gs2
    tap
    qu MDP1 vdd detb MDN1 dets detb
    qd MDP2 vdd detb MDN2 vss dets
    x1 MCP1 vdd cinb MCN1 cs1 cinb
    call MCP2 vdd cinb MCN2 cs2 cs1
    tap
    mb MCP3 vdd cinb MCN3 vss cs2
    x17 MMP vdd m - - -
    detb - - - MMN vss m
    m MMIP vdd mb MMIN vss mb
    m MEP1 vdd ep MEN1 es eb
    x17 MEP2 vdd ep MEN2 vss es
    pfd_clr MEP3 ep eb MEN3 vss eb
    eb MERP vdd rst MERN vss rst
    tap
}

# The gates stand between the up and down paths, so that the nets of the
# detect and reset gates reach both at the same length. The delay chain and
# the cal latch keeper, which switch only in calibration, share the row at
# the bottom.
set rows [list \
    up    pmos nmos $up_path \
    mid   pmos nmos $gates \
    down  nmos pmos [mirrored $up_path] \
    chain chain chain {}]
set inputs {refi fb cal pump_en pfd_clr}
set outputs {up upb dn dnb}
set ports [concat $inputs $outputs vdd vss]
set supplies {vdd vss}
set pins {refi up,gate fb down,gate cal mid,top pump_en mid,gate pfd_clr mid,gate
    up up,top upb up,top dn down,bottom dnb down,bottom}

# Draw the device cells and lay out each row in x
# Devices split into fingers take one slot each, and the two lines of a
# slot share the gate's centre line.
puts "drawing device cells"
set cells [dict create]
set row_count 0
foreach {label upper lower entries} $rows {
    set index $row_count
    set index_of($label) $index
    incr row_count
    set row($index) [dict create upper $upper lower $lower push -1]
    if {$upper eq "chain"} continue
    set x 0
    set previous 0
    set slots {}
    set heights {0 0}
    foreach entry [split [string trim $entries] \n] {
        set entry [string trim $entry]
        if {$entry eq ""} continue
        if {$entry eq "push"} {
            dict set row($index) push [llength $slots]
            continue
        }
        if {$entry eq "tap"} {
            set half 0.3
            set x [expr {$previous == 0 ? $half : $x + $previous + $half + $device_gap}]
            set previous $half
            lappend slots [list tap $x]
            continue
        }
        set gate [lindex $entry 0]
        set halves {}
        set count 1
        foreach {instance source drain} [lrange $entry 1 6] side {bottom top} line {0 1} {
            if {$instance eq "-"} {
                lappend halves {}
                continue
            }
            lassign [cell_for $instance $side] name fingers
            lappend halves [list $instance $name $source $drain $fingers]
            set count [expr {max($count, $fingers)}]
            lset heights $line [expr {max([lindex $heights $line], [dict get $cells $name w])}]
        }
        for {set finger 1} {$finger <= $count} {incr finger} {
            set parts {}
            set half 0
            foreach part $halves {
                lassign $part instance name source drain fingers
                if {$part eq "" || $finger > $fingers} {
                    lappend parts {}
                    continue
                }
                set id [expr {$fingers > 1 ? "${instance}_$finger" : $instance}]
                lappend parts [list $id $name $source $drain]
                set half [expr {max($half, [dict get $cells $name pitch] / 2.0)}]
            }
            set x [expr {$previous == 0 ? $half : $x + $previous + $half + $device_gap}]
            set previous $half
            lappend slots [list $gate $x {*}$parts]
        }
    }
    dict set row($index) slots $slots
    dict set row($index) upper_height [lindex $heights 0]
    dict set row($index) lower_height [lindex $heights 1]
    dict set row($index) width [expr {$x + $previous}]
}

# Draw the delay cell parts
# A cell is an inverter standing on its resistor: the p-channel device with
# its gate contact below, the resistor, the n-channel device with its gate
# contact above, and a vdd rail on top and a vss rail at the bottom. The
# keeper's pieces stand in the same resistor band at the left. Cell 1 has
# its own sizes and is drawn as fingers no larger than the other cells'
# devices, beside its resistor.
set delay_p [lindex [cell_for delay_p bottom 0] 0]
set delay_n [lindex [cell_for delay_n top 0] 0]
set delay_r [lindex [cell_for delay_r top] 0]
set keeper_r [lindex [cell_for RL1 top] 0]
lassign [cell_for MI1P bottom 1 [dict get $cells $delay_p w]] first_p fingers_p
lassign [cell_for MI1N top 1 [dict get $cells $delay_n w]] first_n fingers_n
set first_r [lindex [cell_for R1 top] 0]
if {$fingers_p != $fingers_n} {
    error "cell 1 needs as many p-channel as n-channel fingers"
}
set first_fingers $fingers_p
set chain $index_of(chain)
set first_slot [expr {$rl_segments + 1}]
set cinb_slot [expr {$first_slot + $first_fingers + 1}]
dict set row($chain) width [expr {($cinb_slot + 17) * $cell_pitch}]
set pitch_p [dict get $cells $delay_p pitch]
set pitch_n [dict get $cells $delay_n pitch]
set resistor_x 0.3
set strip_x 0.75
set gate_p_x 0.8
set gate_n_x [expr {$gate_p_x + ($pitch_p - $pitch_n) / 2}]
set drain_x [expr {$gate_p_x + $pitch_p / 2}]
set n_bottom 1.5
set n_bar [expr {$n_bottom + max([dict get $cells $delay_n bar], [dict get $cells $first_n bar])}]
set r_bottom [expr {$n_bar + 0.6}]
set r_height [expr {max([dict get $cells $delay_r w], [dict get $cells $keeper_r w], \
    [dict get $cells $first_r w])}]
set p_bottom [expr {$r_bottom + $r_height + 1.5}]
set p_top [expr {$p_bottom + [dict get $cells $delay_p w]}]
set vdd_rail [expr {$p_top + 0.9}]
set input_y [expr {$r_bottom + 0.3}]
dict set row($chain) height [expr {$vdd_rail + 0.5 + 1.0}]

# Cell 1 turns detb into x1 and stands apart; cells 2 to 17 run from cinb
# to x17. Empty slots before cells 1 and 2 carry their inputs down to the
# tracks.
set chain_slots {}
for {set cell 2} {$cell <= 17} {incr cell} {
    lappend chain_slots [expr {$cinb_slot + $cell - 1}] \
        [expr {$cell == 2 ? "cinb" : "x[expr {$cell - 1}]"}] x$cell
}

# Push the output drivers to the right edge
set width 0
for {set index 0} {$index < $row_count} {incr index} {
    set width [expr {max($width, [dict get $row($index) width])}]
}
for {set index 0} {$index < $row_count} {incr index} {
    set push [dict get $row($index) push]
    dict set row($index) ring_left [expr {-$ring_margin}]
    dict set row($index) ring_right [expr {$width + $ring_margin}]
    if {$push < 0} continue
    set shift [expr {$width - [dict get $row($index) width]}]
    set slots {}
    set count 0
    foreach slot [dict get $row($index) slots] {
        if {$count >= $push} {
            lset slot 1 [expr {[lindex $slot 1] + $shift}]
        }
        lappend slots $slot
        incr count
    }
    dict set row($index) slots $slots
}

proc contact_x {name x index} {
    global cells
    return [expr {$x + ($index - 0.5) * [dict get $cells $name pitch]}]
}

# Collect where each net meets its row's channels
# The chain reaches its vss track from the ring.
for {set index 0} {$index < $row_count} {incr index} {
    if {[dict get $row($index) upper] eq "chain"} {
        lappend reach($index,bottom,detb) [expr {($first_slot - 1) * $cell_pitch + $drain_x}]
        lappend reach($index,bottom,x1) [expr {($first_slot + $first_fingers) * $cell_pitch + $drain_x}]
        lappend reach($index,bottom,cinb) [expr {$cinb_slot * $cell_pitch + $drain_x}]
        lappend reach($index,bottom,x17) [expr {($cinb_slot + 16) * $cell_pitch + $drain_x}]
        lappend reach($index,bottom,lat) $resistor_x
        lappend reach($index,bottom,call) [expr {($rl_segments - 1) * $cell_pitch + $resistor_x}]
        lappend reach($index,bottom,vss) [dict get $row($index) ring_left] [dict get $row($index) ring_right]
        continue
    }
    foreach slot [dict get $row($index) slots] {
        lassign $slot gate x upper lower
        if {$gate eq "tap"} {
            set kind [expr {[dict get $row($index) upper] eq "pmos" ? "top" : "bottom"}]
            lappend reach($index,$kind,vdd) $x
            continue
        }
        lappend reach($index,gate,$gate) $x
        foreach part [list $upper $lower] channel {top bottom} {
            if {$part eq ""} continue
            lassign $part id name source drain
            lappend reach($index,$channel,$source) [contact_x $name $x 0]
            lappend reach($index,$channel,$drain) [contact_x $name $x 1]
        }
    }
}

# Give a column to every net on more than one track
# Each column stands near the mean of its net's contacts, on the first free
# slot, and two columns share a slot only if their rows do not overlap. The
# supplies run on both outer edges instead.
set left_edge [expr {-$ring_margin - 3.6}]
set right_edge [expr {$width + $ring_margin + 3.6}]
set supply_x [dict create vdd [list [expr {$left_edge + 2.2}] [expr {$right_edge - 2.2}]] \
    vss [list [expr {$left_edge + 1.3}] [expr {$right_edge - 1.3}]]]
set pin_x(left) [expr {$left_edge + 0.2}]
set pin_x(right) [expr {$right_edge - 0.2}]
foreach key [lsort [array names reach]] {
    lassign [split $key ,] index channel net
    dict lappend keys_of $net $key
}
set columns [dict create]
foreach net [lsort [dict keys $keys_of]] {
    set keys [dict get $keys_of $net]
    if {[lsearch $supplies $net] >= 0} continue
    if {[llength $keys] < 2} continue
    set indexes [lmap key $keys {lindex [split $key ,] 0}]
    set first [tcl::mathfunc::min {*}$indexes]
    set last [tcl::mathfunc::max {*}$indexes]
    set xs {}
    foreach key $keys {
        lappend xs {*}$reach($key)
    }
    set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set home [expr {round($mean / $column_pitch)}]
    for {set step 0} {$step < 400} {incr step} {
        set slot [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$slot < 0 || $slot * $column_pitch > $width} continue
        set free 1
        foreach {a b} [expr {[dict exists $columns $slot] ? [dict get $columns $slot] : {}}] {
            if {$a <= $last && $first <= $b} {
                set free 0
                break
            }
        }
        if {$free} break
    }
    dict lappend columns $slot $first $last
    set column($net) [expr {$slot * $column_pitch}]
}

# Pack each channel's tracks
# A net's stretch runs from its first to its last contact, to its column and
# for a port to the block edge. Stretches that leave a gap share a track.
proc supply_track {index channel net} {
    global row
    if {$channel eq "gate"} {
        return 0
    }
    set kind [dict get $row($index) [expr {$channel eq "top" ? "upper" : "lower"}]]
    return [expr {($kind eq "pmos" && $net eq "vdd") || ($kind ne "pmos" && $net eq "vss")}]
}

proc stretch {key} {
    global reach column supply_x supplies inputs pin_x pinned
    lassign [split $key ,] index channel net
    set xs $reach($key)
    if {[lsearch $supplies $net] >= 0} {
        lassign [dict get $supply_x $net] left right
        if {[supply_track $index $channel $net]} {
            lappend xs $left $right
        } else {
            set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
            lappend xs [expr {abs($mean - $left) < abs($mean - $right) ? $left : $right}]
        }
    } elseif {[info exists column($net)]} {
        lappend xs $column($net)
    }
    if {[info exists pinned($net)] && $pinned($net) eq $key} {
        lappend xs [expr {[lsearch $inputs $net] >= 0 ? $pin_x(left) : $pin_x(right)}]
    }
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
}

foreach {net place} $pins {
    lassign [split $place ,] label channel
    set pinned($net) $index_of($label),$channel,$net
}
for {set index 0} {$index < $row_count} {incr index} {
    foreach channel {top gate bottom} {
        set spans {}
        foreach key [array names reach $index,$channel,*] {
            lassign [stretch $key] x1 x2
            lappend spans [list $key $x1 $x2]
        }
        set ends {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span key x1 x2
            set track 0
            while {$track < [llength $ends] && [lindex $ends $track] + $segment_gap > $x1} {
                incr track
            }
            if {$track == [llength $ends]} {
                lappend ends $x2
            } else {
                lset ends $track $x2
            }
            set track_of($key) $track
            set span_of($key) [list $x1 $x2]
        }
        dict set row($index) ${channel}_tracks [llength $ends]
    }
}

# Stack the rows
# upper_y is the upper line's diffusion top, lower_y the lower line's
# diffusion bottom, and for the delay chain lower_y is its vss rail.
set top 0
for {set index 0} {$index < $row_count} {incr index} {
    set above [expr {max(1, [dict get $row($index) top_tracks])}]
    set middle [expr {max(1, [dict get $row($index) gate_tracks])}]
    set below [expr {max(1, [dict get $row($index) bottom_tracks])}]
    if {[dict get $row($index) upper] eq "chain"} {
        set lower_y [expr {$top - [dict get $row($index) height]}]
    } else {
        set upper_y [expr {$top - $side_offset - ($above - 1) * $track_pitch - $track_margin}]
        set gate_y [expr {$upper_y - [dict get $row($index) upper_height] - $gate_offset}]
        set lower_y [expr {$gate_y - ($middle - 1) * $track_pitch - $gate_offset \
            - [dict get $row($index) lower_height]}]
        dict set row($index) upper_y $upper_y
        dict set row($index) gate_y $gate_y
    }
    set bottom [expr {$lower_y - $side_offset - ($below - 1) * $track_pitch - $track_margin}]
    dict set row($index) lower_y $lower_y
    dict set row($index) ring_top $top
    dict set row($index) ring_bottom $bottom
    set top [expr {$bottom - $row_gap}]
}
set lowest [dict get $row([expr {$row_count - 1}]) ring_bottom]

proc track_y {key} {
    global row track_of track_pitch side_offset
    lassign [split $key ,] index channel net
    set step [expr {$track_of($key) * $track_pitch}]
    switch $channel {
        top {return [expr {[dict get $row($index) upper_y] + $side_offset + $step}]}
        gate {return [expr {[dict get $row($index) gate_y] - $step}]}
        bottom {return [expr {[dict get $row($index) lower_y] - $side_offset - $step}]}
    }
}

proc place {instance name x y} {
    global cells
    box 0 0 0 0
    getcell $name child 0 0 parent [um [expr {$x - [dict get $cells $name cx]}]] \
        [um [expr {$y - [dict get $cells $name base]}]]
    identify $instance
    select clear
}

# Place and wire the devices
# Source and drain strips run from mid-diffusion out to their channel. One
# gate strip joins the two gate contacts of a slot through the gate channel.
puts "placing and wiring the rows"
load pfd
for {set index 0} {$index < $row_count} {incr index} {
    if {[dict get $row($index) upper] eq "chain"} continue
    set upper_y [dict get $row($index) upper_y]
    set lower_y [dict get $row($index) lower_y]
    foreach slot [dict get $row($index) slots] {
        lassign $slot gate x upper lower
        if {$gate eq "tap"} {
            if {[dict get $row($index) upper] eq "pmos"} {
                tap $x [expr {$upper_y - 1.0}] $upper_y
                set y [track_y $index,top,vdd]
                rect m1 [expr {$x - 0.115}] [expr {$upper_y - 0.5}] [expr {$x + 0.115}] $y
            } else {
                tap $x $lower_y [expr {$lower_y + 1.0}]
                set y [track_y $index,bottom,vdd]
                rect m1 [expr {$x - 0.115}] [expr {$lower_y + 0.5}] [expr {$x + 0.115}] $y
            }
            via1 $x $y
            continue
        }
        set bars {}
        foreach part [list $upper $lower] channel {top bottom} sign {-1 1} base [list $upper_y $lower_y] {
            if {$part eq ""} continue
            lassign $part id name source drain
            place $id $name $x $base
            set w [dict get $cells $name w]
            set bar [expr {$base + $sign * [dict get $cells $name bar]}]
            lappend bars $bar
            rect m1 [expr {$x - 0.145}] [expr {$bar - 0.115}] [expr {$x + 0.145}] [expr {$bar + 0.115}]
            foreach contact {0 1} net [list $source $drain] {
                set contact_at [contact_x $name $x $contact]
                set y [track_y $index,$channel,$net]
                rect m1 [expr {$contact_at - 0.115}] [expr {$base + $sign * $w / 2.0}] \
                    [expr {$contact_at + 0.115}] $y
                via1 $contact_at $y
            }
        }
        set y [track_y $index,gate,$gate]
        rect m1 [expr {$x - 0.115}] [tcl::mathfunc::min $y {*}$bars] [expr {$x + 0.115}] [tcl::mathfunc::max $y {*}$bars]
        via1 $x $y
    }
}

# Draw the delay chain
puts "drawing the delay chain"
set y0 [dict get $row($chain) lower_y]
set left 0
set right [dict get $row($chain) width]
foreach {rail kind} [list 0.6 psd $vdd_rail nsd] {
    set y [expr {$y0 + $rail}]
    box [um [expr {($left + $right) / 2}]] [um $y] [um [expr {($left + $right) / 2}]] [um $y]
    sky130::draw_contact [expr {$right - $left - 0.6}] 0 0.12 0.08 0.17 $kind \
        [expr {$kind eq "psd" ? "psc" : "nsc"}] li horz
    box [um [expr {$left + 0.4}]] [um [expr {$y - 0.085}]] [um [expr {$right - 0.4}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw horz
}
rect m1 [dict get $row($chain) ring_left] [expr {$y0 + 0.4}] [dict get $row($chain) ring_right] [expr {$y0 + 0.8}]
rect m1 $left [expr {$y0 + $vdd_rail - 0.2}] $right [expr {$y0 + $vdd_rail + 0.2}]
# Draw one inverter finger of a delay cell at x with its gates joined on
# metal1 and its drains on metal2, down to the tracks from below
proc finger {instance pcell ncell x {below ""}} {
    global cells y0 p_top n_bottom vdd_rail gate_p_x gate_n_x strip_x drain_x
    set pitch_p [dict get $cells $pcell pitch]
    set pitch_n [dict get $cells $ncell pitch]
    place ${instance}P $pcell [expr {$x + $gate_p_x}] [expr {$y0 + $p_top}]
    place ${instance}N $ncell [expr {$x + $gate_n_x}] [expr {$y0 + $n_bottom}]
    set bar_p [expr {$y0 + $p_top - [dict get $cells $pcell bar]}]
    set bar_n [expr {$y0 + $n_bottom + [dict get $cells $ncell bar]}]
    rect m1 [expr {$x + $gate_p_x - 0.145}] [expr {$bar_p - 0.115}] [expr {$x + $gate_p_x + 0.145}] [expr {$bar_p + 0.115}]
    rect m1 [expr {$x + $gate_n_x - 0.145}] [expr {$bar_n - 0.115}] [expr {$x + $gate_n_x + 0.145}] [expr {$bar_n + 0.115}]
    rect m1 [expr {$x + $strip_x - 0.115}] $bar_n [expr {$x + $strip_x + 0.115}] $bar_p

    # Tie the sources to the rails
    set y_p [expr {$y0 + $p_top - 0.5 * [dict get $cells $pcell w]}]
    set y_n [expr {$y0 + $n_bottom + 0.5 * [dict get $cells $ncell w]}]
    set source_p [expr {$x + $gate_p_x - $pitch_p / 2}]
    set source_n [expr {$x + $gate_n_x - $pitch_n / 2}]
    rect m1 [expr {$source_p - 0.115}] $y_p [expr {$source_p + 0.115}] [expr {$y0 + $vdd_rail}]
    rect m1 [expr {$source_n - 0.115}] [expr {$y0 + 0.6}] [expr {$source_n + 0.115}] $y_n

    # Join the drains
    set drain [expr {$x + $drain_x}]
    via1 $drain $y_p
    via1 $drain $y_n
    rect m2 [expr {$drain - 0.13}] [expr {$below eq "" ? $y_n : $y0 - 0.1}] [expr {$drain + 0.13}] $y_p
}

# Bring a cell's input to its resistor's bottom end from the drain line of
# the slot before it, or from below for detb and cinb
proc feed {input from to} {
    global y0 input_y
    set y [expr {$y0 + $input_y}]
    via1 $to $y
    rect m2 [expr {$from - 0.13}] [expr {$y - 0.18}] [expr {$to + 0.13}] [expr {$y + 0.18}]
    if {$input eq "detb" || $input eq "cinb"} {
        rect m2 [expr {$from - 0.13}] [expr {$y0 - 0.1}] [expr {$from + 0.13}] $y
    }
}

# Draw cell 1: its resistor in one slot, its fingers in the next ones
set x [expr {$left + $first_slot * $cell_pitch + $cell_pitch / 2}]
place R1 $first_r $x [expr {$y0 + $r_bottom}]
feed detb [expr {$x - $cell_pitch / 2 - $cell_pitch + $drain_x}] $x
set gate_y [expr {$y0 + $r_bottom + $r_height + 0.5}]
rect m1 [expr {$x - 0.115}] [expr {$y0 + $r_bottom + [dict get $cells $first_r w] - 0.3}] \
    [expr {$x + 0.115}] $gate_y
set last [expr {$left + ($first_slot + $first_fingers) * $cell_pitch}]
rect m1 [expr {$x - 0.115}] [expr {$gate_y - 0.15}] [expr {$last + $strip_x + 0.115}] [expr {$gate_y + 0.15}]
for {set index 1} {$index <= $first_fingers} {incr index} {
    set at [expr {$left + ($first_slot + $index) * $cell_pitch}]
    finger MI1_$index $first_p $first_n $at [expr {$index == $first_fingers ? "below" : ""}]
}
set y [expr {$y0 + $input_y + 1.0}]
rect m2 [expr {$left + ($first_slot + 1) * $cell_pitch + $drain_x - 0.13}] [expr {$y - 0.18}] \
    [expr {$last + $drain_x + 0.13}] [expr {$y + 0.18}]

# Draw cells 2 to 17
foreach {slot input output} $chain_slots {
    set x [expr {$left + $slot * $cell_pitch}]
    set cell [expr {$slot - $cinb_slot + 1}]
    finger MI$cell $delay_p $delay_n $x [expr {$output eq "x17" ? "below" : ""}]
    place R$cell $delay_r [expr {$x + $resistor_x}] [expr {$y0 + $r_bottom}]
    set y [expr {$y0 + $r_bottom + [dict get $cells $delay_r w] - 0.3}]
    rect m1 [expr {$x + $resistor_x - 0.125}] [expr {$y - 0.115}] [expr {$x + $strip_x + 0.115}] [expr {$y + 0.115}]
    feed $input [expr {$x - $cell_pitch + $drain_x}] [expr {$x + $resistor_x}]
}

# Draw the keeper's pieces, joined alternately at the bottom and the top
set bottom_pad [expr {$y0 + $r_bottom + 0.3}]
set top_pad [expr {$y0 + $r_bottom + [dict get $cells $keeper_r w] - 0.3}]
for {set piece 1} {$piece <= $rl_segments} {incr piece} {
    set x [expr {$left + ($piece - 1) * $cell_pitch + $resistor_x}]
    place RL$piece $keeper_r $x [expr {$y0 + $r_bottom}]
    if {$piece < $rl_segments} {
        set y [expr {$piece % 2 ? $bottom_pad : $top_pad}]
        rect m1 [expr {$x - 0.125}] [expr {$y - 0.15}] [expr {$x + $cell_pitch + 0.125}] [expr {$y + 0.15}]
    }
    if {$piece == 1 || $piece == $rl_segments} {
        via1 $x $top_pad
        rect m2 [expr {$x - 0.13}] [expr {$y0 - 0.1}] [expr {$x + 0.13}] $top_pad
    }
}

# Take the chain's ports from below its vss rail to their tracks
foreach net {detb x1 cinb x17 lat call} {
    foreach x $reach($chain,bottom,$net) {
        via1 $x [expr {$y0 - 0.1}]
        set y [track_y $chain,bottom,$net]
        rect m1 [expr {$x - 0.115}] [expr {$y0 - 0.1}] [expr {$x + 0.115}] $y
        via1 $x $y
    }
}

# Run the chain's vdd rail out to the right-hand vdd column
set x [lindex [dict get $supply_x vdd] 1]
set y [expr {$y0 + $vdd_rail}]
via1 [expr {$right - 0.6}] $y
rect m2 [expr {$right - 0.73}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
via2 $x $y
lappend column_y(vdd,$x) $y

# Draw the tracks and their columns
# The vss track of each row also ties its ring at both ends.
puts "drawing the tracks and columns"
foreach key [array names reach] {
    lassign [split $key ,] index channel net
    lassign $span_of($key) x1 x2
    set y [track_y $key]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    if {$net eq "vss" && [supply_track $index $channel $net]} {
        via1 [dict get $row($index) ring_left] $y
        via1 [dict get $row($index) ring_right] $y
    }
    if {[lsearch $supplies $net] >= 0} {
        foreach x [dict get $supply_x $net] {
            if {$x >= $x1 && $x <= $x2} {
                via2 $x $y
                lappend column_y($net,$x) $y
            }
        }
    } elseif {[info exists column($net)]} {
        via2 $column($net) $y
        lappend column_y($net,$column($net)) $y
    }
}
set block_bottom [expr {$lowest - 1.5}]
foreach key [array names column_y] {
    lassign [split $key ,] net x
    set ys [lsort -real $column_y($key)]
    set y1 [expr {[lindex $ys 0] - 0.2}]
    if {[lsearch $supplies $net] >= 0} {
        set y1 $block_bottom
    }
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Draw the tap rings, then the n-wells that they would cover with p-well
puts "drawing the rings and wells"
for {set index 0} {$index < $row_count} {incr index} {
    set ring_top [dict get $row($index) ring_top]
    set ring_bottom [dict get $row($index) ring_bottom]
    set ring_left [dict get $row($index) ring_left]
    set ring_right [dict get $row($index) ring_right]
    box [um [expr {($ring_left + $ring_right) / 2}]] [um [expr {($ring_top + $ring_bottom) / 2}]] \
        [um [expr {($ring_left + $ring_right) / 2}]] [um [expr {($ring_top + $ring_bottom) / 2}]]
    sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
        [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub \
            full_metal 1 viagl 100 viagr 100}]
}
for {set index 0} {$index < $row_count} {incr index} {
    set x1 [expr {[dict get $row($index) ring_left] + 0.8}]
    set x2 [expr {[dict get $row($index) ring_right] - 0.8}]
    if {[dict get $row($index) upper] eq "chain"} {
        set y0 [dict get $row($index) lower_y]
        rect nwell [expr {$left - 0.5}] [expr {$y0 + $p_bottom - 0.7}] [expr {$right + 0.5}] [expr {$y0 + $vdd_rail + 0.5}]
    } elseif {[dict get $row($index) upper] eq "pmos"} {
        set y [dict get $row($index) upper_y]
        rect nwell $x1 [expr {$y - [dict get $row($index) upper_height] - 0.7}] $x2 [expr {$y + 0.5}]
    } else {
        set y [dict get $row($index) lower_y]
        rect nwell $x1 [expr {$y - 0.5}] $x2 [expr {$y + [dict get $row($index) lower_height] + 0.7}]
    }
}

# Label the ports
puts "labelling the ports"
set number 1
foreach net $ports {
    if {[lsearch $supplies $net] >= 0} {
        set x [lindex [dict get $supply_x $net] 0]
        box [um [expr {$x - 0.2}]] [um $block_bottom] [um [expr {$x + 0.2}]] [um [expr {$block_bottom + 0.4}]]
        label $net c m3
        port make $number
        port use [expr {$net eq "vdd" ? "power" : "ground"}]
    } else {
        set y [track_y $pinned($net)]
        set x $pin_x([expr {[lsearch $inputs $net] >= 0 ? "left" : "right"}])
        box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
        label $net c m2
        port make $number
        port use signal
    }
    incr number
}

# Write the views
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pfd is %.2f x %.2f um" [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
drc catchup
drc count total
save pfd
gds write pfd
puts "wrote $out/pfd.mag and pfd.gds"
quit -noprompt
