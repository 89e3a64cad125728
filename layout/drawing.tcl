# Drawing helpers for the Magic layout scripts

# Build the device cells of ::size with KLayout, then read them into cell
proc build_devices {cell devices_gds} {
    file mkdir [file dirname $devices_gds]
    set entries {}
    foreach name [lsort [array names ::size]] {
        lappend entries "$name $::size($name)"
    }
    puts "$cell: building [llength $entries] device cells"
    exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -rd devices=[join $entries ";"] -rd output=$devices_gds \
        -r layout/devices.py >@ stdout 2>@ stderr

    # read them, keeping their GDS as drawn
    gds readonly true
    gds rescale false
    gds read $devices_gds
    load $cell -silent
    cellname filepath $cell [file dirname $devices_gds]
    snap internal
}

proc size_of {name key} {
    foreach word [lrange $::size($name) 1 end] {
        lassign [split $word =] k v
        if {$k eq $key} {return [string trimright $v u]}
    }
    error "no $key in $name"
}

proc metal {level} {
    return [lindex {- metal1 metal2 metal3 metal4 metal5 metal6 metal7} $level]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc grow {layer x1 y1 x2 y2 by} {
    rect $layer [expr {min($x1, $x2) - $by}] [expr {min($y1, $y2) - $by}] \
        [expr {max($x1, $x2) + $by}] [expr {max($y1, $y2) + $by}]
}

# Via stack from metal level bottom to top over a box. Each metal is drawn
# a little wider than its cuts need, and TopMetal1 must reach 0.42 um past
# TopVia1, more than the 0.1 um that Magic's via5 gives.
proc stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {
        set by [expr {$level == 6 ? 0.4 : 0.1}]
        grow [metal $level] $x1 $y1 $x2 $y2 $by
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc place {cell name x y {turn 0}} {
    box values $x $y $x $y
    if {$turn} {
        getcell $cell $turn child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
    identify $name
}

proc pin {net level x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $net c [metal $level]
    port make
}

# Source and drain strips of a multi-finger MOS PCell placed at x0 y0, with
# fingers up to top. Even strips drop to a metal1 bar below. Odd strips rise
# through via1 on narrow metal2 straps to a metal2 bar above the gate, which
# ends at upper_right. Returns the lower and the upper bar as boxes.
proc finger_strips {x0 y0 top ng pitch upper_right} {
    set right [expr {$x0 + $ng * $pitch + 0.3}]

    # even strips to the bar below
    for {set k 0} {$k <= $ng} {incr k 2} {
        set cx [expr {$x0 + 0.15 + $k * $pitch}]
        rect metal1 [expr {$cx - 0.08}] [expr {$y0 - 1.1}] [expr {$cx + 0.08}] [expr {$y0 + 0.3}]
    }
    set bar [list $x0 [expr {$y0 - 1.9}] $right [expr {$y0 - 1.1}]]
    rect metal1 {*}$bar

    # odd strips to the bar above
    set upper [list [expr {$x0 + 0.6}] [expr {$top + 1.2}] $upper_right [expr {$top + 2.0}]]
    rect metal2 {*}$upper
    for {set k 1} {$k <= $ng} {incr k 2} {
        set cx [expr {$x0 + 0.15 + $k * $pitch}]
        rect metal1 [expr {$cx - 0.13}] [expr {$top - 1.0}] [expr {$cx + 0.13}] [expr {$top - 0.1}]
        rect metal2 [expr {$cx - 0.15}] [expr {$top - 1.0}] [expr {$cx + 0.15}] [expr {$top + 2.0}]
        rect via1 [expr {$cx - 0.1}] [expr {$top - 0.95}] [expr {$cx + 0.1}] [expr {$top - 0.15}]
    }
    return [list $bar $upper]
}
