# ---------------------------------------------------------------------------
# current_control.tcl   current control layout from the kit's generators
# ---------------------------------------------------------------------------

units internal
snap internal
drc off

# A script error leaves no old GDS behind for make to take.
file delete -force current_control.gds

# ---------------------------------------------------------------------------
# Geometry helpers, in microns on the 5 nm grid
# ---------------------------------------------------------------------------
proc dbu {microns} { return [expr {int(round($microns * 200.0))}] }
proc microns {units} { return [expr {$units / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [dbu $x1] [dbu $y1] [dbu $x2] [dbu $y2]
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# contact stacks with their metal pads
proc via1 {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.28 0.37
    pad metal3 $x $y 0.33 0.33
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad metal3 $x $y 0.32 0.38
    pad metal4 $x $y 0.33 0.33
    pad via3 $x $y 0.32 0.32
}

# local interconnect (a guard ring) up to metal2
proc tap {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.26 0.32
    pad viali $x $y 0.17 0.17
    pad via1 $x $y 0.26 0.26
}

# bounding box of some layers in the edit cell, in microns
proc bounds {layers} {
    box values -4000000 -4000000 4000000 4000000
    select clear
    select area $layers
    set found [select bbox]
    select clear
    return [lmap value $found { microns $value }]
}

# An old .mag of the same name in the folder would be read by load, so the
# cell is emptied before drawing.
proc fresh {name} {
    load $name
    box values -4000000 -4000000 4000000 4000000
    select area
    delete
    erase *
}

# ---------------------------------------------------------------------------
# Device cells, one for each type and size
# ---------------------------------------------------------------------------
# A transistor cell records its guard ring (the ring's centre line), the x of
# every diffusion strip, the strip bottom, the gate contact row and its type.
# Gates are contacted at the top only. The generator's w is that of one
# finger.
proc mosfet {name device params} {
    fresh $name
    set params [dict merge [sky130::${device}_defaults] {topc 1 botc 0 nf 1} $params]
    sky130::${device}_draw $params
    set ring [lmap value [property FIXED_BBOX] { microns $value }]
    lassign [bounds ndiffc,pdiffc] x1 y1 x2 y2
    lassign [bounds polycont] gx1 gy1 gx2 gy2
    set nf [dict get $params nf]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x1 + 0.085 + $k * ($x2 - $x1 - 0.17) / $nf}]
    }
    set type [expr {[string match *pfet* $device] ? "p" : "n"}]
    set ::cell($name) [dict create type $type ring $ring strips $strips \
        bottom $y1 gate [expr {($gy1 + $gy2) / 2.0}] gx1 $gx1 gx2 $gx2]
}

# A res_high_po array of nx segments of 0.35 um. ends is the height of an
# end contact's centre (2.16 um long) above the array's middle.
proc resistor {name length nx} {
    fresh $name
    sky130::sky130_fd_pr__res_high_po_0p35_draw \
        [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $length nx $nx]]
    set ring [lmap value [property FIXED_BBOX] { microns $value }]
    lassign [bounds xpolycontact] x1 y1 x2 y2
    set pitch [expr {$nx > 1 ? ($x2 - $x1 - 0.35) / ($nx - 1) : 0}]
    set ends [expr {$y2 - 1.08}]
    set ::cell($name) [dict create ring $ring x1 [expr {$x1 + 0.175}] pitch $pitch ends $ends nx $nx]
}

proc capacitor {name side} {
    fresh $name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $side l $side]]
    set ::cell($name) [dict create side $side]
}

mosfet cc_n042l1  sky130_fd_pr__nfet_01v8 {w 0.42 l 1}
mosfet cc_n042l4  sky130_fd_pr__nfet_01v8 {w 0.42 l 4}
mosfet cc_n1l015  sky130_fd_pr__nfet_01v8 {w 1 l 0.15}
mosfet cc_n1l05   sky130_fd_pr__nfet_01v8 {w 1 l 0.5}
mosfet cc_n1l1    sky130_fd_pr__nfet_01v8 {w 1 l 1}
mosfet cc_n1l2    sky130_fd_pr__nfet_01v8 {w 1 l 2}
mosfet cc_n1l2x4  sky130_fd_pr__nfet_01v8 {w 1 l 2 nf 4}
mosfet cc_n20l1   sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 4}
mosfet cc_n6l1    sky130_fd_pr__nfet_01v8 {w 3 l 1 nf 2}
mosfet cc_n1l4    sky130_fd_pr__nfet_01v8 {w 1 l 4}
mosfet cc_n10l1   sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 2}
mosfet cc_p042l1  sky130_fd_pr__pfet_01v8 {w 0.42 l 1}
mosfet cc_p1l05   sky130_fd_pr__pfet_01v8 {w 1 l 0.5}
mosfet cc_p1l1    sky130_fd_pr__pfet_01v8 {w 1 l 1}
mosfet cc_p2l05   sky130_fd_pr__pfet_01v8 {w 2 l 0.5}
mosfet cc_p2l05x4 sky130_fd_pr__pfet_01v8 {w 2 l 0.5 nf 4}
mosfet cc_p2l2    sky130_fd_pr__pfet_01v8 {w 2 l 2}
mosfet cc_p4l2    sky130_fd_pr__pfet_01v8 {w 4 l 2}
mosfet cc_p24l05  sky130_fd_pr__pfet_01v8 {w 8 l 0.5 nf 3}
mosfet cc_p150l05 sky130_fd_pr__pfet_01v8 {w 5 l 0.5 nf 30}

resistor cc_r80 80 18
resistor cc_r49 49 8
resistor cc_r60 60 6
resistor cc_r18 18 3

capacitor cc_c6 6
capacitor cc_c10 10
capacitor cc_c12 12
capacitor cc_c16 16
capacitor cc_c20 20
capacitor cc_c26 26

fresh current_control

# ---------------------------------------------------------------------------
# Channels, pins and rows
# ---------------------------------------------------------------------------
# Every pin drops on metal2 to a metal3 track in the channel under its row,
# and vertical metal4 spines join a net's tracks across channels. Metal2 and
# metal4 only run vertically and metal3 only horizontally, so wires of
# different nets cross without touching.

# A channel holds one metal3 track, 0.4 um wide on a 0.7 um pitch, for each
# entry of its list, bottom first. Nets that share an entry lie on one track
# and must not overlap in x.
proc channel {name nets {bottom ""}} {
    if {$bottom ne ""} { set ::y $bottom }
    set index 0
    foreach entry $nets {
        foreach net $entry { set ::track($name,$net) [expr {$::y + 0.35 + 0.7 * $index}] }
        incr index
    }
    set ::current $name
    set ::edge($name) [expr {$::y + 0.7 * $index}]
    set ::y [expr {$::y + 0.7 * $index + 0.3}]
    set ::rowtop $::y
    lappend ::channels $name
}

# metal2 from a pin at (x, y) to its net's track
proc pin {net x y {channel ""}} {
    if {$channel eq ""} { set channel $::current }
    if {![info exists ::track($channel,$net)]} { error "no track for $net in channel $channel" }
    set ty $::track($channel,$net)
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via2 $x $ty
    lappend ::taps($channel,$net) $x
}

# Gap between guard rings: wells of one net may merge, other wells keep 1.27 um.
proc gap {type body} {
    lassign $::previous last_type last_body
    if {$last_type eq ""} { return 0 }
    if {$last_type ne $type} { return 1.0 }
    if {$type eq "n"} { return 0.6 }
    return [expr {$last_body eq $body ? 0.5 : 2.0}]
}

# Place a transistor at the row cursor. nets: drain gate source body.
# Strips alternate drain and source from the left. A mirrored device has its
# gate pin on the right and its body pin on the left, and its strips read
# right to left.
proc mos {name cell nets {mirror 0}} {
    lassign $nets drain gate source body
    set info $::cell($cell)
    lassign [dict get $info ring] rx1 ry1 rx2 ry2
    set type [dict get $info type]
    set ox [expr {$::x + [gap $type $body] - $rx1}]
    set oy [expr {$::y - $ry1}]
    box values [dbu $ox] [dbu $oy] [dbu $ox] [dbu $oy]
    getcell $cell child 0 0
    identify $name

    set strips [lmap sx [dict get $info strips] { expr {$ox + $sx} }]
    set roles [list $drain $source]
    if {$mirror && [llength $strips] % 2 == 0} { set roles [list $source $drain] }
    set strip_y [expr {$oy + [dict get $info bottom] + 0.13}]
    set k 0
    foreach sx $strips {
        via1 $sx $strip_y
        pin [lindex $roles [expr {$k % 2}]] $sx $strip_y
        incr k
    }

    set gy [expr {$oy + [dict get $info gate]}]
    set gx1 [expr {$ox + [dict get $info gx1]}]
    set gx2 [expr {$ox + [dict get $info gx2]}]
    if {$mirror} {
        set gx [expr {[lindex $strips end] + 0.45}]
        set bx [expr {[lindex $strips 0] - 0.45}]
    } else {
        set gx [expr {[lindex $strips 0] - 0.45}]
        set bx [expr {[lindex $strips end] + 0.45}]
    }
    rect metal1 [expr {min($gx, $gx1) - 0.16}] [expr {$gy - 0.115}] [expr {max($gx, $gx2) + 0.16}] [expr {$gy + 0.115}]
    pad metal1 $gx $gy 0.32 0.26
    pad metal2 $gx $gy 0.26 0.32
    pad via1 $gx $gy 0.26 0.26
    pin $gate $gx $gy

    tap $bx [expr {$oy + $ry1}]
    pin $body $bx [expr {$oy + $ry1}]

    set ::x [expr {$ox + $rx2}]
    set ::rowtop [expr {max($::rowtop, $oy + $ry2 + 0.3)}]
    set ::previous [list $type $body]
}

# A row of transistors, one a line (name cell nets, and "mirror" for a
# mirrored one), centred on x = centre, on top of the current channel. A row
# too wide to clear the resistor column (row_left) is moved right.
proc row {centre body} {
    set devices [lmap line [split $body "\n"] {
        if {[string trim $line] eq ""} { continue }
        set line
    }]
    set ::previous {}
    set width 0
    foreach line $devices {
        lassign $line name cell nets
        lassign [dict get $::cell($cell) ring] rx1 ry1 rx2 ry2
        set type [dict get $::cell($cell) type]
        set width [expr {$width + [gap $type [lindex $nets 3]] + $rx2 - $rx1}]
        set ::previous [list $type [lindex $nets 3]]
    }
    if {[info exists ::row_left] && $centre - $width / 2.0 < $::row_left} {
        set centre [expr {$::row_left + $width / 2.0}]
    }
    set ::x [microns [dbu [expr {$centre - $width / 2.0}]]]
    set ::previous {}
    foreach line $devices {
        lassign $line name cell nets flag
        mos $name $cell $nets [expr {$flag eq "mirror"}]
    }
    set ::y [expr {$::rowtop + 0.6}]
}

# Place a resistor array with its guard ring's lower left corner at (x, y).
# bottoms and tops name the net at each end of each segment; "-" ties a
# dummy end to the guard ring, equal neighbours are strapped on metal1, and
# an end whose net has no track in its channel is left to the caller.
proc res {name cell x y bottoms tops {top_channel ""} {bottom_channel ""}} {
    set info $::cell($cell)
    lassign [dict get $info ring] rx1 ry1 rx2 ry2
    set ox [expr {$x - $rx1}]
    set oy [expr {$y - $ry1}]
    box values [dbu $ox] [dbu $oy] [dbu $ox] [dbu $oy]
    getcell $cell child 0 0
    identify $name
    set ends [dict get $info ends]
    for {set k 0} {$k < [dict get $info nx]} {incr k} {
        set sx [expr {$ox + [dict get $info x1] + $k * [dict get $info pitch]}]
        foreach side {-1 1} nets [list $bottoms $tops] channel [list $bottom_channel $top_channel] ring [list $ry1 $ry2] {
            set net [lindex $nets $k]
            set py [expr {$oy + $side * $ends}]
            set ry [expr {$oy + $ring}]
            if {$net eq "-"} {
                rect metal1 [expr {$sx - 0.125}] [expr {min($py, $ry)}] [expr {$sx + 0.125}] [expr {max($py, $ry)}]
                pad viali $sx $ry 0.17 0.17
                pad metal1 $sx $ry 0.25 0.29
            } else {
                if {$net eq [lindex $nets [expr {$k + 1}]]} {
                    rect metal1 [expr {$sx - 0.125}] [expr {$py - 0.3}] \
                        [expr {$sx + [dict get $info pitch] + 0.125}] [expr {$py + 0.3}]
                }
                if {[info exists ::track($channel,$net)]} {
                    via1 $sx $py
                    pin $net $sx $py $channel
                }
            }
        }
    }
    # guard ring to vss under the left dummy
    set bx [expr {$ox + [dict get $info x1]}]
    tap $bx [expr {$oy + $ry1}]
    pin vss $bx [expr {$oy + $ry1}] $bottom_channel
    set ::placed($name) [list $ox $oy]
}

# Place a MIM with its metal3 lower left corner at (x, y). mirror puts the
# bottom plate contact on the left. Records the x of the top plate centre
# and of the bottom plate contact, and the lower and upper edges of both.
proc mim {name cell x y {mirror 0}} {
    set info $::cell($cell)
    set side [dict get $info side]
    set half [expr {$side / 2.0 + 0.93}]
    set ox [expr {$x + $half}]
    set oy [expr {$y + $side / 2.0 + 0.2}]
    box values [dbu $ox] [dbu $oy] [dbu $ox] [dbu $oy]
    if {$mirror} { getcell $cell h child 0 0 } else { getcell $cell child 0 0 }
    identify $name
    set sign [expr {$mirror ? -1 : 1}]
    set top_x [expr {$ox + $sign * -0.73}]
    set bottom_x [expr {$ox + $sign * ($side / 2.0 + 0.67)}]
    set ::mims($name) [list $top_x $bottom_x [expr {$oy - $side / 2.0 + 0.195}] [expr {$oy + $side / 2.0 - 0.195}] \
        [expr {$oy - $side / 2.0 - 0.14}] [expr {$oy + $side / 2.0 + 0.14}]]
}

# ---------------------------------------------------------------------------
# Rows beside the resistor column
# ---------------------------------------------------------------------------
# Mirrored rows share the axis x = 55, and so do the C_B pair above them.
set axis 55.0
set row_left 38.3
set channels {}

# The bottom channel also takes the lower ends of the resistor column.
channel c1 {vss vdd pd pg xg fd {fds vr2 vr4 vr6 vr8 vr10} vx {vxs xr2 xr4} fz vbc bn rb5 vd xt} 0
set column_y [expr {$y + 0.3}]
set y $column_y

# followers for vx and vxs
row $axis {
    XF1   cc_n10l1  {fd xg vx vss}
    XSK   cc_n6l1   {vx fd vss vss}
    XXPDV cc_n1l1   {vx pd vss vss}
    XFPD  cc_n042l1 {fd pd vss vss}
    XFPS  cc_n042l1 {fds pd vss vss}   mirror
    XXPDS cc_n1l1   {vxs pd vss vss}   mirror
    XSKS  cc_n20l1  {vxs fds vss vss}  mirror
    XF2   cc_n10l1  {fds xg vxs vss}   mirror
}

# follower current sources, the vx pair between the vxs units
channel c2 {fd fds vdd pg}
row $axis {
    XFB3  cc_p2l05  {fds pg vdd vdd}
    XFB4  cc_p2l05  {fds pg vdd vdd}
    XFB1  cc_p2l05  {fd pg vdd vdd}
    XFB2  cc_p2l05  {fd pg vdd vdd}    mirror
    XFB5  cc_p2l05  {fds pg vdd vdd}   mirror
    XFB6  cc_p2l05  {fds pg vdd vdd}   mirror
}

# replica stack and its string switches
channel c3 {vss pd xg pdb vdd xa xt xr4 boostb bp}
row $axis {
    XXPD  cc_n042l1  {xg pd vss vss}
    XXT   cc_p1l05   {xt pd vdd vdd}
    XXB   cc_p1l05   {xr4 boostb xt vdd}
    XXP   cc_p150l05 {xg xg xa xa}
    XPD   cc_p2l2    {bp bp vdd vdd}
    XPPD  cc_p042l1  {bp pdb vdd vdd}
}

# NMOS mirror units
channel c4 {bp xg vss tmr pg nd}
# The core's sinks are four fingers each, between the unit copies.
row $axis {
    XPS1  cc_n1l2   {bp nd vss vss}
    XPS2  cc_n1l2   {bp nd vss vss}
    XXS1  cc_n1l2   {xg nd vss vss}
    XST1a cc_n1l2   {tmr nd vss vss}
    XRN1  cc_n1l2x4 {nd nd vss vss}
    XRN2  cc_n1l2x4 {pg nd vss vss}    mirror
    XST1b cc_n1l2   {tmr nd vss vss}   mirror
    XXS2  cc_n1l2   {xg nd vss vss}    mirror
    XPS3  cc_n1l2   {bp nd vss vss}    mirror
    XPS4  cc_n1l2   {bp nd vss vss}    mirror
}

# PMOS mirror units
# XRP2 is drawn as two halves of three fingers with the four-finger XRP1
# centred between them; the halves sit in their own well on rs.
channel c5 {vd vbc nds vdd pg rs nd}
row $axis {
    XTB   cc_p2l05  {nds pg vdd vdd}
    XBS1  cc_p2l05  {vbc pg vdd vdd}
    XBS2  cc_p2l05  {vbc pg vdd vdd}
    XRP2a cc_p24l05 {nd pg rs rs}
    XRP1  cc_p2l05x4 {pg pg vdd vdd}
    XRP2b cc_p24l05 {nd pg rs rs}      mirror
    XBS3  cc_p2l05  {vbc pg vdd vdd}   mirror
    XBS4  cc_p2l05  {vbc pg vdd vdd}   mirror
    XVP   cc_p2l05  {vd pg vdd vdd}    mirror
}

# start-up and wake boost, clamps
channel c6 {vd rb5 vr4 vss vdd pd pdb tmr boostb tsn pg nd}
row $axis {
    XST2  cc_p042l1 {tmr pdb vdd vdd}
    XST3  cc_p042l1 {boostb tmr vdd vdd}
    XRPD1 cc_p042l1 {pg pdb vdd vdd}
    XST6  cc_p1l05  {vdd boostb rb5 vdd}
    XST4  cc_n042l1 {boostb tmr vss vss}
    XST8  cc_n042l1 {tmr boostb tsn vss}
    XST9  cc_n042l1 {tsn pdb vss vss}
    XST5  cc_n042l4 {pdb tmr nd vss}
    XST7  cc_n042l4 {pg tmr pd vss}
    XRPD2 cc_n042l1 {nd pd vss vss}
    XVPD  cc_n042l1 {vd pd vss vss}
    XVB   cc_n042l1 {vr4 tmr vss vss}
}

# column load bias and its wake boost
channel c7 {vss vdd pd smp smpb vbn bn vbc pdb boostb nd ctm cbb csn xbb}
row $axis {
    XBSP  cc_p042l1 {bn smpb vbn vdd}
    XBSN  cc_n042l1 {bn smp vbn vss}
    XBPD3 cc_n042l1 {vbn pd vss vss}
    XBPD2 cc_n042l1 {bn pd vss vss}
    XBN   cc_n1l4   {bn bn vss vss}
    XBPD1 cc_n042l1 {vbc pd vss vss}
    XBBa  cc_p042l1 {xbb pd vdd vdd}
    XBBb  cc_p042l1 {vbc cbb xbb vdd}
    XCU   cc_p1l1   {ctm boostb vdd vdd}
    XCI1  cc_p042l1 {cbb ctm vdd vdd}
    XCI2  cc_n042l1 {cbb ctm vss vss}
    XCS1  cc_n042l1 {ctm cbb csn vss}
    XCS2  cc_n042l1 {csn pdb vss vss}
    XCDa  cc_n1l2   {ctm nd vss vss}
    XCDb  cc_n1l2   {ctm nd vss vss}
}

# power-down inverter and sample buffers
channel c8 {vss vdd pd pdb sample smpb smp smpdb smpd}
row $axis {
    XLPDP cc_p042l1 {pdb pd vdd vdd}
    XLSP1 cc_p1l05  {smpb sample vdd vdd}
    XLSP2 cc_p1l05  {smp smpb vdd vdd}
    XLSP3 cc_p042l1 {smpdb smp vdd vdd}
    XLSP4 cc_p042l1 {smpd smpdb vdd vdd}
    XLPDN cc_n042l1 {pdb pd vss vss}
    XLSN1 cc_n1l05  {smpb sample vss vss}
    XLSN2 cc_n1l05  {smp smpb vss vss}
    XLSN3 cc_n042l1 {smpdb smp vss vss}
    XLSN4 cc_n042l1 {smpd smpdb vss vss}
}

# channel enables
channel c9 {vss vdd pd {gate_main gate_rep} {enm_s enr_s} {enm enr} {enmb enrb}}
row $axis {
    XLMP1 cc_p042l1 {enm_s gate_main vdd vdd}
    XLMP2 cc_p042l1 {enm pd enm_s vdd}
    XLMP3 cc_p042l1 {enmb enm vdd vdd}
    XLMN1 cc_n042l1 {enm gate_main vss vss}
    XLMN2 cc_n042l1 {enm pd vss vss}
    XLMN3 cc_n042l1 {enmb enm vss vss}
    XLRN3 cc_n042l1 {enrb enr vss vss}        mirror
    XLRN2 cc_n042l1 {enr pd vss vss}          mirror
    XLRN1 cc_n042l1 {enr gate_rep vss vss}    mirror
    XLRP3 cc_p042l1 {enrb enr vdd vdd}        mirror
    XLRP2 cc_p042l1 {enr pd enr_s vdd}        mirror
    XLRP1 cc_p042l1 {enr_s gate_rep vdd vdd}  mirror
}

# ---------------------------------------------------------------------------
# Resistor column
# ---------------------------------------------------------------------------
# XR18, XR60, XR80 and XRC stand on the bottom channel from the left edge.
# The channel over XR80 takes the upper ends of XR80 and XRC and the line
# switch row, so it starts at the higher of the two.
set r80 [dict get $cell(cc_r80) ring]
set column_top [expr {$column_y + [lindex $r80 3] - [lindex $r80 1] + 0.3}]
channel c10 {vss vdd vd bp {enm enr} {enmb enrb} {vbp_main vbp_rep} {plm plr} {vr1 vr3 vr5 vr7 vr9} {xr1 xr3} rs xa} \
    [expr {max($y, $column_top)}]

# Vd (B) and vx drop (C) strings, interleaved as D B B C B B C ... B D
res XR80 cc_r80 12.77 $column_y \
    {- vd vr2 xt vr2 vr4 xr2 vr4 vr6 xr2 vr6 vr8 xr4 vr8 vr10 xr4 vr10 -} \
    {- vr1 vr1 xr1 vr3 vr3 xr1 vr5 vr5 xr3 vr7 vr7 xr3 vr9 vr9 xa vss -} c10 c1

# reference resistor, three parallel pairs in series, right of XR80
set r80_width [expr {[lindex $r80 2] - [lindex $r80 0]}]
res XRC cc_r49 [expr {12.77 + $r80_width + 1.0}] $column_y {- vdd vdd rb5 rb5 rb5 rb5 -} {- rb4 rb4 rb4 rb4 rs rs -} c10 c1

# column load string, strapped at the top
res XR60 cc_r60 5.64 $column_y {- vbc bc2 bc2 bn -} {- bc1 bc1 bc3 bc3 -} "" c1

# nulling resistor, its upper end brought down on metal2 left of the ring
res XR18 cc_r18 1.0 $column_y {- fd -} {- fz -} "" c1
set fz_x [expr {[lindex $placed(XR18) 0] + [dict get $cell(cc_r18) x1] + [dict get $cell(cc_r18) pitch]}]
set fz_y [expr {[lindex $placed(XR18) 1] + [dict get $cell(cc_r18) ends]}]
set jog_x 0.4
via1 $fz_x $fz_y
rect metal2 [expr {$jog_x - 0.13}] [expr {$fz_y - 0.16}] [expr {$fz_x + 0.13}] [expr {$fz_y + 0.16}]
pin fz $jog_x $fz_y c1

# ---------------------------------------------------------------------------
# Rows over the column
# ---------------------------------------------------------------------------
# line switches and plate drivers
unset row_left
row $axis {
    XPLMD cc_n1l015 {plm enmb vd vss}
    XPLMG cc_n1l015 {plm enm vss vss}
    XPMN  cc_n042l1 {bp enm vbp_main vss}
    XPMP  cc_p042l1 {bp enmb vbp_main vdd}
    XPMU  cc_p042l1 {vbp_main enm vdd vdd}
    XPRU  cc_p042l1 {vbp_rep enr vdd vdd}     mirror
    XPRP  cc_p042l1 {bp enrb vbp_rep vdd}     mirror
    XPRN  cc_n042l1 {bp enr vbp_rep vss}      mirror
    XPLRG cc_n1l015 {plr enr vss vss}         mirror
    XPLRD cc_n1l015 {plr enrb vd vss}         mirror
}

# tail diode and sampling mirror
channel c11 {vss vdd pd pdb td smpd tds nds}
row $axis {
    XTPD  cc_p042l1 {td pdb vdd vdd}
    XTD   cc_p4l2   {td td vdd vdd}
    XTSW  cc_n1l015 {td smpd tds vss}
    XTS1  cc_n1l2   {tds nds vss vss}
    XTS2  cc_n1l2   {tds nds vss vss}
    XTN   cc_n1l2   {nds nds vss vss}
    XTS3  cc_n1l2   {tds nds vss vss}
    XTS4  cc_n1l2   {tds nds vss vss}
    XTNPD cc_n042l1 {nds pd vss vss}
}

# tail sample switches under the C_B pair
# The sampled tail lines get a channel of their own, away from the plate and
# enable lines, which stay in the channels below the tail row.
channel c12 {vtail_main vss vtail_rep vdd pdb smp smpb td}
row $axis {
    XSMU  cc_p042l1 {vtail_main pdb vdd vdd}
    XSMP  cc_p042l1 {td smpb vtail_main vdd}
    XSMN  cc_n042l1 {td smp vtail_main vss}
    XSRN  cc_n042l1 {td smp vtail_rep vss}    mirror
    XSRP  cc_p042l1 {td smpb vtail_rep vdd}   mirror
    XSRU  cc_p042l1 {vtail_rep pdb vdd vdd}   mirror
}

# ---------------------------------------------------------------------------
# MIM capacitors
# ---------------------------------------------------------------------------
# Plates keep 1.5 um from the channels' metal3, where capm.11 asks 1.34 um.

# row under the bottom channel
foreach {name kind x} {
    XCVD cc_c20 1.0
    XCFS cc_c16 24.36
    XCT  cc_c10 43.46
    XCBP cc_c10 56.56
    XCC  cc_c6  76.0
} {
    mim $name $kind $x [expr {-1.9 - [dict get $cell($kind) side]}]
}

# over the column, beside the rows
mim XCBN cc_c10 0.5 [expr {$edge(c7) + 1.5}]
mim XCFD cc_c26 1.0 [expr {$edge(c10) + 1.5}]

# C_B pair, mirrored over the sample switches
set top_row [expr {$y + 0.4}]
mim XCBM cc_c12 [expr {$axis - 0.75 - 13.86}] $top_row 1
mim XCBR cc_c12 [expr {$axis + 0.75}] $top_row

# ---------------------------------------------------------------------------
# Spines
# ---------------------------------------------------------------------------
# A spine joins the tracks of its net, in every channel or those in only,
# and may land on a MIM plate at height land.
proc spine {net x {land ""} {only ""}} {
    if {$only eq ""} { set only $::channels }
    set ys {}
    foreach channel $only {
        if {[info exists ::taps($channel,$net)]} {
            set ty $::track($channel,$net)
            lappend ys $ty
            via3 $x $ty
            lappend ::taps($channel,$net) $x
        }
    }
    if {$land ne ""} { lappend ys $land }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.25}]
    if {![info exists ::spines($net)]} { set ::spines($net) $x }
}

# Height at which a spine ends 0.5 um onto a plate ("top") or onto the
# bottom plate's contact ("bottom"). MIMs above the bottom channel are
# reached from below, those under it from above.
proc plate {name which} {
    lassign $::mims($name) top_x bottom_x top_lo top_hi strip_lo strip_hi
    set below [expr {$top_lo > 0}]
    if {$which eq "top"} {
        return [expr {$below ? $top_lo + 0.5 : $top_hi - 0.5}]
    }
    return [expr {$below ? $strip_lo + 0.5 : $strip_hi - 0.5}]
}

# Spines whose heights overlap stand 0.7 um apart or more, and a spine that
# lands on a MIM stands over its plate or its bottom plate contact.

# supplies
spine vdd         39.5
spine vdd         61.6
spine vdd         74.5
spine vdd         55.06  [plate XCT bottom]
spine vdd         68.16  [plate XCBP bottom]
spine vdd         [lindex $mims(XCC) 1] [plate XCC bottom]
spine vss         56.0
spine vss         73.0
spine vss         22.6   [plate XCVD bottom] c1
spine vss         12.1   [plate XCBN bottom] c7

# column side
spine vbn         2.0    [plate XCBN top]
spine vbc         6.5
spine bn          10.2
spine fz          13.2   [plate XCFD top]
spine vd          15.0   [plate XCVD top]
spine vx          28.6   [plate XCFD bottom]
spine rs          33.9
spine rb5         34.6
# string switch and boost nets over XR80, each between pins of its own
proc segment_x {name cell k} {
    return [expr {[lindex $::placed($name) 0] + [dict get $::cell($cell) x1] + $k * [dict get $::cell($cell) pitch]}]
}
spine xt          [expr {[segment_x XR80 cc_r80 3] + 0.45}]
spine vr4         [segment_x XR80 cc_r80 6]
spine boostb      [segment_x XR80 cc_r80 9]
spine xr4         [segment_x XR80 cc_r80 13]

# rows
# A supply spine stands between the reference's resistor nodes and the
# replica stack's source xa, which follows every step of the rails' gate
# line xg. Next to rb5, xa kicked the reference by 2% when the second stages
# switched.
spine vdd         35.3
spine xa          36.0
spine pdb         36.8
spine fds         37.6   [plate XCFS top]
spine plm         40.65  [plate XCBM bottom]
spine smp         41.5
spine vxs         41.96  [plate XCFS bottom]
spine smpb        42.3
spine smpd        43.1
spine enm         43.9
spine enmb        44.7
spine xg          46.0
spine nds         47.0
spine td          49.0
spine fd          50.5
spine pd          52.0
spine vtail_main  52.5   [plate XCBM top]
spine tmr         53.0   [plate XCT top]
spine vtail_rep   57.0   [plate XCBR top]
spine pg          58.0
spine nd          62.4
spine enr         63.5
spine enrb        64.3
spine bp          66.0   [plate XCBP top]
spine ctm         [lindex $mims(XCC) 0] [plate XCC top]
spine plr         69.35  [plate XCBR bottom]

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------
# each from its first tap to its last, 0.8 um at least for metal3's area
foreach key [lsort [array names taps]] {
    lassign [split $key ,] channel net
    set xs [lsort -real $taps($key)]
    if {[llength $xs] < 2} { puts "warning: $net has one tap in $channel" }
    set x1 [expr {[lindex $xs 0] - 0.25}]
    set x2 [expr {max([lindex $xs end] + 0.25, $x1 + 0.8)}]
    set ty $track($key)
    rect metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
}

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------
proc tag {net layer x y {port 0}} {
    box values [dbu [expr {$x - 0.1}]] [dbu [expr {$y - 0.1}]] [dbu [expr {$x + 0.1}]] [dbu [expr {$y + 0.1}]]
    label $net c $layer
    if {$port} { port make }
}

proc on_spine {net channel {port 1}} { tag $net metal4 $::spines($net) $::track($channel,$net) $port }
proc on_track {net channel {port 1}} {
    tag $net metal3 [lindex [lsort -real $::taps($channel,$net)] 0] $::track($channel,$net) $port
}

# ports, in the subcircuit's order
on_spine vdd         c5
on_spine vss         c4
on_spine pd          c8
on_track sample      c8
on_track gate_main   c9
on_track gate_rep    c9
on_spine vtail_main  c12
on_spine vtail_rep   c12
on_track vbp_main    c10
on_track vbp_rep     c10
on_spine vbn         c7
on_spine vbc         c5
on_spine vx          c1
on_spine vxs         c1

# internal nets probed by the benches
on_track fd          c1  0
on_spine fds         c1  0
on_spine nd          c5  0
on_spine pg          c5  0
on_spine xg          c3  0
on_spine bp          c4  0

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
puts "current_control bbox [lmap value [select bbox] { microns $value }]"
gds write current_control
quit -noprompt
