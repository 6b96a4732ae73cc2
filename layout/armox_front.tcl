# armox input network and preamp1

# sizes, as in spice/armox_front.spice, armox_dac.spice and armox_preamp.spice
set unit_side 11.66
set termination_side 17.68
set resistor {0.69 30}

# type, w of one finger, l, fingers
set sizes {
    xs_p        {pfet_01v8_lvt 8    0.35 2}
    xs_n        {nfet_01v8     4    0.15 1}
    xg_n        {nfet_01v8     2    0.15 1}
    xsi_n       {nfet_01v8     0.42 0.15 1}
    xsi_p       {pfet_01v8     0.84 0.15 1}
    xbleed      {nfet_01v8     0.42 4    1}
    xdp         {pfet_01v8_lvt 5    0.35 1}
    xdt         {nfet_01v8     1    0.15 1}
    xdn         {nfet_01v8     1    0.15 1}
    xin         {nfet_01v8     0.42 0.15 1}
    xip         {pfet_01v8     0.84 0.15 1}
    xm_bias     {pfet_01v8_lvt 2    4    1}
    xm_bias_cas {pfet_01v8_lvt 16   1    1}
    xm_tail     {pfet_01v8_lvt 2    4    7}
    xm_tail_cas {pfet_01v8_lvt 16   1    7}
    xm_pair     {pfet_01v8_lvt 20   2    2}
    xm_mirror   {nfet_01v8_lvt 20   5    1}
    xm_az       {nfet_01v8     0.42 1    1}
}

# array pitch and device spacing
set column_pitch 15.0
set row_pitch 14.5
set gap 2.0

# MSB block of the MIM array, top row first: S is C_S (plate), R is C_R (ramp), 7 to 4 are
# DAC bits, d is a dummy with both plates on VX. Every group is point-symmetric about the
# centre cell, and plate4's three units form a triangle about it, so a linear gradient moves
# no ratio.
set msb_map {
    d6RSR7SRd
    dSR7SR5Rd
    7RS6RS7RS
    RSRSR7SR6
    R5SRSR7RS
    SR76RSRS7
    SR6RS7RSR
    RS7RSR5RS
    RS64RdSR7
    RSd7R74SR
    7RS4Rd6SR
    SR5RSR7SR
    RSR7SR6RS
    7SRSR67RS
    SR7RSRS5R
    6RS7RSRSR
    SR7SR6SR7
    dR5RS7RSd
    dRS7RSR6d
}
# LSB column, top row first: b is a bridge unit (bottom plate on VX)
set lsb_map {b b b b 3 3 3 3 2 2 1 0 1 2 2 3 3 3 3}

# plate net and metal2 slot of each unit kind
set plate_net {S plate R ramp 7 plate7 6 plate6 5 plate5 4 plate4 3 plate3 2 plate2 1 plate1 0 plate0 b vx}
set line_slot {S 0 R 1 7 2 6 3 5 4 4 5 3 0 2 1 1 2 0 3 b 5}

# Keep the plate lines clear of the VX strap, which runs from -2.23 to +0.77 um.
set slot_x {-6.2 -5.0 -3.8 1.6 2.8 4.0}

drc off
snap internal
load armox_front -force
box values 0 0 0 0
puts "armox_front: drawing"

# draw in microns
proc i {value} { return [expr {round($value * 200)}] }
proc um {value} { return [expr {$value / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] \
        [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}
proc via {type x y {wx 0} {wy 0}} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32 via4 1.18} $type]
    set hx [expr {max($size, $wx) / 2.0}]
    set hy [expr {max($size, $wy) / 2.0}]
    rect $type [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# lay a channel of metal3 tracks, one a net, downwards from top
proc channel {name top nets x1 x2} {
    global track
    set y $top
    foreach net $nets {
        dict set track $name $net $y
        rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        set y [expr {$y - 0.9}]
    }
    return [expr {$y + 0.9}]
}
proc track_y {name net} { global track; return [dict get $track $name $net] }

# run a metal2 stub from a pin straight to its track
proc stub {x y name net} {
    set ty [track_y $name $net]
    rect metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $ty
    via via2 $x $ty 0.28 0.38
}
# join a net's tracks in two channels
proc jumper {x net from to} {
    set y1 [track_y $from $net]
    set y2 [track_y $to $net]
    rect metal2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    via via2 $x $y1 0.28 0.38
    via via2 $x $y2 0.28 0.38
}

# Place one transistor from the kit's generator by its box's top left corner (or bottom left,
# with anchor bottom). Gates face up or down, the guard's metal1 strip is on the top or bottom,
# and the result holds the gate, each stripe and the guard tap at its via.
proc mos {name type w l nf face guard x y {anchor top}} {
    if {$face eq "up"} { set gate {topc 1 botc 0} } else { set gate {topc 0 botc 1} }
    if {$guard eq "top"} { set vias {viagt 100 viagb 0} } else { set vias {viagt 0 viagb 100} }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf {*}$gate {*}$vias \
        viagl 0 viagr 0
    select cell $name
    set bbox [box values]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    if {$anchor eq "top"} { set y [expr {$y - [um $height]}] }
    move to [i $x] [i $y]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set x1 [um $x1]; set y1 [um $y1]; set x2 [um $x2]; set y2 [um $y2]
    select clear

    # Find the generator's gate pad, stripe ends and guard strip from the cell's edges. Magic's
    # box of an NMOS cell is 0.055 um wider on every side than its drawn layers.
    if {[string match n* $type]} {
        set x1 [expr {$x1 + 0.055}]; set y1 [expr {$y1 + 0.055}]
        set x2 [expr {$x2 - 0.055}]; set y2 [expr {$y2 - 0.055}]
        set pad_gap 0.605; set stripe_gap 0.16; set ring 0.095
    } else {
        set pad_gap 0.665; set stripe_gap 0.205; set ring 0.15
    }
    set pitch [expr {$l + 0.29}]
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$face eq "up"} {
        set pad_y [expr {$y2 - $pad_gap - 0.115}]
        set stripe_end [expr {$y2 - $pad_gap - 0.23 - $stripe_gap - $w + 0.16}]
    } else {
        set pad_y [expr {$y1 + $pad_gap + 0.115}]
        set stripe_end [expr {$y1 + $pad_gap + 0.23 + $stripe_gap + $w - 0.16}]
    }
    if {$guard eq "top"} {
        set ring_y [expr {$y2 - $ring - 0.115}]
    } else {
        set ring_y [expr {$y1 + $ring + 0.115}]
    }

    # join the gate pads
    set g0 [expr {$xc + (0.5 - $nf / 2.0) * $pitch}]
    if {$nf > 1} {
        set g1 [expr {$xc + ($nf - 0.5 - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$g0 - $l / 2 + 0.02}] [expr {$pad_y - 0.115}] \
            [expr {$g1 + $l / 2 - 0.02}] [expr {$pad_y + 0.115}]
    }
    via via1 $g0 $pad_y 0.34 0.26

    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$xc + ($k - $nf / 2.0) * $pitch}]
        via via1 $sx $stripe_end 0.26 0.32
        lappend stripes [list $sx $stripe_end]
    }

    # bring the guard strip out past the left edge
    rect metal1 [expr {$x1 - 0.6}] [expr {$ring_y - 0.115}] [expr {$x1 + 0.5}] [expr {$ring_y + 0.115}]
    via via1 [expr {$x1 - 0.4}] $ring_y 0.34 0.26
    return [dict create gate [list $g0 $pad_y] stripes $stripes \
        guard [list [expr {$x1 - 0.4}] $ring_y] box [list $x1 $y1 $x2 $y2] pitch $pitch]
}

# wire a transistor's gate, stripes (left to right) and guard to their channels
proc hook {device gate_channel gate_net sd_channel stripe_nets guard_channel guard_net} {
    lassign [dict get $device gate] gx gy
    if {$gate_net ne ""} { stub $gx $gy $gate_channel $gate_net }
    foreach stripe [dict get $device stripes] net $stripe_nets {
        if {$net ne ""} { stub {*}$stripe $sd_channel $net }
    }
    lassign [dict get $device guard] rx ry
    stub $rx $ry $guard_channel $guard_net
}
proc right_of {device} { return [expr {[lindex [dict get $device box] 2] + $::gap}] }
proc bottom_of {device} { return [lindex [dict get $device box] 1] }

# ---------------------------------------------------------------------------------------------
# generate one unit and the termination, placed below as copies
puts "armox_front: MIM array"
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w $unit_side l $unit_side
set unit_cell [instance list celldef unit]
select cell unit
delete
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 termination w $termination_side l $termination_side
set termination_cell [instance list celldef termination]
select cell termination
delete

set columns 12
set rows 21
# The generator draws the bottom plate's contact strip 1.66 um right of the MIM, so the MIM's
# centre sits 0.73 um left of the cell's.
set half_width [expr {($unit_side + 1.86) / 2}]
set half_height [expr {$unit_side / 2 + 0.2}]
proc cx {c} { return [expr {$c * $::column_pitch + $::half_width}] }
proc cy {r} { return [expr {$r * $::row_pitch + $::half_height}] }
proc capm_x {c} { return [expr {[cx $c] - 0.73}] }
set array_top [expr {[cy [expr {$rows - 1}]] + $half_height}]
set array_right [expr {[cx [expr {$columns - 1}]] + $half_width}]

# look up a unit's kind; the ring is dummies
proc kind {c r} {
    global columns rows msb_map lsb_map
    if {$c == 0 || $r == 0 || $c == $columns - 1 || $r == $rows - 1} { return x }
    if {$c == 1} { return [lindex $lsb_map [expr {$rows - 2 - $r}]] }
    return [string index [lindex $msb_map [expr {$rows - 2 - $r}]] [expr {$c - 2}]]
}

# lay the plate tracks under the array
set jumper_x [expr {$array_right + 6}]
set channel_end [expr {$jumper_x + 12}]
channel A -2 {plate ramp plate7 plate6 plate5 plate4 plate3 plate2 plate1 plate0} -10 $channel_end

# place the units with their plate tabs and lines
set line_top [dict create]
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        set x [cx $c]
        set y [cy $r]
        # getcell places the generator's cell by its lower left corner
        box values [i [expr {$x - $half_width}]] [i [expr {$y - $half_height}]] \
            [i [expr {$x - $half_width}]] [i [expr {$y - $half_height}]]
        getcell $unit_cell
        set k [kind $c $r]
        if {$k eq "x" || $k eq "d"} {
            # short a dummy's plates together
            rect metal4 [expr {$x + 4.6}] [expr {$y - 3}] [expr {$x + 6.5}] [expr {$y + 3}]
            continue
        }
        set sx [expr {$x + [lindex $slot_x [dict get $line_slot $k]]}]
        set edge [expr {$y - $half_height}]
        rect metal3 [expr {$sx - 0.25}] [expr {$edge - 0.65}] [expr {$sx + 0.25}] [expr {$edge + 0.1}]
        via via2 $sx [expr {$edge - 0.36}] 0.28 0.38
        set key "$c $k"
        if {$k eq "b"} {
            if {![dict exists $line_top $key] || [lindex [dict get $line_top $key] 1] > $edge} {
                dict set line_top $key [list $sx [expr {$edge - 0.6}]]
            }
        } elseif {![dict exists $line_top $key] || [lindex [dict get $line_top $key] 1] < $edge} {
            dict set line_top $key [list $sx [expr {$edge - 0.1}]]
        }
    }
}
dict for {key line} $line_top {
    lassign $key c k
    lassign $line sx y
    if {$k eq "b"} { continue }
    stub $sx $y A [dict get $plate_net $k]
}

# strap VX over the MSB columns and the bridge over the LSB column, in metal4
set strap_top [expr {[cy [expr {$rows - 2}]] + $half_height + ($row_pitch - 2 * $half_height) / 2}]
for {set c 1} {$c < $columns - 1} {incr c} {
    set x [capm_x $c]
    rect metal4 [expr {$x - 1.5}] [expr {[cy 1] - 5.6}] [expr {$x + 1.5}] [expr {$strap_top + 0.6}]
    via via4 $x $strap_top
}
set vx_bottom [expr {$strap_top - 0.8}]
set vx_top [expr {$array_top + 3.6}]

# take the bridge units' bottom plates to VX above the array
lassign [dict get $line_top "1 b"] sx y
set over [expr {$array_top + 2.2}]
rect metal2 [expr {$sx - 0.2}] $y [expr {$sx + 0.2}] [expr {$over + 0.2}]
rect metal2 $sx [expr {$over - 0.2}] [capm_x 2] [expr {$over + 0.2}]
via via2 [capm_x 2] $over 0.5 0.5
rect metal3 [expr {[capm_x 2] - 0.5}] [expr {$over - 0.5}] [expr {[capm_x 2] + 0.5}] [expr {$over + 0.5}]
via via3 [capm_x 2] $over 0.5 0.5
rect metal4 [expr {[capm_x 2] - 0.7}] [expr {$over - 0.7}] [expr {[capm_x 2] + 0.7}] [expr {$over + 0.7}]
via via4 [capm_x 2] $over

# place the termination above the LSB column, on the bridge strap through metal5
set bridge_x [capm_x 1]
set termination_y [expr {$array_top + 4 + $termination_side / 2 + 0.2}]
set termination_x [expr {$bridge_x + 0.73}]
set corner_x [expr {$termination_x - ($termination_side + 1.86) / 2}]
set corner_y [expr {$termination_y - $termination_side / 2 - 0.2}]
box values [i $corner_x] [i $corner_y] [i $corner_x] [i $corner_y]
getcell $termination_cell
via via4 $bridge_x $termination_y
rect metal5 [expr {$bridge_x - 1.5}] $vx_bottom [expr {$bridge_x + 1.5}] [expr {$termination_y + 1}]

# tie the termination's bottom plate to a vss spine on the left, in metal4
set spine_x -7
set termination_strip [expr {$termination_x + ($termination_side + 1.86) / 2 - 0.26}]
set spine_top [expr {$termination_y + $termination_side / 2 + 2.5}]
rect metal4 [expr {$termination_strip - 0.4}] [expr {$termination_y + 5}] \
    [expr {$termination_strip + 0.4}] [expr {$spine_top}]
rect metal4 [expr {$spine_x - 1}] [expr {$spine_top - 1}] [expr {$termination_strip + 0.4}] $spine_top

# place the bleeder, drain on the bridge and the rest on vss
set bleeder [mos xbleed {*}[dict get $sizes xbleed] up bottom 1 [expr {$array_top + 8}]]
lassign [dict get $bleeder stripes] source drain
lassign [dict get $bleeder gate] gx gy
lassign [dict get $bleeder box] x1 y1 x2 y2
set sx [lindex $source 0]
rect metal1 [expr {$sx - 0.115}] [expr {$gy - 0.3}] [expr {$sx + 0.115}] [expr {$gy + 0.115}]
rect metal1 [expr {$sx - 0.115}] [expr {$gy - 0.115}] $gx [expr {$gy + 0.115}]
rect metal1 [expr {$sx - 0.115}] [expr {$y1 + 0.2}] [expr {$sx + 0.115}] [expr {$y1 + 1}]
lassign [dict get $bleeder guard] rx ry
rect metal2 [expr {$spine_x}] [expr {$ry - 0.14}] [expr {$rx + 0.14}] [expr {$ry + 0.14}]
via via2 $spine_x $ry 0.5 0.5
via via3 $spine_x $ry 0.5 0.5
set under [expr {$array_top + 2}]
lassign $drain dx dy
rect metal2 [expr {$dx - 0.14}] $dy [expr {$dx + 0.14}] [expr {$under - 0.14}]
rect metal2 [expr {$dx - 0.14}] [expr {$under - 0.14}] $bridge_x [expr {$under + 0.14}]
via via2 $bridge_x $under 0.5 0.5
rect metal3 [expr {$bridge_x - 0.5}] [expr {$under - 0.5}] [expr {$bridge_x + 0.5}] [expr {$under + 0.5}]
via via3 $bridge_x $under 0.5 0.5
rect metal4 [expr {$bridge_x - 0.7}] [expr {$under - 0.7}] [expr {$bridge_x + 0.7}] [expr {$under + 0.7}]
via via4 $bridge_x $under

# ---------------------------------------------------------------------------------------------
# place the plate switches and DAC drivers, gates facing down
puts "armox_front: switches and drivers"
channel P -12 {plate plate7 plate6 plate5 plate4 plate3 plate2 plate1 plate0 vref vsens vss vdd} \
    -10 $channel_end
set top -24.5
set x 0
set row_one {}
set row_two_x {}
foreach bit {7 6 5 4 3 2 1 0} {
    lappend row_two_x [expr {$x + 1.2}]
    set p [mos xd${bit}p {*}[dict get $sizes xdp] down top $x $top]
    set t [mos xd${bit}t {*}[dict get $sizes xdt] down top [right_of $p] $top]
    set n [mos xd${bit}n {*}[dict get $sizes xdn] down top [right_of $t] $top]
    lappend row_one [list $p gate$bit [list plate$bit vref] vdd]
    lappend row_one [list $t d$bit [list plate$bit vref] vss]
    lappend row_one [list $n gate$bit [list plate$bit vss] vss]
    set x [right_of $n]
}
lappend row_two_x [expr {$x + 1.2}]
set p [mos xs_p {*}[dict get $sizes xs_p] down top $x $top]
set n [mos xs_n {*}[dict get $sizes xs_n] down top [right_of $p] $top]
set g [mos xg_n {*}[dict get $sizes xg_n] down top [right_of $n] $top]
lappend row_one [list $p ph_sens_b {vsens plate vsens} vdd]
lappend row_one [list $n ph_sens {plate vsens} vss]
lappend row_one [list $g ph_gnd {plate vss} vss]
set bottom $top
foreach device $row_one { set bottom [expr {min($bottom, [bottom_of [lindex $device 0]])}] }

set gate_nets {ph_sens_b ph_gnd gate7 gate6 gate5 gate4 gate3 gate2 gate1 gate0 ph_sens \
    d7 d6 d5 d4 d3 d2 d1 d0 vss vdd}
set bottom [channel G [expr {$bottom - 1.5}] $gate_nets -10 $channel_end]
foreach device $row_one {
    lassign $device d gate stripes body
    hook $d G $gate P $stripes P $body
}

# Place the inverters with gates facing up, 1.2 um right of the drivers, so that no inverter's
# gate stub meets a driver's in the gate channel.
set top [expr {$bottom - 1.5}]
set row_two {}
foreach bit {7 6 5 4 3 2 1 0} x [lrange $row_two_x 0 7] {
    set n [mos xi${bit}n {*}[dict get $sizes xin] up bottom $x $top]
    set p [mos xi${bit}p {*}[dict get $sizes xip] up bottom [expr {[right_of $n] + 1}] $top]
    lappend row_two [list $n d$bit [list gate$bit vss] vss]
    lappend row_two [list $p d$bit [list gate$bit vdd] vdd]
}
set x [lindex $row_two_x 8]
set n [mos xsi_n {*}[dict get $sizes xsi_n] up bottom $x $top]
set p [mos xsi_p {*}[dict get $sizes xsi_p] up bottom [expr {[right_of $n] + 1}] $top]
lappend row_two [list $n ph_sens {ph_sens_b vss} vss]
lappend row_two [list $p ph_sens {ph_sens_b vdd} vdd]
set bottom $top
foreach device $row_two { set bottom [expr {min($bottom, [bottom_of [lindex $device 0]])}] }
set bottom [channel S [expr {$bottom - 1.5}] {gate7 gate6 gate5 gate4 gate3 gate2 gate1 gate0 \
    ph_sens_b vss vdd} -10 $channel_end]
foreach device $row_two {
    lassign $device d gate stripes body
    hook $d G $gate S $stripes S $body
}
set dac_bottom $bottom

# join the channels right of the array
set slot 0
foreach net {plate plate7 plate6 plate5 plate4 plate3 plate2 plate1 plate0} {
    jumper [expr {$jumper_x + $slot}] $net A P
    incr slot
}
set slot 0
foreach net {gate7 gate6 gate5 gate4 gate3 gate2 gate1 gate0 ph_sens_b} {
    jumper [expr {$jumper_x + $slot}] $net G S
    incr slot
}
foreach net {vss vdd} {
    jumper [expr {$jumper_x + $slot}] $net P G
    jumper [expr {$jumper_x + $slot}] $net G S
    incr slot
}

# run the vss spine down the left side
rect metal4 [expr {$spine_x - 1}] [expr {$dac_bottom - 1}] [expr {$spine_x + 1}] $spine_top
via via3 $spine_x [track_y P vss]

# tie the dummy ring to the spine in metal4, so no plate floats
set ring_left [expr {[cx 0] + 4.6}]
set ring_right [expr {[cx [expr {$columns - 1}]] + 4.6}]
set ring_bottom [expr {[cy 0] - 1}]
set ring_top [expr {[cy [expr {$rows - 1}]] + 1}]
rect metal4 $ring_left $ring_bottom [expr {$ring_left + 1.9}] $ring_top
rect metal4 $ring_right $ring_bottom [expr {$ring_right + 1.9}] $ring_top
rect metal4 $ring_left $ring_bottom [expr {$ring_right + 1.9}] [expr {$ring_bottom + 2}]
rect metal4 $ring_left [expr {$ring_top - 2}] [expr {$ring_right + 1.9}] $ring_top
rect metal4 [expr {$spine_x - 1}] $ring_bottom [expr {[cx 0]}] [expr {$ring_bottom + 2}]

# ---------------------------------------------------------------------------------------------
# build preamp1 upwards from its VX channel, above the array and right of the termination
puts "armox_front: preamp1"
set preamp_x 45
set t_top [expr {$array_top + 8.8}]

# place bias, tail and the input pair, gates facing down
set bottom [expr {$t_top + 1.5}]
set x $preamp_x
set row_p {}
set d [mos xm_bias {*}[dict get $sizes xm_bias] down top $x $bottom bottom]
lappend row_p [list $d ib {vdd bias_mid} vdd]
set d [mos xm_bias_cas {*}[dict get $sizes xm_bias_cas] down top [right_of $d] $bottom bottom]
lappend row_p [list $d ib {bias_mid ib} vdd]
set d [mos xm_tail {*}[dict get $sizes xm_tail] down top [right_of $d] $bottom bottom]
lappend row_p [list $d ib {vdd tail_mid vdd tail_mid vdd tail_mid vdd tail_mid} vdd]
set d [mos xm_tail_cas {*}[dict get $sizes xm_tail_cas] down top [right_of $d] $bottom bottom]
lappend row_p [list $d ib {tail_mid tail tail_mid tail tail_mid tail tail_mid tail} vdd]

# place the input pair as ABBAABBA between two dummies
set x [right_of $d]
set count {A 0 B 0}
foreach piece {D A B B A A B B A D} {
    if {$piece eq "D"} {
        set name xm_pair_dummy[dict get $count A]
    } elseif {$piece eq "A"} {
        set name xm_inp_[dict get $count A]
    } else {
        set name xm_inn_[dict get $count B]
    }
    if {$piece ne "D"} { dict incr count $piece }
    set d [mos $name {*}[dict get $sizes xm_pair] down top $x $bottom bottom]
    set x [right_of $d]
    switch $piece {
        A { lappend row_p [list $d vcm {tail mirror tail} tail] }
        B { lappend row_p [list $d vx {tail out1 tail} tail] }
        D {
            # tie the dummy's gate to its source
            lassign [dict get $d stripes] first
            lassign [dict get $d gate] gx gy
            set sx [lindex $first 0]
            rect metal1 [expr {$sx - 0.115}] [expr {$gy - 0.115}] [expr {$sx + 0.115}] [expr {$gy + 0.4}]
            rect metal1 [expr {$sx - 0.115}] [expr {$gy - 0.115}] $gx [expr {$gy + 0.115}]
            lappend row_p [list $d "" {tail tail tail} tail]
        }
    }
}
set preamp_right $x

# bring VX from the array's metal5 onto the preamp's bottom channel
channel T $t_top {ib vcm vx} [expr {$preamp_x - 4}] [expr {$preamp_right + 10}]
set stack_x [expr {$preamp_x - 3}]
set vx_y [track_y T vx]
via via4 $stack_x $vx_y
rect metal4 [expr {$stack_x - 0.7}] [expr {$vx_y - 0.7}] [expr {$stack_x + 0.7}] [expr {$vx_y + 0.7}]
via via3 $stack_x $vx_y
rect metal5 [expr {[capm_x 2] - 2}] $vx_bottom [expr {[capm_x [expr {$columns - 2}]] + 2}] $vx_top
rect metal5 [expr {$stack_x - 1}] $vx_bottom [expr {$stack_x + 1}] [expr {$vx_y + 1}]
set top $bottom
foreach device $row_p { set top [expr {max($top, [lindex [dict get [lindex $device 0] box] 3])}] }
set m_nets {vx src_l src_m out1 mirror tail ib tail_mid bias_mid vdd}
set top [expr {$top + 1.5 + 0.9 * ([llength $m_nets] - 1)}]
channel M $top $m_nets [expr {$preamp_x - 2}] [expr {$preamp_right + 10}]
foreach device $row_p {
    lassign $device d gate stripes body
    hook $d T $gate M $stripes M $body
}

# place the degenerated mirror interdigitated, gates facing up
set bottom [expr {$top + 1.5}]
set x $preamp_x
set row_n {}
foreach {name stripes} {xm_mirror_0 {src_m mirror} xm_load_0 {src_l out1} \
        xm_load_1 {out1 src_l} xm_mirror_1 {mirror src_m}} {
    set d [mos $name {*}[dict get $sizes xm_mirror] up top $x $bottom bottom]
    lappend row_n [list $d mirror $stripes vss]
    set x [right_of $d]
}
set d [mos xm_az {*}[dict get $sizes xm_az] up top $x $bottom bottom]
lappend row_n [list $d az1 {out1 vx} vss]
set x [right_of $d]
set resistors {}
foreach {name net} {xr_m src_m xr_l src_l} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name w [lindex $resistor 0] \
        l [lindex $resistor 1] viagb 0 viagt 100 viagl 0 viagr 0
    select cell $name
    move to [i $x] [i $bottom]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set x1 [expr {[um $x1] + 0.055}]; set y1 [expr {[um $y1] + 0.055}]
    set x2 [expr {[um $x2] - 0.055}]; set y2 [expr {[um $y2] - 0.055}]
    select clear
    set xc [expr {($x1 + $x2) / 2}]
    via via1 $xc [expr {$y2 - 1.2}] 0.26 0.32
    via via1 $xc [expr {$y1 + 1.2}] 0.26 0.32
    rect metal1 [expr {$x1 - 0.6}] [expr {$y2 - 0.325}] [expr {$x1 + 0.5}] [expr {$y2 - 0.095}]
    via via1 [expr {$x1 - 0.4}] [expr {$y2 - 0.21}] 0.34 0.26
    lappend resistors [list $net $xc $y1 $y2 [expr {$x1 - 0.4}]]
    set x [expr {$x2 + $gap}]
}
set top $bottom
foreach device $row_n { set top [expr {max($top, [lindex [dict get [lindex $device 0] box] 3])}] }
foreach r $resistors { set top [expr {max($top, [lindex $r 3])}] }
channel B [expr {$top + 1.5 + 1.8}] {vss az1 mirror} [expr {$preamp_x - 2}] [expr {$preamp_right + 10}]
foreach device $row_n {
    lassign $device d gate stripes body
    hook $d B $gate M $stripes B $body
}
foreach r $resistors {
    lassign $r net xc y1 y2 rx
    stub $xc [expr {$y1 + 1.2}] M $net
    stub $xc [expr {$y2 - 1.2}] B vss
    stub $rx [expr {$y2 - 0.21}] B vss
}

# join the preamp's channels on its right
set x [expr {$preamp_right + 2}]
jumper $x ib T M
jumper [expr {$x + 1}] vx T M
jumper [expr {$x + 2}] mirror M B

# run the supplies down the right of the array to the switch channel, in metal4
set supply_x [expr {max($preamp_right + 6, $channel_end + 2)}]
foreach {net channel} {vdd M vss B} {
    rect metal3 $channel_end [expr {[track_y P $net] - 0.2}] [expr {$supply_x + 0.5}] [expr {[track_y P $net] + 0.2}]
    rect metal3 [expr {$preamp_right + 10}] [expr {[track_y $channel $net] - 0.2}] [expr {$supply_x + 0.5}] \
        [expr {[track_y $channel $net] + 0.2}]
    rect metal4 [expr {$supply_x - 0.5}] [expr {[track_y P $net] - 0.5}] [expr {$supply_x + 0.5}] \
        [expr {[track_y $channel $net] + 0.5}]
    via via3 $supply_x [track_y P $net]
    via via3 $supply_x [track_y $channel $net]
    set supply_x [expr {$supply_x + 3}]
}

# ---------------------------------------------------------------------------------------------
# label the ports on their tracks
set ports {vdd P vss P vsens P vref P ramp A ph_sens G ph_gnd G az1 B d7 G d6 G d5 G d4 G \
    d3 G d2 G d1 G d0 G vcm T ib T out1 M}
set index 0
foreach {net channel} $ports {
    set y [track_y $channel $net]
    if {$channel in {T M B}} { set x [expr {$preamp_x - 1}] } else { set x -9 }
    box values [i $x] [i [expr {$y - 0.1}]] [i [expr {$x + 0.2}]] [i [expr {$y + 0.1}]]
    label $net c metal3
    port make [incr index]
}

# write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "armox_front: %.2f x %.2f um" [um [expr {$x2 - $x1}]] [um [expr {$y2 - $y1}]]]
file mkdir build/layout
gds write build/layout/armox_front.gds
puts "armox_front: wrote build/layout/armox_front.gds"
quit -noprompt
