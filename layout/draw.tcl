namespace eval core {
    variable output [file normalize [file join [file dirname [info script]] .. build layout]]
    variable probes 0
    variable shapes
    array set shapes {}
}

proc core::snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc core::area {x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
}

proc core::rect {layer x0 y0 x1 y1} {
    core::area $x0 $y0 $x1 $y1
    paint $layer
}

proc core::clear {layer x0 y0 x1 y1} {
    core::area $x0 $y0 $x1 $y1
    erase $layer
}

# kit MOS cell, bare
proc core::mos {type w l args} {
    magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 doports 0 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 {*}$args
}

# gate centre, contact pitch and poly contact offset of a device cell in one orientation, measured
# on a copy. The copies stay in memory: deleting them makes a later DRC run crash.
proc core::measure {cell orient} {
    variable probes
    variable shapes
    if {[info exists shapes($cell,$orient)]} {
        return $shapes($cell,$orient)
    }
    set probe core_probe[incr probes]
    cellname create $probe
    pushstack $probe
    box values 0 0 0 0
    select clear
    select cell [getcell $cell $orient]
    flatten -doinplace
    select top cell
    set area [box values]
    foreach {name layers} {gate nmos,pmos contacts ndiffc,pdiffc poly pc} {
        select clear
        box values {*}$area
        select area $layers
        set found($name) [select bbox]
    }
    select clear
    popstack

    lassign $found(gate) x0 y0 x1 y1
    set gx [expr {($x0 + $x1) / 2.0}]
    set gy [expr {($y0 + $y1) / 2.0}]
    lassign $found(contacts) x0 y0 x1 y1
    set result [dict create gx $gx gy $gy px 0 py 0 \
        cx [expr {($x1 - $x0) / 2.0 - 0.08}] cy [expr {($y1 - $y0) / 2.0 - 0.08}]]
    if {[llength $found(poly)] == 4} {
        lassign $found(poly) x0 y0 x1 y1
        dict set result px [expr {($x0 + $x1) / 2.0 - $gx}]
        dict set result py [expr {($y0 + $y1) / 2.0 - $gy}]
    }
    set shapes($cell,$orient) $result
    return $result
}

# contact centre to gate centre, along the diffusion
proc core::pitch {cell {orient 0}} {
    set shape [measure $cell $orient]
    if {$orient in {90 270}} {
        return [dict get $shape cy]
    }
    return [dict get $shape cx]
}

# device placed by its gate centre and flattened into the cell
proc core::place {cell x y {orient 0}} {
    set shape [measure $cell $orient]
    set left [snap [expr {$x - [dict get $shape gx]}]]
    set bottom [snap [expr {$y - [dict get $shape gy]}]]
    box values ${left}um ${bottom}um ${left}um ${bottom}um
    select clear
    select cell [getcell $cell $orient]
    flatten -doinplace
    select clear
}

# kit via procedures, centred on (x, y)
proc core::via {kind x y {direction horz}} {
    core::area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set saved [units]
    units internal
    switch $kind {
        1 { sg13g2::via1_draw $direction }
        2 { sg13g2::via2_draw }
        3 { sg13g2::via3_draw }
    }
    units {*}$saved
}

# wires with square ends
proc core::hwire {layer x0 x1 y {width 0.16}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc core::vwire {layer x y0 y1 {width 0.16}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc core::polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# substrate (p) or n-well (n) tap strip; the caller draws the n-well
proc core::tap {kind x0 x1 y} {
    if {$kind eq "p"} {
        lassign {psc psd} contact diffusion
    } else {
        lassign {nsc nsd} contact diffusion
    }
    rect $contact $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    rect $diffusion [expr {$x0 - 0.07}] [expr {$y - 0.15}] [expr {$x1 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x0 - 0.05}] [expr {$y - 0.08}] [expr {$x1 + 0.05}] [expr {$y + 0.08}]
}

# Metal1 up to Metal3, Metal2 landing tall (v), wide (h) or square (s)
proc core::strap {x y {shape v}} {
    array set half {v {0.1 0.36} h {0.36 0.1} s {0.19 0.19}}
    lassign $half($shape) dx dy
    via 1 $x $y
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    via 2 $x $y
}

# Metal1 under a via, of minimum area on its own, square or flat
proc core::landing {x y} {
    rect m1 [expr {$x - 0.155}] [expr {$y - 0.15}] [expr {$x + 0.155}] [expr {$y + 0.15}]
}

proc core::flat_landing {x y} {
    rect m1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
}

# port label, numbered in schematic order. A label over a subcell's wire is dropped from the GDS
# unless this cell holds some of the same metal under it, so a patch can be painted there.
proc core::pin {name layer x y index {patch 0}} {
    if {$patch > 0} {
        set half [expr {$patch / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::label $name c $layer
    select area label
    magic::port make $index
    select clear
}

# abutment box; shared rails and taps reach past it
proc core::frame {width height {bottom 0}} {
    set saved [units]
    units internal
    property FIXED_BBOX "0 [expr {round($bottom / 0.005)}] [expr {round($width / 0.005)}] [expr {round($height / 0.005)}]"
    units {*}$saved
}

# CELL.mag and CELL.gds into build/layout
proc core::write {cell} {
    variable output
    file mkdir $output
    load $cell
    set here [pwd]
    cd $output
    save $cell
    cd $here
    gds write [file join $output $cell.gds]
}
