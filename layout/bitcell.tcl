source [file join [file dirname [file normalize [info script]]] draw.tcl]

# device sizes (um), as in xschem/bitcell.sch
set pull_down_w 0.3   ;# 1.5 x access width for read SNM
set pull_down_l 0.13
set access_w 0.2      ;# small for standby leakage
set access_l 0.13
set pull_up_w 0.15    ;# minimum width
set pull_up_l 0.4     ;# long, for the write trip and leakage

# The vss rail and substrate tap lie on the bottom edge, the vdd rail and n-well tap on the top
# edge, so rows mirrored in pairs share them. Bitlines and vssa are vertical Metal2, the wordline
# horizontal Metal1, and vdd and vss are strapped on vertical Metal3.
proc draw_bitcell {} {
    global pull_down_w pull_down_l access_w access_l pull_up_w pull_up_l

    set access [core::mos sg13_lv_nmos $access_w $access_l botc 1]
    set pull_down [core::mos sg13_lv_nmos $pull_down_w $pull_down_l]
    set pull_up [core::mos sg13_lv_pmos $pull_up_w $pull_up_l]

    # columns: bl, access, q, pull-down, vssa, vssa, pull-down, qb, access, blb
    set x_bl 0.255
    set x_access [expr {$x_bl + [core::pitch $access]}]
    set x_q [expr {$x_access + [core::pitch $access]}]
    set x_gate [expr {$x_q + [core::pitch $pull_down]}]
    set x_source [expr {$x_gate + [core::pitch $pull_down]}]
    # two vssa contacts at minimum spacing put the pull-down gates under the pull-up gates
    set width [core::snap [expr {2 * $x_source + 0.34}]]
    set middle [expr {$width / 2.0}]
    set x_pq [expr {$middle - 2 * [core::pitch $pull_up]}]
    set x_up [expr {$middle - [core::pitch $pull_up]}]
    set x_contact [expr {$x_q + 0.08 + 0.18 + 0.13 + 0.01}]

    # rows: wordline, NMOS, qb branch, q branch, PMOS
    set n_half [expr {max(0.15, $access_w / 2.0, $pull_down_w / 2.0)}]
    set p_half [expr {max(0.15, $pull_up_w / 2.0)}]
    set wl_offset [dict get [core::measure $access 0] py]
    set y_n [core::snap [expr {max(0.1 + 0.18 + 0.08, 0.15 + 0.07 + 0.15) - $wl_offset}]]
    set y_wl [expr {$y_n + $wl_offset}]
    set ::wordline_y $y_wl
    set y_qb [expr {$y_n + $n_half + 0.23}]
    set y_q [expr {$y_qb + 0.35}]
    set y_p [expr {$y_q + 0.15 + 0.07 + $p_half}]
    set height [core::snap [expr {ceil(($y_p + $p_half + 0.21 + 0.15) / 0.1) * 0.1}]]

    cellname create bitcell
    load bitcell
    box values 0 0 0 0

    # devices
    core::place $access $x_access $y_n
    core::place $pull_down $x_gate $y_n
    core::place $pull_down [expr {$width - $x_gate}] $y_n
    core::place $access [expr {$width - $x_access}] $y_n
    core::place $pull_up $x_up $y_p
    core::place $pull_up [expr {$width - $x_up}] $y_p
    core::rect ndiff [expr {$x_source + 0.08}] [expr {$y_n - 0.15}] \
        [expr {$width - $x_source - 0.08}] [expr {$y_n + 0.15}]

    # inverter gates, contacted beside the line
    foreach {x_line x_pad y_pad} [list $x_gate $x_contact $y_qb \
            [expr {$width - $x_gate}] [expr {$width - $x_contact}] $y_q] {
        core::rect poly [expr {$x_line - $pull_down_l / 2}] [expr {$y_n + $n_half + 0.1}] \
            [expr {$x_line + $pull_down_l / 2}] [expr {$y_p - $pull_up_w / 2 - 0.1}]
        core::rect poly [expr {min($x_pad - 0.15, $x_line - $pull_down_l / 2)}] [expr {$y_pad - 0.15}] \
            [expr {max($x_pad + 0.15, $x_line + $pull_down_l / 2)}] [expr {$y_pad + 0.15}]
        core::rect pc [expr {$x_pad - 0.08}] [expr {$y_pad - 0.08}] [expr {$x_pad + 0.08}] [expr {$y_pad + 0.08}]
        core::rect m1 [expr {$x_pad - 0.13}] [expr {$y_pad - 0.08}] [expr {$x_pad + 0.13}] [expr {$y_pad + 0.08}]
    }

    # storage nodes, each crossing to the far inverter's gate
    foreach {x_n x_p x_far y_branch} [list $x_q $x_pq [expr {$width - $x_contact}] $y_q \
            [expr {$width - $x_q}] [expr {$width - $x_pq}] $x_contact $y_qb] {
        core::rect m1 [expr {$x_n - 0.08}] [expr {$y_n - 0.08}] [expr {$x_n + 0.08}] [expr {$y_p + 0.08}]
        core::rect m1 [expr {min($x_n, $x_p) - 0.13}] [expr {$y_p - 0.08}] \
            [expr {max($x_n, $x_p) + 0.08}] [expr {$y_p + 0.08}]
        core::rect m1 [expr {min($x_n, $x_far) - 0.08}] [expr {$y_branch - 0.08}] \
            [expr {max($x_n, $x_far) + 0.08}] [expr {$y_branch + 0.08}]
    }

    # wordline, rails and taps
    core::rect m1 0 [expr {$y_wl - 0.08}] $width [expr {$y_wl + 0.08}]
    core::rect m1 0 -0.1 $width 0.1
    core::rect m1 0 [expr {$height - 0.1}] $width [expr {$height + 0.1}]
    core::rect m1 [expr {$middle - 0.13}] [expr {$y_p - 0.08}] [expr {$middle + 0.13}] $height
    core::tap p 0.5 [expr {$width - 0.5}] 0
    core::rect nwell 0 [expr {$y_p - $p_half - 0.31}] $width [expr {$height + 0.15 + 0.31}]
    core::tap n 0.5 [expr {$width - 0.5}] $height

    # bitlines and vssa
    foreach x [list $x_bl [expr {$width - $x_bl}]] {
        core::via 1 $x $y_n
        core::rect m1 [expr {$x - 0.15}] [expr {$y_n - 0.105}] [expr {$x + 0.15}] [expr {$y_n + 0.2}]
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

    # ports
    core::pin bl m2 $x_bl [expr {$height / 2}] 1
    core::pin blb m2 [expr {$width - $x_bl}] [expr {$height / 2}] 2
    core::pin wl m1 $middle $y_wl 3
    core::pin q m1 $x_q [expr {($y_n + $y_p) / 2}] 4
    core::pin qb m1 [expr {$width - $x_q}] [expr {($y_n + $y_p) / 2}] 5
    core::pin vdd m1 0.2 $height 6
    core::pin vssa m2 $middle [expr {$height / 2}] 7
    core::pin vss m1 0.2 0 8

    core::frame $width $height
    return [list $width $height]
}

set bitcell_size [draw_bitcell]
core::write bitcell
