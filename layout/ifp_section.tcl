# ifp_section: one filter section drawn from the kit's device generators, written to build/layout

namespace eval section {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out [file join $root build layout]
    variable shapes_cache {}
}

# ---- sizes from the schematic ---------------------------------------------------------------------

# The words of an instance's line in the schematic
proc section::instance {file name} {
    variable root
    set fh [open [file join $root ip $file]]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $name]} {
            return $words
        }
    }
    error "no $name in ip/$file"
}

proc section::device {file name} {
    set sizes {}
    foreach word [instance $file $name] {
        if {[regexp {^(\w+)=([-+0-9.eE]+)$} $word -> key value]} {
            dict set sizes [string tolower $key] $value
        }
    }
    return $sizes
}

# The kit device that an instance of the schematic names
proc section::model {file name} {
    set found [lsearch -inline -glob [instance $file $name] sky130_fd_pr__*]
    if {$found eq ""} { error "no kit device for $name in ip/$file" }
    return $found
}

proc section::iota1 {n} {
    set result {}
    for {set k 1} {$k <= $n} {incr k} { lappend result $k }
    return $result
}

proc section::count {file pattern} {
    variable root
    set fh [open [file join $root ip $file]]
    set text [read $fh]
    close $fh
    return [llength [regexp -all -inline -nocase -line $pattern $text]]
}

# ---- drawing in um ---------------------------------------------------------------------------------

proc section::i {um} { return [expr {round($um * 200.0)}] }

proc section::rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
               [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc section::square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack at one point, with pads that meet each metal's width and area rules.
proc section::stack {x y from to} {
    set order {li m1 m2 m3 m4 m5}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    if {$first > $last} { lassign [list $last $first] first last }
    for {set n $first} {$n < $last} {incr n} {
        square [lindex {mcon via1 via2 via3 via4} $n] $x $y [lindex {0.17 0.26 0.28 0.32 1.18} $n]
    }
    for {set n [expr {max($first, 1)}]} {$n <= $last} {incr n} {
        set side [lindex {0 0.32 0.37 0.5 0.5 1.6} $n]
        if {$n == 4 && $last == 5} { set side 1.18 }
        square [layer [lindex $order $n]] $x $y $side
    }
}

proc section::layer {short} {
    return [dict get {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5} $short]
}

proc section::label_port {name layer x1 y1 x2 y2} {
    rect [layer $layer] $x1 $y1 $x2 $y2
    label $name c [layer $layer]
}

# ---- kit devices -----------------------------------------------------------------------------------

proc section::cell_for {device params} {
    variable made
    if {![info exists made($device,$params)]} {
        set made($device,$params) [magic::gencell_makecell sky130::$device {*}$params]
    }
    return $made($device,$params)
}

# The generator of a res_high_po of width w.
proc section::resistor_device {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

# Places def with the lower left of its drawn outline at (x, y), mirrored left to right with
# orient h or turned a quarter clockwise with 90. Returns the transform {a b c d dx dy}, which
# takes a point of the cell to (a x + b y + dx, c x + d y + dy) in the parent.
proc section::place {def name x y {orient 0}} {
    set turn [dict get {0 {1 0 0 1} h {-1 0 0 1} 90 {0 1 -1 0}} $orient]
    set fixed [lmap value [cellname list property $def FIXED_BBOX] { expr {$value / 200.0} }]
    lassign [moved [bounds [all_shapes $def]] [concat $turn 0 0]] left bottom
    lassign [moved $fixed [concat $turn 0 0]] fixed_left fixed_bottom
    set dx [expr {$x - $left}]
    set dy [expr {$y - $bottom}]
    set x0 [expr {$fixed_left + $dx}]
    set y0 [expr {$fixed_bottom + $dy}]
    box values [i $x0] [i $y0] [i $x0] [i $y0]
    if {$orient eq "0"} { getcell $def } else { getcell $def $orient }
    identify $name
    return [concat $turn $dx $dy]
}

# The paint of a generated cell, {layer {x1 y1 x2 y2 ...}} in the cell's own um, read from its .mag.
proc section::shapes {def} {
    variable out
    variable shapes_cache
    if {[dict exists $shapes_cache $def]} { return [dict get $shapes_cache $def] }
    set folder [file join $out cells]
    file mkdir $folder
    cellname filepath $def $folder
    writeall force $def
    set fh [open [file join $folder $def.mag]]
    set layer ""
    set found {}
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [lmap value [list $x1 $y1 $x2 $y2] { expr {$value / 200.0} }]
        }
    }
    close $fh
    dict set shapes_cache $def $found
    return $found
}

proc section::bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc section::moved {r transform} {
    lassign $transform a b c d dx dy
    lassign $r x1 y1 x2 y2
    set xs [list [expr {$a * $x1 + $b * $y1 + $dx}] [expr {$a * $x2 + $b * $y2 + $dx}]]
    set ys [list [expr {$c * $x1 + $d * $y1 + $dy}] [expr {$c * $x2 + $d * $y2 + $dy}]]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc section::all_shapes {def} {
    set all {}
    dict for {layer rects} [shapes $def] {
        if {$layer ne "checkpaint"} { lappend all {*}$rects }
    }
    return $all
}

# The outline of a placed cell in the parent's um.
proc section::outline {def transform} {
    return [moved [bounds [all_shapes $def]] $transform]
}

# The size of a cell's outline in um.
proc section::size {def} {
    lassign [bounds [all_shapes $def]] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# One layer of a placed cell, {x1 y1 x2 y2} a shape in the parent's um, sorted left to right.
proc section::layer_shapes {def transform args} {
    set found {}
    foreach layer $args {
        if {[dict exists [shapes $def] $layer]} {
            foreach r [dict get [shapes $def] $layer] { lappend found [moved $r $transform] }
        }
    }
    return [lsort -real -index 0 $found]
}

# A pin of a placed OTA, from the pin table that ifp_ota_draw returns: {layer x1 y1 x2 y2}.
proc section::ota_pin {name pin} {
    variable ota_pins
    variable ota_x
    variable y_ota
    lassign [dict get $ota_pins $pin] layer x1 y1 x2 y2
    set dx [dict get $ota_x $name]
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $y_ota}] [expr {$x2 + $dx}] [expr {$y2 + $y_ota}]]
}

# A via stack whose cuts fill a square of the given side, for low resistance.
proc section::wide_stack {x y from to side} {
    set order {li m1 m2 m3 m4 m5}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set n $first} {$n < $last} {incr n} {
        square [lindex {mcon via1 via2 via3 via4} $n] $x $y [expr {max($side, [lindex {0.17 0.26 0.28 0.32 1.18} $n])}]
    }
    for {set n $first} {$n <= $last} {incr n} {
        square [layer [lindex $order $n]] $x $y [expr {max($side + 0.12, [lindex {0.17 0.32 0.37 0.5 0.5 1.6} $n])}]
    }
}

# ---- transistors -----------------------------------------------------------------------------------

# Draws a generated MOS and straps its fingers. Every second diffusion stripe from the left is the
# source, the others the drain. Source and drain are met2 bars across the stripes; the gate pads
# above and below the channel are joined in met1 and brought out over the ring's right side (the
# left side after a mirror), where the generator puts no metal. Returns the bars and ends in um.
proc section::mos {device name params x y {orient 0}} {
    set def [cell_for $device $params]
    set where [place $def $name $x $y $orient]
    set stripes [layer_shapes $def $where ndiffc pdiffc]
    set pads [layer_shapes $def $where polycont]
    set ring [layer_shapes $def $where psubdiffcont nsubdiffcont]
    set ringbox [bounds $ring]
    set active [bounds $stripes]
    set middle [expr {([lindex $active 1] + [lindex $active 3]) / 2.0}]
    set length [expr {[lindex $active 3] - [lindex $active 1]}]
    set bar [expr {min(max($length / 5.0, 0.32), 2.0)}]
    set side [expr {[lindex $where 0] < 0 ? -1 : 1}]

    # source and drain bars
    set result [dict create outline [outline $def $where] ring $ringbox]
    foreach terminal {source drain} sign {-1 1} first {0 1} {
        set centre [expr {$middle + $sign * $length / 4.0}]
        set y1 [expr {$centre - $bar / 2.0}]
        set y2 [expr {$centre + $bar / 2.0}]
        set xs {}
        for {set n $first} {$n < [llength $stripes]} {incr n 2} {
            lassign [lindex $stripes $n] sx1 - sx2
            set sx [expr {($sx1 + $sx2) / 2.0}]
            rect metal1 [expr {$sx - 0.13}] [expr {$y1 - 0.03}] [expr {$sx + 0.13}] [expr {$y2 + 0.03}]
            rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
            lappend xs $sx
        }
        set bar_box [list [expr {[lindex $xs 0] - 0.16}] $y1 [expr {[lindex $xs end] + 0.16}] $y2]
        rect metal2 {*}$bar_box
        dict set result $terminal $bar_box
    }

    # gate pads joined and brought out past the ring
    if {$side == 1} {
        set exit [expr {[lindex $ringbox 2] + 0.4}]
        set joint [expr {[lindex $ringbox 2] - 0.085}]
    } else {
        set exit [expr {[lindex $ringbox 0] - 0.4}]
        set joint [expr {[lindex $ringbox 0] + 0.085}]
    }
    set rows {}
    foreach group {above below} {
        set chosen [lmap pad $pads {
            expr {([lindex $pad 1] > $middle) == ($group eq "above") ? $pad : [continue]}
        }]
        if {$chosen eq ""} { continue }
        lassign [bounds $chosen] px1 py1 px2 py2
        set py1 [expr {$py1 - 0.03}]
        set py2 [expr {$py2 + 0.03}]
        if {$side == 1} {
            rect metal1 [expr {$px1 - 0.06}] $py1 $exit $py2
        } else {
            rect metal1 $exit $py1 [expr {$px2 + 0.06}] $py2
        }
        lappend rows [list $py1 $py2]
    }
    set low [lindex [lsort -real -index 0 $rows] 0 0]
    set high [lindex [lsort -real -index 1 $rows] end 1]
    rect metal1 [expr {$joint - 0.115}] $low [expr {$joint + 0.115}] $high
    set top_row [lindex [lsort -real -index 1 $rows] end]
    dict set result gate [list $exit [lindex $top_row 0] [lindex $top_row 1]]

    # body: the ring's side that viagl covers in met1
    dict set result body [expr {$side == 1 ? [lindex $ringbox 0] + 0.085 : [lindex $ringbox 2] - 0.085}]
    return $result
}

# ---- capacitor array -------------------------------------------------------------------------------

# Landmarks of a placed MIM: capm, the met3 plate, the top plate's met4 and the via3 column that
# brings the bottom plate up at its right.
proc section::mim {def name x y {orient 0}} {
    set where [place $def $name $x $y $orient]
    set capm [bounds [layer_shapes $def $where mimcap mimcapcontact]]
    return [dict create capm $capm plate [bounds [layer_shapes $def $where metal3]] \
        top [bounds [layer_shapes $def $where mimcapcontact]] strip [bounds [layer_shapes $def $where via3]]]
}

# Joins two neighbouring plates in met3: across the gap between columns, or up the gap between
# rows at the plates' right edge, clear of capm.
proc section::join_across {left right} {
    lassign $left - y1 x1 y2
    lassign $right x2
    set cy [expr {($y1 + $y2) / 2.0}]
    rect metal3 [expr {$x1 - 0.1}] [expr {$cy - 1.0}] [expr {$x2 + 0.1}] [expr {$cy + 1.0}]
}

proc section::join_up {lower upper} {
    lassign [dict get $lower plate] - - x2 y1
    lassign [dict get $upper plate] - y2
    rect metal3 [expr {[lindex [dict get $lower capm] 2] + 0.3}] [expr {$y1 - 0.1}] $x2 [expr {$y2 + 0.1}]
}

# Where a MOS's drain bar will lie, from the left of its outline, before it is placed.
proc section::drain_span {def} {
    set stripes [layer_shapes $def {1 0 0 1 0 0} ndiffc pdiffc]
    set left [lindex [bounds [all_shapes $def]] 0]
    set first [lindex $stripes 1]
    set last [lindex $stripes end-[expr {[llength $stripes] % 2}]]
    return [list [expr {([lindex $first 0] + [lindex $first 2]) / 2.0 - 0.16 - $left}] \
                 [expr {([lindex $last 0] + [lindex $last 2]) / 2.0 + 0.16 - $left}]]
}

# The x in [x1, x2] that lies farthest from every x in taken.
proc section::clearest {x1 x2 taken} {
    set best $x1
    set best_gap -1
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 0.05}]} {
        set gap 1e9
        foreach t $taken { set gap [expr {min($gap, abs($x - $t))}] }
        if {$gap > $best_gap} { set best $x; set best_gap $gap }
    }
    return [list $best $best_gap]
}

# ---- the section -----------------------------------------------------------------------------------

namespace eval section {
    file delete -force $out
    file mkdir $out
    units internal
    snap internal
    drc off
    load ifp_section -silent
    box values 0 0 0 0

    # bank sizes from ip/ifp_capbank.sp
    set bank ifp_capbank.sp
    set unit_side [dict get [device $bank xunit0_0] w]
    set fixed_side [dict get [device $bank xfixed0] w]
    set fixed_count [count $bank {^xfixed[0-9]+ }]
    set counts [lmap bit {0 1 2 3 4 5} { count $bank "^xunit${bit}_\[0-9\]+ " }]

    # Bits of one bank over its grid, a column at a time from the bottom row ("-" a dummy), in runs
    # one above the other, so that the bottom plates of a run join in met3 without tracks. A bit's
    # lanes down to its collector line stay at the node when the bit is off, so every bit should get
    # about the same length of lane a unit. The middle column therefore stacks bits 0 to 3 upwards
    # in order of weight, and bits 4 and 5 take the long lanes of the other columns. Each bit has
    # as many units either side of the middle column, at the same distance. Bits 0 to 2 are off
    # centre in height, but a MIM gradient moves them by far less than the lanes would.
    set bank_plan {
        {5 5 5 5 5 5 5 5 5 5 5 5 5}
        {3 3 4 4 4 4 4 4 4 4 5 5 5}
        {- 0 1 1 2 2 2 2 3 3 3 3 -}
        {3 3 5 5 5 4 4 4 4 4 4 4 4}
        {5 5 5 5 5 5 5 5 5 5 5 5 5}
    }
    set bank_columns [llength $bank_plan]
    set bank_rows [llength [lindex $bank_plan 0]]
    foreach bit {0 1 2 3 4 5} units_of_bit $counts {
        if {[llength [lsearch -all [concat {*}$bank_plan] $bit]] != $units_of_bit} {
            error "the bank plan does not hold the $units_of_bit units of bit $bit in ip/$bank"
        }
    }

    # The top plate's contact is a strip of 5 % of each MIM's width. Magic counts met4 over the bottom
    # plate as wiring in parallel with the device, though capm shields it, and with the full contact
    # that added about 5 % to every MIM.
    set top_cover 5
    set unit_def [cell_for sky130_fd_pr__cap_mim_m3_1 [list w $unit_side l $unit_side ccov $top_cover]]
    lassign [bounds [dict get [shapes $unit_def] metal3]] ux1 uy1 ux2 uy2
    set pitch_x [expr {$ux2 - $ux1 + 1.2}]
    set pitch_y [expr {$uy2 - $uy1 + 1.2}]
    set columns [expr {2 * $bank_columns + 2}]
    set rows [expr {$bank_rows + 2}]
    set array_w [expr {($columns - 1) * $pitch_x + $ux2 - $ux1}]
    set array_h [expr {($rows - 1) * $pitch_y + $uy2 - $uy1}]

    set fixed_def [cell_for sky130_fd_pr__cap_mim_m3_1 [list w $fixed_side l $fixed_side ccov $top_cover]]
    lassign [bounds [dict get [shapes $fixed_def] metal3]] fx1 fy1 fx2 fy2
    set fixed_w [expr {$fx2 - $fx1}]
    set fixed_h [expr {$fy2 - $fy1}]

    # switches, one finger a unit
    set switch_params {}
    set switch_h 0
    for {set bit 0} {$bit < 6} {incr bit} {
        set sizes [device $bank xswitch$bit]
        set nf [dict get $sizes nf]
        set params [list w [expr {double([dict get $sizes w]) / $nf}] l [dict get $sizes l] nf $nf viagl 100]
        lappend switch_params $params
        set switch_h [expr {max($switch_h, [lindex [size [cell_for sky130_fd_pr__nfet_01v8 $params]] 1])}]
    }

    # R_E and R1 as rows of equal short segments in one ring each, joined in series in met1
    set segment [device ifp_ota.sp xre1]
    set re_count [count ifp_ota.sp {^xre[0-9]+ }]
    set r1_count [count ifp_section.sp {^xr1[a-z] }]
    foreach name [concat [lmap n [iota1 $re_count] {set n xre$n}]] {
        if {[device ifp_ota.sp $name] ne $segment} { error "$name in ip/ifp_ota.sp is not the segment of xre1" }
    }
    foreach n [iota1 $r1_count] {
        set name xr1[string index abcdefghijklmnopqrstuvwxyz [expr {$n - 1}]]
        if {[device ifp_section.sp $name] ne $segment} { error "$name in ip/ifp_section.sp is not R_E's segment" }
    }
    set ring_metal {viagl 100 viagr 100}
    set re_def [cell_for [resistor_device [dict get $segment w]] [concat [list l [dict get $segment l] nx $re_count] $ring_metal]]
    set r1_def [cell_for [resistor_device [dict get $segment w]] [concat [list l [dict get $segment l] nx $r1_count] $ring_metal]]
    set res_h [lindex [size $re_def] 1]

    # lead R_z
    set rz [device ifp_section.sp xrz]
    set rz_nf [dict get $rz nf]
    set rz_params [list w [expr {double([dict get $rz w]) / $rz_nf}] l [dict get $rz l] nf $rz_nf viagl 100]
    set rz_model [model ifp_section.sp xrz]
    set rz_def [cell_for $rz_model $rz_params]
    set rzd [device ifp_section.sp xrzd]
    set rzd_def [cell_for [model ifp_section.sp xrzd] [concat [list w [dict get $rzd w] l [dict get $rzd l]] $ring_metal]]

    # the OTA's transistors come from layout/ifp_ota.tcl as the cell ifp_ota_core
    set ota_script [file join $root layout ifp_ota.tcl]
    if {![file exists $ota_script]} { error "layout/ifp_ota.tcl is missing, so the section has no OTAs" }
    uplevel #0 [list source $ota_script]
    set ota [::ifp_ota_draw]
    set ota_w [dict get $ota width]
    set ota_h [dict get $ota height]
    set ota_pins [dict get $ota pins]

    # heights, from the bottom: resistor row, OTAs, vcm, y and x buses, trims, vss and ybot lines,
    # switches, collector lines, array
    set line_nets {a5 a4 a3 a2 a1 a0 b0 b1 b2 b3 b4 b5}
    set y_res 1.2
    set y_ota [expr {$y_res + $res_h + 1.6}]
    set y_vcm [expr {$y_ota + $ota_h + 1.6}]
    set bus_y [dict create y [expr {$y_vcm + 2.2}] x [expr {$y_vcm + 4.4}]]
    foreach bit {0 1 2 3 4 5} { dict set trim_y $bit [expr {[dict get $bus_y x] + 2.4 + (5 - $bit) * 0.8}] }
    set vss_line [expr {[dict get $trim_y 0] + 1.2}]
    set ybot_line [expr {$vss_line + 0.8}]
    set switch_y [expr {$ybot_line + 1.0}]

    # Collector lines 1.5 um apart, where 0.6 um coupled 10 to 18 fF from bit to bit. Coupling to
    # a bit that is on stays at the node like wiring to vss, so spacing, not shielding.
    set line_pitch 1.5
    foreach net $line_nets n {0 1 2 3 4 5 6 7 8 9 10 11} {
        dict set line_y $net [expr {$switch_y + $switch_h + 1.2 + $n * $line_pitch}]
    }

    # R_z's triode and diffusion stand under fixed part b, above the ybot line, so the array rises
    # when the fixed part's stack would leave them too little room
    set stack_h [expr {$fixed_count * ($fixed_h + 1.2) - 1.2}]
    set rz_room [expr {[lindex [size $rz_def] 1] + [lindex [size $rzd_def] 1] + 6.2}]
    set ay [expr {max([dict get $line_y b5] + 1.4, $ybot_line + 1.2 + $rz_room + $stack_h - $array_h)}]

    # widths, from the left: vss line, fixed part a, array, fixed part b, ybot and vss lines
    set vss_left 1.0
    set fixed_a_x [expr {$vss_left + 1.0}]
    set ax [expr {$fixed_a_x + $fixed_w + 2.0}]
    set fixed_b_x [expr {$ax + $array_w + 2.0}]
    set ybot_x [expr {$fixed_b_x + $fixed_w + 1.1}]
    set vss_right [expr {$fixed_b_x + $fixed_w + 2.3}]
    set middle_x [expr {$ax + $array_w / 2.0}]

    # units and dummies
    set units {}
    for {set col 0} {$col < $columns} {incr col} {
        for {set row 0} {$row < $rows} {incr row} {
            set net vss
            if {$col > 0 && $col < $columns - 1 && $row > 0 && $row < $rows - 1} {
                set j [expr {$col - 1}]
                set bit [lindex $bank_plan [expr {$j / 2}] [expr {$row - 1}]]
                if {$bit ne "-"} { set net [lindex {a b} [expr {$j % 2}]]$bit }
            }
            set unit [mim $unit_def unit_c${col}_r$row [expr {$ax + $col * $pitch_x}] [expr {$ay + $row * $pitch_y}]]
            dict set unit net $net
            dict set units $col,$row $unit
        }
    }

    # bottom plates: runs joined in met3 at their right edge, one met2 lane a bit under each column
    set lanes {}
    for {set col 1} {$col < $columns - 1} {incr col} {
        set runs {}
        set previous vss
        for {set row 1} {$row < $rows - 1} {incr row} {
            set unit [dict get $units $col,$row]
            set net [dict get $unit net]
            if {$net ne "vss" && $net eq $previous} {
                join_up [dict get $units $col,[expr {$row - 1}]] $unit
            } elseif {$net ne "vss"} {
                lappend runs [list $net $row]
            }
            set previous $net
        }
        set strip_x [expr {[lindex [dict get $units $col,1 capm] 2] + 0.29}]
        set n 0
        foreach net [lsort -unique [lmap run $runs { lindex $run 0 }]] {
            incr n
            set lane_x [expr {$strip_x - 1.6 * $n}]
            set top 0
            foreach run $runs {
                lassign $run run_net row
                if {$run_net ne $net} { continue }
                lassign [dict get $units $col,$row plate] - py1 - py2
                set y [expr {($py1 + $py2) / 2.0}]
                stack $strip_x $y m1 m3
                rect metal1 $lane_x [expr {$y - 0.15}] $strip_x [expr {$y + 0.15}]
                stack $lane_x $y m1 m2
                set top [expr {max($top, $y)}]
            }
            rect metal2 [expr {$lane_x - 0.15}] [dict get $line_y $net] [expr {$lane_x + 0.15}] $top
            stack $lane_x [dict get $line_y $net] m1 m2
            dict lappend lanes $net $lane_x
        }
    }

    # dummies: top plate shorted to its bottom plate in met4, bottom plates joined around the ring
    dict for {key unit} $units {
        if {[dict get $unit net] ne "vss"} { continue }
        lassign [dict get $unit top] tx1 ty1 tx2 ty2
        lassign [dict get $unit strip] sx1 - sx2
        set cy [expr {($ty1 + $ty2) / 2.0}]
        rect metal4 [expr {$tx2 - 0.2}] [expr {$cy - 0.5}] [expr {($sx1 + $sx2) / 2.0}] [expr {$cy + 0.5}]
    }
    for {set col 0} {$col < $columns - 1} {incr col} {
        foreach row [list 0 [expr {$rows - 1}]] {
            join_across [dict get $units $col,$row plate] [dict get $units [expr {$col + 1}],$row plate]
        }
    }
    for {set row 0} {$row < $rows - 1} {incr row} {
        foreach col [list 0 [expr {$columns - 1}]] {
            join_up [dict get $units $col,$row] [dict get $units $col,[expr {$row + 1}]]
        }
    }
    for {set col 1} {$col < $columns - 1} {incr col} {
        foreach row [list 1 [expr {$rows - 2}]] ring_row [list 0 [expr {$rows - 1}]] {
            if {[dict get $units $col,$row net] ne "vss"} { continue }
            join_up [dict get $units $col,[expr {min($row, $ring_row)}]] [dict get $units $col,[expr {max($row, $ring_row)}]]
        }
    }
    set corner [dict get $units 0,0]
    set y [expr {([lindex [dict get $corner plate] 1] + [lindex [dict get $corner plate] 3]) / 2.0}]
    set x [expr {[lindex [dict get $corner capm] 2] + 0.29}]
    stack $x $y m1 m3
    rect metal1 $vss_left [expr {$y - 0.2}] $x [expr {$y + 0.2}]

    # top plates: a column's plates joined in met4 across the gaps, and a via4 in its lowest gap
    # for the met5 strap down to the bus. The strap stops there, because met5 over the bottom
    # plates would add to every unit.
    set strap_x {}
    for {set col 1} {$col < $columns - 1} {incr col} {
        set net [lindex {x y} [expr {($col - 1) % 2}]]
        lassign [dict get $units $col,1 top] tx1 - tx2
        set x [expr {($tx1 + $tx2) / 2.0}]
        set lowest ""
        for {set row 1} {$row < $rows - 2} {incr row} {
            set below [dict get $units $col,$row]
            set above [dict get $units $col,[expr {$row + 1}]]
            if {[dict get $below net] eq "vss" || [dict get $above net] eq "vss"} { continue }
            set y1 [lindex [dict get $below top] 3]
            set y2 [lindex [dict get $above top] 1]
            rect metal4 [expr {$x - 0.8}] [expr {$y1 - 0.1}] [expr {$x + 0.8}] [expr {$y2 + 0.1}]
            if {$lowest eq ""} {
                set lowest [expr {($y1 + $y2) / 2.0}]
                stack $x $lowest m4 m5
            }
        }
        dict lappend strap_x $net [list $x $lowest]
    }

    # fixed parts, stacked from the top of the array, the bottom plates outwards
    foreach side {a b} column_x [list $fixed_a_x $fixed_b_x] orient {h 0} {
        set pieces {}
        for {set n 0} {$n < $fixed_count} {incr n} {
            set y [expr {$ay + $array_h - $fixed_h - $n * ($fixed_h + 1.2)}]
            lappend pieces [mim $fixed_def fixed_${side}$n $column_x $y $orient]
        }
        lassign [dict get [lindex $pieces 0] top] tx1 - tx2
        set x [expr {($tx1 + $tx2) / 2.0}]
        for {set n 0} {$n < $fixed_count - 1} {incr n} {
            set y2 [lindex [dict get [lindex $pieces $n] top] 1]
            set y1 [lindex [dict get [lindex $pieces [expr {$n + 1}]] top] 3]
            rect metal4 [expr {$x - 0.8}] [expr {$y1 - 0.1}] [expr {$x + 0.8}] [expr {$y2 + 0.1}]
        }
        set lowest [expr {($y1 + $y2) / 2.0}]
        stack $x $lowest m4 m5
        dict set fixed $side $pieces
        dict lappend strap_x [expr {$side eq "a" ? "x" : "y"}] [list $x $lowest]
    }
    set fixed_bottom [lindex [dict get [lindex [dict get $fixed a] end] plate] 1]
    foreach piece [dict get $fixed a] {
        lassign [dict get $piece capm] cx1 cy1 cx2 cy2
        set y [expr {($cy1 + $cy2) / 2.0}]
        stack [expr {$cx1 - 0.29}] $y m2 m3
        rect metal2 $vss_left [expr {$y - 0.2}] [expr {$cx1 - 0.29}] [expr {$y + 0.2}]
        stack $vss_left $y m1 m2
    }
    foreach piece [dict get $fixed b] {
        lassign [dict get $piece plate] px1 py1 px2 py2
        rect metal3 [expr {$px2 - 0.5}] [expr {($py1 + $py2) / 2.0 - 2.0}] $ybot_x [expr {($py1 + $py2) / 2.0 + 2.0}]
    }

    # Bit switches in a row under the collector lines, bit 0 of each bank nearest the middle and
    # bank a leftwards from it, b rightwards. The small bits' units sit in the middle columns, so
    # their lines stay short; every fF on an off bit's line stays at the node and a line of the same
    # length on every bit makes the carries step unevenly.
    set lane_xs [concat {*}[dict values $lanes]]
    foreach side {a b} direction {-1 1} {
        set edge [expr {$middle_x + $direction * 1.0}]
        foreach params $switch_params bit {0 1 2 3 4 5} {
            set net $side$bit
            set def [cell_for sky130_fd_pr__nfet_01v8 $params]
            lassign [drain_span $def] d1 d2
            set x [expr {$direction > 0 ? $edge : $edge - [lindex [size $def] 0]}]

            # the drain rises to its line in met2, so it must find a gap between the lanes
            while {[lindex [clearest [expr {$x + $d1 + 0.15}] [expr {$x + $d2 - 0.15}] $lane_xs] 1] < 0.6} {
                set x [expr {$x + $direction * 0.2}]
            }
            set riser [lindex [clearest [expr {$x + $d1 + 0.15}] [expr {$x + $d2 - 0.15}] $lane_xs] 0]
            set m [mos sky130_fd_pr__nfet_01v8 switch_$net $params $x $switch_y]
            lassign [dict get $m drain] - dy1
            rect metal2 [expr {$riser - 0.15}] $dy1 [expr {$riser + 0.15}] [dict get $line_y $net]
            stack $riser [dict get $line_y $net] m1 m2
            dict lappend lanes $net $riser

            # source to vss for bank a, to ybot for bank b; the body to vss
            lassign [dict get $m source] sx1 sy1 sx2 sy2
            set sy [expr {($sy1 + $sy2) / 2.0}]
            set body [dict get $m body]
            if {$side eq "a"} {
                rect metal2 [expr {$body - 0.2}] $sy1 $sx1 $sy2
                stack $body $sy m1 m2
                rect metal2 [expr {$body - 0.15}] $vss_line [expr {$body + 0.15}] $sy
            } else {
                set source_x [expr {$sx1 + 0.15}]
                rect metal2 [expr {$source_x - 0.15}] $ybot_line [expr {$source_x + 0.15}] $sy
                stack $source_x $ybot_line m1 m2
                lappend ybot_xs $source_x
                set by [expr {$switch_y + $switch_h / 2.0}]
                stack $body $by m1 m2
                rect metal2 [expr {$body - 0.15}] $vss_line [expr {$body + 0.15}] $by
            }
            stack $body $vss_line m1 m2

            # gate down to its trim line in met3
            lassign [dict get $m gate] gx gy1 gy2
            set gy [expr {($gy1 + $gy2) / 2.0}]
            set gate_x [expr {$gx + 0.15}]
            stack $gate_x $gy m1 m3
            rect metal3 [expr {$gate_x - 0.25}] [dict get $trim_y $bit] [expr {$gate_x + 0.25}] $gy
            stack $gate_x [dict get $trim_y $bit] m2 m3
            dict set gate_at $net $gate_x
            set edge [lindex [dict get $m outline] [expr {$direction > 0 ? 2 : 0}]]
            set edge [expr {$edge + $direction * 1.6}]
        }
    }

    # collector lines, each from its first lane or riser to its last
    foreach net $line_nets {
        set xs [dict get $lanes $net]
        set y [dict get $line_y $net]
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }

    # return lines under the switches: vss from side to side, ybot out to its line beside fixed part b
    rect metal1 $vss_left [expr {$vss_line - 0.2}] $vss_right [expr {$vss_line + 0.2}]
    rect metal1 [expr {[tcl::mathfunc::min {*}$ybot_xs] - 0.2}] [expr {$ybot_line - 0.2}] $ybot_x [expr {$ybot_line + 0.2}]
    stack $ybot_x $ybot_line m1 m3

    # trim lines, out to the left edge
    foreach bit {0 1 2 3 4 5} {
        set y [dict get $trim_y $bit]
        rect metal2 0 [expr {$y - 0.15}] [expr {[dict get $gate_at b$bit] + 0.2}] [expr {$y + 0.15}]
        label_port trim$bit m2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
    }

    # x and y buses under the trims, met5 straps down to them
    foreach net {x y} {
        set y [dict get $bus_y $net]
        set xs [lsort -real [lmap strap [dict get $strap_x $net] { lindex $strap 0 }]]
        rect metal3 0 [expr {$y - 0.8}] [expr {[lindex $xs end] + 1.0}] [expr {$y + 0.8}]
        foreach strap [dict get $strap_x $net] {
            lassign $strap x top
            rect metal5 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$top + 0.8}]
            stack $x $y m3 m5
        }
        label_port $net m3 0 [expr {$y - 0.8}] 1.0 [expr {$y + 0.8}]
    }

    # outer lines: ybot from fixed part b down to its line, vss on both sides down to the resistor row
    set ybot_top [lindex [dict get [lindex [dict get $fixed b] 0] plate] 3]
    rect metal3 [expr {$ybot_x - 0.5}] $ybot_line [expr {$ybot_x + 0.5}] $ybot_top
    set vss_y [expr {$y_res - 0.8}]
    rect metal1 [expr {$vss_left - 0.15}] $vss_y [expr {$vss_left + 0.15}] [expr {$ay + $array_h}]
    rect metal1 [expr {$vss_right - 0.15}] $vss_y [expr {$vss_right + 0.15}] [expr {$ay + $array_h}]
    rect metal1 $vss_left [expr {$vss_y - 0.25}] $vss_right [expr {$vss_y + 0.25}]
    label_port vss m1 [expr {$vss_left - 0.15}] [expr {$vss_y - 0.25}] [expr {$vss_left + 0.15}] [expr {$vss_y + 0.75}]

    # R_z under fixed part b, mirrored: drain to the poly half, source and body to vss, gate out to vbn
    lassign [size $rz_def] rz_w rz_h
    set rz_x [expr {$ybot_x - 1.5 - $rz_w}]
    set rz_y [expr {$fixed_bottom - 2.0 - $rz_h}]
    set m [mos $rz_model rz $rz_params $rz_x $rz_y h]
    lassign [dict get $m drain] dx1 dy1 dx2 dy2
    lassign [dict get $m source] sx1 sy1 sx2 sy2
    rect metal2 $sx2 $sy1 [expr {$vss_right + 0.2}] $sy2
    stack $vss_right [expr {($sy1 + $sy2) / 2.0}] m1 m2
    rect metal1 [dict get $m body] [expr {$rz_y + 1.0}] $vss_right [expr {$rz_y + 1.6}]
    lassign [dict get $m gate] gx gy1 gy2
    set gy [expr {($gy1 + $gy2) / 2.0}]
    set vbn_y [expr {$rz_y - 1.5}]
    rect metal1 [expr {$gx - 0.8}] $gy1 $gx $gy2
    stack [expr {$gx - 0.6}] $gy m1 m2
    rect metal2 [expr {$gx - 0.9}] [expr {$vbn_y - 0.3}] [expr {$gx - 0.3}] $gy
    rect metal2 [expr {$gx - 0.9}] [expr {$vbn_y - 0.3}] [expr {$vss_right + 1.0}] [expr {$vbn_y + 0.3}]
    label_port vbn m2 $vss_right [expr {$vbn_y - 0.3}] [expr {$vss_right + 1.0}] [expr {$vbn_y + 0.3}]

    # diffusion half of R_z under the vbn line, in its own n-well: upper end up to the nfet's drain
    # in met3, lower end across to the ybot line in met2, ring to vss in met1
    lassign [size $rzd_def] p_w p_h
    set p_y [expr {$vbn_y - 1.5 - $p_h}]
    set where [place $rzd_def rzd [expr {$rz_x + $rz_w - $p_w}] $p_y]
    lassign [lsort -real -index 1 [layer_shapes $rzd_def $where pdiffc]] low high
    foreach end [list $low $high] {
        lassign $end ex1 ey1 ex2 ey2
        set ey [expr {($ey1 + $ey2) / 2.0}]
        rect metal1 $ex1 [expr {$ey - 0.2}] $ex2 [expr {$ey + 0.2}]
        rect via1 [expr {$ex1 + 0.1}] [expr {$ey - 0.13}] [expr {$ex2 - 0.1}] [expr {$ey + 0.13}]
        rect metal2 $ex1 [expr {$ey - 0.3}] $ex2 [expr {$ey + 0.3}]
    }
    lassign $high ex1 ey1 ex2 ey2
    set ex [expr {($ex1 + $ex2) / 2.0}]
    set ey [expr {($ey1 + $ey2) / 2.0}]
    wide_stack $ex $ey m2 m3 0.4
    rect metal3 [expr {$ex - 0.6}] $ey [expr {$ex + 0.6}] [expr {($dy1 + $dy2) / 2.0}]
    wide_stack $ex [expr {($dy1 + $dy2) / 2.0}] m2 m3 [expr {$dy2 - $dy1 - 0.1}]
    lassign $low ex1 ey1 ex2 ey2
    set ey [expr {($ey1 + $ey2) / 2.0}]
    rect metal2 $ex1 [expr {$ey - 0.6}] [expr {$ybot_x + 0.2}] [expr {$ey + 0.6}]
    wide_stack $ybot_x $ey m2 m3 1.1
    lassign [lindex [layer_shapes $rzd_def $where nsubdiffcont] end] cx1 cy1 cx2 cy2
    set cy [expr {($cy1 + $cy2) / 2.0}]
    rect metal1 [expr {$cx1 - 0.06}] [expr {$cy - 0.2}] [expr {$vss_right + 0.15}] [expr {$cy + 0.2}]

    # OTAs side by side under the array's middle
    set ota_x [dict create ota1 [expr {$middle_x - 1.0 - $ota_w}] ota2 [expr {$middle_x + 1.0}]]
    dict for {name x} $ota_x {
        box values [i $x] [i $y_ota] [i $x] [i $y_ota]
        getcell ifp_ota_core
        identify $name
    }

    # rails and bias lines bridged between the two, and out to the left edge
    foreach pin {vdd vss vbn vcn vcp} {
        lassign [ota_pin ota1 $pin] layer x1 y1 x2 y2
        lassign [ota_pin ota2 $pin] - x3 y3 x4 y4
        rect $layer $x2 $y1 $x3 $y2
        switch $pin {
            vss {
                rect metal1 $vss_left $y1 $x1 $y2
                rect metal1 $x4 $y3 $vss_right $y4
            }
            vdd {
                set ym [expr {($y1 + $y2) / 2.0}]
                rect metal1 [expr {$vss_left + 0.6}] $y1 $x1 $y2
                rect metal1 $x4 $y3 [expr {$vss_right - 0.6}] $y4
                stack [expr {$vss_left + 0.8}] $ym m1 m2
                rect metal2 0 [expr {$ym - 0.3}] [expr {$vss_left + 0.8}] [expr {$ym + 0.3}]
                label_port vdd m2 0 [expr {$ym - 0.3}] 1.0 [expr {$ym + 0.3}]
            }
            default {
                rect metal2 0 $y1 $x1 $y2
                label_port $pin m2 0 $y1 1.0 $y2
            }
        }
    }

    # vbn also reaches the R_z line at the right edge
    lassign [ota_pin ota2 vbn] - - y1 x4 y2
    set vbn_x [expr {$vss_right + 0.6}]
    rect metal2 $x4 $y1 [expr {$vbn_x + 0.2}] $y2
    stack $vbn_x [expr {($y1 + $y2) / 2.0}] m2 m3
    rect metal3 [expr {$vbn_x - 0.2}] [expr {($y1 + $y2) / 2.0}] [expr {$vbn_x + 0.2}] $vbn_y
    stack $vbn_x $vbn_y m2 m3

    # The OTAs no longer take vbp, but the port stays for the buffers beside the section.
    set vbp_y [expr {$y_ota + $ota_h / 2.0}]
    label_port vbp m2 0 [expr {$vbp_y - 0.2}] 1.0 [expr {$vbp_y + 0.2}]

    # Each OTA's PMOS source reference beside its outer edge, from the edge outward: R_u, the
    # PMOS diode, the pg riser, the vbn sink and the vbn riser. Gates face outward, bodies inward.
    set nr [device ifp_ota.sp xnr]
    set pr [device ifp_ota.sp xpr]
    set rr [device ifp_ota.sp xrr]
    set nr_params [list w [dict get $nr w] l [dict get $nr l] nf 1 viagl 100]
    set pr_params [list w [dict get $pr w] l [dict get $pr l] nf 1 viagl 100]
    set rr_def [cell_for [resistor_device [dict get $rr w]] [concat [list l [dict get $rr l]] $ring_metal]]
    lassign [size $rr_def] rr_w rr_h
    lassign [size [cell_for sky130_fd_pr__pfet_01v8_lvt $pr_params]] pr_w pr_h
    lassign [size [cell_for sky130_fd_pr__nfet_01v8 $nr_params]] nr_w nr_h
    foreach name {ota1 ota2} s {-1 1} {
        lassign [ota_pin $name vdd] - ox1 - ox2 rail_top
        set edge [expr {$s < 0 ? $ox1 : $ox2}]
        set orient [expr {$s < 0 ? "h" : "0"}]
        set rail_y [expr {$y_ota + 1.0}]
        set vdd_y [expr {$rail_top - 1.0}]
        # outward distance u to x, for a cell of width w whose inner edge sits at u
        set at [list apply {{edge s u w} { expr {$s < 0 ? $edge - $u - $w : $edge + $u} }} $edge $s]

        # R_u: top head to the vdd rail, ring to the vss rail
        set where [place $rr_def ${name}_ru [{*}$at 1.5 $rr_w] [expr {$y_ota + 3.0}]]
        lassign [lsort -real -index 1 [layer_shapes $rr_def $where xpolycontact]] low high
        lassign $high hx1 hy1 hx2
        rect metal1 $hx1 [expr {$hy1 + 0.2}] $hx2 [expr {$vdd_y + 0.1}]
        set ring [lsort -real -index 0 [layer_shapes $rr_def $where psubdiffcont]]
        lassign [lindex $ring [expr {$s < 0 ? 0 : "end"}]] cx1 cy1 cx2
        rect metal1 [expr {$cx1 - 0.03}] [expr {$rail_y - 0.1}] [expr {$cx2 + 0.03}] [expr {$cy1 + 0.3}]

        # PMOS diode above R_u's lower head, source back to that head through met2
        lassign $low lx1 ly1 lx2 ly2
        set head_x [expr {($lx1 + $lx2) / 2.0}]
        set head_y [expr {($ly1 + $ly2) / 2.0}]
        set u_pr [expr {1.5 + $rr_w + 2.0}]
        set p [mos sky130_fd_pr__pfet_01v8_lvt ${name}_pr $pr_params [{*}$at $u_pr $pr_w] [expr {$head_y + 2.0}] $orient]
        lassign [dict get $p source] sx1 sy1 sx2 sy2
        set source_x [expr {$s < 0 ? $sx2 - 0.2 : $sx1 + 0.2}]
        stack $head_x $head_y m1 m2
        rect metal2 $head_x [expr {$head_y - 0.2}] [expr {$source_x + 0.2 * $s}] [expr {$head_y + 0.2}]
        rect metal2 [expr {$source_x - 0.2}] $head_y [expr {$source_x + 0.2}] $sy2
        lassign [dict get $p outline] - - - p_top
        rect metal1 [expr {[dict get $p body] - 0.115}] [expr {$p_top - 0.5}] [expr {[dict get $p body] + 0.115}] [expr {$vdd_y + 0.1}]

        # NMOS sink beside it, source and ring down to the vss rail
        set u_nr [expr {$u_pr + $pr_w + 3.0}]
        set n [mos sky130_fd_pr__nfet_01v8 ${name}_nr $nr_params [{*}$at $u_nr $nr_w] [expr {$head_y + 2.0}] $orient]
        lassign [dict get $n source] nx1 ny1 nx2 ny2
        set nsource_x [expr {($nx1 + $nx2) / 2.0}]
        stack $nsource_x [expr {($ny1 + $ny2) / 2.0}] m2 m3
        rect metal3 [expr {$nsource_x - 0.2}] [expr {$y_ota + 0.5}] [expr {$nsource_x + 0.2}] [expr {($ny1 + $ny2) / 2.0}]
        stack $nsource_x [expr {$y_ota + 0.5}] m1 m3
        lassign [dict get $n outline] - n_bottom
        rect metal1 [expr {[dict get $n body] - 0.115}] [expr {$rail_y - 0.1}] [expr {[dict get $n body] + 0.115}] [expr {$n_bottom + 0.5}]

        # pg riser between the two: both drains, the diode's gate, and the OTA's pg track
        set pg_x [expr {$edge + $s * ($u_pr + $pr_w + 1.5)}]
        lassign [ota_pin $name pg] - - gy1 - gy2
        set pg_y [expr {($gy1 + $gy2) / 2.0}]
        rect metal2 [expr {$s < 0 ? $ox1 : $ox2}] $gy1 [expr {$pg_x + 0.2 * $s}] $gy2
        set taps [list $pg_y]
        foreach m [list $p $n] {
            lassign [dict get $m drain] dx1 dy1 dx2 dy2
            rect metal2 [expr {min($dx1, $pg_x - 0.2)}] $dy1 [expr {max($dx2, $pg_x + 0.2)}] $dy2
            lappend taps [expr {($dy1 + $dy2) / 2.0}]
        }
        lassign [dict get $p gate] gate_x gy1 gy2
        set gate_y [expr {($gy1 + $gy2) / 2.0}]
        stack $gate_x $gate_y m1 m2
        rect metal2 $gate_x [expr {$gate_y - 0.2}] $pg_x [expr {$gate_y + 0.2}]
        lappend taps $gate_y
        rect metal3 [expr {$pg_x - 0.2}] [tcl::mathfunc::min {*}$taps] [expr {$pg_x + 0.2}] [tcl::mathfunc::max {*}$taps]
        foreach y $taps { stack $pg_x $y m2 m3 }

        # vbn riser outside the sink, from its gate to the OTA's vbn track
        lassign [dict get $n gate] gate_x gy1 gy2
        set gate_y [expr {($gy1 + $gy2) / 2.0}]
        lassign [ota_pin $name vbn] - - vy1 - vy2
        set vbn_track [expr {($vy1 + $vy2) / 2.0}]
        stack $gate_x $gate_y m1 m3
        rect metal3 [expr {$gate_x - 0.2}] $gate_y [expr {$gate_x + 0.2}] $vbn_track
        stack $gate_x $vbn_track m2 m3
        if {$s > 0} { rect metal2 $ox2 $vy1 [expr {$gate_x + 0.2}] $vy2 }
    }

    # inputs and outputs: vcm in met3 just above the OTAs, x and y through met2 to their buses
    set ota_top [expr {$y_ota + $ota_h}]
    set vcm_right 0
    foreach name {ota1 ota2} connect {{inp x inn vcm out y} {inp vcm inn y out x}} {
        foreach {pin net} $connect {
            lassign [ota_pin $name $pin] - x1 - x2
            set x [expr {($x1 + $x2) / 2.0}]
            if {$net eq "vcm"} {
                rect metal3 $x1 [expr {$ota_top - 0.5}] $x2 [expr {$y_vcm + 0.4}]
                set vcm_right [expr {max($vcm_right, $x2)}]
            } else {
                rect metal3 [expr {$x - 0.25}] [expr {$ota_top - 0.5}] [expr {$x + 0.25}] [expr {$ota_top + 0.7}]
                stack $x [expr {$ota_top + 0.45}] m2 m3
                rect metal2 [expr {$x - 0.3}] [expr {$ota_top + 0.45}] [expr {$x + 0.3}] [dict get $bus_y $net]
                stack $x [dict get $bus_y $net] m2 m3
            }
        }
    }
    rect metal3 0 [expr {$y_vcm - 0.4}] $vcm_right [expr {$y_vcm + 0.4}]
    label_port vcm m3 0 [expr {$y_vcm - 0.4}] 1.0 [expr {$y_vcm + 0.4}]

    # resistor row: R_E under each OTA between its sa and sb, R1 in the middle
    set resistors {}
    foreach name {ota1 ota2} {
        lassign [ota_pin $name sa] - sa1 - sa2
        lassign [ota_pin $name sb] - sb1 - sb2
        set middle [expr {($sa1 + $sa2 + $sb1 + $sb2) / 4.0}]
        set length [lindex [size $re_def] 0]
        dict set resistors re_$name [list $re_def [place $re_def re_$name [expr {$middle - $length / 2.0}] $y_res]]
    }
    set length [lindex [size $r1_def] 0]
    dict set resistors r1 [list $r1_def [place $r1_def r1 [expr {$middle_x - $length / 2.0}] $y_res]]

    # Segment k joins k+1 at the top when k is even and at the bottom when odd, so the chain's
    # ends are the first segment's bottom head and the last segment's free head.
    dict for {name placed} $resistors {
        lassign $placed def where
        set heads [layer_shapes $def $where xpolycontact]
        set segments {}
        for {set k 0} {$k < [llength $heads]} {incr k 2} {
            lappend segments [lsort -real -index 1 [lrange $heads $k [expr {$k + 1}]]]
        }
        set last [expr {[llength $segments] - 1}]
        for {set k 0} {$k < $last} {incr k} {
            set end [expr {$k % 2 == 0 ? 1 : 0}]
            lassign [lindex $segments $k $end] hx1 hy1 hx2 hy2
            lassign [lindex $segments [expr {$k + 1}] $end] jx1
            rect metal1 [expr {($hx1 + $hx2) / 2.0}] [expr {$hy1 + 0.15}] [expr {$jx1 + 0.5}] [expr {$hy2 - 0.15}]
        }
        dict set resistor_ends $name [list [lindex $segments 0 0] [lindex $segments $last [expr {$last % 2 == 0 ? 1 : 0}]]]

        # the ring to vss from its left side, which viagl covers in met1
        lassign [lindex [layer_shapes $def $where psubdiffcont] 0] cx1 cy1 cx2
        rect metal1 [expr {$cx1 - 0.03}] $vss_y [expr {$cx2 + 0.03}] [expr {$cy1 + 0.3}]
    }

    # R_E ends to sa and sb just under the OTA, wide and with many cuts, since they add to R_E
    foreach name {ota1 ota2} {
        foreach pin {sa sb} end [dict get $resistor_ends re_$name] {
            lassign [ota_pin $name $pin] - x1 y1 x2
            lassign $end ex1 ey1 ex2 ey2
            set ex [expr {($ex1 + $ex2) / 2.0}]
            set ey [expr {($ey1 + $ey2) / 2.0}]
            set yh [expr {$y_ota - 1.0}]
            rect metal3 $x1 $yh $x2 [expr {$y1 + 0.5}]
            rect metal3 [expr {min($x1, $ex) - 0.3}] [expr {$yh - 0.6}] [expr {max($x2, $ex) + 0.3}] [expr {$yh + 0.6}]
            rect metal3 [expr {$ex - 0.6}] $ey [expr {$ex + 0.6}] $yh
            wide_stack $ex $ey m1 m3 1.2
        }
    }

    # R1 from in, at the bottom edge, to the x bus
    lassign [dict get $resistor_ends r1] in_end x_end
    lassign $in_end ex1 ey1 ex2 ey2
    set ex [expr {($ex1 + $ex2) / 2.0}]
    set ey [expr {($ey1 + $ey2) / 2.0}]
    wide_stack $ex $ey m1 m2 0.8
    rect metal2 [expr {$ex - 0.4}] 0 [expr {$ex + 0.4}] $ey
    label_port in m2 [expr {$ex - 0.4}] 0 [expr {$ex + 0.4}] 1.0

    # The x end climbs over ota2 in met4, which the OTA leaves free, under the nearest strap of bank
    # a, so that it passes the y bus clear of bank b's via4 pads and lands inside a's.
    lassign $x_end ex1 ey1 ex2 ey2
    set ex [expr {($ex1 + $ex2) / 2.0}]
    set ey [expr {($ey1 + $ey2) / 2.0}]
    set landing [lindex [dict get $strap_x x] 0 0]
    foreach strap [dict get $strap_x x] {
        if {abs([lindex $strap 0] - $ex) < abs($landing - $ex)} { set landing [lindex $strap 0] }
    }
    wide_stack $ex $ey m1 m4 0.8
    rect metal4 [expr {min($ex, $landing) - 0.6}] [expr {$ey - 0.6}] [expr {max($ex, $landing) + 0.6}] [expr {$ey + 0.6}]
    rect metal4 [expr {$landing - 0.3}] $ey [expr {$landing + 0.3}] [dict get $bus_y x]

    # write the layout
    select top cell
    gds write [file join $out ifp_section.gds]
}
quit -noprompt
