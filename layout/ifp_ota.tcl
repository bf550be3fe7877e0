# Magic layout of one ifp_ota, with R_E and the PMOS source reference left to the section

namespace eval ifp_ota {
    variable here [file dirname [file normalize [info script]]]
    variable netlist [file normalize [file join $here .. ip ifp_ota.sp]]
    variable cellname ifp_ota_core
    variable ports {vdd vss inp inn out vbn vcn vcp pg sa sb}

    # Drain, gate, source and body of every device, as the layout wires them
    variable wiring {
        xpa  {da  pg  qa  vdd}   xpb  {db  pg  qb  vdd}
        xfa  {da  inp sa  sa}    xfb  {db  inn sb  sb}
        xsa  {sa  da  vss vss}   xsb  {sb  db  vss vss}
        xma  {oa  da  vss vss}   xmb  {ob  db  vss vss}
        xoa  {out inp oa  oa}    xob  {pm  inn ob  ob}
        xsta {out da  vss vss}   xstb {pm  db  vss vss}
        xpc2 {out vcp pd2 vdd}   xpc1 {pm  vcp pd1 vdd}
        xpm2 {pd2 pm  vdd vdd}   xpm1 {pd1 pm  vdd vdd}
    }

    # Side a from the cell's left edge inward, side b its mirror image
    variable rows {
        p {xpa xpc2 xpm2}
        f {xfa xoa}
        n {xsa xma xsta}
    }
    variable mirror {
        xpa xpb xpc2 xpc1 xpm2 xpm1 xfa xfb xsa xsb xma xmb xoa xob xsta xstb
    }

    # Shunt and copy share one gate line, so do follower and copy cascode, and the two halves of
    # the PMOS mirror
    variable shared_gates {{xsa xma} {xsb xmb} {xfa xoa} {xfb xob} {xpm2 xpm1}}

    # Strap depth from the gate-contact edge of the diffusion, per row and net
    variable strap_depth {
        p {da 0 out 0 pd2 1 db 0 pm 0 pd1 1 qa 1 qb 1}
        f {da 0 sa 1 out 0 oa 1 db 0 sb 1 pm 0 ob 1}
        n {sa 0 out 0 oa 1 sb 0 pm 0 ob 1}
    }

    # Rules and pitches, in um
    variable rail 1.0
    variable track 0.4
    variable track_pitch 0.7
    variable strap 0.38
    variable depths {0.45 1.15}
    variable trunk 0.4
    variable trunk_pitch 0.8
    variable stem 0.4
    variable well_margin 0.265
    variable stripe 1.2
    variable ring_band 1.43
    variable dnwell_inset 1.03
    variable dnwell_edge 3.15
    variable side_margin 0.7
}

# ---- numbers and paint ------------------------------------------------------------

proc ifp_ota::grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc ifp_ota::paint_rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc ifp_ota::square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ifp_ota::number {text} {
    if {[string is double -strict $text]} {return [expr {double($text)}]}
    if {[regexp {^([-+0-9.eE]+)u$} $text -> value] && [string is double -strict $value]} {
        return [expr {double($value)}]
    }
    error "ifp_ota: cannot read size '$text'"
}

# ---- netlist --------------------------------------------------------------------

proc ifp_ota::read_devices {path} {
    variable wiring
    variable source_resistor
    unset -nocomplain source_resistor
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set inside 0
    set devices [dict create]
    foreach line [split $text \n] {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+ifp_ota(\s|$)} $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[string match .ends* $line]} break
        if {![string match x* $line]} continue
        regsub {[;$].*$} $line {} line

        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set nodes {}
        set model {}
        set params [dict create nf 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } elseif {$model eq "" && [string match sky130_* $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nodes $word
            }
        }
        if {[regexp {^xre[0-9]+$} $name] || $name in {xnr xpr xrr}} continue
        if {$name in {xrsa xrsb}} {
            variable source_resistor
            set expected [dict get {xrsa {qa vdd vdd} xrsb {qb vdd vdd}} $name]
            if {$nodes ne $expected || $model ne "sky130_fd_pr__res_high_po"} {
                error "ifp_ota: $name must be a res_high_po on $expected"
            }
            set size [list [number [dict get $params w]] [number [dict get $params l]]]
            if {[info exists source_resistor] && $size ne $source_resistor} {
                error "ifp_ota: xrsa and xrsb differ, the layout draws them as mirror images"
            }
            set source_resistor $size
            continue
        }
        if {![dict exists $wiring $name]} {
            error "ifp_ota: $name in $path has no place in the layout"
        }
        if {$nodes ne [lrange [dict get $wiring $name] 0 end]} {
            error "ifp_ota: $name connects $nodes, the layout wires [dict get $wiring $name]"
        }
        if {![regexp {^sky130_fd_pr__(n|p)fet_01v8} $model -> polarity]} {
            error "ifp_ota: $name is a $model, which the layout cannot draw"
        }
        dict set devices $name [dict create model $model polarity $polarity nodes $nodes \
            w [number [dict get $params w]] l [number [dict get $params l]] \
            nf [expr {int([number [dict get $params nf]])}]]
    }
    foreach name [dict keys $wiring] {
        if {![dict exists $devices $name]} {
            error "ifp_ota: $name is missing from .subckt ifp_ota in $path"
        }
    }
    if {![info exists source_resistor]} {
        error "ifp_ota: xrsa and xrsb are missing from .subckt ifp_ota in $path"
    }

    # matched pairs must be alike, or side b is no mirror of side a
    variable mirror
    foreach {a b} $mirror {
        foreach key {model w l nf} {
            if {[dict get $devices $a $key] != [dict get $devices $b $key]} {
                error "ifp_ota: $a and $b differ in $key, the layout draws them as mirror images"
            }
        }
    }
    return $devices
}

# ---- devices --------------------------------------------------------------------

# The generator draws each device centred on its origin with a guard ring.  Gate contacts
# sit on one side only, so the other side's ring can carry metal for the body tie.
proc ifp_ota::generate {name device contact} {
    set w [dict get $device w]
    set l [dict get $device l]
    set nf [dict get $device nf]
    if {$l < 0.26 && $nf > 1} {
        error "ifp_ota: $name at l=$l would get gate contacts on both sides from the generator"
    }
    set finger [grid [expr {$w / $nf}]]
    if {abs($finger * $nf - $w) > 0.001 * $w} {
        puts stderr "ifp_ota: $name finger width rounded to $finger um"
    }
    # Ring vias on a side and an end together put mcon cuts too close at the corners,
    # so only the far end gets them and the sides get plain m1 later.
    set parameters [list w $finger l $l nf $nf m 1 guard 1 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}] \
        viagt [expr {$contact eq "bottom" ? 100 : 0}] \
        viagb [expr {$contact eq "top" ? 100 : 0}] viagl 0 viagr 0]

    box values 0 0 0 0
    magic::gencell sky130::[dict get $device model] $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete

    lassign [cellname list property $cell FIXED_BBOX] x0 y0 x1 y1
    set ring_x [magic::i2u $x1]
    set ring_y [magic::i2u $y1]
    set pitch [grid [expr {$l + 0.29}]]
    if {abs(2 * $ring_x - $nf * $pitch - 1.14) > 0.006} {
        error "ifp_ota: $name ring at $ring_x um does not fit $nf fingers at $pitch um"
    }
    set gate_contact [expr {[dict get $device polarity] eq "p" ? 0.32 : 0.275}]
    dict set device cell $cell
    dict set device finger $finger
    dict set device pitch $pitch
    dict set device ring_x $ring_x
    dict set device ring_y $ring_y
    dict set device contact [expr {$contact eq "top" ? 1 : -1}]
    dict set device gate_contact $gate_contact
    return $device
}

# Place a generated device so that its gate contacts sit at pad_y, its centre at x
proc ifp_ota::place {device x pad_y} {
    set s [dict get $device contact]
    set edge_c [expr {$pad_y - $s * [dict get $device gate_contact]}]
    set edge_n [expr {$edge_c - $s * [dict get $device finger]}]
    set y [expr {$edge_n + $s * ([dict get $device ring_y] - 0.475)}]
    dict set device x [grid $x]
    dict set device y [grid $y]
    dict set device pad_y [grid $pad_y]
    dict set device edge_c [grid $edge_c]
    dict set device edge_n [grid $edge_n]
    return $device
}

proc ifp_ota::instantiate {name device} {
    box position [dict get $device x]um [dict get $device y]um
    getcell [dict get $device cell] child 0 0
    identify $name
    select clear
}

proc ifp_ota::width_of {device} {
    variable well_margin
    expr {2 * ([dict get $device ring_x] + $well_margin)}
}

proc ifp_ota::row_width {devices names} {
    set total 0.0
    foreach name $names {set total [expr {$total + [width_of [dict get $devices $name]]}]}
    return $total
}

# Side a from the centre outward, wells touching, and side b mirrored about the centre
proc ifp_ota::place_row {devices names partner centre pad_y} {
    set x_edge $centre
    foreach name [lreverse $names] {
        set w [width_of [dict get $devices $name]]
        set x [expr {$x_edge - $w / 2.0}]
        dict set devices $name [place [dict get $devices $name] $x $pad_y]
        set other [dict get $partner $name]
        dict set devices $other [place [dict get $devices $other] [expr {2 * $centre - $x}] $pad_y]
        set x_edge [expr {$x_edge - $w}]
    }
    return $devices
}

proc ifp_ota::well_box {device} {
    variable well_margin
    set x [dict get $device x]
    set y [dict get $device y]
    set dx [expr {[dict get $device ring_x] + $well_margin}]
    set dy [expr {[dict get $device ring_y] + $well_margin}]
    list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Strip k of nf+1: even strips carry the source, odd ones the drain.  Side b counts
# from the other end, so an odd finger count still gives a mirror image.
proc ifp_ota::strips {device net} {
    lassign [dict get $device nodes] drain gate source
    set nf [dict get $device nf]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        set index [expr {[dict get $device side] eq "a" ? $k : $nf - $k}]
        set on [expr {$index % 2 == 0 ? $source : $drain}]
        if {$on eq $net} {
            lappend result [grid [expr {[dict get $device x] + ($k - $nf / 2.0) * [dict get $device pitch]}]]
        }
    }
    return $result
}

proc ifp_ota::pads {device} {
    set nf [dict get $device nf]
    set half [expr {[dict get $device l] / 2.0 - 0.02}]
    set result {}
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {[dict get $device x] + ($j - ($nf - 1) / 2.0) * [dict get $device pitch]}]
        lappend result [list [expr {$x - $half}] [expr {$x + $half}]]
    }
    return $result
}

# The source resistor in an n-well ring of its own, turned a quarter so that its heads lie left
# and right.  Returns the cell, its half length and height, and the heads' distance from its centre.
proc ifp_ota::source_resistor_cell {} {
    variable source_resistor
    variable here
    lassign $source_resistor w l
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] \
        l $l n_guard 1 viagl 100 viagr 100]
    set folder [file join $here .. build ifp_ota cells]
    file mkdir $folder
    cellname filepath $cell $folder
    writeall force $cell
    set handle [open [file join $folder $cell.mag]]
    set layer ""
    set wells {}
    set heads {}
    foreach line [split [read $handle] \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            if {$layer eq "nwell"} {lappend wells [list $x0 $y0 $x1 $y1]}
            if {$layer eq "xpolycontact"} {lappend heads [expr {($y0 + $y1) / 400.0}]}
        }
    }
    close $handle
    # making the cell leaves the box in it; setting the box's values brings it back
    box values 0 0 0 0
    lassign [lindex $wells 0] x0 y0 x1 y1
    if {[llength $wells] != 1 || [llength $heads] != 2 || $x0 != -$x1 || $y0 != -$y1} {
        error "ifp_ota: the resistor $cell is not the centred n-well ring the layout expects"
    }
    dict create cell $cell half_length [expr {$y1 / 200.0}] half_height [expr {$x1 / 200.0}] \
        head [expr {abs([lindex $heads 0])}]
}

# ---- wiring pieces --------------------------------------------------------------

proc ifp_ota::via1 {x y} {square via1 $x $y 0.26}

proc ifp_ota::via2 {x y} {square via2 $x $y 0.28}

proc ifp_ota::stack {x y} {
    square metal2 $x $y 0.38
    via1 $x $y
    via2 $x $y
}

proc ifp_ota::trunk_paint {x y0 y1} {
    variable trunk
    set half [expr {$trunk / 2.0}]
    paint_rect metal3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# One m2 line across the strips of net in one or more devices, with a via on each strip
proc ifp_ota::strap_paint {devices_of_net net y} {
    variable strap
    set xs {}
    foreach device $devices_of_net {
        lappend xs {*}[strips $device $net]
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
    paint_rect metal2 $x0 [expr {$y - $strap / 2}] $x1 [expr {$y + $strap / 2}]
    foreach x $xs {
        paint_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        via1 $x $y
    }
    list $x0 $x1
}

# Gate line across the contacts of one or two devices, thickened away from the channel
proc ifp_ota::bar_paint {devices_of_gate} {
    set spans {}
    foreach device $devices_of_gate {lappend spans {*}[pads $device]}
    set x0 [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
    set x1 [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
    set first [lindex $devices_of_gate 0]
    set s [dict get $first contact]
    set pad_y [dict get $first pad_y]
    paint_rect metal1 $x0 [expr {$pad_y - $s * 0.115}] $x1 [expr {$pad_y + $s * 0.315}]
    list $x0 $x1
}

proc ifp_ota::stem_paint {x from to} {
    variable stem
    variable track
    set half [expr {$stem / 2.0}]
    set end [expr {$to + ($to > $from ? 1 : -1) * ($track / 2.0)}]
    paint_rect metal1 [expr {$x - $half}] $from [expr {$x + $half}] $end
    via1 $x $to
}

proc ifp_ota::label_pin {name layer x0 y0 x1 y1 use} {
    paint_rect $layer $x0 $y0 $x1 $y1
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make
    port use $use
}

# ---- trunks ---------------------------------------------------------------------

proc ifp_ota::landing {span} {
    lassign $span x0 x1
    list [expr {$x0 + 0.14}] [expr {$x1 - 0.14}]
}

# A trunk is {x y0 y1 landings}, each landing {y range kind}.  The tracks are fixed, so a
# size change that moves a landing off its track stops the script here instead of drawing a short.
proc ifp_ota::check_trunks {trunks} {
    variable trunk_pitch
    foreach trunk $trunks {
        lassign $trunk x y0 y1 landings
        foreach landing $landings {
            lassign [lindex $landing 1] low high
            if {$x < $low - 1e-6 || $x > $high + 1e-6} {
                error "ifp_ota: track at x=$x misses its landing $low to $high at y=[lindex $landing 0]"
            }
        }
    }
    set count [llength $trunks]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $trunks $i] xa a0 a1
            lassign [lindex $trunks $j] xb b0 b1
            if {abs($xa - $xb) < $trunk_pitch - 1e-6 && $a0 < $b1 + 0.3 && $b0 < $a1 + 0.3} {
                error "ifp_ota: tracks at x=$xa and x=$xb are closer than one pitch"
            }
        }
    }
}

# ---- the drawing ----------------------------------------------------------------

proc ifp_ota::draw {{path ""}} {
    variable netlist
    variable rows
    variable mirror
    variable shared_gates
    variable strap_depth
    variable strap
    variable depths
    variable rail
    variable track
    variable track_pitch
    variable trunk_pitch
    variable well_margin
    variable stripe
    variable ring_band
    variable dnwell_inset
    variable dnwell_edge
    variable side_margin
    variable ports

    if {$path eq ""} {set path $netlist}
    set found [read_devices $path]
    set saved_units [units]
    set saved_snap [snap]
    units internal
    snap internal

    set partner [dict create {*}$mirror {*}[lreverse $mirror]]
    set side_a [dict keys [dict create {*}$mirror]]
    set row_of [dict create]
    foreach {row names} $rows {
        foreach name $names {
            dict set row_of $name $row
            dict set row_of [dict get $partner $name] $row
        }
    }

    # generate every device at the origin, gate contacts towards the rows' gate tracks
    set devices [dict create]
    dict for {name device} $found {
        set contact [expr {[dict get $row_of $name] eq "n" ? "bottom" : "top"}]
        set device [generate $name $device $contact]
        dict set device side [expr {$name in $side_a ? "a" : "b"}]
        dict set device row [dict get $row_of $name]
        dict set devices $name $device
    }

    # widths of the three rows, centred on one axis
    set half_p [row_width $devices [dict get $rows p]]
    set half_n [row_width $devices [dict get $rows n]]
    set hole_w [width_of [dict get $devices xfa]]
    set hole_c [width_of [dict get $devices xoa]]
    set half_f [expr {$stripe * 1.5 + $hole_c + $hole_w + $ring_band}]

    # deep n-well keeps half its spacing rule from the side edges, so that copies can abut
    set half [expr {max($half_p + $side_margin, $half_n + $side_margin, $half_f + $dnwell_edge - 0.4)}]
    set half [expr {ceil($half / 0.01) * 0.01}]
    set width [grid [expr {2 * $half}]]
    set centre [grid $half]

    # heights: vss rail, vcn track, N row, isolated wells, P row, gate tracks, vdd rail
    set y_vcn [expr {$rail + 0.5}]
    set pad_n [expr {$y_vcn + 0.7}]
    set devices [place_row $devices [dict get $rows n] $partner $centre $pad_n]
    set n_top 0.0
    foreach name [concat [dict get $rows n] [lmap n [dict get $rows n] {dict get $partner $n}]] {
        set n_top [expr {max($n_top, [lindex [well_box [dict get $devices $name]] 3])}]
    }

    set f_bottom $n_top
    set hole_y0 [expr {$f_bottom + $ring_band}]
    set follower [dict get $devices xfa]
    set ring_y [dict get $follower ring_y]
    if {[dict get $devices xoa ring_y] != $ring_y || [dict get $devices xoa finger] != [dict get $follower finger]} {
        error "ifp_ota: xoa and xfa share the frame's row, so their fingers must be alike"
    }
    set y_f [expr {$hole_y0 + $ring_y + $well_margin}]
    set edge_n [expr {$y_f - $ring_y + 0.475}]
    set pad_f [expr {$edge_n + [dict get $follower finger] + [dict get $follower gate_contact]}]
    # holes from the centre outward: copy cascode, then follower, an n-well stripe before each
    set x_c [expr {$stripe / 2.0 + $hole_c / 2.0}]
    set x_f [expr {$stripe * 1.5 + $hole_c + $hole_w / 2.0}]
    dict set devices xoa [place [dict get $devices xoa] [expr {$centre - $x_c}] $pad_f]
    dict set devices xob [place [dict get $devices xob] [expr {$centre + $x_c}] $pad_f]
    dict set devices xfa [place $follower [expr {$centre - $x_f}] $pad_f]
    dict set devices xfb [place [dict get $devices xfb] [expr {$centre + $x_f}] $pad_f]
    set stripes [list [expr {$centre - $stripe - $hole_c}] $centre [expr {$centre + $stripe + $hole_c}]]
    set hole_y1 [expr {$hole_y0 + 2 * ($ring_y + $well_margin)}]
    set hole_x0 [expr {$centre - $half_f + $ring_band}]
    set hole_x1 [expr {$centre + $half_f - $ring_band}]
    set f_top [expr {$hole_y1 + $ring_band}]

    set longest 0.0
    foreach name [dict get $rows p] {
        set longest [expr {max($longest, [dict get $devices $name finger])}]
    }

    # the longest P fingers put their well right on top of the frame
    set pad_p [expr {$f_top + $well_margin + 0.475 + 0.32 + $longest}]
    set devices [place_row $devices [dict get $rows p] $partner $centre $pad_p]
    set y_pm [expr {$pad_p + 0.8}]
    set y_vcp [expr {$y_pm + $track_pitch}]
    set y_pg [expr {$y_vcp + $track_pitch}]
    set y_vbn [expr {$y_pg + $track_pitch}]

    # source resistors above the tracks, under the vdd rail
    set resistor [source_resistor_cell]
    set y_rs [grid [expr {$y_vbn + $track / 2.0 + 0.5 + [dict get $resistor half_height]}]]
    set height [grid [expr {ceil(($y_rs + [dict get $resistor half_height] + 0.1 + $rail) / 0.01) * 0.01}]]

    dict for {name device} $devices {instantiate $name $device}

    # supply rails
    paint_rect metal1 0 0 $width $rail
    paint_rect metal1 0 [expr {$height - $rail}] $width $height

    # isolated p-wells: one deep n-well, an n-well frame with a hole for each follower
    set dn [list [expr {$hole_x0 - $dnwell_inset}] [expr {$hole_y0 - $dnwell_inset}] \
                 [expr {$hole_x1 + $dnwell_inset}] [expr {$hole_y1 + $dnwell_inset}]]
    paint_rect dnwell {*}$dn
    set f_x0 [expr {$hole_x0 - $ring_band}]
    set f_x1 [expr {$hole_x1 + $ring_band}]
    paint_rect nwell $f_x0 $f_bottom $f_x1 $hole_y0
    paint_rect nwell $f_x0 $hole_y1 $f_x1 $f_top
    paint_rect nwell $f_x0 $hole_y0 $hole_x0 $hole_y1
    paint_rect nwell $hole_x1 $hole_y0 $f_x1 $hole_y1
    foreach x $stripes {
        paint_rect nwell [expr {$x - $stripe / 2.0}] $hole_y0 [expr {$x + $stripe / 2.0}] $hole_y1
    }

    # n-well ties around the holes and down the stripes between them
    set tap_x0 [expr {$hole_x0 - $ring_band / 2.0}]
    set tap_x1 [expr {$hole_x1 + $ring_band / 2.0}]
    set tap_y0 [expr {$hole_y0 - $ring_band / 2.0}]
    set tap_y1 [expr {$hole_y1 + $ring_band / 2.0}]
    set lines [list \
        [list $tap_x0 $tap_y0 $tap_x1 $tap_y0 h] [list $tap_x0 $tap_y1 $tap_x1 $tap_y1 h] \
        [list $tap_x0 $tap_y0 $tap_x0 $tap_y1 v] [list $tap_x1 $tap_y0 $tap_x1 $tap_y1 v]]
    foreach x $stripes {lappend lines [list $x $tap_y0 $x $tap_y1 v]}
    foreach line $lines {
        lassign $line x0 y0 x1 y1 direction
        if {$direction eq "h"} {
            paint_rect locali [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
            paint_rect nsc [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
            paint_rect nsd [expr {$x0 - 0.185}] [expr {$y0 - 0.185}] [expr {$x1 + 0.185}] [expr {$y1 + 0.185}]
        } else {
            paint_rect locali [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
            paint_rect nsc [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]
            paint_rect nsd [expr {$x0 - 0.185}] [expr {$y0 - 0.185}] [expr {$x1 + 0.185}] [expr {$y1 + 0.185}]
        }
    }
    paint_rect mcon [expr {$tap_x0 + 0.3}] [expr {$tap_y1 - 0.085}] [expr {$tap_x1 - 0.3}] [expr {$tap_y1 + 0.085}]
    paint_rect metal1 [expr {$tap_x0 + 0.24}] [expr {$tap_y1 - 0.145}] [expr {$tap_x1 - 0.24}] [expr {$tap_y1 + 0.145}]

    # P row n-well joined to the frame, and the frame's tie brought up to the P ring metal
    set p_names [concat [dict get $rows p] [lmap n [dict get $rows p] {dict get $partner $n}]]
    set p_low $f_top
    foreach name $p_names {
        set p_low [expr {max($p_low, [lindex [well_box [dict get $devices $name]] 1])}]
    }
    paint_rect nwell $f_x0 [expr {$f_top - 0.01}] $f_x1 [expr {$p_low + 0.01}]
    foreach name $p_names {
        set device [dict get $devices $name]
        set x [dict get $device x]
        if {$x < $tap_x0 + 1.0 || $x > $tap_x1 - 1.0} continue
        set ring_bottom [expr {[dict get $device y] - [dict get $device ring_y]}]
        paint_rect metal1 [expr {$x - 0.5}] $tap_y1 [expr {$x + 0.5}] $ring_bottom
    }

    # ring metal down to vss and up to vdd, except where a shared gate line crosses the
    # ring, and source strips onto their own ring
    set crossed {}
    foreach pair $shared_gates {
        lassign [lmap name $pair {dict get $devices $name x}] xa xb
        lappend crossed [list [lindex $pair 0] [expr {$xa < $xb ? "right" : "left"}]]
        lappend crossed [list [lindex $pair 1] [expr {$xa < $xb ? "left" : "right"}]]
    }
    dict for {name device} $devices {
        set x [dict get $device x]
        set y [dict get $device y]
        set rx [dict get $device ring_x]
        set ry [dict get $device ring_y]
        set sides {}
        foreach side {left right} {
            if {[list $name $side] ni $crossed} {
                lappend sides [expr {$side eq "left" ? $x - $rx : $x + $rx}]
            }
        }
        foreach side_x $sides {
            switch [dict get $device row] {
                n {paint_rect metal1 [expr {$side_x - 0.115}] [expr {$rail - 0.01}] [expr {$side_x + 0.115}] [expr {$y + $ry + 0.115}]}
                p {paint_rect metal1 [expr {$side_x - 0.115}] [expr {$y - $ry - 0.115}] [expr {$side_x + 0.115}] [expr {$height - $rail + 0.01}]}
            }
        }
        lassign [dict get $device nodes] drain gate source body
        if {$source eq $body} {
            set s [dict get $device contact]
            set ring_far [expr {$y - $s * $ry}]
            foreach strip_x [strips $device $source] {
                paint_rect metal1 [expr {$strip_x - 0.115}] [dict get $device edge_n] [expr {$strip_x + 0.115}] $ring_far
            }
        }
    }

    # drain and source straps, closer together where the fingers are short
    set straps [dict create]
    foreach {row table} $strap_depth {
        set groups {}
        set shortest 1e9
        foreach {net depth_index} $table {
            set members {}
            dict for {name device} $devices {
                if {[dict get $device row] ne $row} continue
                lassign [dict get $device nodes] drain gate source
                if {$net in [list $drain $source] && [llength [strips $device $net]] > 0} {
                    lappend members $device
                    if {$depth_index == 1} {set shortest [expr {min($shortest, [dict get $device finger])}]}
                }
            }
            if {[llength $members] > 0} {lappend groups [list $net $depth_index $members]}
        }
        set row_depths $depths
        if {$shortest < [lindex $depths 1] + 0.16} {
            set row_depths {0.2 0.72}
            if {$shortest < 0.88} {error "ifp_ota: $shortest um fingers in row $row leave no room for two straps"}
        }
        foreach group $groups {
            lassign $group net depth_index members
            set first [lindex $members 0]
            set y [expr {[dict get $first edge_c] - [dict get $first contact] * [lindex $row_depths $depth_index]}]
            dict set straps $row $net [list [strap_paint $members $net $y] $y]
        }
    }

    # gate lines
    set bars [dict create]
    foreach pair $shared_gates {
        dict set bars [lindex $pair 0] [bar_paint [lmap n $pair {dict get $devices $n}]]
    }
    foreach name {xpa xpb xpc1 xpc2 xsta xstb} {
        dict set bars $name [bar_paint [list [dict get $devices $name]]]
    }

    # The start-up device's gate joins the copy's in m2. A shared line would leave the copy's ring
    # with no metal down to vss on either side.
    set y_jumper [expr {$pad_n - 0.1}]
    foreach {copy startup} {xsa xsta xsb xstb} {
        lassign [dict get $bars $copy] x0 x1
        set x_copy [expr {[dict get $devices $startup x] < $centre ? $x1 - 0.2 : $x0 + 0.2}]
        set x_startup [dict get $devices $startup x]
        paint_rect metal2 [expr {min($x_copy, $x_startup) - 0.19}] [expr {$y_jumper - 0.19}] \
            [expr {max($x_copy, $x_startup) + 0.19}] [expr {$y_jumper + 0.19}]
        via1 $x_copy $y_jumper
        via1 $x_startup $y_jumper
    }

    # bias tracks, full width so that neighbours abut
    set half_track [expr {$track / 2.0}]
    foreach {net y} [list vcn $y_vcn vcp $y_vcp pg $y_pg vbn $y_vbn] {
        paint_rect metal2 0 [expr {$y - $half_track}] $width [expr {$y + $half_track}]
    }
    foreach {name y} [list xpa $y_pg xpb $y_pg xpc1 $y_vcp xpc2 $y_vcp] {
        lassign [dict get $bars $name] x0 x1
        set device [dict get $devices $name]
        set from [expr {[dict get $device pad_y] + [dict get $device contact] * 0.1}]
        stem_paint [grid [expr {($x0 + $x1) / 2.0}]] $from $y
    }

    # vertical m3 on side a, mirrored onto side b.  Pins stop short of the top and bottom
    # edges, so that a copy flipped about either edge keeps them apart.
    set pin_inset 0.3
    set above_f [list [expr {$tap_y1 - 0.3}] [expr {$tap_y1 + 0.3}]]
    set y_stack_n [expr {$pad_n - 0.1}]
    set y_stack_f [expr {$pad_f + 0.1}]
    lassign [dict get $straps p da] da_p y_da_p
    lassign [dict get $straps f da] da_f y_da_f
    lassign [dict get $straps f sa] sa_f y_sa_f
    lassign [dict get $straps n sa] sa_n y_sa_n
    lassign [dict get $straps n out] out_n y_out_n
    lassign [dict get $straps p out] out_p y_out_p
    lassign [dict get $straps p qa] qa_p y_qa_p
    lassign [dict get $straps f out] out_f y_out_f
    lassign [dict get $straps n oa] oa_n y_oa_n
    lassign [dict get $straps f oa] oa_f y_oa_f

    # Side a's tracks: sa on the outer end of the shunt's sa strap and da one pitch outside it.
    # out rises from the start-up device's drain, where the cascode's out strap is carried over
    # to meet it, and jogs on the first channel above the frame to the outer end of the P row's
    # out strap. inp stands two pitches inside out, oa on the copy's drain.
    set x_sa [lindex [landing $sa_n] 0]
    set x_da [grid [expr {$x_sa - $trunk_pitch}]]
    set x_out [lindex [landing $out_n] 1]
    set x_inp [grid [expr {$x_out - 2 * $trunk_pitch}]]
    set x_oa [grid [expr {([lindex [landing $oa_n] 0] + [lindex [landing $oa_n] 1]) / 2.0}]]
    set out_f [list [lindex $out_f 0] [expr {max([lindex $out_f 1], $x_out + 0.19)}]]
    set x_out_p [lindex [landing $out_p] 1]
    set y_jog [lindex $above_f 0]

    # qa climbs from the outer part of its strap to the inner head of the source resistor, which
    # sits as far out as the cell's edge allows
    set x_qa [grid [expr {max([lindex [landing $qa_p] 0], \
        $side_margin + [dict get $resistor half_length] + [dict get $resistor head])}]]
    set x_rs [expr {$x_qa - [dict get $resistor head]}]
    set trunks [dict create \
        da [list [list $x_da [expr {$y_stack_n - 0.2}] [expr {$y_da_p + 0.2}] \
                [list [list $y_stack_n [landing [dict get $bars xsa]] stack] \
                      [list $y_da_f [landing $da_f] via] [list $y_da_p [landing $da_p] via]]]] \
        sa [list [list $x_sa $pin_inset [expr {$y_sa_f + 0.2}] \
                [list [list $y_sa_n [landing $sa_n] via] [list $y_sa_f [landing $sa_f] via]]]] \
        out [list [list $x_out [expr {$y_out_n - 0.2}] [expr {$y_jog + 0.2}] \
                 [list [list $y_out_n [landing $out_n] via] [list $y_out_f [landing $out_f] via]]] \
                  [list $x_out_p [expr {$y_jog - 0.2}] [expr {$height - $pin_inset}] \
                 [list [list $y_out_p [landing $out_p] via]]]] \
        inp [list [list $x_inp [expr {$y_stack_f - 0.2}] [expr {$height - $pin_inset}] \
                 [list [list $y_stack_f [landing [dict get $bars xfa]] stack]]]] \
        oa [list [list $x_oa [expr {$y_oa_n - 0.2}] [expr {$y_oa_f + 0.2}] \
                [list [list $y_oa_n [landing $oa_n] via] [list $y_oa_f [landing $oa_f] via]]]] \
        qa [list [list $x_qa [expr {$y_qa_p - 0.2}] [expr {$y_rs + 0.2}] \
                [list [list $y_qa_p [landing $qa_p] via] [list $y_rs [list $x_qa $x_qa] stack]]]]]
    check_trunks [concat {*}[dict values $trunks]]

    foreach side {a b} {
        set m [expr {$side eq "a" ? 1 : -1}]
        set off [expr {$side eq "a" ? 0 : 2 * $centre}]
        dict for {net columns} $trunks {
            foreach column $columns {
                lassign $column x y0 y1 landings
                set x [grid [expr {$off + $m * $x}]]
                # on side b this net is pm, which stops at its jog over the P row
                if {$net eq "out" && $side eq "b" && $column eq [lindex $columns end]} {
                    set y1 [expr {$y_pm + 0.2}]
                }
                trunk_paint $x $y0 $y1
                foreach landing $landings {
                    lassign $landing y range kind
                    if {$kind eq "stack"} {stack $x $y} else {via2 $x $y}
                }
            }
        }
        paint_rect metal2 [expr {$off + $m * [lindex $out_f 0]}] [expr {$y_out_f - $strap / 2.0}] \
            [expr {$off + $m * [lindex $out_f 1]}] [expr {$y_out_f + $strap / 2.0}]
        set xa [grid [expr {$off + $m * $x_out}]]
        set xb [grid [expr {$off + $m * $x_out_p}]]
        paint_rect metal2 [expr {min($xa, $xb) - 0.19}] [expr {$y_jog - 0.19}] \
            [expr {max($xa, $xb) + 0.19}] [expr {$y_jog + 0.19}]
        via2 $xa $y_jog
        via2 $xb $y_jog
    }

    # pm reaches the mirror gate through a jog above the P row
    set pm_column [grid [expr {2 * $centre - $x_out_p}]]
    set pm_stem [grid [dict get $devices xpm1 x]]
    stem_paint $pm_stem [expr {$pad_p + 0.1}] $y_pm
    paint_rect metal2 [expr {min($pm_stem, $pm_column) - 0.19}] [expr {$y_pm - 0.19}] \
        [expr {max($pm_stem, $pm_column) + 0.19}] [expr {$y_pm + 0.19}]
    via2 $pm_column $y_pm

    # source resistors: the inner head on qa's trunk, the outer head and the ring up to vdd
    foreach side {a b} {
        set m [expr {$side eq "a" ? 1 : -1}]
        set off [expr {$side eq "a" ? 0 : 2 * $centre}]
        set x [grid [expr {$off + $m * $x_rs}]]
        box position [grid $x]um [grid $y_rs]um
        getcell [dict get $resistor cell] 90 child 0 0
        identify xrs$side
        select clear
        set outer [expr {$x - $m * [dict get $resistor head]}]
        set ring_top [expr {$y_rs + [dict get $resistor half_height] - 0.3}]
        paint_rect metal1 [expr {$outer - 0.3}] $y_rs [expr {$outer + 0.3}] $ring_top
        paint_rect metal1 [expr {$x - 2.0}] $ring_top [expr {$x + 2.0}] [expr {$height - $rail + 0.01}]
    }

    # ports, in the order of the schematic
    set pin_top [expr {$height - $pin_inset}]
    set pin_bottom [expr {$pin_top - 1.0}]
    set pins [dict create \
        vdd  [list metal1 0 [expr {$height - $rail}] $width $height power] \
        vss  [list metal1 0 0 $width $rail ground] \
        inp  [list metal3 [expr {$x_inp - 0.2}] $pin_bottom [expr {$x_inp + 0.2}] $pin_top signal] \
        inn  [list metal3 [expr {2 * $centre - $x_inp - 0.2}] $pin_bottom [expr {2 * $centre - $x_inp + 0.2}] $pin_top signal] \
        out  [list metal3 [expr {$x_out_p - 0.2}] $pin_bottom [expr {$x_out_p + 0.2}] $pin_top signal] \
        vbn  [list metal2 0 [expr {$y_vbn - $half_track}] $width [expr {$y_vbn + $half_track}] signal] \
        pg   [list metal2 0 [expr {$y_pg - $half_track}] $width [expr {$y_pg + $half_track}] signal] \
        vcn  [list metal2 0 [expr {$y_vcn - $half_track}] $width [expr {$y_vcn + $half_track}] signal] \
        vcp  [list metal2 0 [expr {$y_vcp - $half_track}] $width [expr {$y_vcp + $half_track}] signal] \
        sa   [list metal3 [expr {$x_sa - 0.2}] $pin_inset [expr {$x_sa + 0.2}] [expr {$pin_inset + 1.0}] signal] \
        sb   [list metal3 [expr {2 * $centre - $x_sa - 0.2}] $pin_inset [expr {2 * $centre - $x_sa + 0.2}] [expr {$pin_inset + 1.0}] signal]]
    foreach name $ports {
        lassign [dict get $pins $name] layer x0 y0 x1 y1 use
        label_pin $name $layer $x0 $y0 $x1 $y1 $use
    }

    box values 0 0 ${width}um ${height}um
    property FIXED_BBOX [box values]
    snap $saved_snap
    units {*}$saved_units
    select clear
    return [dict create width $width height $height pins $pins]
}

# Draw the cell ifp_ota_core once and return to the caller's edit cell.  Returns its
# width, height and pins {name {layer x0 y0 x1 y1 use}}, in um from its lower-left corner.
proc ifp_ota_draw {{path ""}} {
    set name $ifp_ota::cellname
    if {[info exists ifp_ota::drawn]} {return $ifp_ota::drawn}
    if {[lsearch [cellname list allcells] $name] >= 0} {
        error "ifp_ota: cell $name exists already"
    }
    cellname create $name
    magic::pushstack $name
    set ifp_ota::drawn [ifp_ota::draw $path]
    magic::popstack

    # The box stays with the drawn cell after popstack; setting its values brings it back.
    box values 0 0 0 0
    return $ifp_ota::drawn
}

# Standalone: write build/ifp_ota/ifp_ota_core.gds and print Magic's DRC count
proc ifp_ota::build {{folder ""} {path ""}} {
    variable here
    variable cellname
    if {$folder eq ""} {set folder [file join $here .. build ifp_ota]}
    file mkdir $folder
    cellname create $cellname
    load $cellname
    set result [draw $path]
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "ifp_ota: [dict get $result width] x [dict get $result height] um, Magic DRC errors: $errors"
    if {$errors > 0} {drc listall why}
    gds write [file join $folder $cellname.gds]
    return $result
}

if {[info exists argv] && [file normalize [lindex $argv end]] eq [file normalize [info script]]} {
    ifp_ota::build
    quit -noprompt
}
