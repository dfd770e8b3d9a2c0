# Column slice: sense amplifier at the bottom, sixteen bitcells (row 0 lowest), write driver and
# precharge at the top. Every block is one bitcell wide. Rails are horizontal Metal1, tied to the
# vdd and vss straps on vertical Metal3 at the bitcell's strap positions, or on the slice edges
# under the array.

source [file join [file dirname [file normalize [info script]]] bitcell.tcl]

# device sizes, w and l in um and the number of fingers, from build/netlist/{precharge,write_driver,sense_amp}.spice
set size(MPPREL)  {0.45 0.13 1}  ;# bl precharge
set size(MPPRER)  {0.45 0.13 1}  ;# blb precharge
set size(MPEQ)    {0.3 0.13 1}   ;# equalizer
set size(MNDINV)  {0.3 0.13 1}   ;# data inverter
set size(MPDINV)  {0.6 0.13 1}
set size(MNBLD)   {1.0 0.13 1}   ;# bl pull-down, data side
set size(MNBLE)   {1.0 0.13 1}   ;# bl pull-down, enable side
set size(MNBLBD)  {1.0 0.13 1}   ;# blb pull-down, data side
set size(MNBLBE)  {1.0 0.13 1}   ;# blb pull-down, enable side
set size(MPISOL)  {0.5 0.13 1}   ;# bitline isolation, off while sensing
set size(MPISOR)  {0.5 0.13 1}
set size(MNINL)   {2.8 0.25 2}   ;# input pair, about 1 um2 a side for the offset
set size(MNINR)   {2.8 0.25 2}
set size(MPLDL)   {0.5 0.2 2}    ;# cross-coupled loads
set size(MPLDR)   {0.5 0.2 2}
set size(MNTAIL)  {0.8 0.13 2}   ;# latch tail on sae
set size(MNSENL)  {0.4 0.13 1}   ;# sa to fall_l
set size(MPSENL)  {0.15 0.13 1}
set size(MNSENR)  {0.4 0.13 1}   ;# sab to fall_r
set size(MPSENR)  {0.15 0.13 1}
set size(MNSETA)  {0.2 0.13 1}   ;# set_n NAND2, sae input
set size(MNSETB)  {0.4 0.13 1}   ;# set_n NAND2, fall_r input
set size(MPSETA)  {0.15 0.13 1}
set size(MPSETB)  {0.2 0.13 1}
set size(MNRSTA)  {0.2 0.13 1}   ;# reset_n NAND2, sae input
set size(MNRSTB)  {0.4 0.13 1}   ;# reset_n NAND2, fall_l input
set size(MPRSTA)  {0.15 0.13 1}
set size(MPRSTB)  {0.2 0.13 1}
set size(MNQA)    {0.2 0.13 1}   ;# hold_q NAND2 of the output latch
set size(MNQB)    {0.2 0.13 1}
set size(MPQA)    {0.2 0.13 1}
set size(MPQB)    {0.2 0.13 1}
set size(MNQNA)   {0.2 0.13 1}   ;# hold_qn NAND2 of the output latch
set size(MNQNB)   {0.2 0.13 1}
set size(MPQNA)   {0.2 0.13 1}
set size(MPQNB)   {0.2 0.13 1}
set size(MNOUT)   {0.4 0.13 1}   ;# Q buffer
set size(MPOUT)   {0.8 0.13 1}

# width of one finger
proc finger {name} {
    lassign $::size($name) w l fingers
    expr {$w / $fingers}
}

proc nmos {name args} {
    core::mos sg13_lv_nmos [finger $name] [lindex $::size($name) 1] {*}$args
}

proc pmos {name args} {
    core::mos sg13_lv_pmos [finger $name] [lindex $::size($name) 1] {*}$args
}

set width [lindex $bitcell_size 0]
set pitch [lindex $bitcell_size 1]
set middle [expr {$width / 2.0}]
set x_bl 0.255
set x_vdd_strap [expr {($x_bl + $middle) / 2.0}]
set x_vss_strap [expr {$width - $x_vdd_strap}]

proc bitlines {y0 y1} {
    global width x_bl
    foreach x [list $x_bl [expr {$width - $x_bl}]] {
        core::rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    }
}

proc to_bitline {x y side} {
    global width x_bl
    set x_track [expr {$side eq "left" ? $x_bl : $width - $x_bl}]
    core::via 1 $x_track $y
    core::hwire m1 $x_track $x $y
}

proc straps {y0 y1} {
    global x_vdd_strap x_vss_strap
    foreach x [list $x_vdd_strap $x_vss_strap] {
        core::rect m3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    }
}

# under the array the straps keep to the slice edges, far from the sae line in the middle, and
# reach each rail's via on a short tab
set x_edge_strap 0.21

proc tab {net y} {
    global width x_edge_strap x_vdd_strap x_vss_strap
    if {$net eq "vdd"} {
        core::hwire m3 $x_edge_strap $x_vdd_strap $y 0.2
    } else {
        core::hwire m3 [expr {$width - $x_edge_strap}] $x_vss_strap $y 0.2
    }
}

proc edge_straps {y_bottom} {
    global width x_edge_strap x_vdd_strap x_vss_strap
    set y_top -0.1
    core::rect m3 [expr {$x_edge_strap - 0.1}] [expr {$y_top - 0.1}] [expr {$x_vdd_strap + 0.15}] 0.05
    core::rect m3 [expr {$x_vss_strap - 0.15}] [expr {$y_top - 0.1}] [expr {$width - $x_edge_strap + 0.1}] 0.05
    foreach x [list $x_edge_strap [expr {$width - $x_edge_strap}]] {
        core::vwire m3 $x $y_top $y_bottom 0.2
    }
}

# Write driver above the array's top vss rail: both pull-down stacks in one NMOS strip, then the
# data inverter under a vdd rail shared with the precharge.
proc draw_write_driver {} {
    global width middle x_vdd_strap
    set cells {}
    foreach name {MNBLD MNBLE MNBLBE MNBLBD} {
        lappend cells [nmos $name topc 1]
    }
    lassign $cells data enable enable_b data_b
    set invn [nmos MNDINV]
    set invp [pmos MPDINV]

    cellname create write_driver
    load write_driver
    box values 0 0 0 0

    set n_half [expr {max([finger MNBLD], [finger MNBLE], [finger MNBLBD], [finger MNBLBE]) / 2.0}]
    set y_stack [expr {0.15 + 0.36 + $n_half}]
    set y_pad [expr {$y_stack + [dict get [core::measure $data 0] py]}]
    set y_enable [expr {$y_pad + 0.41}]
    set ::enable_y $y_enable
    set y_n [expr {$y_enable + 0.08 + 0.18 + 0.15}]
    set y_in [expr {$y_n + 0.41}]
    set i_half [expr {max(0.15, [finger MNDINV] / 2.0)}]
    set p_half [expr {[finger MPDINV] / 2.0}]
    set y_p [expr {max($y_in + 0.19 + $p_half, $y_n + $i_half + 0.62 + $p_half)}]
    set height [core::snap [expr {$y_p + $p_half + 0.36 + 0.15}]]

    # bl, data, bl_mid, enable, vss, enable, blb_mid, data, blb
    set x_en [expr {$middle - [core::pitch $enable]}]
    set x_dn [expr {$x_en - [core::pitch $enable] - [core::pitch $data]}]
    set x_enb [expr {$middle + [core::pitch $enable_b]}]
    set x_d [expr {$x_enb + [core::pitch $enable_b] + [core::pitch $data_b]}]
    foreach cell [list $data $enable $enable_b $data_b] x [list $x_dn $x_en $x_enb $x_d] {
        core::place $cell $x $y_stack
    }
    to_bitline [expr {$x_dn - [core::pitch $data]}] $y_stack left
    to_bitline [expr {$x_d + [core::pitch $data_b]}] $y_stack right
    core::hwire m1 0 $width 0 0.2
    core::tap p $::substrate_tap_x [expr {$width - $::substrate_tap_x}] 0
    core::vwire m1 $middle 0 $y_stack
    core::hwire m1 $x_en $x_enb $y_pad
    core::vwire m1 $middle $y_pad $y_enable
    core::hwire m1 0 $width $y_enable

    # data inverter, its source fed from the stack's vss contact on Metal2
    set x_gate [expr {$middle - [core::pitch $invn]}]
    set x_out [expr {$middle - 2 * [core::pitch $invn]}]
    set x_pad [expr {$x_gate + 0.14}]
    core::place $invn $x_gate $y_n
    core::place $invp $x_gate $y_p
    core::rect poly [expr {$x_gate - 0.065}] [expr {$y_n + 0.1}] [expr {$x_gate + 0.065}] [expr {$y_p - 0.1}]
    core::polycontact $x_pad $y_in
    core::vwire m1 $x_out $y_n $y_p
    core::hwire m1 $x_dn $x_out $y_in
    # the data gate pads take their vias on landings stretched away from the enable pads
    foreach {x outward} [list $x_dn -1 $x_d 1] {
        core::via 1 $x $y_pad
        core::rect m1 [expr {$x - 0.15 + min(0, $outward) * 0.14}] [expr {$y_pad - 0.105}] \
            [expr {$x + 0.15 + max(0, $outward) * 0.14}] [expr {$y_pad + 0.105}]
        core::via 1 $x $y_in
    }
    core::rect m1 [expr {$x_dn - 0.155}] [expr {$y_in - 0.15}] [expr {$x_out + 0.08}] [expr {$y_in + 0.15}]
    core::vwire m2 $x_dn $y_pad $y_in 0.2
    core::hwire m1 $x_pad $x_d $y_in
    # d feed, off the blb track
    set x_feed [expr {$middle + 0.4}]
    set ::data_x $x_feed
    core::vwire m2 $x_d $y_pad $y_in 0.2
    core::rect m2 [expr {$x_feed - 0.1}] [expr {$y_in - 0.15}] [expr {$x_d + 0.1}] [expr {$y_in + 0.15}]
    core::vwire m2 $x_feed $y_in $height 0.2
    core::via 1 $middle $y_stack
    core::via 1 $middle $y_n
    core::landing $middle $y_n
    core::vwire m2 $middle $y_stack $y_n 0.2
    core::vwire m1 $middle $y_p $height

    # vdd rail
    core::rect nwell 0 [expr {$y_p - $p_half - 0.31}] $width [expr {$height + 0.46}]
    core::hwire m1 0 $width $height 0.2
    core::tap n 0.5 [expr {$width - 0.5}] $height
    core::strap $x_vdd_strap $height

    bitlines 0 $height
    straps 0 $height

    core::pin bl m2 $::x_bl [expr {$height / 2}] 1
    core::pin blb m2 [expr {$width - $::x_bl}] [expr {$height / 2}] 2
    core::pin d m2 $x_feed $height 3
    core::pin wen m1 0.1 $y_enable 4
    core::pin vdd m1 0.1 $height 5
    core::pin vss m1 0.1 0 6
    core::frame $width $height
    return $height
}

# Precharge and equalizer above the write driver. The equalizer's gate runs down into the
# precharge devices' gate contacts, because a contact of its own would sit too close to theirs.
proc draw_precharge {} {
    global width middle
    set left [pmos MPPREL topc 1]
    set right [pmos MPPRER topc 1]
    set equal [pmos MPEQ]

    cellname create precharge
    load precharge
    box values 0 0 0 0

    set c_half [expr {max([finger MPPREL], [finger MPPRER]) / 2.0}]
    set y_charge [expr {0.15 + 0.36 + $c_half}]
    set y_gate [expr {$y_charge + [dict get [core::measure $left 0] py]}]
    set ::precharge_gate_y $y_gate
    set y_equal [expr {$y_gate + 0.37}]
    set height [core::snap [expr {$y_equal + [finger MPEQ] / 2.0 + 0.36}]]

    set x_left [expr {$middle - [core::pitch $left]}]
    set x_right [expr {$middle + [core::pitch $right]}]
    core::place $left $x_left $y_charge
    core::place $right $x_right $y_charge
    core::place $equal $middle $y_equal
    core::rect poly [expr {$x_left - 0.15}] [expr {$y_gate - 0.15}] [expr {$x_right + 0.15}] [expr {$y_gate + 0.15}]
    core::rect poly [expr {$middle - 0.065}] [expr {$y_gate}] [expr {$middle + 0.065}] [expr {$y_equal - 0.1}]
    core::vwire m1 $middle 0 $y_charge
    core::hwire m1 0 $width $y_gate
    to_bitline [expr {$x_left - [core::pitch $left]}] $y_charge left
    to_bitline [expr {$x_right + [core::pitch $right]}] $y_charge right
    to_bitline [expr {$middle - [core::pitch $equal]}] $y_equal left
    to_bitline [expr {$middle + [core::pitch $equal]}] $y_equal right

    core::hwire m1 0 $width 0 0.2
    core::tap n 0.5 [expr {$width - 0.5}] 0
    core::rect nwell 0 -0.46 $width $height
    bitlines 0 $y_equal
    core::vwire m2 $::data_x 0 $height 0.2

    core::pin bl m2 $::x_bl [expr {($y_charge + $y_equal) / 2}] 1
    core::pin blb m2 [expr {$width - $::x_bl}] [expr {($y_charge + $y_equal) / 2}] 2
    core::pin pre_n m1 0.1 $y_gate 3
    core::pin vdd m1 0.1 0 4
    core::frame $width $height
    return $height
}

# Sense amplifier, drawn downward from the array's bottom vss rail at y = 0. The latch core is a
# stack of rotated devices between the sa track on the left and the sab track on the right, each
# reaching its drain net on one side and its gate net on the other, so poly does the crossing.
# The loads and the input pair are four separate fingers each, ABBA, every finger's current in the
# same direction, and the input pair has a dummy at each end. The logic rows below keep their
# supply contacts on the slice edges, shared with the neighbouring slice.
proc draw_sense_amp {} {
    global width middle x_bl x_vdd_strap x_vss_strap
    set x_sa 0.46
    set x_sab [expr {$width - $x_sa}]

    cellname create sense_amp
    load sense_amp
    box values 0 0 0 0

    # bitline isolation, gates on the sae line, both with the bitline on the left
    set iso_l [pmos MPISOL topc 1]
    set iso_r [pmos MPISOR topc 1]
    set iso_half [expr {max([finger MPISOL], [finger MPISOR]) / 2.0}]
    set y_iso [expr {-0.15 - 0.24 - 0.31 - $iso_half}]
    set y_sae [expr {$y_iso + [dict get [core::measure $iso_l 0] py]}]
    set ::sae_y $y_sae
    # outer contacts far enough in to keep 0.31 um of pSD space to the next slice
    set x_edge 0.515
    set x_iso_l [expr {$x_edge + [core::pitch $iso_l]}]
    set x_iso_r [expr {$width - $x_edge - [core::pitch $iso_r]}]
    core::place $iso_l $x_iso_l $y_iso
    core::place $iso_r $x_iso_r $y_iso
    core::hwire m1 0 $width $y_sae
    core::strap $middle $y_sae s
    to_bitline $x_edge $y_iso left
    set x_blb [expr {$x_iso_r - [core::pitch $iso_r]}]
    core::via 1 $x_blb $y_iso
    core::hwire m2 $x_blb [expr {$width - $x_bl}] $y_iso 0.2
    bitlines $y_iso 0
    set y_jog [expr {$y_iso - 0.55}]
    set x_drain [expr {$x_iso_l + [core::pitch $iso_l]}]
    set x_drain_b [expr {$width - $x_edge}]
    foreach {x_contact x_track} [list $x_drain $x_sa $x_drain_b $x_sab] {
        core::vwire m1 $x_contact $y_iso $y_jog
        core::hwire m1 $x_contact $x_track $y_jog
        core::via 1 $x_track $y_jog
        core::landing $x_track $y_jog
    }
    # The isolation devices face the same way, so sab's drain repeats sa's one device over while
    # the tracks are mirrored, and only sa's jog would run inward beside the vdd rail and under a
    # bitline contact. The sab jog reaches inward by the same length to match it.
    core::hwire m1 [expr {$x_drain_b - ($x_drain - $x_sa)}] $x_drain_b $y_jog

    # vdd rail
    set y_rail1 [expr {$y_jog - 0.15 - 0.18 - 0.12}]
    core::hwire m1 0 $width $y_rail1 0.21
    core::tap n 0.6 [expr {$width - 0.6}] $y_rail1
    core::strap $x_vdd_strap $y_rail1
    tab vdd $y_rail1

    # loads A, B, B, A with A = MPLDL (drain sa, gate sab) and B = MPLDR, every source above its
    # drain and tied to the vdd rail on one Metal2 track down the middle
    set finger_a [pmos MPLDL topc 1]
    set finger_b [pmos MPLDR topc 1]
    set step [core::pitch $finger_a 90]
    set reach [dict get [core::measure $finger_a 90] px]
    set island [expr {2 * $step + 0.3 + 0.21}]
    set y_first [expr {$y_rail1 - 0.15 - 0.25 - 0.15 - $step}]
    set k 0
    foreach role {A B B A} {
        set y [expr {$y_first - $k * $island}]
        set drain [expr {$y - $step}]
        if {$role eq "A"} {
            core::place $finger_a $middle $y 90
            core::hwire m1 $x_sa $middle $drain
            core::hwire m1 [expr {$middle + $reach}] $x_sab $y
            set ends [list $x_sa $drain $x_sab $y]
        } else {
            core::place $finger_b $middle $y 270
            core::hwire m1 $middle $x_sab $drain
            core::hwire m1 $x_sa [expr {$middle - $reach}] $y
            set ends [list $x_sab $drain $x_sa $y]
        }
        foreach {x y_end} $ends {
            core::via 1 $x $y_end
            core::landing $x $y_end
        }
        core::via 1 $middle [expr {$y + $step}] vert
        # the source's landing reaches away from the gate contact to make up the Metal1 area
        set away [expr {$role eq "A" ? -1 : 1}]
        core::rect m1 [expr {$middle - $away * 0.105}] [expr {$y + $step - 0.1}] \
            [expr {$middle + $away * 0.3}] [expr {$y + $step + 0.15}]
        incr k
    }
    set y_load_source [expr {$drain + 2 * $step}]
    core::via 1 $middle $y_rail1
    core::vwire m2 $middle $y_load_source $y_rail1 0.2
    set well_bottom [expr {$drain - 0.15 - 0.31}]
    core::rect nwell 0 $well_bottom $width [expr {-0.15 - 0.24}]

    # input pair: dummy, A, B, B, A, dummy, with A = MNINL (drain sa, gate sab) and B = MNINR;
    # every source reaches the tail on one Metal2 track down the middle, which crosses the sa and
    # sab drain rows alike
    set finger_a [nmos MNINL topc 1]
    set finger_b [nmos MNINR topc 1]
    set step [core::pitch $finger_a 90]
    set reach [dict get [core::measure $finger_a 90] px]
    set island [expr {2 * $step + 0.3 + 0.21}]
    set gap [expr {$island - 2 * $step}]
    set y_first [expr {$well_bottom - 0.31 - $step - 0.15}]
    set k 0
    foreach role {dummy A B B A dummy} {
        set y [expr {$y_first - $k * $island - ($k > 0 ? $gap : 0)}]
        set drain [expr {$y + $step}]
        set source [expr {$y - $step}]
        switch $role {
            A {
                core::place $finger_a $middle $y 90
                core::hwire m1 $x_sa $middle $drain
                core::hwire m1 [expr {$middle + $reach}] $x_sab $y
                set ends [list $x_sa $drain $x_sab $y]
            }
            B {
                core::place $finger_b $middle $y 270
                core::hwire m1 $middle $x_sab $drain
                core::hwire m1 $x_sa [expr {$middle - $reach}] $y
                set ends [list $x_sab $drain $x_sa $y]
            }
            dummy {
                # Gate, drain and source go to a supply, and LVS drops the device as shorted. On
                # tail, Magic gave such a device the whole tail diffusion as its source area. The
                # upper dummy is tied to vdd and the lower one to vss. The upper one's gate contact
                # is on the left and the lower one's on the right, to keep sa and sab even.
                set turn [expr {$k == 0 ? 270 : 90}]
                set x_gate [expr {$k == 0 ? $middle - $reach : $middle + $reach}]
                core::place $finger_a $middle $y $turn
                core::vwire m1 $x_gate $source $drain
                core::hwire m1 $x_gate $middle $drain
                core::hwire m1 $x_gate $middle $source
                if {$k == 0} {
                    core::via 1 $middle $drain vert
                    core::vwire m2 $middle $drain $y_load_source 0.2
                }
                set ends {}
            }
        }
        incr k
        foreach {x y_end} $ends {
            core::via 1 $x $y_end
            core::landing $x $y_end
        }
        if {$role ne "dummy"} {
            core::via 1 $middle $source vert
        }
        set y_last $source
    }

    # Every drain row faces the source row of the finger above it, except the first A's, which
    # would face the upper dummy's vdd row. A bare Metal1 strip on tail, cut like a source row,
    # is drawn above that drain so that sa sees as much tail as sab does.
    set y_guard [expr {$y_first - $step - $gap}]
    set half_row [expr {[finger MNINL] / 2.0 - 0.07}]
    core::rect m1 [expr {$middle - $half_row}] [expr {$y_guard - 0.15}] [expr {$middle + $half_row}] [expr {$y_guard + 0.15}]
    core::via 1 $middle $y_guard vert

    # tail, its middle contact on the track
    # vss leaves the outer contacts on Metal2, because the gate contacts below leave no room on Metal1
    set tail [nmos MNTAIL nf [lindex $::size(MNTAIL) 2] botc 1]
    set tail_step [core::pitch $tail]
    set y_tail [expr {$y_last - 0.15 - 0.07 - 0.18 - [finger MNTAIL] / 2.0}]
    core::place $tail $middle $y_tail
    set y_gate [expr {$y_tail + [dict get [core::measure $tail 0] py]}]
    core::hwire m1 [expr {$middle - 0.5 * $tail_step}] [expr {$middle + 0.5 * $tail_step}] $y_gate
    # the gate vias sit low and their Metal2 hangs down, to clear the track and the vss jumpers
    set y_strap [expr {$y_gate - 0.1}]
    core::via 1 $middle $y_strap
    core::rect m2 [expr {$middle - 0.2}] [expr {$y_strap - 0.26}] [expr {$middle + 0.2}] [expr {$y_strap + 0.1}]
    core::via 2 $middle $y_strap
    core::via 1 $middle $y_tail
    core::landing $middle $y_tail
    core::vwire m1 [expr {$middle + $tail_step}] $y_last $y_tail
    core::vwire m2 $middle $y_guard $y_tail 0.2
    set y_rail2 [expr {$y_gate - 0.55}]
    foreach x [list [expr {$middle - $tail_step}] [expr {$middle + $tail_step}]] {
        core::via 1 $x $y_tail vert
        core::landing $x $y_tail
        core::via 1 $x $y_rail2
        core::vwire m2 $x $y_tail $y_rail2 0.2
    }
    core::hwire m1 0 $width $y_rail2 0.21
    core::tap p 0.6 [expr {$width - 0.6}] $y_rail2
    core::strap $x_vss_strap $y_rail2
    tab vss $y_rail2

    core::vwire m2 $x_sa $y_jog [expr {$y_rail2 - 0.42}] 0.2
    core::vwire m2 $x_sab $y_jog [expr {$y_rail2 - 0.42}] 0.2
    # sae runs down the latch on Metal4, clear of the vdd and tail tracks on Metal2
    foreach y [list $y_sae $y_strap] {
        sae_drop $y
    }
    core::vwire m4 $middle $y_sae $y_strap 0.2

    set y [draw_sense_logic $y_rail2 $y_strap]

    edge_straps $y
    core::pin bl m2 $x_bl [expr {$y_iso / 2}] 1
    core::pin blb m2 [expr {$width - $x_bl}] [expr {$y_iso / 2}] 2
    core::pin sae m1 0.1 $y_sae 3
    core::pin vdd m1 0.1 $y_rail1 5
    core::pin vss m1 0.1 $y_rail2 6
    core::frame $width 0 $y
    return $y
}

# Metal3 landing of minimum area under a Metal4 via
proc sae_drop {y} {
    core::via 3 $::middle $y
    core::rect m3 [expr {$::middle - 0.19}] [expr {$y - 0.19}] [expr {$::middle + 0.19}] [expr {$y + 0.19}]
}

# x on the left half, or its mirror image
proc side {x which} {
    expr {$which eq "left" ? $x : $::width - $x}
}

# contact region half-height of a device
proc half {name} {
    expr {max(0.15, [finger $name] / 2.0)}
}

# gate poly from NMOS to PMOS, covering both where their pitches differ
proc gate_line {x_n x_p y0 y1} {
    core::rect poly [expr {min($x_n, $x_p) - 0.065}] $y0 [expr {max($x_n, $x_p) + 0.065}] $y1
}

# One NAND2 of a pair, from the slice edge inward: NMOS vss, B, mid, A, out; PMOS vdd, B, out, A,
# vdd. A's contact is outside the NMOS (level 0), B's between the bands (level 1); level 2 joins the
# outputs. Returns the x of the A and B pins.
proc nand_half {which y_n y_p y0 y1 y2 rail names} {
    lassign $names na nb pa pb
    set n_a [nmos $na]
    set n_b [nmos $nb]
    set p_a [pmos $pa]
    set p_b [pmos $pb]
    set orient [expr {$which eq "left" ? 0 : 180}]
    set x_nb [core::pitch $n_b]
    set x_mid [expr {2 * $x_nb}]
    set x_na [expr {$x_mid + [core::pitch $n_a]}]
    set x_nout [expr {$x_na + [core::pitch $n_a]}]
    set x_pb [core::pitch $p_b]
    set x_pout [expr {2 * $x_pb}]
    set x_pa [expr {$x_pout + [core::pitch $p_a]}]
    set x_pvdd [expr {$x_pa + [core::pitch $p_a]}]
    foreach {cell x y} [list $n_b $x_nb $y_n $n_a $x_na $y_n $p_b $x_pb $y_p $p_a $x_pa $y_p] {
        core::place $cell [side $x $which] $y $orient
    }

    # The node between the series NMOS takes no contact, so it is turned back into diffusion. Where
    # B is wider than A, B's diffusion there stops one poly space short of A's gate.
    set narrow [half $na]
    set wide [half $nb]
    core::clear ndiffc [side [expr {$x_mid - 0.08}] $which] [expr {$y_n - $wide}] [side [expr {$x_mid + 0.08}] $which] [expr {$y_n + $wide}]
    core::clear m1 [side [expr {$x_mid - 0.13}] $which] [expr {$y_n - $wide}] [side [expr {$x_mid + 0.13}] $which] [expr {$y_n + $wide}]
    core::rect ndiff [side [expr {$x_mid - 0.08}] $which] [expr {$y_n - $wide}] [side [expr {$x_mid + 0.08}] $which] [expr {$y_n + $wide}]
    if {$wide > $narrow} {
        foreach sign {1 -1} {
            core::clear ndiff [side [expr {$x_na - 0.065 - 0.07}] $which] [expr {$y_n + $sign * $narrow}] \
                [side $x_na $which] [expr {$y_n + $sign * $wide}]
        }
    }

    set s [expr {$y_p > $y_n ? 1 : -1}]
    foreach {x_n x_p n p} [list $x_nb $x_pb $nb $pb $x_na $x_pa $na $pa] {
        gate_line [side $x_n $which] [side $x_p $which] \
            [expr {$y_n + $s * ([half $n] + 0.07)}] [expr {$y_p - $s * ([half $p] + 0.07)}]
    }
    core::rect poly [side [expr {$x_na - 0.065}] $which] [expr {$y_n - $s * ([finger $na] / 2.0 + 0.1)}] \
        [side [expr {$x_na + 0.065}] $which] $y0
    core::polycontact [side $x_na $which] $y0
    core::polycontact [side $x_nb $which] $y1
    core::vwire m1 [side $x_nout $which] $y_n $y2
    core::vwire m1 [side $x_pout $which] $y_p $y2
    core::rect m1 [side [expr {$x_pout - 0.08}] $which] [expr {$y2 - 0.105}] [side [expr {$x_nout + 0.08}] $which] [expr {$y2 + 0.105}]
    core::vwire m1 [side $x_pvdd $which] $y_p $rail
    return [dict create a [side $x_na $which] b [side $x_nb $which]]
}

# a flat landing for a pin next to the slice edge, stretched inward to keep clear of the next slice
proc edge_landing {x y} {
    set inner [expr {$x < $::middle ? 1 : -1}]
    core::rect m1 [expr {$x - $inner * 0.15}] [expr {$y - 0.105}] [expr {$x + $inner * 0.28}] [expr {$y + 0.105}]
}

proc edge_supply {y_n rail_n y_p rail_p} {
    foreach x [list 0 $::width] {
        core::vwire m1 $x $y_n $rail_n
        core::vwire m1 $x $y_p $rail_p
    }
}

proc rail {y kind} {
    core::hwire m1 0 $::width $y 0.21
    core::tap $kind 0.6 [expr {$::width - 0.6}] $y
}

proc draw_sense_logic {y_top y_sae} {
    global width middle x_vdd_strap x_vss_strap
    set x_sa 0.46
    set x_sab [expr {$width - $x_sa}]

    # row A: sa to fall_l and sab to fall_r, NMOS under the vss rail
    set n_half [expr {max([half MNSENL], [half MNSENR])}]
    set p_half [expr {max([half MPSENL], [half MPSENR])}]
    set y0 [expr {$y_top - 0.42}]
    set y_n [expr {$y0 - 0.22 - $n_half}]
    set y_p [expr {$y_n - $n_half - 0.62 - $p_half}]
    set y_mid [expr {($y_n + $y_p) / 2.0}]
    set y_rail3 [expr {$y_p - $p_half - 0.36 - 0.15}]
    foreach {which x_in n p} [list left $x_sa MNSENL MPSENL right $x_sab MNSENR MPSENR] {
        set invn [nmos $n]
        set invp [pmos $p]
        set x_n [core::pitch $invn]
        set x_p [core::pitch $invp]
        core::place $invn [side $x_n $which] $y_n
        core::place $invp [side $x_p $which] $y_p
        gate_line [side $x_n $which] [side $x_p $which] [expr {$y_n - [half $n] - 0.1}] [expr {$y_p + [half $p] + 0.1}]
        core::rect poly [side [expr {$x_n - 0.065}] $which] [expr {$y_n + [half $n] + 0.1}] \
            [side [expr {$x_n + 0.065}] $which] $y0
        core::polycontact [side 0.4 $which] $y0
        core::via 1 $x_in $y0
        core::rect m1 [side 0.27 $which] [expr {$y0 - 0.105}] [side 0.7 $which] [expr {$y0 + 0.105}]
        core::rect m1 [side [expr {2 * $x_n - 0.08}] $which] $y_p [side [expr {2 * $x_p + 0.08}] $which] $y_n
        core::rect m1 [side 0.105 $which] [expr {$y_mid - 0.105}] [side [expr {2 * $x_p + 0.08}] $which] [expr {$y_mid + 0.105}]
        core::via 1 [side 0.255 $which] $y_mid
    }
    edge_supply $y_n $y_top $y_p $y_rail3
    rail $y_rail3 n
    core::strap $x_vdd_strap $y_rail3
    tab vdd $y_rail3
    core::rect nwell -0.46 [expr {$y_p + $p_half + 0.31}] [expr {$width + 0.46}] $y_rail3

    # row B: reset_n = NAND(sae, fall_l) on the left, set_n = NAND(sae, fall_r) on the right
    set y_p [expr {$y_rail3 - 0.15 - 0.36 - max([half MPRSTA], [half MPRSTB])}]
    set y2 [expr {$y_p - 0.39}]
    set y1 [expr {$y2 - 0.39}]
    set n_half [expr {max([half MNRSTB], [half MNSETB], [half MNRSTA], [half MNSETA])}]
    set y_n [expr {$y1 - 0.23 - $n_half}]
    set y0 [expr {$y_n - $n_half - 0.22}]
    set y_rail4 [expr {$y0 - 0.5}]
    foreach which {left right} names {{MNRSTA MNRSTB MPRSTA MPRSTB} {MNSETA MNSETB MPSETA MPSETB}} {
        set pins [nand_half $which $y_n $y_p $y0 $y1 $y2 $y_rail3 $names]
        core::via 1 [dict get $pins b] $y1
        edge_landing [dict get $pins b] $y1
        core::via 1 [dict get $pins a] $y2
        core::vwire m2 [dict get $pins b] $y_mid $y1 0.2
        core::vwire m2 [dict get $pins a] $y2 [expr {$y_rail4 - 0.5}] 0.2
        set x_a($which) [dict get $pins a]
    }
    core::hwire m1 [expr {$x_a(left) - 0.13}] [expr {$x_a(right) + 0.13}] $y0
    core::strap $middle $y0 h
    sae_drop $y0
    core::vwire m4 $middle $y_sae $y0 0.2
    edge_supply $y_n $y_rail4 $y_p $y_rail3
    rail $y_rail4 p
    core::hwire m3 $middle $x_vss_strap $y_rail4 0.2
    core::strap $middle $y_rail4 h
    tab vss $y_rail4
    core::rect nwell -0.46 $y_rail3 [expr {$width + 0.46}] [expr {$y_p - 0.15 - 0.31}]

    # row C: hold_qn = NAND(reset_n, hold_q) on the left, hold_q = NAND(set_n, hold_qn) on the right
    set y0 [expr {$y_rail4 - 0.5}]
    set n_half [expr {max([half MNQNA], [half MNQNB], [half MNQA], [half MNQB])}]
    set y_n [expr {$y0 - 0.22 - $n_half}]
    set y1 [expr {$y_n - $n_half - 0.23}]
    set y2 [expr {$y1 - 0.46}]
    set y_p [expr {$y2 - 0.39}]
    set y_cross [expr {$y2 - 0.455}]
    set y_rail5 [expr {$y_p - max([half MPQNA], [half MPQNB]) - 0.36 - 0.15}]
    foreach which {left right} names {{MNQNA MNQNB MPQNA MPQNB} {MNQA MNQB MPQA MPQB}} {
        set latch($which) [nand_half $which $y_n $y_p $y0 $y1 $y2 $y_rail5 $names]
        core::via 1 [dict get $latch($which) a] $y0
        core::flat_landing [dict get $latch($which) a] $y0
        core::via 1 [dict get $latch($which) b] $y1
        edge_landing [dict get $latch($which) b] $y1
    }
    # hold_q climbs from the right output to the left B input, hold_qn passes under it to the right one
    set x_out 0.7
    core::via 1 [side $x_out right] $y2
    core::vwire m2 [side $x_out right] $y2 $y1 0.2
    core::hwire m2 [dict get $latch(left) b] [side $x_out right] $y1 0.2
    core::via 1 $x_out $y2
    core::vwire m2 $x_out $y2 $y_cross 0.2
    core::hwire m2 $x_out [dict get $latch(right) b] $y_cross 0.2
    core::vwire m2 [dict get $latch(right) b] $y_cross $y1 0.2
    edge_supply $y_n $y_rail4 $y_p $y_rail5
    set nwell_top [expr {$y_p + 0.15 + 0.31}]
    rail $y_rail5 n
    core::strap $x_vdd_strap $y_rail5 h
    tab vdd $y_rail5

    # row D: Q buffer from hold_qn
    set outn [nmos MNOUT]
    set outp [pmos MPOUT]
    set n_half [expr {[finger MNOUT] / 2.0}]
    set p_half [expr {[finger MPOUT] / 2.0}]
    set y_p [expr {$y_rail5 - 0.15 - 0.36 - $p_half}]
    set y1 [expr {$y_p - $p_half - 0.3}]
    set y_n [expr {min($y1 - 0.23 - $n_half, $y_p - $p_half - 0.62 - $n_half)}]
    set y_rail6 [expr {$y_n - $n_half - 0.36 - 0.15}]
    set step [core::pitch $outn]
    core::place $outn $middle $y_n
    core::place $outp $middle $y_p
    gate_line $middle $middle [expr {$y_n + $n_half + 0.1}] [expr {$y_p - $p_half - 0.1}]
    set x_pad [expr {$middle + 0.16}]
    core::polycontact $x_pad $y1
    core::via 1 $x_pad $y1
    core::rect m1 [expr {$x_pad - 0.15}] [expr {$y1 - 0.105}] [expr {$x_pad + 0.29}] [expr {$y1 + 0.105}]
    core::vwire m2 $x_pad $y_cross $y1 0.2
    set x_q [expr {$middle - $step}]
    set ::q_x $x_q
    core::vwire m1 $x_q $y_n $y_p
    core::via 1 $x_q $y_n
    core::vwire m2 $x_q $y_n $y_rail6 0.2
    core::vwire m1 [expr {$middle + $step}] $y_n $y_rail6
    core::vwire m1 [expr {$middle + $step}] $y_p $y_rail5
    rail $y_rail6 p
    core::strap $x_vss_strap $y_rail6
    tab vss $y_rail6
    core::rect nwell -0.46 [expr {$y_p - $p_half - 0.31}] [expr {$width + 0.46}] $nwell_top
    core::pin q m2 $x_q $y_rail6 4
    return $y_rail6
}

# the slice, rows mirrored in pairs so that they share rails
proc draw_column {} {
    global width pitch middle x_bl x_vdd_strap x_vss_strap
    set bottom [draw_sense_amp]
    set driver [draw_write_driver]
    set charge [draw_precharge]

    cellname create column
    load column
    box values 0 0 0 0
    foreach {cell y orient} [list sense_amp $bottom 0 write_driver [expr {16 * $pitch}] 0 \
            precharge [expr {16 * $pitch + $driver}] 0] {
        box values 0um [core::snap $y]um 0um [core::snap $y]um
        getcell $cell $orient
    }
    for {set row 0} {$row < 16} {incr row} {
        set y [core::snap [expr {$row * $pitch}]]
        box values 0um ${y}um 0um ${y}um
        getcell bitcell [expr {$row % 2 ? "v" : "0"}]
    }
    set top [expr {16 * $pitch + $driver + $charge}]

    # ports, labelled again in the top cell
    core::pin bl m2 $x_bl [expr {$pitch / 2}] 1 0.2
    core::pin blb m2 [expr {$width - $x_bl}] [expr {$pitch / 2}] 2 0.2
    for {set row 0} {$row < 16} {incr row} {
        set y [expr {$row % 2 ? ($row + 1) * $pitch - $::wordline_y : $row * $pitch + $::wordline_y}]
        core::pin wl$row m1 0.1 $y [expr {3 + $row}] 0.16
    }
    core::pin pre_n m1 0.1 [expr {16 * $pitch + $driver + $::precharge_gate_y}] 19 0.16
    core::pin wen m1 0.1 [expr {16 * $pitch + $::enable_y}] 20 0.16
    core::pin d m2 $::data_x [expr {$top - 0.1}] 21 0.2
    core::pin sae m1 0.1 $::sae_y 22 0.16
    core::pin q m2 $::q_x [expr {$bottom + 0.1}] 23 0.2
    core::pin vdd m3 $x_vdd_strap [expr {$pitch / 2}] 24 0.2
    core::pin vss m3 $x_vss_strap [expr {$pitch / 2}] 25 0.2
    core::pin vssa m2 $middle [expr {$pitch / 2}] 26 0.2
    core::frame $width $top $bottom
    return [list $bottom $top]
}

draw_column
foreach cell {sense_amp write_driver precharge column} {
    core::write $cell
}
