# ---------------------------------------------------------------------------
# preamp.tcl   Magic layout of the auto-zeroed preamp
# ---------------------------------------------------------------------------
# Coordinates are in um from the centre of the input pair. Metal2 runs
# across and metal3 runs down.

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
               [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# straight wire between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    }
}

# vias centred on a point, from one metal up to another
proc via {x y from to} {
    foreach level {1 2 3} size {0.26 0.28 0.32} {
        if {$level < $from || $level >= $to} continue
        set h [expr {$size / 2.0}]
        box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
        sky130::via${level}_draw
    }
}

proc device {name kind params} {
    load $name
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
}

proc ring {name width height params} {
    load $name
    box values 0 0 0 0
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $params]
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------
# Cells are centred on their gate or ring. A pair half holds one dummy
# finger and seven fingers of one input device.
set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8

device preamp_pair_half  $pfet {w 5 l 0.4 nf 8 guard 0}
device preamp_mirror_row $nfet {w 5 l 1 nf 3 guard 0}
device preamp_mirror_end $nfet {w 5 l 1 nf 1 guard 0}
device preamp_tail       $pfet {w 4 l 2 viagt 100}
device preamp_switch     $nfet {w 0.42 l 0.15 viagb 100}
device preamp_az_switch  $nfet {w 2 l 0.15 viagb 100}
device preamp_follower   $nfet {w 0.42 l 8 viagt 100}
device preamp_skew       $nfet {w 1 l 0.15 viagt 100}
device preamp_clamp      $nfet {w 1 l 1 viagt 100}
device preamp_coupling   sky130_fd_pr__cap_mim_m3_1 {w 22 l 22}

# The top and bottom contacts of a ring stop short of its corners, where
# they would crowd the side contacts.
set taps {viagb 90 viagt 90 viagl 100 viagr 100}
ring preamp_pair_ring   28.0 14.4  [dict merge $taps {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
ring preamp_mirror_ring 10.6 12.75 [dict merge $taps {plus_diff_type psd plus_contact_type psc sub_type psub}]

load preamp

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# trunks, with the out side the mirror image of the diode side
set x_out_l   -15.0
set x_diode_l -16.0
set x_g1      -17.0
set x_diode_r  15.0
set x_out_r    16.0
set x_g2       17.0
set x_edge     25.26

set y_top       38.4
set y_stub      14.6
set y_vdd       13.6
set y_precharge  9.1
set y_az         8.3
set y_vss      -22.6
set y_bottom   -23.0

# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------
# Rows hold A B over B A, A being XM1 (g1, diode) and B XM2 (g2, out). The
# dummies at the row ends have gate, source and drain on cs. The ring keeps
# the width it had for fifteen fingers a half, so the source track still
# lands on it at +-14 um.
set pitch 0.69
set half  3.155
set row   3.77

proc stripe {side k} { expr {$side * $::half + ($k - 4) * $::pitch} }
proc finger {side j} { expr {$side * $::half + ($j - 3.5) * $::pitch} }

place preamp_pair_ring 0 0
foreach s {1 -1} {
    place preamp_pair_half -$half [expr {$s * $row}]
    place preamp_pair_half  $half [expr {$s * $row}]
}

foreach s {1 -1} {
    set y_source [expr {$s * 5.0}]
    set y_drain  [expr {$s * 3.0}]
    set y_pad    [expr {$s * 0.95}]

    # sources and dummies to the ring
    wire m2 1.0 -14.0 $y_source 14.0 $y_source
    via -14.0 $y_source 1 2
    via  14.0 $y_source 1 2
    foreach k {0 1 3 5 7} {
        via [stripe -1 $k] $y_source 1 2
        via [stripe 1 [expr {8 - $k}]] $y_source 1 2
    }

    # drains on a track split at the centre, each half out to its own side
    foreach k {2 4 6 8} {
        via [stripe -1 $k] $y_drain 1 2
        via [stripe 1 [expr {8 - $k}]] $y_drain 1 2
    }
    set x_left  [expr {$s > 0 ? $x_diode_l : $x_out_l}]
    set x_right [expr {$s > 0 ? $x_out_r : $x_diode_r}]
    wire m2 1.0 $x_left $y_drain -0.2 $y_drain
    wire m2 1.0 0.2 $y_drain $x_right $y_drain
    via $x_left  $y_drain 2 3
    via $x_right $y_drain 2 3

    # gate buses on the inner pads
    set y1 [expr {$y_pad - 0.115}]
    set y2 [expr {$y_pad + 0.115}]
    rect m1 [expr {[finger -1 1] - 0.23}] $y1 [expr {[finger -1 7] + 0.23}] $y2
    rect m1 [expr {[finger 1 0] - 0.23}]  $y1 [expr {[finger 1 6] + 0.23}]  $y2

    # Outer gate pads widened to the metal1 area rule, which the pad of a
    # finger shorter than 0.5 um misses
    foreach side {-1 1} {
        for {set j 0} {$j < 8} {incr j} {
            set x [finger $side $j]
            rect m1 [expr {$x - 0.17}] [expr {$s * 6.46}] [expr {$x + 0.17}] [expr {$s * 6.72}]
        }
    }

    # dummy gates onto their outer stripes
    set y_end [expr {$s * 1.27}]
    set y_far [expr {$y_pad - $s * 0.115}]
    rect m1 [expr {[stripe -1 0] - 0.115}] $y_far [expr {[finger -1 0] + 0.04}] $y_end
    rect m1 [expr {[finger 1 7] - 0.04}]  $y_far [expr {[stripe 1 8] + 0.115}] $y_end
}

# Gate tracks between the rows. Each gate takes one short stub and one
# long stub that crosses the other track, so g1 and g2 are wired alike.
set y_t1  0.35
set y_t2 -0.35
wire m2 0.4 $x_g1 $y_t1 2.2 $y_t1
wire m2 0.4 -2.2 $y_t2 $x_g2 $y_t2
via $x_g1 $y_t1 2 3
via $x_g2 $y_t2 2 3
foreach {x y_bus y_track} [list -4.6 0.95 $y_t1  2.2 -0.95 $y_t1  -2.2 -0.95 $y_t2  4.6 0.95 $y_t2] {
    wire m1 0.3 $x $y_bus $x $y_track
    via $x $y_track 1 2
}

# ---------------------------------------------------------------------------
# Mirror and switched leg
# ---------------------------------------------------------------------------
# Rows hold XM3 XM4 XM4b over XM4b XM4 XM3, one finger each, with a dummy
# on vss at each end. The gates of both rows face each other across one
# diode-connected strip.
set m_top    -12.3
set m_bottom -18.45
set m_gap    -15.375

place preamp_mirror_ring 0 $m_gap
foreach y [list $m_top $m_bottom] {
    place preamp_mirror_row 0 $y
    place preamp_mirror_end -3.87 $y
    place preamp_mirror_end  3.87 $y
}

# gate strip, joined to the XM3 drain of each row
rect m1 -2.05 -15.79 2.05 -14.96
rect m1 -2.05 -14.96 -1.82 -14.8
rect m1 1.82 -15.95 2.05 -15.79

# dummies shorted onto the ring, ring down to the rail
rect m1 -5.3 -15.95 -3.11 -14.8
rect m1 3.11 -15.95 5.3 -14.8
rect m1 -4.5 -21.75 4.5 $y_vss

# XMS left and XMK right of the ring, their rings onto it
set x_small  8.0
set y_small $m_bottom
place preamp_skew  -$x_small $y_small
place preamp_clamp  $x_small $y_small
rect m1 -7.3 -17.28 -5.3 -17.05
rect m1  5.3 -17.28  6.9 -17.05

# The unused pad of a minimum-length gate is widened to meet the metal1
# area rule.
rect m1 -8.145 -17.79 -7.855 -17.49

# vx and leg from XMS, vx and out from XMK
foreach {x_stripe x_via top} {-8.22 -9.29 3  -7.78 -6.71 2  7.355 6.71 3  8.645 9.29 3} {
    wire m1 0.26 $x_stripe $y_small $x_via $y_small
    via $x_via $y_small 1 $top
}

# clamp gate onto its drain
rect m1 8.3 -18.05 8.76 -17.56

# tracks: out, leg, vx over the top row and vx, leg, out under it
foreach {y x_stripe x1 x2} [list \
        -10.7  0.645  $x_out_l $x_out_r \
        -12.3  1.935  -4.3     1.935    \
        -13.9  -0.645 -1.7     1.7      \
        -16.85 0.645  -9.29    6.71     \
        -18.45 -1.935 -6.71    -1.935   \
        -20.05 -0.645 $x_out_l $x_out_r] {
    wire m2 0.8 $x1 $y $x2 $y
    via $x_stripe $y 1 2
}

# links in metal3 between the tracks, to XMS and XMK and to the pins
foreach x [list $x_out_l $x_out_r] { via $x -10.7 2 3; via $x -20.05 2 3 }
foreach y {-12.3 -18.45} { via -4.3 $y 2 3 }
foreach x {-9.29 -1.7 6.71} { via $x -16.85 2 3 }
via -1.7 -13.9 2 3
via 9.29 -20.05 2 3
wire m3 0.4 -4.3  -12.3  -4.3  -18.45
wire m3 0.4 -9.29 -16.85 -9.29 $y_small
wire m3 0.4  6.71 -16.85  6.71 $y_small
wire m3 0.4 -1.7  -13.9  -1.7  $y_bottom
wire m3 0.4  9.29 $y_small 9.29 $y_bottom

# diode from both trunks into the gate strip
wire m2 0.4 $x_diode_l $m_gap -1.8 $m_gap
wire m2 0.4 1.8 $m_gap $x_diode_r $m_gap
via -1.8 $m_gap 1 2
via  1.8 $m_gap 1 2
via $x_diode_l $m_gap 2 3
via $x_diode_r $m_gap 2 3

# skew gate down to the pin
set y_pad [expr {$y_small - 0.775}]
via -$x_small $y_pad 1 3
wire m3 0.4 -$x_small $y_pad -$x_small $y_bottom

# ---------------------------------------------------------------------------
# Switches and followers
# ---------------------------------------------------------------------------
# Each side is the mirror image of the other, g1 and diode on the left and
# g2 and out on the right. The auto-zero switch sits outermost with the
# precharge switch beside it, the follower higher up near vdd.
set y_switch   5.5
set y_follower 11.0
foreach s {-1 1} {
    set x_gate  [expr {$s * 17.0}]
    set x_drain [expr {$s * 16.0}]
    set x_az    [expr {$s * 22.2}]
    set x_pre   [expr {$s * 19.6}]
    set x_fol   [expr {$s * 9.5}]
    set x_strap [expr {$s * 24.8}]
    # the taller auto-zero switch is raised so that its ring and spare pad
    # sit on the precharge switch's line
    place preamp_az_switch $x_az [expr {$y_switch + 0.79}]
    place preamp_switch   $x_pre $y_switch
    place preamp_follower $x_fol $y_follower

    # unused switch pads widened as on XMS
    foreach x [list $x_az $x_pre] {
        rect m1 [expr {$x - 0.145}] 4.83 [expr {$x + 0.145}] 5.13
    }

    # gate side of the auto-zero switch, under both switches to the trunk
    set x_via [expr {$x_az + $s * 1.29}]
    wire m1 0.26 [expr {$x_az + $s * 0.22}] $y_switch $x_via $y_switch
    via $x_via $y_switch 1 2
    wire m2 0.4 $x_via $y_switch $x_via 4.0
    wire m2 0.4 $x_via 4.0 $x_gate 4.0
    via $x_gate 4.0 2 3

    # gate side of the precharge switch
    set x_via [expr {$x_pre - $s * 1.29}]
    wire m1 0.26 [expr {$x_pre - $s * 0.22}] $y_switch $x_via $y_switch
    via $x_via $y_switch 1 2
    wire m2 0.4 $x_via $y_switch $x_gate $y_switch
    via $x_gate $y_switch 2 3

    # shared drain side, over the switches to its trunk
    set x_via [expr {$s * 20.9}]
    wire m1 0.26 [expr {$x_az - $s * 0.22}] $y_switch [expr {$x_pre + $s * 0.22}] $y_switch
    via $x_via $y_switch 1 2
    wire m2 0.4 $x_via $y_switch $x_via 7.0
    wire m2 0.4 $x_via 7.0 $x_drain 7.0
    via $x_drain 7.0 2 3

    # switch gates up to their lines
    wire m1 0.3 $x_az  [expr {$y_switch + 2.065}] $x_az  $y_az
    wire m1 0.3 $x_pre [expr {$y_switch + 0.485}] $x_pre $y_precharge
    via $x_az  $y_az 1 2
    via $x_pre $y_precharge 1 2

    # follower source to the trunk, drain up to vdd, gate down to its line
    set x_via [expr {$x_fol + $s * 5.215}]
    wire m1 0.26 [expr {$x_fol + $s * 4.145}] $y_follower $x_via $y_follower
    via $x_via $y_follower 1 2
    wire m2 0.4 $x_via $y_follower $x_drain $y_follower
    via $x_drain $y_follower 2 3
    set x_supply [expr {$x_fol - $s * 5.3}]
    wire m1 0.26 [expr {$x_fol - $s * 4.145}] $y_follower $x_supply $y_follower
    wire m1 0.3 $x_supply $y_follower $x_supply $y_vdd
    wire m1 0.3 $x_fol [expr {$y_follower - 0.485}] $x_fol $y_precharge
    via $x_fol $y_precharge 1 2

    # rings out to a vss strap at the cell edge
    wire m1 0.6 $x_strap $y_vss $x_strap 12.11
    rect m1 $x_strap 11.88 [expr {$x_fol + $s * 4.69}] 12.11
    rect m1 $x_strap 4.39 [expr {$x_pre - $s * 0.765}] 4.62
}

# trunks
wire m3 0.4 $x_g1      $y_t1      $x_g1      $y_stub
wire m3 0.4 $x_g2      $y_t2      $x_g2      $y_stub
wire m3 0.4 $x_diode_l $y_follower $x_diode_l $m_gap
wire m3 0.4 $x_out_r   $y_follower $x_out_r   -20.05
wire m3 0.4 $x_out_l   -3.0       $x_out_l   -20.05
wire m3 0.4 $x_diode_r -3.0       $x_diode_r $m_gap

# ---------------------------------------------------------------------------
# Tail
# ---------------------------------------------------------------------------
# The tail is turned on its side, drain below and source above, so that it
# clears the well of the pair in little height.
set y_tail 10.8
place preamp_tail 0 $y_tail 90

# drain to the pair ring, source and ring to vdd
wire m1 0.3 0 [expr {$y_tail - 1.145}] 0 7.2
wire m1 0.3 0 [expr {$y_tail + 1.145}] 0 $y_vdd
rect m1 2.715 12.4 2.945 $y_vdd

# gate up between the couplings
via -2.32 $y_tail 1 3
wire m3 0.4 -2.32 $y_tail 0 $y_tail
wire m3 0.4 0 [expr {$y_tail - 0.2}] 0 $y_top

# ---------------------------------------------------------------------------
# Couplings
# ---------------------------------------------------------------------------
# C_R is the mirror image of C_P, so both bottom-plate contacts sit at the
# outer edges and the gate stubs at x = -17 and 17 match. The plates keep
# 1.34 um from unrelated metal3, the vtail line and the trunk ends.
set y_cap 27.2
place preamp_coupling -13.33 $y_cap h
place preamp_coupling  13.33 $y_cap
foreach x [list $x_g1 $x_g2] {
    via $x $y_stub 3 4
    wire m4 0.4 $x $y_stub $x 16.6
}

# ---------------------------------------------------------------------------
# Rails and pins
# ---------------------------------------------------------------------------
wire m1 1.0 -$x_edge $y_vdd       $x_edge $y_vdd
wire m1 0.8 -$x_edge $y_vss       $x_edge $y_vss
wire m2 0.4 -$x_edge $y_az        $x_edge $y_az
wire m2 0.4 -$x_edge $y_precharge $x_edge $y_precharge

pin vdd       m1 -24.0 $y_vdd
pin vss       m1 -24.0 $y_vss
pin vx        m3 -1.7  -22.8
pin ramp      m3 -22.0 38.1
pin pix       m3  22.0 38.1
pin vtail     m3  0    38.1
pin az        m2 -24.0 $y_az
pin precharge m2 -24.0 $y_precharge
pin skew      m3 -8.0  -22.8
pin out       m3  9.29 -22.8

# inner nets that the testbenches probe by name
proc name {net layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
}
name g1    m3 $x_g1      10.0
name g2    m3 $x_g2      10.0
name diode m3 $x_diode_l 0.0
name cs    m1 0          8.0

gds write preamp
quit -noprompt
