source [file join [file dirname [file normalize [info script]]] draw.tcl]

# device sizes (um), as in xschem/bitcell.sch
set pull_down_w 0.3
set pull_down_l 0.13
set access_w 0.15
set access_l 2.2
set stack_l 0.13
set pull_up_w 0.15
set pull_up_l 1.5

# Each access path is a stack on one strip of diffusion: the long device at the bitline and a
# minimum-length device at the storage node, both gated by the wordline, with no contact between
# them. The short gate sits 0.07 um clear of the NMOS strip, and 0.23 um of diffusion (the
# diffusion's overhang of a gate) lies between the two gates. The two gates join on the inner
# side, where the pull-down column stands 0.2 um off the access diffusion to leave room for
# the joining poly.
# The access devices and pull-ups are turned so that their long channels run along the bitline,
# and the cell grows in height rather than width. The vss rail and substrate tap lie on the bottom
# edge, the vdd rail and n-well tap on the top edge, so rows mirrored in pairs share them.
# Bitlines and vssa are vertical Metal2, the wordline horizontal Metal1, and vdd and vss are
# strapped on vertical Metal3.
proc draw_bitcell {} {
    global pull_down_w pull_down_l access_w access_l stack_l pull_up_w pull_up_l

    set access [core::mos sg13_lv_nmos $access_w $access_l]
    set pull_down [core::mos sg13_lv_nmos $pull_down_w $pull_down_l]
    set pull_up [core::mos sg13_lv_pmos $pull_up_w $pull_up_l]
    set access_pitch [core::pitch $access 90]
    set pull_up_pitch [core::pitch $pull_up 90]
    set pull_down_pitch [core::pitch $pull_down]

    # contact regions are at least 0.3 um across, and a gate overhangs its channel by 0.18 um
    set n_half [expr {max(0.15, $pull_down_w / 2.0, $access_w / 2.0)}]
    set p_half [expr {max(0.15, $pull_up_w / 2.0)}]
    # the gates overhang the diffusion by 0.18 um; the joining poly runs 0.07 um off it, 0.13 wide
    set access_reach [expr {$access_w / 2.0 + 0.2}]
    set stack_gap 0.23
    set pull_up_reach [expr {$pull_up_w / 2.0 + 0.18}]
    set pull_up_end [expr {$pull_up_pitch + 0.15}]

    # columns: bitline and access device at the edge, pull-down gate, vssa contacts, pull-up
    set x_bl 0.255
    set x_gate [expr {$x_bl + $access_reach + 0.18 + $pull_down_l / 2.0}]
    set x_source [expr {$x_gate + $pull_down_pitch}]
    set x_line [expr {$x_gate - $pull_down_l / 2.0 + 0.065}]
    set x_well [expr {$x_bl + $n_half + 0.31}]
    set x_up [expr {$x_well + 0.31 + $p_half}]
    set width [core::snap [expr {ceil(max(2 * ($x_up + $pull_up_reach) + 0.18, \
        2 * $x_source + 0.34) / 0.05 - 1e-6) * 0.05}]]
    set middle [expr {$width / 2.0}]
    # wordline and gate contacts, each 0.14 um off the channel it sits beside
    set x_word [expr {$x_bl + $access_w / 2.0 + 0.22}]
    set x_pad [expr {$x_line + 0.085}]
    set x_far_pad [expr {$width - $x_up + $pull_up_w / 2.0 + 0.22}]

    # rows: NMOS strip, qb branch, pull-up drains, q branch, wordline, bitline contacts
    set y_n [expr {0.15 + 0.21 + $n_half}]
    set y_short [expr {$y_n + $n_half + 0.07}]
    set y_long [expr {$y_short + $stack_l + $stack_gap}]
    set y_access [expr {$y_long + $access_l / 2.0}]
    set y_bl [expr {$y_access + $access_pitch}]
    set y_up [expr {$y_n + $n_half + 0.31 + 0.31 + $pull_up_end}]
    set y_drain [expr {$y_up - $pull_up_pitch}]
    set y_qb [expr {$y_n + $n_half + 0.22}]
    set y_q [expr {$y_drain + 0.13 + 0.18 + 0.08}]
    set y_band [expr {$y_up - $pull_up_l / 2.0}]
    set y_wl [expr {$y_q + 0.48}]
    set ::wordline_y $y_wl
    # Keep the pull-up's pSD at least 0.19 um from the vdd edge. Closer, Magic's pSD output
    # bridges it to the mirrored row's across the n-well tap and leaves slivers under pSD.a.
    set height [core::snap [expr {ceil(max($y_bl + 0.15 + 0.28, $y_up + $pull_up_end + 0.36, \
        $y_up + $pull_up_end + 0.18 + 0.2) / 0.01 - 1e-6) * 0.01}]]

    cellname create bitcell
    load bitcell
    box values 0 0 0 0

    # devices
    foreach side {left right} {
        set mirror [expr {$side eq "right"}]
        set x_a [flip $mirror $x_bl $width]
        core::place $access $x_a $y_access 90
        # the long device's own lower contact gives way to the short device: its contact, the
        # widened diffusion and the Metal1 over it are erased, and a plain strip of diffusion
        # runs down to the storage node's contact on the NMOS strip
        set y_c [expr {$y_access - $access_pitch}]
        core::clear ndiffc [expr {$x_a - 0.08}] [expr {$y_c - 0.08}] [expr {$x_a + 0.08}] [expr {$y_c + 0.08}]
        core::clear m1 [expr {$x_a - 0.2}] [expr {$y_c - 0.2}] [expr {$x_a + 0.2}] [expr {$y_c + 0.2}]
        core::clear ndiff [expr {$x_a - 0.2}] [expr {$y_c - 0.2}] [expr {$x_a + 0.2}] [expr {$y_long - 0.001}]
        core::rect ndiff [expr {$x_a - $access_w / 2.0}] $y_n [expr {$x_a + $access_w / 2.0}] $y_long
        # the storage node's contact, where the stack meets the NMOS strip
        core::rect ndiff [expr {$x_a - 0.15}] [expr {$y_n - 0.15}] [expr {$x_a + 0.15}] [expr {$y_n + 0.15}]
        core::rect ndiffc [expr {$x_a - 0.08}] [expr {$y_n - 0.08}] [expr {$x_a + 0.08}] [expr {$y_n + 0.08}]
        core::rect m1 [expr {$x_a - 0.13}] [expr {$y_n - 0.08}] [expr {$x_a + 0.13}] [expr {$y_n + 0.08}]
        # short device's gate, and the poly that joins it to the long gate on the inner side
        core::rect poly [expr {$x_a - $access_w / 2.0 - 0.18}] $y_short \
            [expr {$x_a + $access_w / 2.0 + 0.18}] [expr {$y_short + $stack_l}]
        core::rect poly [flip $mirror [expr {$x_bl + $access_w / 2.0 + 0.07}] $width] $y_short \
            [flip $mirror [expr {$x_bl + $access_reach}] $width] [expr {$y_long + 0.1}]
        core::place $pull_down [flip $mirror $x_gate $width] $y_n
        core::place $pull_up [flip $mirror $x_up $width] $y_up 90

        # the pull-down's own drain contact would crowd the access contact, so its drain
        # becomes plain diffusion out to the access device
        set x_drain [flip $mirror [expr {$x_gate - $pull_down_pitch}] $width]
        core::clear ndiffc [expr {$x_drain - 0.08}] [expr {$y_n - $n_half}] \
            [expr {$x_drain + 0.08}] [expr {$y_n + $n_half}]
        core::clear m1 [expr {$x_drain - 0.13}] [expr {$y_n - $n_half}] \
            [expr {$x_drain + 0.13}] [expr {$y_n + $n_half}]
        core::rect ndiff [flip $mirror [expr {$x_bl + 0.08}] $width] [expr {$y_n - $pull_down_w / 2.0}] \
            [flip $mirror [expr {$x_gate - $pull_down_l / 2.0}] $width] [expr {$y_n + $pull_down_w / 2.0}]
    }
    core::rect ndiff [expr {$x_source + 0.08}] [expr {$y_n - $pull_down_w / 2.0}] \
        [expr {$width - $x_source - 0.08}] [expr {$y_n + $pull_down_w / 2.0}]

    # left inverter gate (qb): a minimum line from the pull-down gate's inner edge, contacted above
    # the NMOS strip and joined to the pull-up at its foot
    core::rect poly [expr {$x_line - 0.065}] $y_n [expr {$x_line + 0.065}] [expr {$y_band + 0.2}]
    core::rect poly [expr {$x_line - 0.065}] $y_band $x_up [expr {$y_band + 0.2}]
    core::rect poly [expr {$x_line - 0.065}] [expr {$y_qb - 0.15}] \
        [expr {$x_pad + 0.15}] [expr {$y_qb + 0.15}]
    core::rect pc [expr {$x_pad - 0.08}] [expr {$y_qb - 0.08}] [expr {$x_pad + 0.08}] [expr {$y_qb + 0.08}]
    core::rect m1 [expr {$x_pad - 0.13}] [expr {$y_qb - 0.08}] [expr {$x_pad + 0.13}] [expr {$y_qb + 0.08}]

    # right inverter gate (q): contact on the pull-up's outer side, which also joins the pull-down
    set x_right [expr {$width - $x_line}]
    core::rect poly [expr {$x_right - 0.065}] $y_n [expr {$x_right + 0.065}] $y_q
    core::polycontact $x_far_pad $y_q
    core::rect poly [expr {$x_far_pad - 0.15}] [expr {min($y_band, $y_q - 0.15)}] \
        [expr {$x_right + 0.065}] [expr {$y_q + 0.15}]

    # storage nodes: each runs from its NMOS contact up to its pull-up drain, and q climbs over
    # its own pull-up to reach the far gate above the drains
    foreach {x_n x_p} [list $x_bl $x_up [expr {$width - $x_bl}] [expr {$width - $x_up}]] {
        core::vwire m1 $x_n $y_n $y_drain
        core::hwire m1 $x_n $x_p $y_drain
    }
    core::vwire m1 $x_up $y_drain $y_q
    core::hwire m1 $x_up $x_far_pad $y_q
    core::hwire m1 $x_pad [expr {$width - $x_bl}] $y_qb

    # wordline, contacted on the inner side of each access gate
    foreach x [list $x_word [expr {$width - $x_word}]] {
        core::polycontact $x $y_wl
    }
    core::rect m1 0 [expr {$y_wl - 0.08}] $width [expr {$y_wl + 0.08}]

    # rails and taps
    core::rect m1 0 -0.1 $width 0.1
    core::rect m1 0 [expr {$height - 0.1}] $width [expr {$height + 0.1}]
    foreach x [list $x_up [expr {$width - $x_up}]] {
        core::vwire m1 $x [expr {$y_up + $pull_up_pitch}] $height
    }
    # the substrate tap keeps its pSD 0.3 um clear of the pull-down gates, and at least 0.6 um long
    set x_tap [expr {min($x_gate + $pull_down_l / 2.0 + 0.3 + 0.03 + 0.07, $middle - 0.3)}]
    core::tap p $x_tap [expr {$width - $x_tap}] 0
    set ::substrate_tap_x $x_tap
    core::rect nwell $x_well [expr {$y_up - $pull_up_end - 0.31}] \
        [expr {$width - $x_well}] [expr {$height + 0.15 + 0.24}]
    core::tap n [expr {$x_well + 0.24 + 0.07}] [expr {$width - $x_well - 0.24 - 0.07}] $height

    # bitlines and vssa
    foreach x [list $x_bl [expr {$width - $x_bl}]] {
        core::via 1 $x $y_bl
        core::rect m1 [expr {$x - 0.15}] [expr {$y_bl - 0.15}] [expr {$x + 0.15}] [expr {$y_bl + 0.15}]
        core::rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
    }
    core::rect m1 [expr {$x_source - 0.13}] [expr {$y_n - 0.08}] [expr {$width - $x_source + 0.13}] [expr {$y_n + 0.08}]
    core::via 1 $middle $y_n
    core::rect m2 [expr {$middle - 0.1}] 0 [expr {$middle + 0.1}] $height

    # vdd and vss straps
    set x_strap [expr {($x_bl + $middle) / 2.0}]
    foreach {x y} [list $x_strap $height [expr {$width - $x_strap}] 0] {
        core::via 1 $x $y
        core::rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        core::via 2 $x $y
        core::rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
    }
    # fill the Metal1 notch between the vdd strap's via and the pull-up's source
    core::rect m1 [expr {$x_strap - 0.15}] [expr {$height - 0.15}] [expr {$x_up + 0.08}] $height

    # ports
    core::pin bl m2 $x_bl [expr {$height / 2}] 1
    core::pin blb m2 [expr {$width - $x_bl}] [expr {$height / 2}] 2
    core::pin wl m1 $middle $y_wl 3
    core::pin q m1 $x_bl [expr {($y_n + $y_drain) / 2}] 4
    core::pin qb m1 [expr {$width - $x_bl}] [expr {($y_n + $y_drain) / 2}] 5
    core::pin vdd m1 0.2 $height 6
    core::pin vssa m2 $middle [expr {$height / 2}] 7
    core::pin vss m1 0.2 0 8

    core::frame $width $height
    return [list $width $height]
}

# x on the left half, or its mirror image
proc flip {mirror x width} {
    expr {$mirror ? $width - $x : $x}
}

set bitcell_size [draw_bitcell]
core::write bitcell
