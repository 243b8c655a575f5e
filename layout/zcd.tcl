# ZCD layout

# Set up
set build [file normalize build/layout]
file mkdir $build
snap internal
load sliph_zcd -force

# Nets run as horizontal metal2 (or metal4) lines to vertical metal3 lines,
# and a crossing carries a via only where both lines are one net. Port nets
# and the nets of the passives share the spine east of the cell.
namespace eval zcd {
    variable lines {}
    variable ports {P N EN ZC VBN VDD VSS PH0 PH1 PH2 PH3 TR0 TR1 TR2 TR3}
    variable quiet {S M}
    variable pitch 0.8
    variable grid 0.005
}

# Snap to the 5 nm grid
proc zcd::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Paint one rectangle in microns
proc zcd::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc zcd::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Record a line that runs east to the spine
#
# A net with a single line and no port stops at its last pin instead.
proc zcd::line {net layer y west width {last {}}} {
    variable lines
    lappend lines [list $net $layer $y $west $width $last]
}

# Vertical metal1 pin onto a metal2 channel line
proc zcd::pin {x yFrom yLine} {
    set over [expr {$yLine > $yFrom ? 0.2 : -0.2}]
    set top [expr {max($yFrom, $yLine + $over)}]
    set bottom [expr {min($yFrom, $yLine + $over)}]
    rect metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    square via1 $x $yLine 0.26
}

# ------------------------------------------------------------------
# MOS stacks
# ------------------------------------------------------------------

# Transistors are painted here, not placed from the kit's generator, so that
# every contact position is known to the wiring below.

# Shared diffusion is 0.5 um wide, so the gate pads of minimum-length fingers
# clear each other by the poly spacing.
namespace eval zcd {
    variable diffusion 0.5
    array set kinds {
        n    {ndiff nmos ndiffc psd psc}
        p    {pdiff pmos pdiffc nsd nsc}
        plvt {pdiff pmoslvt pdiffc nsd nsc}
    }
}

# Length of one stack
proc zcd::stackLength {length nets} {
    variable diffusion
    set gates [expr {[llength $nets] / 2}]
    return [expr {($gates + 1) * $diffusion + $gates * $length}]
}

# Draw one stack at x0 with its diffusion bottom at y0
#
# nets alternates diffusion and gate nets. Returns pin requests as
# {net x yFrom side}, side is "sd" (down) or "gate" (up).
proc zcd::stack {kind width length nets x0 y0} {
    variable diffusion
    variable kinds
    lassign $kinds($kind) diffType gateType contactType
    set total [stackLength $length $nets]
    set y1 [expr {$y0 + $width}]
    rect $diffType $x0 $y0 [expr {$x0 + $total}] $y1

    set pins {}
    set x $x0
    foreach {region gate} [concat $nets {{}}] {
        # diffusion contact
        set center [expr {$x + $diffusion / 2.0}]
        rect $contactType [expr {$center - 0.085}] [expr {$y0 + 0.06}] [expr {$center + 0.085}] [expr {$y1 - 0.06}]
        rect locali [expr {$center - 0.085}] [expr {$y0 - 0.02}] [expr {$center + 0.085}] [expr {$y1 + 0.02}]
        rect viali [expr {$center - 0.085}] [expr {$y0 + 0.06}] [expr {$center + 0.085}] [expr {$y1 - 0.06}]
        rect metal1 [expr {$center - 0.115}] $y0 [expr {$center + 0.115}] $y1
        lappend pins [list $region $center [expr {$y0 + $width / 2.0}] sd]
        set x [expr {$x + $diffusion}]
        if {$gate eq {}} break

        # gate with its contact above the diffusion
        set gx [expr {$x + $length / 2.0}]
        set padHalf [expr {max($length / 2.0, 0.165)}]
        rect $gateType $x $y0 [expr {$x + $length}] $y1
        rect poly $x [expr {$y0 - 0.13}] [expr {$x + $length}] $y0
        rect poly $x $y1 [expr {$x + $length}] [expr {$y1 + 0.155}]
        rect poly [expr {$gx - $padHalf}] [expr {$y1 + 0.155}] [expr {$gx + $padHalf}] [expr {$y1 + 0.485}]
        rect polycont [expr {$gx - 0.085}] [expr {$y1 + 0.235}] [expr {$gx + 0.085}] [expr {$y1 + 0.405}]
        rect locali [expr {$gx - 0.165}] [expr {$y1 + 0.235}] [expr {$gx + 0.165}] [expr {$y1 + 0.405}]
        rect viali [expr {$gx - 0.085}] [expr {$y1 + 0.235}] [expr {$gx + 0.085}] [expr {$y1 + 0.405}]
        rect metal1 [expr {$gx - 0.145}] [expr {$y1 + 0.205}] [expr {$gx + 0.145}] [expr {$y1 + 0.435}]
        lappend pins [list $gate $gx [expr {$y1 + 0.32}] gate]
        set x [expr {$x + $length}]
    }
    return $pins
}

# Draw one row of groups; each group has its own tap strip and body net
#
# A group is {kind body {width length nets} ...}. Returns {pins top east}.
proc zcd::row {groups x0 yTap} {
    variable kinds
    set y0 [expr {$yTap + 0.81}]
    set pins {}
    set x $x0
    set top $y0
    foreach group $groups {
        set kind [lindex $group 0]
        set body [lindex $group 1]
        lassign $kinds($kind) - - - tapType tapContact
        set groupStart $x
        set widest 0
        set ties {}
        foreach stack [lrange $group 2 end] {
            lassign $stack width length nets
            # tap tie-down in the gap before each stack
            set tie [expr {$x + 0.5}]
            lappend ties $tie
            rect locali [expr {$tie - 0.085}] [expr {$yTap + 0.04}] [expr {$tie + 0.085}] [expr {$yTap + 0.37}]
            square viali $tie [expr {$yTap + 0.205}] 0.17
            rect metal1 [expr {$tie - 0.15}] [expr {$yTap + 0.06}] [expr {$tie + 0.15}] [expr {$yTap + 0.35}]
            lappend pins [list $body $tie [expr {$yTap + 0.2}] sd]
            set x [expr {$x + 1.0}]
            set pins [concat $pins [stack $kind $width $length $nets $x $y0]]
            set x [expr {$x + [stackLength $length $nets]}]
            set widest [expr {max($widest, $width)}]
        }
        set x [expr {$x + 0.5}]

        # tap strip under the whole group
        rect $tapType $groupStart $yTap $x [expr {$yTap + 0.41}]
        rect locali $groupStart [expr {$yTap + 0.04}] $x [expr {$yTap + 0.37}]
        for {set contact [expr {$groupStart + 0.3}]} {$contact + 0.3 < $x} {set contact [expr {$contact + 0.6}]} {
            set clear 1
            foreach tie $ties {
                if {abs($contact + 0.085 - $tie) < 0.45} {set clear 0}
            }
            if {$clear} {
                rect $tapContact $contact [expr {$yTap + 0.12}] [expr {$contact + 0.17}] [expr {$yTap + 0.29}]
            }
        }
        if {$kind ne "n"} {
            rect nwell [expr {$groupStart - 0.4}] [expr {$yTap - 0.3}] [expr {$x + 0.4}] [expr {$y0 + $widest + 0.3}]
            set x [expr {$x + 2.5}]
        } else {
            set x [expr {$x + 0.6}]
        }
        set top [expr {max($top, $y0 + $widest + 0.49)}]
    }
    return [list $pins $top $x]
}

# Length of a row, as zcd::row lays it out
proc zcd::rowLength {groups} {
    set length 0.0
    foreach group $groups {
        foreach stack [lrange $group 2 end] {
            lassign $stack width gateLength nets
            set length [expr {$length + 1.0 + [stackLength $gateLength $nets]}]
        }
        set length [expr {$length + ([lindex $group 0] eq "n" ? 1.1 : 3.0)}]
    }
    return $length
}

# Lay out channel lines for a set of pins, from a first line position
#
# Returns {nets-to-y mapping, last line y}.
proc zcd::channel {pins side yFirst step} {
    set nets {}
    foreach pin $pins {
        lassign $pin net x yFrom pinSide
        if {$pinSide eq $side && [lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    set nets [lsort $nets]
    set places {}
    set y $yFirst
    foreach net $nets {
        if {[lsearch -exact $zcd::quiet $net] >= 0} {
            set y [expr {$y + $step}]
            dict set places $net $y
            set y [expr {$y + 2 * $step}]
        } else {
            dict set places $net $y
            set y [expr {$y + $step}]
        }
    }
    return [list $places [expr {$y - $step}]]
}

# Pins and lines of one channel
proc zcd::wire {pins side places} {
    set west {}
    set east {}
    foreach pin $pins {
        lassign $pin net x yFrom pinSide
        if {$pinSide ne $side} continue
        set y [dict get $places $net]
        pin $x $yFrom $y
        if {![dict exists $west $net] || $x < [dict get $west $net]} {
            dict set west $net $x
        }
        if {![dict exists $east $net] || $x > [dict get $east $net]} {
            dict set east $net $x
        }
    }
    dict for {net x} $west {
        line $net metal2 [dict get $places $net] [expr {$x - 0.3}] 0.3 [expr {[dict get $east $net] + 0.3}]
    }
}

# ------------------------------------------------------------------
# Poly resistors
# ------------------------------------------------------------------

# The resistors are the kit's own Magic device generator
# (sky130::sky130_fd_pr__res_*_draw), placed as subcells, all segments
# vertical.

# Place one snake upside down so that both ends face north
#
# Returns {pins east north}, the two end pins as {net x yFrom side}.
proc zcd::resistor {device total segments netA netB x0 y0} {
    global build
    # Keep the segment on a 0.01 um grid; an off-grid length leaves slivers at the bends.
    set length [expr {round(100.0 * $total / $segments) / 100.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${device} \
        w 0.35 l $length nx $segments snake 1 guard 0]

    # read the end contacts and extent back from the generated cell
    cellname filepath $cell $build
    writeall force $cell
    set handle [open $build/$cell.mag]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set ends {}
    set layer {}
    set bounds {1e9 1e9 -1e9 -1e9}
    foreach textLine [split $text \n] {
        if {[regexp {^<< (\S+) >>} $textLine -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $textLine -> a b c d]} continue
        if {$layer eq "checkpaint"} continue
        set corners [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        lassign $bounds left bottom right top
        set bounds [list [expr {min($left, [lindex $corners 0])}] [expr {min($bottom, [lindex $corners 1])}] \
            [expr {max($right, [lindex $corners 2])}] [expr {max($top, [lindex $corners 3])}]]
        if {$layer eq "xpolycontact"} {
            lappend ends $corners
        }
    }
    if {[llength $ends] != 2} {
        error "resistor $cell has [llength $ends] end contacts"
    }
    lassign $bounds left bottom right top
    box values [snap $x0]um [snap $y0]um [snap $x0]um [snap $y0]um
    getcell $cell v

    # contact each end from the north
    set pins {}
    set north [expr {$y0 + $top - $bottom}]
    foreach end $ends net [list $netA $netB] {
        lassign $end a b c d
        set xa [expr {$x0 + $a - $left}]
        set xc [expr {$x0 + $c - $left}]
        set center [expr {($xa + $xc) / 2.0}]
        rect locali $xa [expr {$north - 1.0}] $xc [expr {$north + 0.6}]
        square viali $center [expr {$north + 0.3}] 0.17
        rect metal1 [expr {$center - 0.15}] [expr {$north + 0.15}] [expr {$center + 0.15}] [expr {$north + 0.6}]
        lappend pins [list $net $center [expr {$north + 0.3}] sd]
    }
    return [list $pins [expr {$x0 + $right - $left}] [expr {$north + 0.6}]]
}

# ------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------

# MIM caps are painted, and sit over the resistor field.

# One attenuator row: units on a shared bottom plate, one metal4 top strip
proc zcd::capRow {top bottom units x0 y0} {
    set size 7.0
    set pitch 7.84
    set east [expr {$x0 + ($units - 1) * $pitch + $size}]
    rect metal3 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$east + 1.2}] [expr {$y0 + $size + 0.2}]
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {$x0 + $unit * $pitch}]
        rect mimcap $x $y0 [expr {$x + $size}] [expr {$y0 + $size}]
        rect mimcc [expr {$x + 0.2}] [expr {$y0 + 3.2}] [expr {$x + $size - 0.2}] [expr {$y0 + 3.8}]
    }

    # Keep metal4 to a narrow strip. Magic counts metal4 over the MIM top
    # plate as coupling to the bottom plate, which the device already holds.
    rect metal4 [expr {$x0 + 0.15}] [expr {$y0 + 3.1}] [expr {$east - 0.15}] [expr {$y0 + 3.9}]

    # bottom plate through a via2 beyond the last unit
    set viaY [expr {$y0 + 1.0}]
    square via2 [expr {$east + 0.7}] $viaY 0.28
    line $bottom metal2 $viaY [expr {$east + 0.5}] 0.4
    line $top metal4 [expr {$y0 + 3.5}] [expr {$east - 1.0}] 0.8
    return $east
}

# Array of 4 um units on plates of their own
#
# cells is a list of rows, each a list of {top bottom} net pairs. Bottom nets
# run as metal2 lines under each row and reach a plate through a via2 in its
# west tab. Top nets run as metal4 lines over each row and reach a unit
# through a contact under its own line only. A dummy has both plates on one
# net, its plate tied up to the top line by a via3.
proc zcd::capArray {cells topNets bottomNets x0 y0} {
    set size 4.0
    set pitchX 6.4
    set pitchY 5.8
    set row 0
    foreach cellsOfRow $cells {
        set y [expr {$y0 + $row * $pitchY}]

        # lines start at the first unit that uses them
        set firstTop {}
        set firstBottom {}
        set column 0
        foreach unit $cellsOfRow {
            lassign $unit top bottom
            set x [expr {$x0 + $column * $pitchX - 1.0}]
            if {![dict exists $firstTop $top]} {dict set firstTop $top $x}
            if {$top ne $bottom && ![dict exists $firstBottom $bottom]} {dict set firstBottom $bottom $x}
            incr column
        }
        # spread the lines of a row as far apart as the unit allows
        set bottomY {}
        set index 0
        set count [llength [dict keys $firstBottom]]
        set step [expr {$count > 1 ? 3.9 / ($count - 1) : 0.0}]
        foreach net $bottomNets {
            if {[dict exists $firstBottom $net]} {
                dict set bottomY $net [expr {$y + 0.1 + $index * $step}]
                line $net metal2 [dict get $bottomY $net] [dict get $firstBottom $net] 0.35
                incr index
            }
        }
        set topY {}
        set index 0
        set count [llength [dict keys $firstTop]]
        set step [expr {$count > 1 ? 3.0 / ($count - 1) : 0.0}]
        foreach net $topNets {
            if {[dict exists $firstTop $net]} {
                if {$count == 1} {
                    dict set topY $net [expr {$y + $size / 2.0}]
                } else {
                    dict set topY $net [expr {$y + 0.5 + $index * $step}]
                }
                line $net metal4 [dict get $topY $net] [dict get $firstTop $net] 0.6
                incr index
            }
        }

        set column 0
        foreach unit $cellsOfRow {
            lassign $unit top bottom
            set x [expr {$x0 + $column * $pitchX}]
            set lineY [dict get $topY $top]
            rect metal3 [expr {$x - 0.9}] [expr {$y - 0.2}] [expr {$x + $size + 0.2}] [expr {$y + $size + 0.2}]
            rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
            rect mimcc [expr {$x + 0.3}] [expr {$lineY - 0.2}] [expr {$x + $size - 0.3}] [expr {$lineY + 0.2}]
            if {$top eq $bottom} {
                square via3 [expr {$x - 0.56}] $lineY 0.32
            } else {
                square via2 [expr {$x - 0.56}] [dict get $bottomY $bottom] 0.28
            }
            incr column
        }
        incr row
    }
    return [list [expr {$x0 + ([llength [lindex $cells 0]] - 1) * $pitchX + $size}] \
        [expr {$y0 + ([llength $cells] - 1) * $pitchY + $size}]]
}

# Common-centroid core with a dummy ring
#
# groups lists {nets units}. Point-symmetric pairs of cells, nearest the
# centre first, go to the groups in turn, each time to the group with the
# largest share still to place. singles lists {nets} for a centre pair whose
# two halves belong to different odd groups. The ring's rows and sides take
# dummies of their own.
proc zcd::centroid {rows columns groups singles ringRow ringSide} {
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set mirrorRow [expr {$rows - 1 - $row}]
            set mirrorColumn [expr {$columns - 1 - $column}]
            if {$row * $columns + $column >= $mirrorRow * $columns + $mirrorColumn} continue
            lappend pairs [list [expr {hypot($row - ($rows - 1) / 2.0, $column - ($columns - 1) / 2.0)}] \
                $row $column $mirrorRow $mirrorColumn]
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    array set core {}
    if {[llength $singles] > 0} {
        lassign [lindex $pairs 0] - row column mirrorRow mirrorColumn
        set core($row,$column) [lindex $singles 0]
        set core($mirrorRow,$mirrorColumn) [lindex $singles 1]
        set pairs [lrange $pairs 1 end]
    }
    set left {}
    foreach {nets units} $groups {
        dict set left [join $nets :] $units
    }
    foreach pair $pairs {
        lassign $pair - row column mirrorRow mirrorColumn
        set best {}
        set bestShare -1
        foreach {nets units} $groups {
            set share [expr {double([dict get $left [join $nets :]]) / $units}]
            if {$share > $bestShare} {
                set best $nets
                set bestShare $share
            }
        }
        dict incr left [join $best :] -2
        set core($row,$column) $best
        set core($mirrorRow,$mirrorColumn) $best
    }
    set cells {}
    for {set row -1} {$row <= $rows} {incr row} {
        set cellsOfRow {}
        for {set column -1} {$column <= $columns} {incr column} {
            if {[info exists core($row,$column)]} {
                lappend cellsOfRow $core($row,$column)
            } elseif {$row < 0 || $row == $rows} {
                lappend cellsOfRow $ringRow
            } else {
                lappend cellsOfRow $ringSide
            }
        }
        lappend cells $cellsOfRow
    }
    return $cells
}

# ------------------------------------------------------------------
# Spine and ports
# ------------------------------------------------------------------

# Run every recorded line east to its spine line, then draw the spine
proc zcd::spine {x0} {
    variable lines
    variable ports
    set count {}
    foreach record $lines {
        dict incr count [lindex $record 0]
    }
    set nets {}
    foreach net [lsort [dict keys $count]] {
        if {[dict get $count $net] > 1 || [lsearch -exact $ports $net] >= 0} {
            lappend nets $net
        }
    }
    foreach net $ports {
        if {[lsearch -exact $nets $net] < 0} {
            error "port $net reaches no line"
        }
    }

    # A net of the transistor rows alone gets its vertical line at its own
    # east end, moved east past any vertical that it would touch.
    set local {}
    foreach net $nets {
        if {[lsearch -exact $ports $net] >= 0} continue
        set east -1e9
        set low 1e9
        set high -1e9
        set inRows 1
        foreach record $lines {
            lassign $record other layer y west width last
            if {$other ne $net} continue
            if {$last eq {}} {set inRows 0}
            if {$last ne {}} {set east [expr {max($east, $last - 0.3)}]}
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
        if {$inRows} {
            dict set local $net [list $east $low $high]
        }
    }
    set placed {}
    foreach net [lsort [dict keys $local]] {
        lassign [dict get $local $net] x low high
        set moved 1
        while {$moved} {
            set moved 0
            foreach other $placed {
                lassign $other otherX otherLow otherHigh
                if {abs($x - $otherX) < $zcd::pitch && $low < $otherHigh + 1.0 && $high > $otherLow - 1.0} {
                    set x [expr {$otherX + $zcd::pitch}]
                    set moved 1
                }
            }
        }
        lappend placed [list $x $low $high]
        dict set spineX $net $x
    }

    # Keep the main spine clear of the verticals of the rows
    foreach other $placed {
        set x0 [expr {max($x0, [lindex $other 0] + 4.0)}]
    }

    # Quiet nets go west with room either side, then the ports in port order
    variable quiet
    set order [concat $quiet $ports]
    foreach net $nets {
        if {[lsearch -exact $order $net] < 0 && ![dict exists $local $net]} {
            lappend order $net
        }
    }
    set x $x0
    foreach net $order {
        if {[lsearch -exact $quiet $net] >= 0} {
            dict set spineX $net [expr {$x + 1.6}]
            set x [expr {$x + 3.2}]
        } else {
            dict set spineX $net $x
            set x [expr {$x + $zcd::pitch}]
        }
    }

    set span {}
    foreach record $lines {
        lassign $record net layer y west width last
        set half [expr {$width / 2.0}]
        if {![dict exists $spineX $net] && $last ne {}} {
            rect $layer $west [expr {$y - $half}] $last [expr {$y + $half}]
            continue
        }
        if {[dict exists $spineX $net]} {
            set east [expr {[dict get $spineX $net] + 0.3}]
            set to [dict get $spineX $net]
            if {$layer eq "metal2"} {
                square via2 $to $y 0.28
            } else {
                square via3 $to $y 0.32
            }
            if {![dict exists $span $net]} {
                dict set span $net [list $y $y]
            }
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            error "net $net has a single line and no spine"
        }
        rect $layer $west [expr {$y - $half}] $east [expr {$y + $half}]
    }

    # spine lines and port labels at their north ends
    set top 0
    dict for {net range} $span {
        set top [expr {max($top, [lindex $range 1])}]
    }
    dict for {net range} $span {
        lassign $range low high
        set x [dict get $spineX $net]
        if {[lsearch -exact $ports $net] >= 0} {
            set high [expr {$top + 2.0}]
        }
        rect metal3 [expr {$x - 0.2}] [expr {$low - 0.4}] [expr {$x + 0.2}] [expr {$high + 0.4}]
    }
    set index 1
    foreach net $ports {
        set x [dict get $spineX $net]
        box values [snap [expr {$x - 0.2}]]um [snap [expr {$top + 2.0}]]um [snap [expr {$x + 0.2}]]um [snap [expr {$top + 2.4}]]um
        label $net n metal3
        port make $index
        incr index
    }
    return $x
}

# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------

file mkdir $build
# RS is drawn 3.8 um longer than the schematic's 655 um, because Magic
# extracts its four-segment snake that much shorter than the sum of segments.
puts "zcd: resistors"
set resistorPins {}
set x 1.0
set fieldTop 0
foreach {device total segments netA netB gap} {
    res_xhigh_po_0p35 8750  30  VSS      PSCALED 2.0
    res_xhigh_po_0p35 17500 58  PSCALED  P       2.0
    res_xhigh_po_0p35 17500 58  NSCALED  N       2.0
    res_xhigh_po_0p35 8750  30  VSS      NSCALED 2.0
    res_xhigh_po_0p35 45000 150 M        P       2.0
    res_xhigh_po_0p35 6641  22  VSS      M       2.0
    res_xhigh_po_0p35 41032 130 M        N       4.0
    res_high_po_0p35  658.8 4   S        PSCALED 2.0
} {
    lassign [zcd::resistor $device $total $segments $netA $netB $x 1.0] pins east north
    set resistorPins [concat $resistorPins $pins]
    set fieldTop [expr {max($fieldTop, $north)}]
    set x [expr {$east + $gap}]
}
set fieldEast $x

# Resistor end lines above the field
lassign [zcd::channel $resistorPins sd [expr {$fieldTop + 1.0}] 0.6] places last
zcd::wire $resistorPins sd $places
set yCursor [expr {$last + 1.5}]

# The lower legs are 70 units, not 80, because the xhigh_po, the RS and CS
# branch and the wiring load each attenuator's middle node with about ten more.
puts "zcd: attenuators"
set rowY [expr {$fieldTop - 140.0}]
set capEast 0
foreach {top bottom units} {PSCALED VSS 40 NSCALED VSS 40 P PSCALED 40 N NSCALED 40 NSCALED VSS 30 PSCALED VSS 30} {
    set capEast [expr {max($capEast, [zcd::capRow $top $bottom $units 3.0 $rowY])}]
    set rowY [expr {$rowY + 8.8}]
}

# CS bank: the single BANK0 unit shares the centre pair with a dummy. Every
# dummy is shorted to NSCALED rather than S, which keeps plate area off S.
puts "zcd: CS bank and M divider"
set csCells [zcd::centroid 4 6 {
    {S NSCALED} 8
    {S BANK3} 8
    {S BANK2} 4
    {S BANK1} 2
} {{S BANK0} {NSCALED NSCALED}} {NSCALED NSCALED} {NSCALED NSCALED}]
set arrayX [expr {$fieldEast - 52.0}]
lassign [zcd::capArray $csCells {NSCALED S} {NSCALED BANK0 BANK1 BANK2 BANK3} $arrayX [expr {$fieldTop - 86.0}]] csEast csNorth

# M divider: CMP and CMG split the centre pair, dummies on P
set mCells [zcd::centroid 4 6 {
    {P M} 6
    {M N} 8
    {M VSS} 8
} {{P M} {M VSS}} {P P} {P P}]
lassign [zcd::capArray $mCells {P M} {M N VSS} $arrayX [expr {$csNorth + 2.0}]] mEast mNorth
set arrayEast [expr {max($csEast, $mEast)}]

puts "zcd: transistors"
# Logic rows carry the mirrors, the trim decoding and the CS bank switches.
# The comparator has two short rows of its own on top, so that its nodes see
# little wiring.
set logicN {
    {n VSS
        {1 4 {VSS VBN BIASN VBN VSS VBN BIASN VBN VSS VBN BIASN VBN VSS VBN BIASN VBN VSS VBN BIASN VBN VSS
              VBN BIASN VBN VSS VBN BIASN VBN VSS VBN BIASN VBN VSS VBN BIASN VBN VSS VBN BIASN VBN VSS}}
        {1 0.5 {BIASN EN VBP}}
        {1 4 {TRIMFIXED VBN TRIMSOURCE VBN TRIM3 VBN TRIMSOURCE VBN TRIM2 VBN TRIMSOURCE VBN TRIM3 VBN
              TRIMSOURCE VBN TRIMFIXED VBN TRIMSOURCE VBN TRIM1 VBN TRIMSOURCE VBN TRIMFIXED VBN TRIMSOURCE VBN
              TRIM3 VBN TRIMSOURCE VBN TRIM2 VBN TRIMSOURCE VBN TRIM3 VBN TRIMSOURCE VBN TRIM0}}
        {0.5 0.15 {TR0INVERTED TR0 VSS TR0INVERTED TR0RIGHT ENINVERTED VSS TR0 TR0LEFT ENINVERTED VSS}}
        {0.5 0.15 {TR1INVERTED TR1 VSS TR1INVERTED TR1RIGHT ENINVERTED VSS TR1 TR1LEFT ENINVERTED VSS}}
        {0.5 0.15 {TR2INVERTED TR2 VSS TR2INVERTED TR2RIGHT ENINVERTED VSS TR2 TR2LEFT ENINVERTED VSS}}
        {0.5 0.15 {TR3INVERTED TR3 VSS TR3INVERTED TR3RIGHT ENINVERTED VSS TR3 TR3LEFT ENINVERTED VSS}}
        {0.5 0.15 {PH0INVERTED PH0 VSS PH1 PH1INVERTED}}
        {0.5 0.15 {PH2INVERTED PH2 VSS PH3 PH3INVERTED}}
        {1 0.15 {NSCALED PH0 BANK0 PH0INVERTED S}}
        {1 0.15 {NSCALED PH1 BANK1 PH1INVERTED S}}
        {1 0.15 {NSCALED PH2 BANK2 PH2INVERTED S}}
        {1 0.15 {NSCALED PH3 BANK3 PH3INVERTED S}}
    }
}
set logicP {
    {p VDD
        {2 0.25 {TR0RIGHT ENINVERTED NORSTACKTR0RIGHT TR0INVERTED VDD TR0 NORSTACKTR0LEFT ENINVERTED TR0LEFT}}
        {2 0.25 {TR1RIGHT ENINVERTED NORSTACKTR1RIGHT TR1INVERTED VDD TR1 NORSTACKTR1LEFT ENINVERTED TR1LEFT}}
        {2 0.25 {TR2RIGHT ENINVERTED NORSTACKTR2RIGHT TR2INVERTED VDD TR2 NORSTACKTR2LEFT ENINVERTED TR2LEFT}}
        {2 0.25 {TR3RIGHT ENINVERTED NORSTACKTR3RIGHT TR3INVERTED VDD TR3 NORSTACKTR3LEFT ENINVERTED TR3LEFT}}
        {1 0.25 {TR0INVERTED TR0 VDD TR1 TR1INVERTED}}
        {1 0.25 {TR2INVERTED TR2 VDD TR3 TR3INVERTED}}
        {1 0.25 {ENINVERTED EN VDD}}
        {1 0.25 {PH0INVERTED PH0 VDD PH1 PH1INVERTED}}
        {1 0.25 {PH2INVERTED PH2 VDD PH3 PH3INVERTED}}
        {2 0.15 {NSCALED PH0INVERTED BANK0 PH0 S}}
        {2 0.15 {NSCALED PH1INVERTED BANK1 PH1 S}}
        {2 0.15 {NSCALED PH2INVERTED BANK2 PH2 S}}
        {2 0.15 {NSCALED PH3INVERTED BANK3 PH3 S}}
    }
}
set comparatorN {
    {n VSS
        {1 0.15 {ZCINVERTED SECOND NANDSTACK EN VSS EN TRIMSOURCE}}
        {0.65 0.15 {ZC ZCINVERTED VSS}}
        {0.5 0.15 {SECOND ENINVERTED VSS EN ENINVERTED}}
        {4 1 {SECOND RIGHT VSS}}
        {4 0.15 {LOADSOURCE EN VSS}}
        {2 1 {LEFT LEFT LOADSOURCE LEFT RIGHT}}
        {0.5 0.15 {LEFT TR0LEFT TRIM0 TR0RIGHT RIGHT TR1RIGHT TRIM1 TR1LEFT LEFT}}
        {0.5 0.15 {RIGHT EN TRIMFIXED}}
        {0.5 0.15 {LEFT TR2LEFT TRIM2 TR2RIGHT RIGHT TR3RIGHT TRIM3 TR3LEFT LEFT}}
    }
}
set comparatorP {
    {p VDD
        {2.2 0.25 {ZC ZCINVERTED VDD}}
        {1 0.15 {VBP EN VDD SECOND ZCINVERTED EN VDD}}
        {2 1 {SECOND VBP VDD VBP SECOND}}
        {2 1 {VBP VBP VDD VBP TAIL VBP VDD VBP TAIL}}
        {0.5 0.15 {RIGHT EN VDD}}
    }
    {plvt TAIL
        {2 1 {TAIL TAIL TAIL}}
        {2 1 {LEFT S TAIL M RIGHT M TAIL S LEFT S TAIL M RIGHT M TAIL S LEFT}}
        {2 1 {TAIL TAIL TAIL}}
    }
}

# Each row sits between its diffusion lines below and its gate lines above
set blockEast 0
foreach groups [list $logicN $logicP $comparatorN $comparatorP] {
    set sdPins {}
    foreach group $groups {
        foreach stack [lrange $group 2 end] {
            foreach {region gate} [concat [lindex $stack 2] {{}}] {
                lappend sdPins [list $region 0 0 sd]
            }
        }
        lappend sdPins [list [lindex $group 1] 0 0 sd]
    }
    lassign [zcd::channel $sdPins sd $yCursor $zcd::pitch] sdPlaces sdLast
    set rowWest [expr {$fieldEast - [zcd::rowLength $groups]}]
    lassign [zcd::row $groups $rowWest [expr {$sdLast + 1.2}]] pins rowTop rowEast
    zcd::wire $pins sd $sdPlaces
    lassign [zcd::channel $pins gate [expr {$rowTop + 0.8}] $zcd::pitch] gatePlaces gateLast
    zcd::wire $pins gate $gatePlaces
    set yCursor [expr {$gateLast + 1.5}]
    set blockEast [expr {max($blockEast, $rowEast)}]
}

puts "zcd: spine"
set spineWest [expr {max(max($fieldEast, $blockEast), max($capEast, $arrayEast)) + 4.0}]
zcd::spine $spineWest

select top cell
puts "zcd: writing $build/sliph_zcd.gds"
cellname filepath sliph_zcd $build
writeall force sliph_zcd
gds write $build/sliph_zcd.gds
quit -noprompt
