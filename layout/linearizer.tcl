# ============================================================================
# linearizer.tcl   Magic drawing of the linearizer cells
# ============================================================================
# Run by 'make layout' as magic -dnull -noconsole -rcfile
# $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/linearizer.tcl
#
# Every device of cells/line_mirror.spice, cells/current_comparator.spice and
# cells/current_mux.spice is split into unit fingers, one kit device each,
# with the leg counts of cells/line_params.spice. Units of one size stand in
# columns, point-symmetric, so the two main arrays are common-centroid with a
# dummy at each end. Drain and gate jogs run left to vertical Metal2 buses and
# source jogs right. Columns are packed into shelves, the buses rise into a
# channel of Metal3 tracks over each shelf, and nets that leave a shelf run on
# Metal4 spines at the cell's right edge.

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout]
file mkdir $out
set cellfiles [file join $root cells]

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------

set grid          0.005
set bus_pitch     0.60
set bus_half      0.13
set track_pitch   0.56
set stub_pitch    0.60
set unit_gap      0.30
set tap_height    1.00
set tap_every     16.0
set column_gap    1.00
set well_gap      2.00
set column_height 50.0
set shelf_aspect  1.5
set cap_gap       2.40
set via_metals    {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
set bus_via       {metal2 via2 metal4 via3}

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

proc read_params {file} {
    set params {}
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)} $line -> name value]} {
            dict set params $name $value
        }
    }
    close $handle
    return $params
}

proc spice_value {text params} {
    set text [string trim $text "{}"]
    dict for {name value} $params {
        regsub -all "\\m$name\\M" $text $value text
    }
    regsub -all {([0-9.]+)u\M} $text {\1e-6} text
    return [expr double($text)]
}

# One entry a device: name model nets sizes
proc read_cell {file params} {
    set devices {}
    set ports {}
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
            set ports $names
            continue
        }
        if {![regexp {^X} $line]} continue
        set nets {}
        set sizes {}
        set model ""
        foreach word [lrange $line 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set sizes $key [spice_value $value $params]
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        lappend devices [list [lindex $line 0] $model $nets $sizes]
    }
    close $handle
    return [list $ports $devices]
}

proc um {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# Vias as square cuts with both metals run on by an end overlap along x
proc via {layer x y half} {
    global via_metals
    foreach metal [dict get $via_metals $layer] {
        rect $metal [expr {$x - $half - 0.05}] [expr {$y - $half - 0.01}] \
            [expr {$x + $half + 0.05}] [expr {$y + $half + 0.01}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Unit devices
# ----------------------------------------------------------------------------

# Geometry of one unit finger: cell, bounding box, stripe x, contact y, gate y
proc unit_cell {model w l} {
    global units
    set key "$model $w $l"
    if {[info exists units($key)]} { return $units($key) }
    set name [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 m 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 1]
    set here [cellname list self]
    load $name
    select top cell
    set bbox [box values]
    findlabel D
    set drain [box values]
    findlabel G
    set gate [box values]
    load $here
    set xs [expr {-[lindex $drain 0]}]
    set units($key) [list $name $bbox $xs [lindex $drain 1] [lindex $gate 1]]
    return $units($key)
}

# ----------------------------------------------------------------------------
# Unit placement
# ----------------------------------------------------------------------------

# Slots in a point-symmetric order: every device's pairs spread evenly over
# the first half, the mirror slot takes the same device, odd units meet
# across the centre and empty slots become dummies.
proc symmetric_slots {units count dummy} {
    set devices {}
    foreach unit $units {
        dict lappend devices [lindex $unit 4] $unit
    }
    set half [expr {$count / 2}]
    set order {}
    set singles {}
    dict for {name list} $devices {
        set pairs [expr {[llength $list] / 2}]
        for {set k 0} {$k < $pairs} {incr k} {
            lappend order [list [expr {($k + 0.5) / $pairs}] \
                [lindex $list [expr {2 * $k}]] [lindex $list [expr {2 * $k + 1}]]]
        }
        if {[llength $list] % 2} { lappend singles [lindex $list end] }
    }
    set order [lsort -real -index 0 $order]
    set slots [lrepeat $count $dummy]
    set position 0
    foreach entry $order {
        lset slots $position [lindex $entry 1]
        lset slots [expr {$count - 1 - $position}] [lindex $entry 2]
        incr position
    }
    if {$count % 2 && [llength $singles]} {
        lset slots $half [lindex $singles 0]
        set singles [lrange $singles 1 end]
    }
    foreach {first second} $singles {
        lset slots $position $first
        if {$second ne ""} { lset slots [expr {$count - 1 - $position}] $second }
        incr position
    }
    return $slots
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

# A column is a list of slots, each {unit model w l device drain gate source},
# {tap} or {cap w l device top bottom}. Drain and gate jogs run left to
# Metal2 buses, source and tap jogs right. Cap columns carry their plates on
# Metal4 buses instead.

proc slot_height {slot} {
    global unit_gap tap_height cap_gap
    switch [lindex $slot 0] {
        tap  { return $tap_height }
        cap  { return [expr {[lindex $slot 2] + 1.2 + $cap_gap}] }
        unit {
            lassign [unit_cell {*}[lrange $slot 1 3]] cell bbox
            return [expr {[lindex $bbox 3] - [lindex $bbox 1] + $unit_gap}]
        }
    }
}

proc column_nets {slots} {
    set left {}
    set right {}
    foreach slot $slots {
        switch [lindex $slot 0] {
            unit {
                lassign $slot kind model w l name drain gate source
                foreach net [list $drain $gate] {
                    if {$net ni $left} { lappend left $net }
                }
                if {$source ni $right} { lappend right $source }
            }
            cap {
                lassign $slot kind w l name top bottom
                if {$bottom ni $left} { lappend left $bottom }
                if {$top ni $right} { lappend right $top }
            }
        }
    }
    return [list $left $right]
}

proc column_half {slots} {
    set half 0.0
    foreach slot $slots {
        switch [lindex $slot 0] {
            unit {
                lassign [unit_cell {*}[lrange $slot 1 3]] cell bbox
                set half [expr {max($half, -[lindex $bbox 0], [lindex $bbox 2])}]
            }
            cap { set half [expr {max($half, [lindex $slot 1] / 2.0 + 0.6)}] }
        }
    }
    return $half
}

proc column_size {slots supply} {
    global bus_pitch
    lassign [column_nets $slots] left right
    if {$supply ni $right} { lappend right $supply }
    set width [expr {1.6 + ([llength $left] + [llength $right]) * $bus_pitch + 2 * [column_half $slots]}]
    set height 0.0
    foreach slot $slots { set height [expr {$height + [slot_height $slot]}] }
    return [list $width $height]
}

# Draws a column at left edge x0 and bottom y0; returns its buses as
# {net x bottom layer}.
proc draw_column {slots supply x0 y0} {
    global bus_pitch bus_half tap_height
    lassign [column_nets $slots] left right
    if {$supply ni $right} { lappend right $supply }
    set pmos [expr {$supply eq "VDD"}]
    set half [column_half $slots]
    set cx [expr {$x0 + 0.8 + [llength $left] * $bus_pitch + $half}]
    set busx {}
    foreach net $left index [lsearch -all $left *] {
        dict set busx $net,left [expr {$cx - $half - 0.4 - $bus_half - $index * $bus_pitch}]
    }
    foreach net $right index [lsearch -all $right *] {
        dict set busx $net,right [expr {$cx + $half + 0.4 + $bus_half + $index * $bus_pitch}]
    }
    set span {}
    set layer metal2
    set y $y0
    foreach slot $slots {
        set height [slot_height $slot]
        switch [lindex $slot 0] {
            tap {
                set ty [expr {$y + $tap_height / 2}]
                set tx [expr {$half - 0.1}]
                set diff [expr {$pmos ? "hvnsd" : "hvpsd"}]
                set contact [expr {$pmos ? "hvnsc" : "hvpsc"}]
                rect $diff [expr {$cx - $tx}] [expr {$ty - 0.25}] [expr {$cx + $tx}] [expr {$ty + 0.25}]
                rect $contact [expr {$cx - $tx + 0.1}] [expr {$ty - 0.08}] [expr {$cx + $tx - 0.1}] [expr {$ty + 0.08}]
                set bx [dict get $busx $supply,right]
                rect metal1 [expr {$cx - $tx + 0.05}] [expr {$ty - 0.13}] [expr {$bx + $bus_half}] [expr {$ty + 0.13}]
                via via1 $bx $ty $bus_half
                dict lappend span $supply,right $ty
            }
            unit {
                lassign $slot kind model w l name drain gate source
                lassign [unit_cell $model $w $l] cell bbox xs yc yg
                set oy [expr {$y - [lindex $bbox 1]}]
                box values [um $cx]um [um $oy]um [um $cx]um [um $oy]um
                getcell $cell child 0 0
                set ycon [expr {$oy + $yc}]
                set ygate [expr {$oy + $yg}]

                # drain and gate to the left, source to the right
                set bx [dict get $busx $drain,left]
                rect metal1 [expr {$bx - $bus_half}] [expr {$ycon - 0.13}] [expr {$cx - $xs}] [expr {$ycon + 0.13}]
                via via1 $bx $ycon $bus_half
                dict lappend span $drain,left $ycon
                set bx [dict get $busx $gate,left]
                rect metal1 [expr {$bx - $bus_half}] [expr {$ygate - 0.08}] $cx [expr {$ygate + 0.08}]
                via via1 $bx $ygate $bus_half
                dict lappend span $gate,left $ygate
                set bx [dict get $busx $source,right]
                rect metal1 [expr {$cx + $xs}] [expr {$ycon - 0.13}] [expr {$bx + $bus_half}] [expr {$ycon + 0.13}]
                via via1 $bx $ycon $bus_half
                dict lappend span $source,right $ycon
            }
            cap {
                # Via4 may not touch the bottom plate under the MIM, so both
                # plates reach their Metal4 buses beside the capacitor.
                lassign $slot kind w l name top bottom
                set layer metal4
                set cy [expr {$y + $height / 2}]
                set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
                box values [um $cx]um [um $cy]um [um $cx]um [um $cy]um
                getcell $cell child 0 0
                set plate [expr {$w / 2.0 + 0.6}]
                set bx [dict get $busx $bottom,left]
                rect metal5 [expr {$bx - 0.2}] [expr {$cy - 0.3}] $cx [expr {$cy + 0.3}]
                via via4 $bx $cy $bus_half
                dict lappend span $bottom,left $cy
                set bx [dict get $busx $top,right]
                rect metal6 $cx [expr {$cy - 0.82}] [expr {$bx + 0.82}] [expr {$cy + 0.82}]
                rect metal5 [expr {$bx - 0.5}] [expr {$cy - 0.5}] [expr {$bx + 0.5}] [expr {$cy + 0.5}]
                pad via5 $bx $cy 0.4
                via via4 $bx $cy $bus_half
                dict lappend span $top,right $cy
            }
        }
        set y [expr {$y + $height}]
    }

    # wells
    if {$pmos} {
        set reach [expr {$half + 0.7}]
        rect nwell [expr {$cx - $reach}] [expr {$y0 - 0.5}] [expr {$cx + $reach}] [expr {$y + 0.5}]
    }

    set buses {}
    dict for {key ys} $span {
        lassign [split $key ,] net side
        lappend buses [list $net [dict get $busx $key] [expr {[tcl::mathfunc::min {*}$ys] - $bus_half}] $layer]
    }
    return $buses
}

# ----------------------------------------------------------------------------
# Columns of a cell
# ----------------------------------------------------------------------------

# Tap rows at both ends and no more than tap_every apart, which keeps every
# diffusion inside the latch-up distance of a tie
proc tapped {slots} {
    global tap_every
    set column {tap}
    set height 0.0
    foreach slot $slots {
        set next [slot_height $slot]
        if {$height > 0 && $height + $next > $tap_every} {
            lappend column tap
            set height 0.0
        }
        lappend column $slot
        set height [expr {$height + $next}]
    }
    lappend column tap
    return $column
}

# Large groups of one size fill their own columns, point-symmetric and with
# a dummy at each end; small groups share columns of their polarity.
proc cell_columns {devices} {
    global column_height tap_every
    set groups {}
    set caps {}
    foreach device $devices {
        lassign $device name model nets sizes
        if {$model eq "cap_cmim"} {
            lassign $nets top bottom
            set w [um [expr {[dict get $sizes w] * 1e6}]]
            set l [um [expr {[dict get $sizes l] * 1e6}]]
            lappend caps [list cap $w $l $name $top $bottom]
            continue
        }
        set fingers [expr {[dict exists $sizes ng] ? int([dict get $sizes ng]) : 1}]
        set w [um [expr {[dict get $sizes w] * 1e6 / $fingers}]]
        set l [um [expr {[dict get $sizes l] * 1e6}]]
        lassign $nets drain gate source
        for {set k 0} {$k < $fingers} {incr k} {
            dict lappend groups [list $model $w $l] [list unit $model $w $l $name $drain $gate $source]
        }
    }

    set columns {}
    set small {}
    dict for {key units} $groups {
        lassign $key model w l
        set supply [expr {[string match *pmos $model] ? "VDD" : "VSS"}]
        set pitch [slot_height [lindex $units 0]]
        set count [llength $units]
        if {$count * $pitch < $column_height / 2} {
            dict lappend small $supply $units
            continue
        }
        set rows [expr {int($column_height / $pitch)}]
        set across [expr {($count + $rows - 1) / $rows}]
        set rows [expr {($count + $across - 1) / $across}]
        set dummy [list unit $model $w $l dummy $supply $supply $supply]
        set slots [symmetric_slots $units [expr {$rows * $across}] $dummy]
        for {set c 0} {$c < $across} {incr c} {
            set column [list $dummy]
            for {set r 0} {$r < $rows} {incr r} {
                lappend column [lindex $slots [expr {$r * $across + ($r % 2 ? $across - 1 - $c : $c)}]]
            }
            lappend column $dummy
            lappend columns [list $supply [tapped $column]]
        }
    }

    # small groups, first fit by height
    dict for {supply lists} $small {
        set open {}
        foreach units [lsort -command {apply {{a b} {
                expr {[llength $b] * [slot_height [lindex $b 0]] > [llength $a] * [slot_height [lindex $a 0]] ? 1 : -1}}}} $lists] {
            set height [expr {[llength $units] * [slot_height [lindex $units 0]]}]
            set placed 0
            foreach index [lsearch -all $open *] {
                lassign [lindex $open $index] used list
                if {$used + $height <= $column_height} {
                    lset open $index [list [expr {$used + $height}] [concat $list $units]]
                    set placed 1
                    break
                }
            }
            if {!$placed} { lappend open [list $height $units] }
        }
        foreach entry $open {
            lappend columns [list $supply [tapped [lindex $entry 1]]]
        }
    }
    if {[llength $caps]} {
        lappend columns [list VSS $caps]
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# Columns are packed into shelves. Each shelf has a channel of Metal3 tracks
# above it, and nets that reach more than one shelf or leave the cell run on
# Metal4 spines at its right edge. Ports are labelled on top of their spines.
proc draw_cell {cell} {
    global cellfiles params column_gap well_gap shelf_aspect
    global track_pitch stub_pitch bus_half bus_via
    lassign [read_cell [file join $cellfiles $cell.spice] $params] ports devices
    cellname create $cell
    load $cell

    # shelves
    set columns [cell_columns $devices]
    set area 0.0
    set widest 0.0
    foreach column $columns {
        lassign [column_size [lindex $column 1] [lindex $column 0]] width height
        set area [expr {$area + ($width + $well_gap) * $height}]
        set widest [expr {max($widest, $width)}]
    }
    set limit [expr {max($widest, sqrt($area * $shelf_aspect))}]
    set shelves {}
    set shelf {}
    set used 0.0
    set columns [lsort -real -decreasing -command {apply {{a b} {
        set ha [lindex [column_size [lindex $a 1] [lindex $a 0]] 1]
        set hb [lindex [column_size [lindex $b 1] [lindex $b 0]] 1]
        expr {$ha < $hb ? -1 : $ha > $hb}}}} $columns]
    foreach column $columns {
        set width [lindex [column_size [lindex $column 1] [lindex $column 0]] 0]
        if {$used + $width > $limit && [llength $shelf]} {
            lappend shelves $shelf
            set shelf {}
            set used 0.0
        }
        lappend shelf $column
        set used [expr {$used + $width + $well_gap}]
    }
    lappend shelves $shelf

    # nets of each shelf, and those that need spines
    set seen {}
    set counts {}
    foreach shelf $shelves index [lsearch -all $shelves *] {
        set count {}
        foreach column $shelf {
            lassign $column supply slots
            lassign [column_nets $slots] left right
            if {$supply ni $right && [lindex $slots 0 0] ne "cap"} { lappend right $supply }
            foreach net [concat $left $right] {
                dict incr count $net
                dict set seen $net $index 1
            }
        }
        lappend counts $count
    }
    set spines {}
    foreach net $ports { if {[dict exists $seen $net]} { lappend spines $net } }
    dict for {net where} $seen {
        if {[dict size $where] > 1 && $net ni $spines} { lappend spines $net }
    }
    set tracks {}
    foreach count $counts {
        set number 0
        dict for {net buses} $count {
            if {$buses > 1 || $net in $spines} { incr number }
        }
        lappend tracks $number
    }

    # columns, shelf by shelf
    set y 0.0
    set right 0.0
    set shelfbuses {}
    set shelftops {}
    foreach shelf $shelves {
        set x 0.0
        set top $y
        set buses {}
        set last ""
        foreach column $shelf {
            lassign $column supply slots
            if {$last ne "" && $last ne $supply} { set x [expr {$x + $well_gap}] }
            set last $supply
            lappend buses {*}[draw_column $slots $supply $x $y]
            lassign [column_size $slots $supply] width height
            set x [expr {$x + $width + $column_gap}]
            set top [expr {max($top, $y + $height)}]
        }
        set right [expr {max($right, $x)}]
        lappend shelfbuses $buses
        lappend shelftops $top
        set y [expr {$top + 2.0 + [lindex $tracks [llength $shelftops]-1] * $track_pitch}]
    }

    set spinex {}
    foreach net $spines index [lsearch -all $spines *] {
        dict set spinex $net [expr {$right + 1.0 + $index * $stub_pitch}]
    }

    # channels
    # Buses are as wide as their via pads, so that a drain and a gate pad on
    # one bus leave no notch.
    set y 0.0
    set reach {}
    foreach buses $shelfbuses top $shelftops {
        set nets {}
        foreach bus $buses { dict lappend nets [lindex $bus 0] $bus }
        set base [expr {$top + 1.0}]
        set index 0
        dict for {net list} $nets {
            if {[llength $list] == 1 && $net ni $spines} {
                lassign [lindex $list 0] name bx bottom layer
                rect $layer [expr {$bx - $bus_half - 0.05}] $bottom [expr {$bx + $bus_half + 0.05}] $top
                continue
            }
            set ty [expr {$base + $index * $track_pitch}]
            set xs {}
            foreach bus $list {
                lassign $bus name bx bottom layer
                rect $layer [expr {$bx - $bus_half - 0.05}] $bottom [expr {$bx + $bus_half + 0.05}] [expr {$ty + $bus_half}]
                via [dict get $bus_via $layer] $bx $ty $bus_half
                lappend xs $bx
            }
            set xmax [tcl::mathfunc::max {*}$xs]
            if {$net in $spines} {
                set xmax [dict get $spinex $net]
                via via3 $xmax $ty $bus_half
                dict lappend reach $net $ty
            }
            rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $bus_half}] [expr {$ty - $bus_half}] \
                [expr {$xmax + $bus_half}] [expr {$ty + $bus_half}]
            incr index
        }
        set y [expr {$base + $index * $track_pitch}]
    }

    # spines and ports
    set ceiling [expr {$y + 1.0}]
    foreach net $spines {
        set x [dict get $spinex $net]
        set ys [dict get $reach $net]
        set high [expr {$net in $ports ? $ceiling : [tcl::mathfunc::max {*}$ys] + $bus_half}]
        rect metal4 [expr {$x - $bus_half}] [expr {[tcl::mathfunc::min {*}$ys] - $bus_half}] [expr {$x + $bus_half}] $high
        if {$net in $ports} { port_label $net metal4 $x [expr {$ceiling - 0.2}] }
    }

    set spineports {}
    foreach net $ports {
        if {[dict exists $spinex $net]} { dict set spineports $net [dict get $spinex $net] }
    }
    finish $cell
    set width [lindex [box values] 2]
    return [list $ports $spineports $ceiling $width]
}

# Magic's own rule check on request (LAYOUT_DRC=1), then the cell and GDS
proc finish {cell} {
    select top cell
    if {[info exists ::env(LAYOUT_DRC)]} {
        drc check
        drc catchup
        puts "DRC $cell [drc list count total]"
        foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] [lrange $boxes 0 1]" }
    }
    save $cell
    gds write $cell
}

# ----------------------------------------------------------------------------
# Linearizer
# ----------------------------------------------------------------------------

# The first cell of linearizer.spice stands on the left and the others are
# stacked beside it. Their port spines rise on Metal4 into one channel of
# Metal5 tracks on top, which carries the nets between the cells and the
# linearizer's own ports.
proc draw_linearizer {} {
    global cellfiles params track_pitch bus_half column_gap
    lassign [read_cell [file join $cellfiles linearizer.spice] $params] ports instances
    set drawn {}
    foreach instance $instances {
        lassign $instance name cell nets
        dict set drawn $name [list $cell $nets [draw_cell $cell]]
    }

    # widest at the bottom, so that every lower cell's spines rise past the
    # cells above it
    cellname create linearizer
    load linearizer
    set first [lindex [dict keys $drawn] 0]
    set others [lsort -decreasing -command {apply {{a b} {
        upvar drawn drawn
        set wa [lindex [dict get $drawn $a] 2 3]
        set wb [lindex [dict get $drawn $b] 2 3]
        expr {$wa < $wb ? -1 : $wa > $wb}}}} [lrange [dict keys $drawn] 1 end]]
    set x 0.0
    set y 0.0
    set ceiling 0.0
    set reach {}
    foreach name [concat [list $first] $others] {
        lassign [dict get $drawn $name] cell nets drawing
        lassign $drawing cellports spineports top width
        box values [um $x]um [um $y]um [um $x]um [um $y]um
        getcell $cell child 0 0
        foreach net $nets port $cellports {
            if {[dict exists $spineports $port]} {
                dict lappend reach $net [list [expr {$x + [dict get $spineports $port]}] [expr {$y + $top}]]
            }
        }
        if {$name eq $first} {
            set x [expr {$width + 2.0}]
            set ceiling $top
        } else {
            set y [expr {$y + $top + 2.0}]
            set ceiling [expr {max($ceiling, $y)}]
        }
    }

    set index 0
    set base [expr {$ceiling + 1.0}]
    dict for {net stubs} $reach {
        if {[llength $stubs] < 2 && $net ni $ports} continue
        set ty [expr {$base + $index * $track_pitch}]
        set xs {}
        foreach stub $stubs {
            lassign $stub sx top
            rect metal4 [expr {$sx - $bus_half}] [expr {$top - 0.5}] [expr {$sx + $bus_half}] [expr {$ty + $bus_half}]
            via via4 $sx $ty $bus_half
            lappend xs $sx
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
        rect metal5 $left [expr {$ty - $bus_half}] [expr {[tcl::mathfunc::max {*}$xs] + $bus_half + 0.05}] [expr {$ty + $bus_half}]
        if {$net in $ports} { port_label $net metal5 [expr {$left + 0.2}] $ty }
        incr index
    }
    finish linearizer
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

cd $out
set params [read_params [file join $cellfiles line_params.spice]]
draw_linearizer
quit -noprompt
