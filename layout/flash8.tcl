# SETTINGS
set netlist_path $env(FLASH8_NETLIST)
set gds_path $env(FLASH8_GDS)
set work [file join [file dirname $gds_path] cells]
file mkdir $work

set column_pitch 14.4     ;# 30 standard-cell sites
set pitch 0.55            ;# M3 tracks and M4 spines
set line 0.3              ;# M2 stubs, M3 tracks, M4 spines, as wide as a via's pads to leave no notch
set pad 0.3               ;# metal around each via
set stack_pad 0.4         ;# between two vias of a stack, for the minimum area
set device_gap 0.6        ;# between the devices of one row
set site 0.48
set stdcell_height 3.78

# spines, outwards from the column's centre, matched nets mirrored
set spine_pairs {
    {XP XN}
    {VIN VREF}
    {OA OB}
    {NA NB}
    {QB Q}
    {VSSA VDDA}
    {STB STBB}
}

# standard cells: width, pin vias in cell coordinates
set stdcells {
    sg13g2_inv_1   {width 1.44 pins {Y {0.97 2.5 out} A {0.465 1.685 in}}}
    sg13g2_nor2_1  {width 1.92 pins {Y {1.41 2.7 out} A {0.515 1.685 in} B {1.41 1.685 in}}}
    sg13g2_nand2_1 {width 1.92 pins {Y {0.96 2.7 out} A {1.435 1.685 in} B {0.475 1.685 in}}}
}
set fills {{sg13g2_fill_8 8} {sg13g2_fill_4 4} {sg13g2_fill_2 2} {sg13g2_fill_1 1}}

# NETLIST
# Every size, finger count and connection comes from the schematic's netlist, so a changed
# w, l or ng in comp_n, comp_p or flash8 needs only `make layout`.

proc read_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set circuits [dict create]
    set current ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set circuits $current ports [lrange $words 2 end]
            dict set circuits $current elements {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set nodes {}
            set params [dict create]
            foreach word [lrange $words 1 end] {
                if {[string first = $word] > 0} {
                    lassign [split $word =] key value
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            dict set circuits $current elements [string toupper [lindex $words 0]] \
                [dict create nodes [lrange $nodes 0 end-1] model [lindex $nodes end] params $params]
        }
    }
    return $circuits
}

proc microns {value} {
    if {[regexp {^([-0-9.eE+]+)u$} $value -> number]} {return [expr {double($number)}]}
    return [expr {double($value) * 1e6}]
}

proc elements {circuit} {
    global circuits
    return [dict get $circuits $circuit elements]
}

proc element {circuit name} {
    set found [elements $circuit]
    if {![dict exists $found $name]} {error "$circuit has no element $name"}
    return [dict get $found $name]
}

# {drain gate source bulk model w l ng}, w in total
proc transistor {circuit name} {
    set item [element $circuit $name]
    lassign [dict get $item nodes] drain gate source bulk
    set params [dict get $item params]
    set ng [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
    return [list $drain $gate $source $bulk [dict get $item model] \
        [microns [dict get $params w]] [microns [dict get $params l]] $ng]
}

# GEOMETRY

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack, Metal(low) to Metal(high)
proc vias {x y low high} {
    global pad stack_pad
    for {set level $low} {$level < $high} {incr level} {
        square m$level $x $y [expr {$level == $low ? $pad : $stack_pad}]
        square m[expr {$level + 1}] $x $y [expr {$level + 1 == $high ? $pad : $stack_pad}]
        square via$level $x $y 0.2
    }
}

proc hwire {layer x1 x2 y {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc port_label {text layer x y} {
    box values [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $text c $layer
}

# M3 track through xs to the net's spine
proc track {y xs spine_x} {
    global line
    set all [concat $xs [list $spine_x]]
    set x1 [expr {[tcl::mathfunc::min {*}$all] - $line / 2}]
    set x2 [expr {max([tcl::mathfunc::max {*}$all] + $line / 2, $x1 + 0.5)}]
    hwire m3 $x1 $x2 $y $line
    vias $spine_x $y 3 4
}

proc stub {x from to} {
    global line
    vwire m2 $x $from $to $line
    vias $x $to 2 3
}

# KIT CELLS

# shapes of a generated cell, {type {x1 y1 x2 y2} ...} in um
proc cell_shapes {cell} {
    global work
    # Save a flattened copy under another name. Saving the cell itself to this folder makes
    # Magic load it again under the folder's name when it is placed.
    set here [cellname list self]
    set folder [pwd]
    load $cell
    flatten shapes_$cell
    load shapes_$cell
    cd $work
    save shapes_$cell
    cd $folder
    load $here
    cellname delete shapes_$cell
    set handle [open [file join $work shapes_$cell.mag]]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set shapes {}
    set type ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> type]} continue
        if {$type ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend shapes $type [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $shapes
}

# contact boxes, touching pieces merged
proc contacts {shapes types} {
    set boxes {}
    foreach {type box} $shapes {
        if {[lsearch -exact $types $type] >= 0} {lappend boxes $box}
    }
    set merged {}
    foreach box [lsort -real -index 1 [lsort -real -index 0 $boxes]] {
        lassign $box x1 y1 x2 y2
        set joined 0
        for {set i 0} {$i < [llength $merged]} {incr i} {
            lassign [lindex $merged $i] a b c d
            if {abs($a - $x1) < 0.01 && abs($c - $x2) < 0.01 && $d >= $y1 - 0.001 && $b <= $y2 + 0.001} {
                lset merged $i [list $a [expr {min($b, $y1)}] $c [expr {max($d, $y2)}]]
                set joined 1
                break
            }
            if {abs($b - $y1) < 0.01 && abs($d - $y2) < 0.01 && $c >= $x1 - 0.001 && $a <= $x2 + 0.001} {
                lset merged $i [list [expr {min($a, $x1)}] $b [expr {max($c, $x2)}] $d]
                set joined 1
                break
            }
        }
        if {!$joined} {lappend merged $box}
    }
    return [lsort -real -index 0 $merged]
}

proc bounds {shapes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach {type box} $shapes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Transistor of nf fingers, gate contacts on top: cell, bounds, diffusion columns {x y1 y2}
# and gate contacts {x y}. The gate contacts sit 0.36 um above the diffusion, not the kit's
# 0.22 um, because at l = 0.13 um the gate pad's Metal2 would come within 0.12 um of the
# source and drain vias' Metal2 (M2.b).
proc mos_cell {model w l nf} {
    global mos_cache
    set key [list $model $w $l $nf]
    if {[info exists mos_cache($key)]} {return $mos_cache($key)}
    set parameters [dict merge [sg13g2::${model}_defaults] \
        [list w $w l $l nf $nf m 1 topc 1 botc 0 guard 0 doports 0 gate_to_polycont 0.36]]
    set cell [magic::gencell_makecell sg13g2::$model {*}[sg13g2::${model}_check $parameters]]
    set shapes [cell_shapes $cell]
    set columns {}
    foreach box [contacts $shapes {ndiffc pdiffc}] {
        lassign $box x1 y1 x2 y2
        lappend columns [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
    set gates {}
    foreach box [contacts $shapes {polycont}] {
        lassign $box x1 y1 x2 y2
        lappend gates [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    if {[llength $columns] != $nf + 1 || [llength $gates] != $nf} {
        error "$model w=$w l=$l nf=$nf drew [llength $columns] diffusion columns and [llength $gates] gate contacts"
    }
    set mos_cache($key) [dict create cell $cell bounds [bounds $shapes] columns $columns gates $gates]
    return $mos_cache($key)
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# COMPARATOR ROWS

proc row_item {name model w l nf columns gates} {
    return [dict create name $name model $model w $w l $l nf $nf columns $columns gates $gates]
}

# sources outermost, mirrored on the right
proc plain_device {name device mirrored} {
    lassign $device drain gate source bulk model w l ng
    set columns {}
    for {set i 0} {$i <= $ng} {incr i} {
        set from_outside [expr {$mirrored ? $ng - $i : $i}]
        lappend columns [expr {$from_outside % 2 == 0 ? $source : $drain}]
    }
    return [row_item $name $model [expr {$w / $ng}] $l $ng $columns [lrepeat $ng $gate]]
}

proc dummy_device {name device} {
    lassign $device drain gate source bulk model w l ng
    return [row_item $name $model [expr {$w / $ng}] $l 1 [list $bulk $bulk] [list $bulk]]
}

# One of the input pair's two common-centroid rows: half of each device's fingers around a
# shared source, the first device's block on the left in row 0 and on the right in row 1.
proc pair_row {first second index} {
    lassign $first drain_a gate_a source bulk model w l ng
    lassign $second drain_b gate_b source_b
    if {$ng % 2 != 0 || $source ne $source_b} {
        error "the input pair needs an even finger count and a shared source (ng=$ng)"
    }
    set half [expr {$ng / 2}]
    if {$index == 1} {
        lassign [list $drain_b $gate_b $drain_a $gate_a] drain_a gate_a drain_b gate_b
    }
    set columns {}
    for {set i 0} {$i <= 2 * $half} {incr i} {
        if {abs($i - $half) % 2 == 0} {
            lappend columns $source
        } else {
            lappend columns [expr {$i < $half ? $drain_a : $drain_b}]
        }
    }
    set gates [concat [lrepeat $half $gate_a] [lrepeat $half $gate_b]]
    return [row_item pair$index $model [expr {$w / $ng}] $l [expr {2 * $half}] $columns $gates]
}

# Elements from the bottom up, {tap NET} or {row ITEMS}. An end column holds only the input
# pair's rows, every terminal on the bulk, because every dummy is simulated with the core.
proc comparator_rows {circuit dummy} {
    foreach name {XM0 XM1 XM2 XM3 XM4 XM5 XM6 XM7 XM8 XM9 XM10} {
        set device($name) [transistor $circuit $name]
        if {$dummy} {
            set bulk [lindex $device($name) 3]
            set device($name) [lreplace $device($name) 0 2 $bulk $bulk $bulk]
        }
    }
    set pair_rail [lindex $device(XM1) 3]
    set other_rail [lindex $device(XM5) 3]
    set rows [list \
        [list tap $pair_rail] \
        [list row [list [plain_device tail $device(XM0) 0]]] \
        [list row [list [dummy_device dl0 $device(XM1)] [pair_row $device(XM1) $device(XM2) 0] [dummy_device dr0 $device(XM1)]]] \
        [list row [list [dummy_device dl1 $device(XM1)] [pair_row $device(XM1) $device(XM2) 1] [dummy_device dr1 $device(XM1)]]] \
        [list row [list [plain_device m3 $device(XM3) 0] [plain_device m4 $device(XM4) 1]]] \
        [list tap $pair_rail] \
        [list tap $other_rail] \
        [list row [list [plain_device m5 $device(XM5) 0] [plain_device m6 $device(XM6) 1]]] \
        [list row [list [plain_device m9 $device(XM9) 0] [plain_device m7 $device(XM7) 0] [plain_device m8 $device(XM8) 1] [plain_device m10 $device(XM10) 1]]] \
        [list tap $other_rail]]
    if {$dummy} {
        foreach index {1 4 7 8} {lset rows $index {row {}}}
    }
    return $rows
}

proc is_pmos {model} {return [string match *pmos* $model]}

proc item_geometry {item} {
    return [mos_cell [dict get $item model] [dict get $item w] [dict get $item l] [dict get $item nf]]
}

proc unique {list} {
    set found {}
    foreach item $list {
        if {[lsearch -exact $found $item] < 0} {lappend found $item}
    }
    return $found
}

# size and tracks of each element: gates above, sources and drains inside or below
proc element_tracks {rows} {
    global pitch
    set found {}
    foreach entry $rows {
        lassign $entry kind content
        set gates {}; set inside {}; set below {}
        if {$kind eq "tap" || [llength $content] == 0} {
            set size {-0.15 0.15}
        } else {
            set top -1e9; set bottom 1e9; set nets {}
            foreach item $content {
                lassign [dict get [item_geometry $item] bounds] x1 y1 x2 y2
                set top [expr {max($top, $y2)}]
                set bottom [expr {min($bottom, $y1)}]
                set nets [concat $nets [dict get $item columns]]
                set gates [concat $gates [dict get $item gates]]
            }
            set nets [unique $nets]
            set gates [unique $gates]
            if {[llength $nets] * $pitch + 0.1 <= [dict get [lindex $content 0] w] - 0.1} {
                set inside $nets
            } else {
                set below $nets
            }
            set size [list $bottom $top]
        }
        lappend found [dict create size $size gates $gates inside $inside below $below]
    }
    return $found
}

# Vertical plan from the column's bottom. Each gap holds the gate tracks of the element
# below and the source/drain tracks of the element above. An end column keeps the heights
# of the comparator it stands for.
proc plan {circuit dummy} {
    global pitch
    set heights [element_tracks [comparator_rows $circuit 0]]
    set rows [comparator_rows $circuit $dummy]
    set plan [dict create rows $rows]
    set index 0
    foreach element [element_tracks $rows] {
        dict set plan $index $element
        incr index
    }

    set y 0.0
    set index 0
    foreach element $heights {
        lassign [dict get $element size] bottom top
        if {$index > 0} {
            set gate_count [llength [dict get [lindex $heights [expr {$index - 1}]] gates]]
            set below_count [llength [dict get $element below]]
            set clear_up [expr {$gate_count > 0 ? 0.45 + $gate_count * $pitch : 0.45}]
            set clear_down [expr {$below_count > 0 ? 0.27 + ($below_count - 1) * $pitch : 0.45}]
            set y [expr {$y + max(0.8, $clear_up + $clear_down)}]
        }
        dict set plan $index centre [expr {$y - $bottom}]
        set y [expr {$y + $top - $bottom}]
        incr index
    }
    dict set plan top $y
    return $plan
}

# COMPARATOR

proc tap_strip {x1 x2 y pmos} {
    rect [expr {$pmos ? "nsc" : "psc"}] $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect [expr {$pmos ? "nsd" : "psd"}] [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc reach {name net y} {
    upvar $name spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}

# fill cells over a number of sites
proc fill {prefix x y sites} {
    global fills site
    set n 0
    foreach entry $fills {
        lassign $entry cell size
        while {$sites >= $size} {
            place $cell ${prefix}_fill[incr n] $x $y
            set x [expr {$x + $size * $site}]
            set sites [expr {$sites - $size}]
        }
    }
}

# One comparator column. Returns {net {x low high}} for the spines of the nets in rename,
# which leave the column and are drawn by the flash.
proc comparator {column x0 y0 circuit dummy rename stdcell_y} {
    global column_pitch pitch spine_pairs stdcells site stdcell_height device_gap line

    set centre [expr {$x0 + $column_pitch / 2.0}]
    set rank 0
    foreach pair $spine_pairs {
        incr rank
        lassign $pair left right
        set spine_x($left) [expr {$centre - $rank * $pitch}]
        set spine_x($right) [expr {$centre + $rank * $pitch}]
    }
    set spine_x(TAIL) $centre

    set plan [plan $circuit $dummy]
    set rows [dict get $plan rows]
    set count [llength $rows]
    set spans [dict create]

    # n-well over the PMOS group
    set models [comparator_rows $circuit 0]
    foreach group {{0 5} {6 9}} {
        lassign $group first last
        set pmos 0
        for {set index $first} {$index <= $last} {incr index} {
            lassign [lindex $models $index] kind content
            if {$kind eq "row"} {set pmos [is_pmos [dict get [lindex $content 0] model]]}
        }
        for {set index $first} {$index <= $last} {incr index} {set well($index) $pmos}
        if {$pmos} {
            rect nwell [expr {$x0 + 0.4}] [expr {$y0 + [dict get $plan $first centre] - 0.55}] \
                [expr {$x0 + $column_pitch - 0.4}] [expr {$y0 + [dict get $plan $last centre] + 0.55}]
        }
    }

    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rows $index] kind content
        set element [dict get $plan $index]
        set row_y [expr {$y0 + [dict get $element centre]}]
        if {$kind eq "tap"} {
            tap_strip [expr {$x0 + 0.8}] [expr {$x0 + $column_pitch - 0.8}] $row_y $well($index)
            vias $spine_x($content) $row_y 1 4
            reach spans $content $row_y
            continue
        }
        if {[llength $content] == 0} continue

        # devices
        set width [expr {$device_gap * ([llength $content] - 1)}]
        foreach item $content {
            lassign [dict get [item_geometry $item] bounds] x1 y1 x2 y2
            set width [expr {$width + $x2 - $x1}]
        }
        set x [expr {$centre - $width / 2.0}]
        set diffusion [dict create]
        set gate [dict create]
        set diffusion_bottom 1e9
        set gate_top -1e9
        foreach item $content {
            set geometry [item_geometry $item]
            lassign [dict get $geometry bounds] x1 y1 x2 y2
            set origin [expr {$x - $x1}]
            place [dict get $geometry cell] c${column}_[dict get $item name] $origin $row_y
            foreach place [dict get $geometry columns] net [dict get $item columns] {
                lassign $place cx cy1 cy2
                dict lappend diffusion $net [list [expr {$origin + $cx}] [expr {$row_y + $cy1}] [expr {$row_y + $cy2}]]
                set diffusion_bottom [expr {min($diffusion_bottom, $row_y + $cy1)}]
            }
            foreach place [dict get $geometry gates] net [dict get $item gates] {
                lassign $place gx gy
                dict lappend gate $net [list [expr {$origin + $gx}] [expr {$row_y + $gy}]]
                set gate_top [expr {max($gate_top, $row_y + $gy)}]
            }
            set x [expr {$x + $x2 - $x1 + $device_gap}]
        }

        # sources and drains
        set inside [dict get $element inside]
        if {[llength $inside] > 0} {
            lassign [lindex [dict get $diffusion [lindex $inside 0]] 0] - cy1 cy2
            set span [expr {($cy2 - $cy1 - 0.1) / [llength $inside]}]
            set ty [expr {$cy1 + 0.05 + $span / 2.0}]
            foreach net $inside {
                set xs {}
                foreach place [dict get $diffusion $net] {
                    lassign $place cx
                    vias $cx $ty 2 3
                    lappend xs $cx
                }
                track $ty $xs $spine_x($net)
                reach spans $net $ty
                set ty [expr {$ty + $span}]
            }
        } else {
            set ty [expr {$diffusion_bottom - 0.45}]
            foreach net [dict get $element below] {
                set xs {}
                foreach place [dict get $diffusion $net] {
                    lassign $place cx cy1 cy2
                    stub $cx [expr {($cy1 + $cy2) / 2.0}] $ty
                    lappend xs $cx
                }
                track $ty $xs $spine_x($net)
                reach spans $net $ty
                set ty [expr {$ty - $pitch}]
            }
        }

        # gates
        set ty [expr {$gate_top + 0.6}]
        foreach net [dict get $element gates] {
            set xs {}
            foreach place [dict get $gate $net] {
                lassign $place gx gy
                stub $gx $gy $ty
                lappend xs $gx
            }
            track $ty $xs $spine_x($net)
            reach spans $net $ty
            set ty [expr {$ty + $pitch}]
        }
    }

    # SR latch and buffers, inputs below the row and outputs above
    set logic {}
    if {!$dummy} {
        foreach name [lsort [dict keys [elements $circuit]]] {
            set item [element $circuit $name]
            if {[string match sg13g2_* [dict get $item model]]} {lappend logic $name}
        }
    }
    # OA's buffer left, OB's right, latch between
    set order {}
    foreach name $logic {
        set item [element $circuit $name]
        lassign [dict get $item nodes] output input
        set key 2
        if {$input eq "OA"} {set key 0}
        if {$input eq "OB"} {set key 4}
        if {[lindex [dict get $item nodes] 1] eq "NA"} {set key 1}
        if {[lindex [dict get $item nodes] 1] eq "NB"} {set key 3}
        if {$input eq "STB"} {set key 5}
        lappend order [list $key $name]
    }
    set order [lsort -index 0 -integer $order]
    set sites 0
    foreach entry $order {
        set model [dict get [element $circuit [lindex $entry 1]] model]
        incr sites [expr {round([dict get $stdcells $model width] / $site)}]
    }
    set total [expr {round($column_pitch / $site)}]
    set left [expr {($total - $sites) / 2}]
    fill c${column}_l $x0 $stdcell_y $left
    set x [expr {$x0 + $left * $site}]
    set inputs [dict create]
    set outputs [dict create]
    foreach entry $order {
        set name [lindex $entry 1]
        set item [element $circuit $name]
        set model [dict get $item model]
        set info [dict get $stdcells $model]
        place $model c${column}_$name $x $stdcell_y
        set pins [dict get $info pins]
        foreach pin [dict keys $pins] net [lrange [dict get $item nodes] 0 [expr {[dict size $pins] - 1}]] {
            lassign [dict get $pins $pin] px py direction
            set px [expr {$x + $px}]
            set py [expr {$stdcell_y + $py}]
            rect m1 [expr {$px - 0.11}] [expr {$py - 0.15}] [expr {$px + 0.11}] [expr {$py + 0.15}]
            square m2 $px $py 0.3
            square via1 $px $py 0.2
            dict lappend [expr {$direction eq "in" ? "inputs" : "outputs"}] $net [list $px $py]
        }
        set x [expr {$x + [dict get $info width]}]
    }
    fill c${column}_r $x $stdcell_y [expr {$total - $sites - $left}]

    set ty [expr {$stdcell_y - 0.7}]
    foreach net [dict keys $inputs] {
        set xs {}
        foreach place [dict get $inputs $net] {
            lassign $place px py
            stub $px $py $ty
            lappend xs $px
        }
        track $ty $xs $spine_x($net)
        reach spans $net $ty
        set ty [expr {$ty - $pitch}]
    }
    set ty [expr {$stdcell_y + $stdcell_height + 0.9}]
    foreach net [dict keys $outputs] {
        set xs {}
        foreach place [dict get $outputs $net] {
            lassign $place px py
            stub $px $py $ty
            lappend xs $px
        }
        track $ty $xs $spine_x($net)
        reach spans $net $ty
        set ty [expr {$ty + $pitch}]
    }

    # spines
    set leaving [dict create]
    dict for {net span} $spans {
        lassign $span low high
        if {[dict exists $rename $net]} {
            dict set leaving [dict get $rename $net] [list $spine_x($net) $low $high]
        } else {
            vwire m4 $spine_x($net) $low $high $line
        }
    }
    return $leaving
}

# tracks below the standard-cell row
proc logic_tracks {circuit} {
    global stdcells
    set count 0
    foreach name [dict keys [elements $circuit]] {
        set item [element $circuit $name]
        if {![dict exists $stdcells [dict get $item model]]} continue
        incr count [expr {[llength [dict get $item nodes]] - 3}]
    }
    return $count
}

# LADDER AND CAPACITORS

# ladder segments from VREFN to VREFP, {low high units}, and the unit's size
proc ladder_segments {} {
    set groups [dict create]
    set size ""
    dict for {name item} [elements flash8] {
        if {[dict get $item model] ne "rppd"} continue
        lassign [dict get $item nodes] a b
        set params [dict get $item params]
        set unit [list [microns [dict get $params w]] [microns [dict get $params l]]]
        if {$size ne "" && $size ne $unit} {error "ladder units differ: $size and $unit"}
        set size $unit
        dict lappend groups [lsort [list $a $b]] $name
    }
    set segments {}
    set node VREFN
    while {$node ne "VREFP"} {
        set next ""
        dict for {pair names} $groups {
            if {[lsearch -exact $pair $node] >= 0} {
                set next [lindex $pair [expr {1 - [lsearch -exact $pair $node]}]]
                lappend segments [list $node $next [llength $names]]
                dict unset groups $pair
                break
            }
        }
        if {$next eq ""} {error "the ladder has no segment from $node"}
        set node $next
    }
    return [list $segments $size]
}

# tap capacitor of each tap, {w l}
proc capacitors {} {
    set found [dict create]
    dict for {name item} [elements flash8] {
        if {[dict get $item model] eq "cap_cmim"} {
            set params [dict get $item params]
            dict set found [lindex [dict get $item nodes] 0] \
                [list [microns [dict get $params w]] [microns [dict get $params l]]]
        }
    }
    if {[dict size $found] == 0} {error "flash8 has no tap capacitor"}
    return $found
}

# BUILD
set circuits [read_netlist $netlist_path]

gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

snap internal
drc off
load flash8 -silent

# columns, with an end column like its neighbour at each end
set comparators {}
dict for {name item} [elements flash8] {
    if {[string match comp_* [dict get $item model]]} {
        lappend comparators [list [string range $name 1 end] $name]
    }
}
set comparators [lsort -integer -index 0 $comparators]
set columns {}
set first [dict get [element flash8 [lindex $comparators 0 1]] model]
set last [dict get [element flash8 [lindex $comparators end 1]] model]
lappend columns [list $first 1 {}]
foreach entry $comparators {
    set item [element flash8 [lindex $entry 1]]
    set ports [dict get $::circuits [dict get $item model] ports]
    set rename [dict create]
    foreach port $ports node [dict get $item nodes] {dict set rename $port $node}
    lappend columns [list [dict get $item model] 0 $rename]
}
lappend columns [list $last 1 {}]
set width [expr {[llength $columns] * $column_pitch}]

# vertical plan, ladder at the bottom
lassign [ladder_segments] segments unit
set units 2
foreach segment $segments {incr units [lindex $segment 2]}
set resistor [magic::gencell_makecell sg13g2::rppd {*}[sg13g2::rppd_check [dict merge [sg13g2::rppd_defaults] \
    [list w [lindex $unit 0] l [lindex $unit 1] nx $units m 1 guard 1 bar 0 doports 0]]]]
set resistor_shapes [cell_shapes $resistor]
lassign [bounds $resistor_shapes] rx1 ry1 rx2 ry2
# One cell for each capacitor size. The capacitors share their bottom edge, and the VSSA
# rail runs over the tallest, so a shorter one's bottom plate is extended to the rail.
set cap_nets [capacitors]
set cap_cells [dict create]
set cy1 0
set cy2 0
foreach size [lsort -unique [dict values $cap_nets]] {
    lassign $size cap_w cap_l
    set cell [magic::gencell_makecell sg13g2::cap_cmim {*}[sg13g2::cap_cmim_check [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $cap_w l $cap_l doports 0]]]]
    set box [bounds [cell_shapes $cell]]
    if {[lindex $box 2] > $column_pitch / 2.0 - 0.6} {error "a $cap_w um wide capacitor does not fit the column"}
    dict set cap_cells $size [list $cell $box]
    set cy1 [expr {min($cy1, [lindex $box 1])}]
    set cy2 [expr {max($cy2, [lindex $box 3] - [lindex $box 1])}]
}
set cy2 [expr {$cy1 + $cy2}]

set ladder_nets [list VREFN]
foreach segment $segments {lappend ladder_nets [lindex $segment 1]}
set tap_nets [lrange $ladder_nets 1 end-1]
set ladder_y [expr {1.0 - $ry1}]
set channel_top [expr {$ladder_y + $ry2 + 0.8 + [llength $tap_nets] * $pitch}]
set island_y [expr {$channel_top + 1.6}]
set cap_y [expr {$island_y + 1.2 - $cy1}]
set rail_low [expr {$cap_y + $cy2 - 0.1}]
set rail_high [expr {$rail_low + 2.0}]
set comparator_y [expr {$rail_high + 0.6}]

set top 0
set input_tracks 0
foreach circuit [lsort -unique [list $first $last]] {
    set top [expr {max($top, [dict get [plan $circuit 0] top])}]
    set input_tracks [expr {max($input_tracks, [logic_tracks $circuit])}]
}
set stdcell_y [expr {$comparator_y + $top + $input_tracks * $pitch + 1.5}]
set top_edge [expr {$stdcell_y + $stdcell_height + 0.9 + 6 * $pitch + 0.5}]

# Metal5 rails
set reference_plan [plan $last 0]
set rails [dict create \
    VSSA [list [expr {($rail_low + $rail_high) / 2.0}] [expr {$rail_high - $rail_low}]] \
    STB [list [expr {$comparator_y + [dict get $reference_plan 1 centre]}] 0.6] \
    VIN [list [expr {$comparator_y + [dict get $reference_plan 3 centre]}] 0.6] \
    VDDA [list [expr {$comparator_y + [dict get $reference_plan 7 centre]}] 1.6]]
dict for {net rail} $rails {
    lassign $rail y size
    hwire m5 0 $width $y $size
    port_label $net m5 0.5 $y
}

# COLUMNS
set tap_spines [dict create]
set index 0
foreach entry $columns {
    lassign $entry circuit dummy rename
    if {$dummy} {set rename [dict create VSSA VSSA VDDA VDDA]}
    set x0 [expr {$index * $column_pitch}]
    set leaving [comparator $index $x0 $comparator_y $circuit $dummy $rename $stdcell_y]
    dict for {net info} $leaving {
        lassign $info x low high
        if {[dict exists $rails $net]} {
            set y [lindex [dict get $rails $net] 0]
            vwire m4 $x [expr {min($low, $y)}] [expr {max($high, $y)}] $line
            vias $x $y 4 5
        } elseif {[string match D* $net]} {
            vwire m4 $x $low $top_edge $line
            port_label $net m4 $x [expr {$top_edge - 0.2}]
        } elseif {[string match T* $net]} {
            vwire m4 $x [expr {$island_y - 0.8}] $high $line
            dict set tap_spines $net $x
        } else {
            error "no route for $net"
        }
    }
    incr index
}

# Magic's digital-substrate marker keeps the logic's substrate (VSSD) apart from VSSA,
# which the extraction would otherwise join through the one p-substrate.
rect digisub -0.5 [expr {$stdcell_y - 0.6}] [expr {$width + 0.5}] [expr {$stdcell_y + $stdcell_height + 0.6}]
rect m1 0 [expr {$stdcell_y - 0.2}] 0.4 [expr {$stdcell_y + 0.2}]
port_label VSSD m1 0.2 $stdcell_y
rect m1 0 [expr {$stdcell_y + $stdcell_height - 0.2}] 0.4 [expr {$stdcell_y + $stdcell_height + 0.2}]
port_label VDDD m1 0.2 [expr {$stdcell_y + $stdcell_height}]

# TAP CAPACITORS
# top plates on TopMetal1 to a Metal5 island on the tap's spine, end columns' like their
# neighbours' and tied to VSSA
set tap_columns [dict create]
set index 0
foreach entry $columns {
    lassign $entry circuit dummy rename
    set centre [expr {($index + 0.5) * $column_pitch}]
    set spine [expr {$dummy ? $centre + 2 * $pitch : [dict get $tap_spines [dict get $rename VREF]]}]
    set neighbour [lindex $columns [expr {$index == 0 ? 1 : $dummy ? $index - 1 : $index}] 2]
    lassign [dict get $cap_cells [dict get $cap_nets [dict get $neighbour VREF]]] cell box
    lassign $box bx1 by1 bx2 by2
    set y [expr {$cap_y + $cy1 - $by1}]
    place $cell cap$index $centre $y
    if {$y + $by2 < $rail_low + 0.5} {
        rect m5 [expr {$centre + $bx1}] [expr {$y + $by2 - 0.5}] [expr {$centre + $bx2}] [expr {$rail_low + 0.5}]
    }
    set tab_x1 [expr {$spine - 0.82}]
    set tab_x2 [expr {$spine + 0.82}]
    rect m6 $tab_x1 [expr {$island_y - 0.82}] $tab_x2 [expr {$cap_y + $cy1 + 2.0}]
    square via5 $spine $island_y 0.62
    rect m5 [expr {$spine - 0.5}] [expr {$island_y - 1.1}] [expr {$spine + 0.5}] [expr {$island_y + 0.5}]
    if {$dummy} {
        rect m5 [expr {$spine - 0.5}] $island_y [expr {$spine + 0.5}] [expr {$cap_y + $cy1 + 0.5}]
    } else {
        set tap [dict get $rename VREF]
        if {![dict exists $cap_nets $tap]} {error "tap $tap has no capacitor"}
        vias $spine [expr {$island_y - 0.8}] 4 5
        dict set tap_columns $tap $spine
    }
    incr index
}

# LADDER
# one row of units between two dummies, segments joined at alternate ends
set ladder_units {}
set unit_index 1
set parity 0
foreach segment $segments {
    lassign $segment low high count
    for {set n 0} {$n < $count} {incr n} {
        lappend ladder_units [expr {$parity ? [list $high $low] : [list $low $high]}]
    }
    set parity [expr {1 - $parity}]
}
set pads [contacts $resistor_shapes {polycont}]
set unit_x {}
set pad_low {}
set pad_high {}
foreach box $pads {
    lassign $box x1 y1 x2 y2
    set x [grid [expr {($x1 + $x2) / 2.0}]]
    if {[lsearch -exact $unit_x $x] < 0} {lappend unit_x $x}
    if {$y1 < 0} {set pad_low [expr {($y1 + $y2) / 2.0}]} else {set pad_high [expr {($y1 + $y2) / 2.0}]}
}
set unit_x [lsort -real $unit_x]
if {[llength $unit_x] != $units} {error "the ladder drew [llength $unit_x] units, not $units"}

# Each tap rises on Metal4 from one of its pads to its channel track. A riser must keep
# 0.55 um from a capacitor's spine where both run at one height, so the ladder's shift and
# each net's pad are chosen together. The references carry the string's 50 uA, so they drop
# to the bottom edge on wide Metal4.
set track_of [dict create]
set y [expr {$channel_top - 0.3}]
foreach net $tap_nets {
    dict set track_of $net $y
    set y [expr {$y - $pitch}]
}
set ends [dict create]
for {set n 0} {$n < [llength $ladder_units]} {incr n} {
    lassign [lindex $ladder_units $n] bottom_net top_net
    dict lappend ends $bottom_net [list [lindex $unit_x [expr {$n + 1}]] $pad_low]
    dict lappend ends $top_net [list [lindex $unit_x [expr {$n + 1}]] $pad_high]
}
set risers ""
for {set step 0} {$step < 30 && $risers eq ""} {incr step} {
    set shift [expr {$step * 0.05}]
    set chosen [dict create]
    foreach net $ladder_nets {
        foreach place [dict get $ends $net] {
            set x [expr {$width / 2.0 + $shift + [lindex $place 0]}]
            set clear [expr {[lsearch -exact [dict values $chosen] $x] < 0}]
            if {[dict exists $track_of $net]} {
                dict for {tap spine} $tap_columns {
                    if {$tap ne $net && abs($x - $spine) < 0.55 && [dict get $track_of $net] > [dict get $track_of $tap] - 0.55} {set clear 0}
                }
            }
            if {$clear} {dict set chosen $net $x; break}
        }
    }
    if {[dict size $chosen] == [llength $ladder_nets]} {set risers $chosen}
}
if {$risers eq ""} {error "no ladder position keeps its risers clear of the spines"}
set ladder_x [expr {$width / 2.0 + $shift}]
place $resistor ladder $ladder_x $ladder_y

foreach net $ladder_nets {
    set places [dict get $ends $net]
    set y [expr {$ladder_y + [lindex $places 0 1]}]
    set xs [lsort -real [lmap place $places {expr {$ladder_x + [lindex $place 0]}}]]
    hwire m2 [lindex $xs 0] [lindex $xs end] $y 0.3
    set x [dict get $risers $net]
    vias $x $y 2 4
    if {![dict exists $track_of $net]} {
        vwire m4 $x 0 $y 0.8
        port_label $net m4 $x 0.3
        continue
    }
    set track_y [dict get $track_of $net]
    set target [dict get $tap_columns $net]
    vwire m4 $x $y $track_y $line
    vwire m4 $target $track_y [expr {$island_y - 0.8}] $line
    vias $target $track_y 3 4
    vias $x $track_y 3 4
    hwire m3 [expr {min($x, $target) - 0.15}] [expr {max($x, $target) + 0.15}] $track_y $line
    port_label $net m3 $x $track_y
}

# dummy units and guard ring to VSSA
set ring [lindex [lsort -real -index 3 [contacts $resistor_shapes {psubdiffcont}]] end]
set ring_y [expr {$ladder_y + ([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
foreach n [list 0 [expr {$units - 1}]] {
    set x [expr {$ladder_x + [lindex $unit_x $n]}]
    rect m1 [expr {$x - 0.15}] [expr {$ladder_y + $pad_high}] [expr {$x + 0.15}] $ring_y
    set low_ring [expr {$ladder_y + [lindex [lsort -real -index 1 [contacts $resistor_shapes {psubdiffcont}]] 0 1] + 0.08}]
    rect m1 [expr {$x - 0.15}] $low_ring [expr {$x + 0.15}] [expr {$ladder_y + $pad_low}]
}
set strap_x [expr {$ladder_x + [lindex $unit_x 0]}]
vias $strap_x $ring_y 1 5
vwire m5 $strap_x $ring_y [expr {$cap_y + $cy1 + 0.5}] 1.0

gds write $gds_path
quit -noprompt
