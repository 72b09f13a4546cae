# Resonator core layout

# T-structure unit counts, per side
set count_a 39
set count_b 10
set count_c 36

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir [file join $build cells]
cd [file join $build cells]
snap internal

# Convert microns to internal units
proc iu {value} {
    return [expr {int(round($value * 200.0))}]
}

# Paint one rectangle, corners in any order
proc rect {layer x0 y0 x1 y1} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    set bottom [expr {min($y0, $y1)}]
    set top [expr {max($y0, $y1)}]
    box values [iu $left] [iu $bottom] [iu $right] [iu $top]
    paint $layer
}

# Paint a square centred on a point
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one metal to another
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {square via1 $x $y 0.26}
            2 {square metal2 $x $y 0.5; square via2 $x $y 0.32}
            3 {square metal3 $x $y 0.56; square via3 $x $y 0.32}
        }
    }
    if {$to == 4} {square metal4 $x $y 0.44}
}

# Make one kit device cell, once for each parameter set
proc device_cell {generator args} {
    global device_cells build
    set key [list $generator {*}$args]
    if {[dict exists $device_cells $key]} {
        return [dict get $device_cells $key]
    }
    set name [magic::gencell_makecell sky130::$generator {*}$args]
    set edit [cellname list self]
    load $name
    save $name
    load $edit
    dict set device_cells $key $name
    return $name
}
set device_cells [dict create]

# Read a saved cell's rectangles by layer, in microns
proc cell_rects {name} {
    global build
    set handle [open [file join $build cells $name.mag]]
    set layer ""
    set rects [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] \
                [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
        }
    }
    close $handle
    return $rects
}

# Bounding box of a list of rectangles
proc extent {rects} {
    set box [lindex $rects 0]
    foreach item $rects {
        lassign $item x0 y0 x1 y1
        set box [list [expr {min([lindex $box 0], $x0)}] [expr {min([lindex $box 1], $y0)}] \
            [expr {max([lindex $box 2], $x1)}] [expr {max([lindex $box 3], $y1)}]]
    }
    return $box
}

# Bounding box of every drawn layer of a cell
proc cell_extent {rects} {
    set all {}
    dict for {layer items} $rects {
        if {$layer ne "checkpaint"} {lappend all {*}$items}
    }
    return [extent $all]
}

# Place a cell with its origin at a point
proc place {name instance x y {orientation 0}} {
    getcell $name $orientation child 0 0 parent [iu $x] [iu $y]
    identify $instance
}

# Draw one transistor and bring its four terminals out on metal4
# Source stripes are the even ones. The source leaves on the left,
# the drain on the right, body and gate in between, all upwards.
proc draw_mos {instance model drain gate source body w l nf x} {
    set finger [expr {$w / double($nf)}]
    set cell [device_cell $model w $finger l $l nf $nf topc 1 botc 0 viagb 100]
    set rects [cell_rects $cell]
    lassign [cell_extent $rects] bx0 by0 bx1 by1
    set origin [expr {$x - $bx0 + 0.9}]
    set lift [expr {-$by0}]
    place $cell $instance $origin $lift

    set stripes {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $rects $layer]} {
            foreach item [dict get $rects $layer] {lappend stripes $item}
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    set pads [dict get $rects polycont]
    lassign [extent $stripes] sx0 sy0 sx1 sy1
    set ring {}
    foreach item [dict get $rects viali] {
        if {[lindex $item 3] < $sy0} {lappend ring $item}
    }
    lassign [extent $ring] rx0 ry0 rx1 ry1
    lassign [extent $pads] px0 gy0 px1 gy1
    set gy0 [expr {$gy0 - 0.03 + $lift}]
    set gy1 [expr {$gy1 + 0.03 + $lift}]

    set xs [expr {$bx0 + $origin - 0.5}]
    set xb [expr {$rx0 + $origin + 0.2}]
    set xg [expr {$xb + 0.9}]
    set xd [expr {$bx1 + $origin + 0.5}]
    set yb [expr {($ry0 + $ry1) / 2.0 + $lift}]
    set yg [expr {$gy1 + 0.1}]

    # Join the gates
    rect metal1 [expr {min($px0 + $origin - 0.06, $xg - 0.22)}] $gy0 \
        [expr {max($px1 + $origin + 0.06, $xg + 0.22)}] $gy1
    rect metal1 [expr {$xg - 0.22}] $gy0 [expr {$xg + 0.22}] [expr {$yg + 0.22}]
    stack $xg $yg 1 4

    # Tie the body
    rect metal1 [expr {$xb - 0.19}] [expr {$yb - 0.13}] [expr {$xb + 0.19}] [expr {$yb + 0.13}]
    stack $xb $yb 1 4

    # Join sources and drains
    set top [expr {$sy1 + $lift}]
    set bottom [expr {$sy0 + $lift}]
    if {$nf == 1} {
        set ys [expr {($top + $bottom) / 2.0}]
        set yd $ys
    } else {
        set ys [expr {$top - 0.6}]
        set yd [expr {$ys - 0.9}]
    }
    set sources {}
    set drains {}
    set index 0
    foreach item $stripes {
        set xc [expr {([lindex $item 0] + [lindex $item 2]) / 2.0 + $origin}]
        if {$index % 2 == 0} {lappend sources $xc} else {lappend drains $xc}
        incr index
    }
    foreach xc $sources {
        rect metal1 [expr {$xc - 0.13}] [expr {$ys - 0.22}] [expr {$xc + 0.13}] [expr {$ys + 0.22}]
        rect via1 [expr {$xc - 0.13}] [expr {$ys - 0.16}] [expr {$xc + 0.13}] [expr {$ys + 0.16}]
    }
    foreach xc $drains {
        rect metal1 [expr {$xc - 0.13}] [expr {$yd - 0.22}] [expr {$xc + 0.13}] [expr {$yd + 0.22}]
        rect via1 [expr {$xc - 0.13}] [expr {$yd - 0.16}] [expr {$xc + 0.13}] [expr {$yd + 0.16}]
    }
    rect metal2 [expr {$xs - 0.25}] [expr {$ys - 0.22}] [expr {[lindex $sources end] + 0.13}] [expr {$ys + 0.22}]
    rect metal2 [expr {[lindex $drains 0] - 0.13}] [expr {$yd - 0.22}] [expr {$xd + 0.25}] [expr {$yd + 0.22}]
    stack $xs $ys 2 4
    stack $xd $yd 2 4

    set height [expr {$by1 - $by0}]
    return [list [expr {$xd + 0.5}] $height [list \
        [list $source $xs $ys] [list $body $xb $yb] [list $gate $xg $yg] [list $drain $xd $yd]]]
}

# Split a MIM cell's metal4 into the top plate and the bottom plate's pad
proc mim_plates {rects} {
    lassign [extent [dict get $rects mimcap]] cx0 cy0 cx1 cy1
    set plate {}
    set pad {}
    foreach item [dict get $rects metal4] {
        if {[lindex $item 0] > $cx1} {lappend pad $item} else {lappend plate $item}
    }
    return [list [extent $plate] [extent $pad]]
}

# Draw one MIM capacitor, top plate first, both plates out on metal4
proc draw_mim {instance top bottom w l x} {
    set cell [device_cell sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set rects [cell_rects $cell]
    lassign [cell_extent $rects] bx0 by0 bx1 by1
    set origin [expr {$x - $bx0 + 0.5}]
    set lift [expr {-$by0}]
    place $cell $instance $origin $lift
    lassign [mim_plates $rects] plate pad
    lassign $plate tx0 ty0 tx1 ty1
    lassign $pad qx0 qy0 qx1 qy1
    set xt [expr {($tx0 + $tx1) / 2.0 + $origin}]
    set xq [expr {($qx0 + $qx1) / 2.0 + $origin}]
    rect metal4 [expr {$xt - 0.22}] [expr {$ty1 + $lift - 0.3}] [expr {$xt + 0.22}] [expr {$ty1 + $lift}]
    return [list [expr {$bx1 + $origin + 0.5}] [expr {$by1 - $by0}] [list \
        [list $top $xt [expr {$ty1 + $lift - 0.3}]] [list $bottom $xq [expr {$qy1 + $lift - 0.3}]]]]
}

# Draw one high-resistance poly resistor, its far end brought round on metal2
proc draw_resistor {instance first second w l x} {
    set cell [device_cell sky130_fd_pr__res_high_po_1p41 w $w l $l]
    set rects [cell_rects $cell]
    lassign [cell_extent $rects] bx0 by0 bx1 by1
    set origin [expr {$x - $bx0 + 0.5}]
    set lift [expr {-$by0}]
    place $cell $instance $origin $lift
    set ends [lsort -real -index 1 [dict get $rects viali]]
    lassign [lindex $ends 0] lx0 ly0 lx1 ly1
    lassign [lindex $ends end] ux0 uy0 ux1 uy1
    set xu [expr {($ux0 + $ux1) / 2.0 + $origin}]
    set yu [expr {($uy0 + $uy1) / 2.0 + $lift}]
    set xl [expr {($lx0 + $lx1) / 2.0 + $origin}]
    set yl [expr {($ly0 + $ly1) / 2.0 + $lift}]
    set xr [expr {$bx1 + $origin + 0.5}]
    stack $xu $yu 1 4
    square via1 $xl $yl 0.26
    rect metal2 [expr {$xl - 0.25}] [expr {$yl - 0.25}] [expr {$xr + 0.25}] [expr {$yl + 0.25}]
    stack $xr $yl 2 4
    return [list [expr {$xr + 0.5}] [expr {$by1 - $by0}] [list \
        [list $first $xu $yu] [list $second $xr $yl]]]
}

# Place a row of devices left to right, gathering their terminals
proc draw_row {devices x} {
    set exits {}
    set gaps {}
    set height 0
    foreach device $devices {
        set kind [lindex $device 0]
        set result [$kind {*}[lrange $device 1 end] $x]
        lassign $result x tall found
        set height [expr {max($height, $tall)}]
        lappend exits {*}$found
        lappend gaps [expr {$x + 0.35}]
        set x [expr {$x + 0.8}]
    }
    return [list $x $height $exits [lrange $gaps 0 end-1]]
}

# Height of a bundle of tracks
proc bundle_height {order} {
    set height 0.0
    foreach net $order {
        set height [expr {$height + ($net in {vdd vss} ? 1.5 : 0.5) + 0.5}]
    }
    return $height
}

# Run one metal3 track for each net and land every terminal on its own
# Terminals from below rise on metal4, those from above drop on metal2 or metal4.
proc draw_bundle {order below above bottom} {
    set tracks {}
    set y $bottom
    foreach net $order {
        set size [expr {$net in {vdd vss} ? 1.5 : 0.5}]
        set y [expr {$y + $size / 2.0}]
        lappend tracks [list $net $y $size]
        set y [expr {$y + $size / 2.0 + 0.5}]
    }
    set top $y

    # Span each track over its landings
    set span [dict create]
    foreach exit [concat $below $above] {
        lassign $exit net x
        if {![dict exists $span $net]} {
            dict set span $net [list $x $x]
        }
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    set left 1e9
    set right -1e9
    dict for {net range} $span {
        set left [expr {min($left, [lindex $range 0])}]
        set right [expr {max($right, [lindex $range 1])}]
    }
    set left [expr {$left - 3.0}]
    set right [expr {$right + 1.0}]

    # Draw tracks, shields run the whole length
    set placed [dict create]
    foreach track $tracks {
        lassign $track net y size
        if {$net in {vdd vss}} {
            set low $left
            set high $right
        } elseif {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            set low [expr {$low - 0.5}]
            set high [expr {$high + 0.5}]
        } else {
            error "net $net has no terminal"
        }
        rect metal3 $low [expr {$y - $size / 2.0}] $high [expr {$y + $size / 2.0}]
        dict lappend placed $net $y
    }
    dict for {net range} $span {
        if {![dict exists $placed $net]} {error "net $net has no track"}
    }

    # Join the shield tracks at the left end
    foreach net {vss vdd} offset {-1.5 -2.5} {
        if {![dict exists $placed $net]} continue
        set ys [dict get $placed $net]
        if {[llength $ys] < 2} continue
        set x [expr {$left + 3.0 + $offset}]
        rect metal4 [expr {$x - 0.22}] [expr {[tcl::mathfunc::min {*}$ys] - 0.22}] [expr {$x + 0.22}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.22}]
        foreach y $ys {square via3 $x $y 0.32}
    }

    # Land terminals from below
    foreach exit $below {
        lassign $exit net x y
        set target [tcl::mathfunc::min {*}[dict get $placed $net]]
        rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$target + 0.22}]
        square via3 $x $target 0.32
    }

    # Land terminals from above
    foreach exit $above {
        lassign $exit net x y layer
        set target [tcl::mathfunc::max {*}[dict get $placed $net]]
        if {$layer eq "span"} continue
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - 0.21}] [expr {$target - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
            square via2 $x $target 0.32
        } else {
            rect metal4 [expr {$x - 0.22}] [expr {$target - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
            square via3 $x $target 0.32
        }
    }
    return [list $top $placed $span]
}

# Bring a cell's ports up to its top edge on metal4
proc draw_ports {ports placed right top} {
    set exits {}
    set x [expr {$right + 1.0}]
    foreach port $ports {
        set y [tcl::mathfunc::max {*}[dict get $placed $port]]
        rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] $top
        square via3 $x $y 0.32
        lappend exits [list $port $x $top]
        set x [expr {$x + 1.6}]
    }
    return $exits
}

# Build a subcell: one row, its own bundle and its ports on top
proc draw_block {name ports devices order} {
    global blocks
    cellname create $name
    load $name
    lassign [draw_row $devices 4.0] width height exits
    set stubs {}
    set x [expr {$width + 1.0}]
    foreach port $ports {
        lappend stubs [list $port $x 0 span]
        set x [expr {$x + 1.6}]
    }
    lassign [draw_bundle $order $exits $stubs [expr {$height + 2.0}]] top placed
    set ports_out [draw_ports $ports $placed $width [expr {$top + 1.0}]]
    dict set blocks $name [list $ports_out [expr {$x + 1.0}] [expr {$top + 1.0}]]
    save $name
}
set blocks [dict create]

# Place a built subcell upside down above the bundle, its ports facing down
# The ports drop on metal2, clear of the risers coming up from the row.
proc draw_flipped {name instance mapping mirror x y} {
    global blocks
    lassign [dict get $blocks $name] ports width height
    if {$mirror} {
        place $name $instance [expr {$x + $width}] [expr {$y + $height}] 180
    } else {
        place $name $instance $x [expr {$y + $height}] v
    }
    set exits {}
    foreach port $ports {
        lassign $port net px py
        set px [expr {$mirror ? $x + $width - $px : $x + $px}]
        set py [expr {$y + $height - $py}]
        stack $px $py 2 4
        lappend exits [list [dict get $mapping $net] $px $py metal2]
    }
    return $exits
}

# Place a built subcell and map its ports to the parent's nets
# A mirrored subcell brings its ports out on its left.
proc draw_instance {name instance mapping mirror x} {
    global blocks
    lassign [dict get $blocks $name] ports width height
    if {$mirror} {
        place $name $instance [expr {$x + $width}] 0 h
    } else {
        place $name $instance $x 0
    }
    set exits {}
    foreach port $ports {
        lassign $port net px py
        set px [expr {$mirror ? $x + $width - $px : $x + $px}]
        lappend exits [list [dict get $mapping $net] $px $py]
    }
    return [list [expr {$x + $width + 1.0}] $height $exits]
}

puts "layout: drawing ota"
set ota_devices {
    {draw_mos xsrcp sky130_fd_pr__pfet_01v8 foldp vbp vdd vdd 792 0.75 44}
    {draw_mos xcaspp sky130_fd_pr__pfet_01v8 outp vbcp foldp vdd 256 0.5 32}
    {draw_mos xcasnp sky130_fd_pr__nfet_01v8 outp vbcn sinkp vss 128 1 16}
    {draw_mos xsinkcp sky130_fd_pr__nfet_01v8 sinkp cmc vss vss 42 0.35 10}
    {draw_mos xsinkbp sky130_fd_pr__nfet_01v8 sinkp vbn vss vss 36 1 6}
    {draw_mos xinp sky130_fd_pr__nfet_01v8_lvt foldn inp tail vss 140 0.35 14}
    {draw_mos xtail sky130_fd_pr__nfet_01v8 tail vbn vss vss 336 1 56}
    {draw_mos xinn sky130_fd_pr__nfet_01v8_lvt foldp inn tail vss 140 0.35 14}
    {draw_mos xsinkbn sky130_fd_pr__nfet_01v8 sinkn vbn vss vss 36 1 6}
    {draw_mos xsinkcn sky130_fd_pr__nfet_01v8 sinkn cmc vss vss 42 0.35 10}
    {draw_mos xcasnn sky130_fd_pr__nfet_01v8 outn vbcn sinkn vss 128 1 16}
    {draw_mos xcaspn sky130_fd_pr__pfet_01v8 outn vbcp foldn vdd 256 0.5 32}
    {draw_mos xsrcn sky130_fd_pr__pfet_01v8 foldn vbp vdd vdd 792 0.75 44}
}
# Keep the input ports away from the outputs, bias lines between them
draw_block ota {inp inn vss vbn vbp vbcn vbcp cmc vdd outp outn} $ota_devices \
    {vss tail inp inn foldp foldn vss sinkp sinkn outp outn vdd cmc vbn vbp vbcn vbcp vdd}

puts "layout: drawing cmfb"
set cmfb_devices {
    {draw_mim xcsp_1 cmc outp 6 6}
    {draw_mim xcsn_1 cmc outn 6 6}
}

# Add the four refresh sets
# Set a charges in phase 1 and set b in phase 2, one of each for each output.
foreach {set side charge share output} {a p 1 2 outp a n 1 2 outn b p 2 1 outp b n 2 1 outn} {
    set top top$set$side
    set bottom bot$set$side
    set stem s$set$side
    lappend cmfb_devices \
        [list draw_mim xcr$set${side}_1 $top $bottom 6 6] \
        [list draw_mos x${stem}vcmn sky130_fd_pr__nfet_01v8_lvt $bottom ph$charge vcm vss 1 0.35 1] \
        [list draw_mos x${stem}vcmp sky130_fd_pr__pfet_01v8_lvt $bottom ph${charge}b vcm vdd 1 0.35 1] \
        [list draw_mos x${stem}refn sky130_fd_pr__nfet_01v8_lvt $top ph$charge vbref vss 1 0.35 1] \
        [list draw_mos x${stem}refp sky130_fd_pr__pfet_01v8_lvt $top ph${charge}b vbref vdd 1 0.35 1] \
        [list draw_mos x${stem}outn sky130_fd_pr__nfet_01v8_lvt $bottom ph$share $output vss 1 0.35 1] \
        [list draw_mos x${stem}outp sky130_fd_pr__pfet_01v8_lvt $bottom ph${share}b $output vdd 1 0.35 1] \
        [list draw_mos x${stem}cmcn sky130_fd_pr__nfet_01v8_lvt $top ph$share cmc vss 1 0.35 1] \
        [list draw_mos x${stem}cmcp sky130_fd_pr__pfet_01v8_lvt $top ph${share}b cmc vdd 1 0.35 1]
}

# Keep cmc clear of both outputs, between vbref and vdd
# Beside outp it coupled 17 fF more to outp than to outn, so the loop held a
# weighted mean of the outputs and their common mode moved with J.
draw_block cmfb {vdd vss outp outn cmc vcm vbref ph1 ph1b ph2 ph2b} $cmfb_devices \
    {vss topap botap topan botan topbp botbp topbn botbn outp outn vcm vbref cmc vdd ph1 ph1b ph2 ph2b vss}

puts "layout: drawing the M reset"
set reset_devices {
    {draw_mos xsmn sky130_fd_pr__nfet_01v8_lvt m ph2e vcm vss 24 0.35 2}
    {draw_mos xsmp sky130_fd_pr__pfet_01v8_lvt m ph2eb vcm vdd 24 0.35 2}
}
# Keep m last, so that its port faces the array and its bar is short
# A vss track outside m added about 1 fF to M and shields nothing there.
draw_block mreset {vss vdd ph2e ph2eb vcm m} $reset_devices {vss ph2e ph2eb vdd vcm vss m}

puts "layout: drawing the core's devices"
cellname create resonator
load resonator

proc ota_map {inp inn outp outn cmc} {
    return [dict create vdd vdd vss vss inp $inp inn $inn outp $outp outn $outn cmc $cmc \
        vbn vbn vbp vbp vbcn vbcn vbcp vbcp]
}
proc cmfb_map {outp outn cmc} {
    return [dict create vdd vdd vss vss outp $outp outn $outn cmc $cmc vcm vcm vbref vbref \
        ph1 ph1 ph1b ph1b ph2 ph2 ph2b ph2b]
}

set core_devices [list \
    [list draw_instance cmfb xcmfb1 [cmfb_map o1p o1n cmc1] 0] \
    {draw_mos xrstinvn sky130_fd_pr__nfet_01v8 int_rstb int_rst vss vss 0.42 0.15 1} \
    {draw_mos xrstinvp sky130_fd_pr__pfet_01v8 int_rstb int_rst vdd vdd 1 0.15 1} \
    {draw_mos xrst1pn sky130_fd_pr__nfet_01v8_lvt vg1p int_rst o1p vss 2 0.35 1} \
    {draw_mos xrst1pp sky130_fd_pr__pfet_01v8_lvt vg1p int_rstb o1p vdd 2 0.35 1} \
    {draw_mos xrst1nn sky130_fd_pr__nfet_01v8_lvt vg1n int_rst o1n vss 2 0.35 1} \
    {draw_mos xrst1np sky130_fd_pr__pfet_01v8_lvt vg1n int_rstb o1n vdd 2 0.35 1} \
    {draw_mos xsd1pn sky130_fd_pr__nfet_01v8_lvt o1p ph2 d1p vss 40 0.35 2} \
    {draw_mos xsd1pp sky130_fd_pr__pfet_01v8_lvt o1p ph2b d1p vdd 40 0.35 2} \
    {draw_mim xcd1p d1p vss 22 22} \
    {draw_mos xsd1nn sky130_fd_pr__nfet_01v8_lvt o1n ph2 d1n vss 40 0.35 2} \
    {draw_mos xsd1np sky130_fd_pr__pfet_01v8_lvt o1n ph2b d1n vdd 40 0.35 2} \
    {draw_mim xcd1n d1n vss 22 22} \
    {draw_mos xs2opn sky130_fd_pr__nfet_01v8_lvt b2p ph1 o1p vss 20 0.35 2} \
    {draw_mos xs2opp sky130_fd_pr__pfet_01v8_lvt b2p ph1b o1p vdd 20 0.35 2} \
    {draw_mos xs2bpn sky130_fd_pr__nfet_01v8_lvt b2p ph2 vcm vss 20 0.35 2} \
    {draw_mos xs2bpp sky130_fd_pr__pfet_01v8_lvt b2p ph2b vcm vdd 20 0.35 2} \
    {draw_mos xs2tpn sky130_fd_pr__nfet_01v8_lvt t2p ph1e vcm vss 20 0.35 2} \
    {draw_mos xs2tpp sky130_fd_pr__pfet_01v8_lvt t2p ph1eb vcm vdd 20 0.35 2} \
    {draw_mos xs2gpn sky130_fd_pr__nfet_01v8_lvt vg2p ph2e t2p vss 20 0.35 2} \
    {draw_mos xs2gpp sky130_fd_pr__pfet_01v8_lvt vg2p ph2eb t2p vdd 20 0.35 2} \
    {draw_mos xs2onn sky130_fd_pr__nfet_01v8_lvt b2n ph1 o1n vss 20 0.35 2} \
    {draw_mos xs2onp sky130_fd_pr__pfet_01v8_lvt b2n ph1b o1n vdd 20 0.35 2} \
    {draw_mos xs2bnn sky130_fd_pr__nfet_01v8_lvt b2n ph2 vcm vss 20 0.35 2} \
    {draw_mos xs2bnp sky130_fd_pr__pfet_01v8_lvt b2n ph2b vcm vdd 20 0.35 2} \
    {draw_mos xs2tnn sky130_fd_pr__nfet_01v8_lvt t2n ph1e vcm vss 20 0.35 2} \
    {draw_mos xs2tnp sky130_fd_pr__pfet_01v8_lvt t2n ph1eb vcm vdd 20 0.35 2} \
    {draw_mos xs2gnn sky130_fd_pr__nfet_01v8_lvt vg2n ph2e t2n vss 20 0.35 2} \
    {draw_mos xs2gnp sky130_fd_pr__pfet_01v8_lvt vg2n ph2eb t2n vdd 20 0.35 2} \
    {draw_mos xscgpn sky130_fd_pr__nfet_01v8_lvt vg1n ph1e bcp vss 20 0.35 2} \
    {draw_mos xscgpp sky130_fd_pr__pfet_01v8_lvt vg1n ph1eb bcp vdd 20 0.35 2} \
    {draw_mos xscbpn sky130_fd_pr__nfet_01v8_lvt bcp ph2e vcm vss 20 0.35 2} \
    {draw_mos xscbpp sky130_fd_pr__pfet_01v8_lvt bcp ph2eb vcm vdd 20 0.35 2} \
    {draw_mos xsabpn sky130_fd_pr__nfet_01v8_lvt bap ph1 vcm vss 40 0.35 2} \
    {draw_mos xsabpp sky130_fd_pr__pfet_01v8_lvt bap ph1b vcm vdd 40 0.35 2} \
    {draw_mos xsaopn sky130_fd_pr__nfet_01v8_lvt bap ph2 o2p vss 40 0.35 2} \
    {draw_mos xsaopp sky130_fd_pr__pfet_01v8_lvt bap ph2b o2p vdd 40 0.35 2} \
    {draw_mos xscgnn sky130_fd_pr__nfet_01v8_lvt vg1p ph1e bcn vss 20 0.35 2} \
    {draw_mos xscgnp sky130_fd_pr__pfet_01v8_lvt vg1p ph1eb bcn vdd 20 0.35 2} \
    {draw_mos xscbnn sky130_fd_pr__nfet_01v8_lvt bcn ph2e vcm vss 20 0.35 2} \
    {draw_mos xscbnp sky130_fd_pr__pfet_01v8_lvt bcn ph2eb vcm vdd 20 0.35 2} \
    {draw_mos xsabnn sky130_fd_pr__nfet_01v8_lvt ban ph1 vcm vss 40 0.35 2} \
    {draw_mos xsabnp sky130_fd_pr__pfet_01v8_lvt ban ph1b vcm vdd 40 0.35 2} \
    {draw_mos xsaonn sky130_fd_pr__nfet_01v8_lvt ban ph2 o2n vss 40 0.35 2} \
    {draw_mos xsaonp sky130_fd_pr__pfet_01v8_lvt ban ph2b o2n vdd 40 0.35 2} \
    {draw_mos xrst2pn sky130_fd_pr__nfet_01v8_lvt vg2p int_rst o2p vss 2 0.35 1} \
    {draw_mos xrst2pp sky130_fd_pr__pfet_01v8_lvt vg2p int_rstb o2p vdd 2 0.35 1} \
    {draw_mos xrst2nn sky130_fd_pr__nfet_01v8_lvt vg2n int_rst o2n vss 2 0.35 1} \
    {draw_mos xrst2np sky130_fd_pr__pfet_01v8_lvt vg2n int_rstb o2n vdd 2 0.35 1} \
    {draw_resistor xrz2p o2p z2p 1.41 1} \
    {draw_mim xcl2p z2p vss 16 16} \
    {draw_resistor xrz2n o2n z2n 1.41 1} \
    {draw_mim xcl2n z2n vss 16 16} \
    [list draw_instance cmfb xcmfb2 [cmfb_map o2p o2n cmc2] 1] \
]
lassign [draw_row $core_devices 4.0] row_width row_height row_exits row_gaps

puts "layout: allocating the capacitor array"
set rows 8
set groups_p [list \
    [list vg2p [list cf2 8 o2p]] \
    [list vg1p [list cf1 16 o1p]] \
    [list t2p [list c2 16 b2p]]]
set middle_p [list [list ca $count_a bap] [list cb $count_b vcm] [list cc $count_c bcp]]

# Swap a net name to the other side
proc other_side {net} {
    switch -regexp -- $net {
        {^vcm$} {return vcm}
        {p$} {return [string range $net 0 end-1]n}
        {n$} {return [string range $net 0 end-1]p}
    }
    return $net
}

# Fill one quadrant column by column from the centre outwards
# Each column carries one top-plate net, so every group starts a column.
proc fill_quadrant {groups rows half} {
    set slots [dict create]
    set column 1
    foreach group $groups {
        set units {}
        set ceiling 0
        foreach cap [lrange $group 1 end] {
            lassign $cap name count bottom
            set share [expr {$half eq "upper" ? ($count + 1) / 2 : $count / 2}]
            set ceiling [expr {$ceiling + ($count + 1) / 2}]
            for {set k 0} {$k < $share} {incr k} {lappend units [list [lindex $group 0] $bottom $name]}
        }
        set index 0
        foreach unit $units {
            dict set slots [list [expr {$column + $index / $rows}] [expr {$index % $rows + 1}]] $unit
            incr index
        }
        set column [expr {$column + ($ceiling + $rows - 1) / $rows}]
    }
    return [list $slots [expr {$column - 1}]]
}

# The small capacitors of side p fill the right half, side n mirrors them
# Crossed quadrants ran each top strap over the other side's plates, which
# coupled o1n to vg1p and o2n to vg2p by about 1.2 fF each.
lassign [fill_quadrant $groups_p $rows upper] upper_slots small_columns
lassign [fill_quadrant $groups_p $rows lower] lower_slots lower_columns
set small_columns [expr {max($small_columns, $lower_columns)}]
set grid [dict create]
for {set c 1} {$c <= $small_columns} {incr c} {
    for {set r 1} {$r <= $rows} {incr r} {
        set key [list $c $r]
        if {[dict exists $upper_slots $key]} {
            set unit [dict get $upper_slots $key]
            dict set grid [list $c $r] $unit
            dict set grid [list -$c $r] [lmap net $unit {other_side $net}]
        }
        if {[dict exists $lower_slots $key]} {
            set unit [dict get $lower_slots $key]
            dict set grid [list $c -$r] $unit
            dict set grid [list -$c -$r] [lmap net $unit {other_side $net}]
        }
    }
}

# The T-structure takes whole columns, alternating p and n outwards,
# each side's columns placed symmetrically about the centre.
# Crossing quadrants here would run each side's M strap over the
# other side's plates, which extracted at about 160 fF from mp to mn.
set middle_units 0
foreach cap $middle_p {incr middle_units [lindex $cap 1]}
set middle_half [expr {($middle_units + 4 * $rows - 1) / (4 * $rows)}]
set columns [expr {$small_columns + 2 * $middle_half}]

# Fill Ca from the innermost column and Cc from the outermost
# Ca and Cc then meet only across Cb's rows or empty slots. Their bottom
# plates swap charge from o2 straight into vg1, so they must not share rows.
foreach side {p n} {
    set slots {}
    for {set k 0} {$k < $middle_half} {incr k} {
        set c [expr {$small_columns + 1 + 2 * $k + ($side eq "n")}]
        for {set r 1} {$r <= $rows} {incr r} {
            lappend slots [list $c $r] [list -$c -$r] [list $c -$r] [list -$c $r]
        }
    }
    if {$middle_units > [llength $slots]} {error "the T-structure needs $middle_units units, [llength $slots] fit"}
    lassign $middle_p first middle last
    set order {}
    foreach cap [list $first $middle] {
        lassign $cap name count bottom
        for {set k 0} {$k < $count} {incr k} {lappend order [list mp $bottom $name]}
    }
    foreach slot [lrange $slots 0 [expr {[llength $order] - 1}]] unit $order {
        dict set grid $slot $unit
    }
    lassign $last name count bottom
    foreach slot [lrange $slots end-[expr {$count - 1}] end] {
        dict set grid $slot [list mp $bottom $name]
    }
    if {$side eq "n"} {
        foreach slot [dict keys $grid] {
            lassign $slot c r
            if {abs($c) > $small_columns && (abs($c) - $small_columns) % 2 == 0} {
                dict set grid $slot [lmap net [dict get $grid $slot] {other_side $net}]
            }
        }
    }
}

set used [dict size $grid]
set expected [expr {2 * (16 + 16 + 8 + $count_a + $count_b + $count_c)}]
if {$used != $expected} {error "array holds $used units, not $expected"}
# Report each capacitor's centroid, in unit pitches from the centre
foreach cap {cf1 c2 cf2 ca cb cc} {
    foreach side {p n} {
        set sum_x 0.0
        set sum_y 0.0
        set number 0
        dict for {slot unit} $grid {
            if {[lindex $unit 2] ne $cap || [string index [lindex $unit 0] end] ne $side} continue
            lassign $slot c r
            set sum_x [expr {$sum_x + $c - 0.5 * ($c > 0 ? 1 : -1)}]
            set sum_y [expr {$sum_y + $r - 0.5 * ($r > 0 ? 1 : -1)}]
            incr number
        }
        puts [format "layout: %-3s %s %2d units, centroid %+.3f %+.3f" $cap $side $number \
            [expr {$sum_x / $number}] [expr {$sum_y / $number}]]
    }
}
puts "layout: $used units in [expr {2 * $columns}] columns of [expr {2 * $rows}] rows"

puts "layout: drawing the capacitor array"
set unit_cell [device_cell sky130_fd_pr__cap_mim_m3_1 w 6 l 6]
set unit_rects [cell_rects $unit_cell]
lassign [extent [dict get $unit_rects metal3]] m3_x0 m3_y0 m3_x1 m3_y1
lassign [mim_plates $unit_rects] plate pad
lassign $plate top_x0 top_y0 top_x1 top_y1
lassign $pad pad_x0 pad_y0 pad_x1 pad_y1

set pitch_x 13.6
set pitch_y 7.8
set strap_top [list [expr {$top_x0 + 1.2}] [expr {$top_x1 - 1.2}]]

# Bottom plates leave sideways into a channel beside their column
# Each net's metal2 strap there runs between vss shields. A strap under
# the plates extracted at about 0.8 fF to each plate it passed.
set channel_x [expr {$m3_x1 + 0.71}]
set channel_pitch 0.7
set channel_order {o1p o1n b2p b2n o2p o2n bap ban vcm bcp bcn}

set ring_column [expr {$columns + 1}]
set ring_row [expr {$rows + 1}]

# Order the core's tracks with vss between signals
set order {
    vss vdd int_rst int_rstb ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd
    vbn vbp vbcn vbcp vbref cmc1 cmc2 vss
    d1p d1n z2p z2n vcm vss
    o1p vss o1n vss b2p vss b2n vss
    o2p vss o2n vss bap vss ban vss bcp vss bcn vss
    vg1p vss vg1n vss
    t2p vss t2n vss
    vg2p vss vg2n vss
}

# Centre the array over the T-structure's switches, clear of the bundle
set bundle_bottom [expr {$row_height + 3.0}]
set bundle_top [expr {$bundle_bottom + [bundle_height $order]}]
set switch_x {}
foreach exit $row_exits {
    if {[lindex $exit 0] in {bap ban bcp bcn}} {lappend switch_x [lindex $exit 1]}
}
set array_x [expr {([tcl::mathfunc::min {*}$switch_x] + [tcl::mathfunc::max {*}$switch_x]) / 2.0}]
set array_y [expr {$bundle_top + 7.0 + ($ring_row - 0.5) * $pitch_y - $m3_y0}]
set array_bottom [expr {$array_y - ($ring_row - 0.5) * $pitch_y + $m3_y0}]
set array_top [expr {$array_y + ($ring_row - 0.5) * $pitch_y + $m3_y1}]
set array_edge [expr {($ring_column - 0.5) * $pitch_x + $m3_x1}]

proc column_x {c} {
    global pitch_x array_x
    return [expr {$array_x + ($c > 0 ? $c - 0.5 : $c + 0.5) * $pitch_x}]
}
proc row_y {r} {
    global pitch_y array_y
    return [expr {$array_y + ($r > 0 ? $r - 0.5 : $r + 0.5) * $pitch_y}]
}
# Mirror local x in the left half
proc local_x {c x} {
    return [expr {[column_x $c] + ($c > 0 ? $x : -$x)}]
}

set dummies [dict create]
set straps [dict create]
set index 0
for {set c -$ring_column} {$c <= $ring_column} {incr c} {
    if {$c == 0} continue
    for {set r -$ring_row} {$r <= $ring_row} {incr r} {
        if {$r == 0} continue
        set x [column_x $c]
        set y [row_y $r]
        # Leave empty slots inside the ring open
        # A dummy there lies under an M strap, about 1.3 fF from M to vss.
        set inside [expr {abs($c) < $ring_column && abs($r) < $ring_row}]
        if {$inside && ![dict exists $grid [list $c $r]]} continue
        place $unit_cell xunit_$index $x $y [expr {$c > 0 ? 0 : "h"}]
        incr index
        if {![dict exists $grid [list $c $r]]} {
            rect metal4 [local_x $c $top_x1] [expr {$y + $top_y0}] [local_x $c $pad_x1] [expr {$y + $top_y1}]
            dict set dummies [list $c $r] 1
            continue
        }
        lassign [dict get $grid [list $c $r]] top bottom
        dict lappend straps [list $c top $top] $r
        dict lappend straps [list $c bottom $bottom] $r
    }
}

# Join neighbouring dummies on both plates
dict for {key value} $dummies {
    lassign $key c r
    set x [column_x $c]
    set y [row_y $r]
    set up [expr {$r + 1 == 0 ? 1 : $r + 1}]
    if {[dict exists $dummies [list $c $up]]} {
        set above [row_y $up]
        rect metal3 [local_x $c $m3_x0] [expr {$y + $m3_y1}] [local_x $c $m3_x1] [expr {$above + $m3_y0}]
        rect metal4 [local_x $c $top_x0] [expr {$y + $top_y1}] [local_x $c $top_x1] [expr {$above + $top_y0}]
    }
    set next [expr {$c + 1 == 0 ? 1 : $c + 1}]
    if {[dict exists $dummies [list $next $r]]} {
        if {$c > 0} {
            rect metal3 [local_x $c $m3_x1] [expr {$y + $m3_y0}] [local_x $next $m3_x0] [expr {$y + $m3_y1}]
            rect metal4 [local_x $c $pad_x1] [expr {$y + $top_y0}] [local_x $next $top_x0] [expr {$y + $top_y1}]
        } elseif {$next < 0} {
            rect metal3 [local_x $c $m3_x0] [expr {$y + $m3_y0}] [local_x $next $m3_x1] [expr {$y + $m3_y1}]
            rect metal4 [local_x $c $top_x0] [expr {$y + $top_y0}] [local_x $next $pad_x1] [expr {$y + $top_y1}]
        } else {
            rect metal3 [local_x $c $m3_x0] [expr {$y + $m3_y0}] [local_x $next $m3_x0] [expr {$y + $m3_y1}]
            rect metal4 [local_x $c $top_x0] [expr {$y + $top_y0}] [local_x $next $top_x0] [expr {$y + $top_y1}]
        }
    }
}

# Run the straps down the columns and out below the ring
# Top plates go down on metal5 and step to metal2 below the array. The
# whole top plate is MIM contact, which takes no via4, so each plate gets
# a short metal4 tab into the row gap above it. M stays in the array.
set via_lift [expr {$top_y1 + 0.1 + 0.59}]
set exit_y [expr {$array_bottom - 4.0}]
set array_exits {}
foreach key [lsort [dict keys $straps]] {
    lassign $key c plate net
    if {$plate ne "top" || $net in {mp mn}} continue
    set rows_of [dict get $straps $key]
    set highest [tcl::mathfunc::max {*}$rows_of]
    set slot [expr {$highest > 0 ? 0 : 1}]
    set x [local_x $c [lindex $strap_top $slot]]
    set step [expr {$exit_y + 2.0}]
    rect metal5 [expr {$x - 0.8}] [expr {$step - 0.8}] [expr {$x + 0.8}] [expr {[row_y $highest] + $via_lift + 0.8}]
    foreach r $rows_of {
        set y [expr {[row_y $r] + $via_lift}]
        rect metal4 [expr {$x - 0.6}] [expr {[row_y $r] + $top_y1 - 0.1}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        square via4 $x $y 1.18
    }
    square metal4 $x $step 1.4
    square via4 $x $step 1.18
    rect metal4 [expr {$x - 0.22}] $exit_y [expr {$x + 0.22}] $step
    stack $x $exit_y 2 4
    square via2 $x $exit_y 0.32
    lappend array_exits [list $net $x $exit_y metal2]
}

# Join M's columns on bars above the ring
# Each column's M plates are linked on metal4 in the row gaps, across any
# empty slot, because a metal5 strap down the column added about 0.4 fF a
# row to vss. Only the top plate rises on metal5, over the ring to the bar.
# The mn straps step down to metal4 under the mp bar and up again to their
# own bar above it.
set bar_y [dict create mp [expr {$array_top + 5.5}] mn [expr {$array_top + 16.0}]]
set turn_y [expr {$array_top + 1.5}]
set bar_x [dict create]
foreach key [lsort [dict keys $straps]] {
    lassign $key c plate net
    if {$plate ne "top" || $net ni {mp mn}} continue
    set rows_of [lsort -integer [dict get $straps $key]]
    set x [local_x $c [lindex $strap_top 0]]
    foreach r [lrange $rows_of 0 end-1] next [lrange $rows_of 1 end] {
        rect metal4 [expr {$x - 0.6}] [expr {[row_y $r] + $top_y1 - 0.1}] \
            [expr {$x + 0.6}] [expr {[row_y $next] + $top_y0 + 0.1}]
    }
    set highest [lindex $rows_of end]
    set y [expr {[row_y $highest] + $via_lift}]
    set high [expr {$net eq "mp" ? [dict get $bar_y mp] : $turn_y}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$high + 0.8}]
    rect metal4 [expr {$x - 0.6}] [expr {[row_y $highest] + $top_y1 - 0.1}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    square via4 $x $y 1.18
    if {$net eq "mn"} {
        set y [dict get $bar_y mn]
        square metal4 $x $turn_y 1.4
        square via4 $x $turn_y 1.18
        rect metal4 [expr {$x - 0.22}] $turn_y [expr {$x + 0.22}] $y
        square metal4 $x $y 1.4
        square via4 $x $y 1.18
    }
    dict lappend bar_x $net $x
}

# Put each side's M reset beside the array's top corner, under its bar
set reset_width [lindex [dict get $blocks mreset] 1]
foreach {instance net mirror x} [list \
    xmresetp mp 0 [expr {$array_x - $array_edge - 2.0 - $reset_width}] \
    xmresetn mn 1 [expr {$array_x + $array_edge + 2.0}]] {
    set mapping [dict create vss vss vdd vdd ph2e ph2e ph2eb ph2eb vcm vcm m $net]
    foreach exit [draw_flipped mreset $instance $mapping $mirror $x $array_top] {
        lassign $exit port px py
        if {$port ne $net} {
            lappend array_exits $exit
            continue
        }
        set y [dict get $bar_y $net]
        rect metal4 [expr {$px - 0.22}] $py [expr {$px + 0.22}] $y
        square metal4 $px $y 1.4
        square via4 $px $y 1.18
        dict lappend bar_x $net $px
    }
}
dict for {net xs} $bar_x {
    set y [dict get $bar_y $net]
    rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$y - 0.8}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$y + 0.8}]
}

# Lay each column's channel, a shield first and after every net
set channels [dict create]
dict for {key rows_of} $straps {
    lassign $key c plate net
    if {$plate eq "bottom"} {dict lappend channels $c $net}
}
set shield_top [expr {[row_y $rows] + 0.21}]
dict for {c nets} $channels {
    set lanes [list vss]
    foreach net $channel_order {
        if {$net in $nets} {lappend lanes $net vss}
    }
    foreach net $nets {
        if {$net ni $lanes} {error "net $net has no lane in column $c"}
    }
    set lane 0
    foreach net $lanes {
        set x [local_x $c [expr {$channel_x + $lane * $channel_pitch}]]
        set rows_of {}
        set top $shield_top
        if {$net ne "vss"} {
            set rows_of [dict get $straps [list $c bottom $net]]
            set top [expr {[row_y [tcl::mathfunc::max {*}$rows_of]] + 0.21}]
        }
        rect metal2 [expr {$x - 0.21}] $exit_y [expr {$x + 0.21}] $top
        foreach r $rows_of {
            set y [row_y $r]
            rect metal3 [local_x $c $m3_x1] [expr {$y - 0.3}] [expr {$x + ($c > 0 ? 0.28 : -0.28)}] [expr {$y + 0.3}]
            square via2 $x $y 0.32
        }
        lappend array_exits [list $net $x $exit_y metal2]
        incr lane
    }
}

# Tie the dummy ring to vss from its lower left corner
set corner_x [local_x -$ring_column 2.6]
set corner_y [row_y -$ring_row]
rect metal2 [expr {$corner_x - 0.21}] $exit_y [expr {$corner_x + 0.21}] [expr {$corner_y + 0.21}]
square via2 $corner_x $corner_y 0.32
lappend array_exits [list vss $corner_x $exit_y metal2]

# Put each integrator's amplifier beside the array, ports towards it
puts "layout: placing the amplifiers"
set array_half [expr {$array_edge + 20.0}]
set ota_width [lindex [dict get $blocks ota] 1]
set ota_y [expr {$bundle_top + 3.0}]
lappend array_exits {*}[draw_flipped ota xota1 [ota_map vg1n vg1p o1p o1n cmc1] 0 \
    [expr {$array_x - $array_half - $ota_width}] $ota_y]
lappend array_exits {*}[draw_flipped ota xota2 [ota_map vg2n vg2p o2p o2n cmc2] 1 \
    [expr {$array_x + $array_half}] $ota_y]

puts "layout: routing the core"
lassign [draw_bundle $order $row_exits $array_exits $bundle_bottom] bundle_top placed span

# Shield each pair of neighbouring risers of unrelated nets
# Two bare risers side by side from the switch row coupled about 4 fF,
# which across Cf1 or Cf2 moves the ring by about 0.4 %.
set quiet {vss vdd vcm vbn vbp vbcn vbcp vbref}
set risers [lsort -real -index 1 $row_exits]
set shield_y [tcl::mathfunc::min {*}[dict get $placed vss]]
set shields 0
foreach x $row_gaps {
    set left ""
    set right ""
    foreach riser $risers {
        if {[lindex $riser 1] < $x} {set left $riser} elseif {$right eq ""} {set right $riser}
    }
    lassign $left net_a x_a y_a
    lassign $right net_b x_b y_b
    if {$net_a eq $net_b || $net_a in $quiet || $net_b in $quiet} continue
    set top [expr {min([tcl::mathfunc::min {*}[dict get $placed $net_a]], \
        [tcl::mathfunc::min {*}[dict get $placed $net_b]])}]
    rect metal4 [expr {$x - 0.22}] [expr {min($y_a, $y_b)}] [expr {$x + 0.22}] $top
    square via3 $x $shield_y 0.32
    incr shields
}
puts "layout: $shields riser shields"

# Label ports and probed nets on their tracks
set ports {vdd vss vg1p vg1n o1p o1n o2p o2n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb int_rst vbn vbp vbcn vbcp vbref}
set probes {vg2p vg2n cmc1 cmc2}
foreach net [concat $ports $probes] {
    set y [lindex [dict get $placed $net] 0]
    set x [expr {[lindex [dict get $span $net] 0] + 0.2}]
    box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $net c metal3
}
dict for {net xs} $bar_x {
    set y [dict get $bar_y $net]
    set x [tcl::mathfunc::min {*}$xs]
    box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $net c metal5
}

puts "layout: writing the layout"
select top cell
set bounds [box values]
set width_um [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}]
set height_um [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
puts [format "layout: %.1f um x %.1f um, %.0f um2" $width_um $height_um [expr {$width_um * $height_um}]]
save resonator
gds write [file join $build resonator.gds]

puts "layout: checking design rules in Magic"
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "layout: Magic DRC errors: $errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "layout: [llength $boxes] x $why, at [lmap b [lrange $boxes 0 2] {lmap v $b {expr {$v / 200.0}}}]"
    }
}
quit -noprompt
