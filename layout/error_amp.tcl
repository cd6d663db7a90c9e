set root [file dirname [file dirname [file normalize [info script]]]]

proc ongrid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc at {v} { return "[ongrid $v]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# device table from the schematic
proc read_schematic {path} {
    global device
    set f [open $path]
    foreach line [split [read $f] "\n"] {
        if {![regexp {^x} $line]} continue
        set words [split [regsub -all { +} [string trim $line] " "]]
        set params {}
        foreach word $words {
            if {[regexp {^(\w+)=(.+)$} $word -> key value]} { dict set params $key $value }
        }
        if {![dict exists $params nf]} { dict set params nf 1 }
        set name [lindex $words 0]
        set model [lsearch -inline $words sky130_fd_pr__*]
        dict set params model $model
        if {[string match *fet* $model]} {
            dict set params nets [lrange $words 1 4]
        } else {
            dict set params nets [lrange $words 1 2]
        }
        set device($name) $params
    }
    close $f
}

# generated cells, one per size
proc cell_for {model args} {
    global cells
    set key "$model $args"
    if {![info exists cells($key)]} {
        set generator $model
        if {$model eq "sky130_fd_pr__res_high_po"} { set generator sky130_fd_pr__res_high_po_0p35 }
        set params [sky130::${generator}_defaults]
        foreach {k v} $args { dict set params $k $v }
        set cells($key) [magic::gencell_makecell sky130::$generator {*}$params]
    }
    return $cells($key)
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [at $x] [at $y]
}

# row geometry
set tap_height 0.5
set diff_offset 0.9
set unit_gap 0.7
set track_pitch 0.8
set track_width 0.4
set stub_width 0.28

# a unit is one finger of a device, or a dummy of that size tied to the rail
proc unit_size {name} {
    global device
    set d $device($name)
    set nf [dict get $d nf]
    return [list [dict get $d model] [expr {[dict get $d w] / $nf}] [dict get $d l]]
}

proc is_pmos {model} { return [string match *pfet* $model] }

# units of one row in x, with their taps and wells
proc lay_row {row} {
    global device unit_gap rows_units rows_taps rows_wells rows_height
    set kind [dict get $row kind]
    set x 0.0
    set units {}
    set taps {}
    set wells {}
    set height 0.0
    foreach region [dict get $row regions] {
        lassign $region rail tokens
        set x0 $x
        set x [expr {$x + 1.2}]
        foreach token $tokens {
            if {$token eq "|"} { set x [expr {$x + 1.5}]; continue }
            set dummy [string match d:* $token]
            set name [string range $token [expr {$dummy ? 2 : 0}] end]
            # a unit's kind follows its model, so a resistor row may also hold a capacitor
            set model [dict get $device($name) model]
            if {[string match *res_* $model]} {
                set lengths [expr {$dummy ? 27 : [segments $name]}]
                foreach length $lengths {
                    lappend units [list res $name $length [expr {$x + 0.635}] $dummy $rail]
                    set x [expr {$x + 2.4}]
                    set height [expr {max($height, $length + 4.6)}]
                }
                set x [expr {$x + 1.0}]
                continue
            }
            if {[string match *cap_mim* $model]} {
                set w [dict get $device($name) w]
                set half [expr {$w / 2.0 + 0.93}]
                lappend units [list [expr {$kind eq "stack" ? "stack" : "cap"}] $name $w [expr {$x + $half}]]
                set x [expr {$x + 2 * $half + 2.0}]
                set height [expr {max($height, $w + 4.2)}]
                continue
            }
            lassign [unit_size $name] model w l
            set half [expr {$l / 2.0 + 0.29}]
            set cx [expr {$x + $half}]
            lappend units [list mos $name $model $w $l $cx $dummy $rail]
            set x [expr {$cx + $half + $unit_gap}]
            set height [expr {max($height, $w + 0.75)}]
        }
        set x [expr {$x + 0.5}]
        if {$kind ne "stack"} { lappend taps [list $rail $x0 $x] }
        if {$kind eq "p"} { lappend wells [list $x0 $x] }
        set x [expr {$x + 2.5}]
    }
    lappend rows_units $units
    lappend rows_taps $taps
    lappend rows_wells $wells
    lappend rows_height $height
}

# resistor segments of 27 um, the remainder in the last
proc segments {name} {
    global device
    set total [dict get $device($name) l]
    set count [expr {int(ceil($total / 27.0 - 1e-9))}]
    set list [lrepeat [expr {$count - 1}] 27]
    lappend list [expr {$total - 27 * ($count - 1)}]
    return $list
}

# terminals of one unit: {net x y direction layer}, y above the diffusion base
proc unit_terminals {unit} {
    global device
    set kind [lindex $unit 0]
    set result {}
    if {$kind eq "mos"} {
        lassign $unit - name model w l cx dummy rail
        set side [expr {$l / 2.0 + 0.145}]
        if {$dummy} {
            lappend result [list $rail [expr {$cx - $side}] 0.21 down m1]
        } else {
            lassign [dict get $device($name) nets] d g s
            set pad [expr {$w + ([is_pmos $model] ? 0.32 : 0.275)}]
            lappend result [list $s [expr {$cx - $side}] 0.21 down m1]
            lappend result [list $d [expr {$cx + $side}] 0.21 down m1]
            lappend result [list $g $cx $pad up gate]
        }
    } elseif {$kind eq "res"} {
        # segments alternate ends, the first starts at the bottom
        lassign $unit - name length cx dummy rail
        if {$dummy} { return [list [list $rail $cx 1.28 down m1]] }
        set index [lsearch -exact [res_order $name] $unit]
        set count [llength [segments $name]]
        lassign [dict get $device($name) nets] a b
        if {$index == 0} { lappend result [list $a $cx 1.28 down m1] }
        if {$index == $count - 1} {
            if {$count % 2} {
                lappend result [list $b $cx [expr {$length + 3.28}] up m1]
            } else {
                lappend result [list $b $cx 1.28 down m1]
            }
        }
    } elseif {$kind eq "cap"} {
        lassign $unit - name w cx
        lassign [dict get $device($name) nets] top bottom
        lappend result [list $top [expr {$cx - $w / 4.0}] 0.5 down m3]
        lappend result [list $bottom [expr {$cx + $w / 4.0}] 2.5 down m3]
    }
    return $result
}

proc res_order {name} {
    global rows_units
    set list {}
    foreach units $rows_units {
        foreach unit $units {
            lassign $unit kind unit_name - - dummy
            if {$kind eq "res" && $unit_name eq $name && !$dummy} { lappend list $unit }
        }
    }
    return $list
}

# drawing of one unit at its row's diffusion base
proc draw_unit {unit base} {
    global device
    set kind [lindex $unit 0]
    if {$kind eq "mos"} {
        lassign $unit - name model w l cx dummy rail
        set shift [expr {[is_pmos $model] ? 0.18 : 0.155}]
        set cell [cell_for $model w $w l $l nf 1 guard 0 topc 1 botc 0]
        place $cell $cx [expr {$base + $w / 2.0 + $shift}]
        set side [expr {$l / 2.0 + 0.145}]
        set pad [expr {$base + $w + ([is_pmos $model] ? 0.32 : 0.275)}]
        if {$dummy} {
            # gate, source and drain tied together in metal1
            rect metal1 [expr {$cx - $side - 0.115}] [expr {$base + $w - 0.2}] \
                [expr {$cx + $side + 0.115}] [expr {$pad + 0.115}]
        } else {
            rect metal1 [expr {$cx - 0.18}] [expr {$pad - 0.13}] [expr {$cx + 0.18}] [expr {$pad + 0.13}]
        }
    } elseif {$kind eq "res"} {
        lassign $unit - name length cx dummy
        set cell [cell_for sky130_fd_pr__res_high_po w 0.35 l $length guard 0]
        place $cell $cx [expr {$base + $length / 2.0 + 2.28}]
        if {$dummy} {
            rect metal1 [expr {$cx - 0.125}] [expr {$base + 1.0}] [expr {$cx + 0.125}] [expr {$base + $length + 3.5}]
            return
        }
        # series links between the heads of neighbouring segments
        set order [res_order $name]
        set index [lsearch -exact $order $unit]
        if {$index < [llength $order] - 1} {
            set next [lindex $order [expr {$index + 1}]]
            set nx [lindex $next 3]
            set nlength [lindex $next 2]
            if {$index % 2} {
                set y1 [expr {$base + 1.28 - 0.3}]
                set y2 [expr {$base + 1.28 + 0.3}]
            } else {
                set y1 [expr {$base + min($length, $nlength) + 3.28 - 0.3}]
                set y2 [expr {$base + max($length, $nlength) + 3.28 + 0.3}]
            }
            rect metal1 [expr {$cx - 0.125}] $y1 [expr {$nx + 0.125}] $y2
        }
    } else {
        lassign $unit - name w cx
        set cell [cell_for sky130_fd_pr__cap_mim_m3_1 w $w l $w]
        set cy [expr {$base + 3.5 + $w / 2.0 + 0.2}]
        place $cell $cx $cy
        if {$kind eq "stack"} {
            # a stacked unit joins the one below it plate to plate
            global previous_base
            set below [expr {$previous_base + 3.5 + $w / 2.0 + 0.2}]
            rect metal4 [expr {$cx - 3.0}] [expr {$below + $w / 2.0 - 1.0}] [expr {$cx + 3.0}] [expr {$cy - $w / 2.0 + 1.0}]
            rect metal3 [expr {$cx - $w / 2.0}] [expr {$below + $w / 2.0}] [expr {$cx + $w / 2.0}] [expr {$cy - $w / 2.0}]
            return
        }
        # both plates leave downwards, the top one in metal4 to a pad held 2 um off the bottom plate
        set xt [expr {$cx - $w / 4.0}]
        rect metal4 [expr {$xt - 0.5}] [expr {$base + 0.5}] [expr {$xt + 0.5}] [expr {$cy - $w / 2.0 + 0.5}]
        square via3 $xt [expr {$base + 0.9}] 0.4
        rect metal3 [expr {$xt - 0.3}] [expr {$base + 0.2}] [expr {$xt + 0.3}] [expr {$base + 1.4}]
        set xb [expr {$cx + $w / 4.0}]
        rect metal3 [expr {$xb - 0.5}] [expr {$base + 2.2}] [expr {$xb + 0.5}] [expr {$base + 3.6}]
    }
}

proc draw_taps {kind taps wells base height} {
    global tap_height diff_offset
    foreach tap $taps {
        lassign $tap rail x0 x1
        set diff [expr {$kind eq "p" ? "nsd" : "psd"}]
        set cont [expr {$kind eq "p" ? "nsc" : "psc"}]
        set yb [expr {$base - $diff_offset}]
        rect $diff $x0 $yb $x1 [expr {$yb + $tap_height}]
        rect $cont [expr {$x0 + 0.2}] [expr {$yb + 0.165}] [expr {$x1 - 0.2}] [expr {$yb + 0.335}]
        rect li [expr {$x0 + 0.1}] [expr {$yb + 0.165}] [expr {$x1 - 0.1}] [expr {$yb + 0.335}]
        rect mcon [expr {$x0 + 0.3}] [expr {$yb + 0.165}] [expr {$x1 - 0.3}] [expr {$yb + 0.335}]
        rect metal1 [expr {$x0 + 0.2}] [expr {$yb + 0.105}] [expr {$x1 - 0.2}] [expr {$yb + 0.395}]
    }
    foreach well $wells {
        lassign $well x0 x1
        rect nwell [expr {$x0 - 0.3}] [expr {$base - $diff_offset - 0.3}] \
            [expr {$x1 + 0.3}] [expr {$base + $height + 0.2}]
    }
}

proc repeat {count args} {
    set list {}
    for {set i 0} {$i < $count} {incr i} { lappend list {*}$args }
    return $list
}

proc mirror {list} { return [concat $list [lreverse $list]] }

read_schematic $root/spice/error_amp.spice

# floorplan, bottom row first
# the 2/10 um units: each column holds one side of a pair above and the other below,
# and the second half of the columns stands over the first with its rows swapped
set units_top {xboa xloada xbob xloadb xboa xloada xbob xloadb xn1a xloada xrfd xloadb xbob xloada xboa xloadb xbob xloada xboa}
set units_bottom {}
foreach name $units_top {
    lappend units_bottom [string map {xboa xbob xbob xboa xloada xloadb xloadb xloada xn1a xn1b xrfd xrfm} $name]
}

proc nrow {tokens} { return [dict create kind n regions [list [list vss $tokens]]] }
proc prow {args} { return [dict create kind p regions $args] }

# stage two, FF3 and the C_F path take the rows under the Miller capacitor, so that out, n3 and cfn
# stay within a few channels, and C_F shares the top resistor row with r2 and r3
set rows [list \
    [dict create kind res regions [list [list vss {d:xripres xripres xhrs d:xhrs}]]] \
    [nrow [concat d:xripcap [repeat 4 xripcap] d:xripcap | xripsink xlhn]] \
    [nrow [concat d:xripcap [repeat 4 xripcap] d:xripcap]] \
    [nrow [concat d:xloada [lrange $units_bottom 0 9] d:xloada]] \
    [nrow [concat d:xloada [lrange $units_top 0 9] d:xloada]] \
    [nrow [concat d:xloada [lrange $units_top 10 end] d:xloada]] \
    [nrow [concat d:xloada [lrange $units_bottom 10 end] d:xloada]] \
    [nrow [concat xcali xs1n xs2n xs3a xlhk xlon xhna xgaz xgbz xhs5 xphe xsmn \
        | xgan xgan xgbn xgbn | d:xcna xcna xcnb d:xcna | xhds | d:xnbd xnbd xb3d xphs xhdm xhdd xhm2 d:xnbd \
        | d:xm2off [repeat 4 xm2off] xhoff xhoff xhen d:xm2off]] \
    [dict create kind res regions [list [list vss {d:xhr2 xhr2 xrs xrcas d:xrcas}]]] \
    [prow [list vin [concat d:xtail3 xtail3 xtail1 xtail3 xtailf xripdiode xripsrc xtail3 xtail1 xtail3 d:xtail3 \
        | d:xbias xbias xnbs xb3s xhpd xhpu d:xbias | d:xhpm [repeat 8 xhpm] d:xhpm | d:xnss xnss xnss d:xnss]]] \
    [prow [list vin [concat d:xn1d [repeat 2 xn1d xn1o xn1o xn1d] d:xn1d]]] \
    [prow [list vin [concat d:xn1d [repeat 2 xn1o xn1d xn1d xn1o] d:xn1d]]] \
    [prow \
        [list vin [concat d:xhm3 xhm3 xhm4 xhm4 xhm3 d:xhm3]] \
        [list tail1 [concat d:xinfb [repeat 2 xinfb xinref xinss xinss xinref xinfb] d:xinfb]]] \
    [prow \
        [list vin [concat xcalp xs1p xs2p xhno xhpus xhgu xheu xsmp xlhc xlop \
            | xgap xgap xgbp xgbp | d:xhpc [repeat 4 xhpc] d:xhpc | xlhp]] \
        [list gh {xhfol}]] \
    [prow [list vin [concat d:xf3fb [repeat 2 xf3fb xf3ref xf3ss xf3ss xf3ref xf3fb] d:xf3fb]]] \
    [nrow [concat d:xf3da [mirror {xf3copy xf3db xf3da xf3copy xf3db xf3da xf3sink xf3sink xf3sink xf3sink}] d:xf3da]] \
    [nrow [concat d:xffd xffd xffpull xm2 d:xffd | xs3b xs3c xsfn xskn xripcas \
        | d:xm5 [mirror {xhm5 xnsd xhm5 xnsd xm5 xm5 xm5 xm5}] d:xm5]] \
    [prow \
        [list tailf {d:xffb xffb xfref xfss xfss xfref xffb d:xffb}] \
        [list vin [concat xsfh xsfp xskp | d:xm3 [mirror {xm3 xm3 xm4 xm4}] d:xm3 \
            | d:xf3pd [mirror {xf3pd xf3src xf3pd xf3src xf3src xf3src}] d:xf3pd]]] \
    [dict create kind res regions [list [list vss {xcf xr3 xr2 d:xr2}]]] \
    [dict create kind cap regions [list [list vss {xcm1 xcm2 xcm3 xcm4 xck}]]] \
    [dict create kind stack regions [list [list vss {xcm5 xcm6 xcm7 xcm8}]]]]

set ports {vin vss ref ss fb vout out ibias trimp trimn cal ramp lim en}

# the integrator, stage two and FF3 source mirror nodes keep an empty track or column on each side
set quiet {n1 out cmn p3}

load error_amp

# units in x, terminals per row
set rows_units {}
set rows_taps {}
set rows_wells {}
set rows_height {}
foreach row $rows { lay_row $row }

set rows_terms {}
foreach units $rows_units taps $rows_taps {
    set terms {}
    foreach unit $units { lappend terms {*}[unit_terminals $unit] }
    foreach tap $taps {
        lappend terms [list [lindex $tap 0] [expr {[lindex $tap 1] + 0.5}] [expr {-$diff_offset + 0.25}] down m1]
    }
    lappend rows_terms $terms
}

# channels: below row r, the gates of row r-1 then the diffusions of row r
proc group_nets {terms direction} {
    set nets {}
    foreach term [lsort -real -index 1 $terms] {
        lassign $term net x y dir
        if {$dir eq $direction && [lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    return $nets
}

# quiet nets take the tracks next to their own row, which keeps their stubs short
proc quiet_first {nets} {
    global quiet
    set near {}
    set far {}
    foreach net $nets {
        if {$net in $quiet} { lappend near $net } else { lappend far $net }
    }
    return [concat $near $far]
}

set count [llength $rows]
set y 0.0
set bases {}
for {set r 0} {$r <= $count} {incr r} {
    set lower [expr {$r > 0 ? [quiet_first [group_nets [lindex $rows_terms [expr {$r - 1}]] up]] : {}}]
    set upper [expr {$r < $count ? [lreverse [quiet_first [lreverse [group_nets [lindex $rows_terms $r] down]]]] : {}}]
    set track_y [expr {$y + 0.8}]
    foreach direction {up down} nets [list $lower $upper] {
        foreach net $nets {
            if {$net in $quiet} { set track_y [expr {$track_y + $track_pitch}] }
            set track($direction,$r,$net) $track_y
            set track_y [expr {$track_y + $track_pitch}]
            if {$net in $quiet} { set track_y [expr {$track_y + $track_pitch}] }
        }
    }
    set y [expr {max($track_y + 0.4, $y + 2.0)}]
    if {$r < $count} {
        set base [expr {$y + $diff_offset}]
        lappend bases $base
        set y [expr {$base + [lindex $rows_height $r] + 0.3}]
    }
}
set top $y

# devices, taps and wells
for {set r 0} {$r < $count} {incr r} {
    set base [lindex $bases $r]
    foreach unit [lindex $rows_units $r] { draw_unit $unit $base }
    set previous_base $base
    draw_taps [dict get [lindex $rows $r] kind] [lindex $rows_taps $r] [lindex $rows_wells $r] $base [lindex $rows_height $r]
}

# stubs from each terminal to its track
set spans {}
for {set r 0} {$r < $count} {incr r} {
    set base [lindex $bases $r]
    foreach term [lindex $rows_terms $r] {
        lassign $term net x y dir layer
        set y [expr {$base + $y}]
        set channel [expr {$dir eq "up" ? $r + 1 : $r}]
        set key $dir,$channel,$net
        set ty $track($key)
        switch $layer {
            m1 {
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                square via1 $x $y 0.26
            }
            gate { square via1 $x $y 0.26 }
            m3 { square via2 $x $y 0.28 }
        }
        set end [expr {$layer eq "m3" ? 0.24 : 0.16}]
        if {$ty < $y} {
            rect metal2 [expr {$x - $stub_width / 2}] [expr {$ty - 0.24}] [expr {$x + $stub_width / 2}] [expr {$y + $end}]
        } else {
            rect metal2 [expr {$x - $stub_width / 2}] [expr {$y - $end}] [expr {$x + $stub_width / 2}] [expr {$ty + 0.24}]
        }
        square via2 $x $ty 0.28
        dict lappend spans $key $x
    }
}

# nets on more than one track, and the ports, get a metal4 spine over the rows
# a spine stands at the mean of its net's stubs, or at the nearest free column beside it
set spine_nets $ports
foreach key [dict keys $spans] {
    lassign [split $key ,] dir channel net
    lappend track_keys($net) $key
    lappend net_x($net) {*}[dict get $spans $key]
    lappend net_y($net) $track($key)
    if {[llength $track_keys($net)] > 1 && $net ni $spine_nets} { lappend spine_nets $net }
}

# spines keep clear of the capacitors' metal4 plates
set columns {}
for {set r 0} {$r < $count} {incr r} {
    set base [lindex $bases $r]
    foreach unit [lindex $rows_units $r] {
        lassign $unit kind name w cx
        if {$kind ni {cap stack}} continue
        set cy [expr {$base + 3.5 + $w / 2.0 + 0.2}]
        lappend columns [list $cx [expr {$w + 2.0}] $base [expr {$cy + $w / 2.0 + 0.2}] [lindex [dict get $device($name) nets] 0]]
    }
}
foreach net $spine_nets {
    set width [expr {$net in {vss vin} ? 1.2 : 0.6}]
    set y1 [expr {[tcl::mathfunc::min {*}$net_y($net)] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$net_y($net)] + 0.5}]
    if {$net in $ports} { set y1 [expr {min($y1, $y2 - 3.0)}] }
    set total 0.0
    foreach x $net_x($net) { set total [expr {$total + $x}] }
    set mean [expr {round($total / [llength $net_x($net)])}]
    for {set step 0} {$step < 60} {incr step} {
        set x [expr {$mean + ($step % 2 ? -1 : 1) * (($step + 1) / 2)}]
        set free 1
        foreach column $columns {
            lassign $column cx cw cy1 cy2
            set clearance [expr {$net in $quiet || [lindex $column 4] in $quiet ? 2.0 : 0.4}]
            if {abs($x - $cx) < ($width + $cw) / 2 + $clearance && $y1 < $cy2 + 0.4 && $cy1 < $y2 + 0.4} { set free 0 }
        }
        if {$free} break
    }
    if {!$free} { error "no free column for the spine of $net" }
    lappend columns [list $x $width $y1 $y2 $net]
    set spine($net) [list $x $width $y1 $y2]
}

dict for {key xs} $spans {
    lassign [split $key ,] dir channel net
    set ty $track($key)
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {[info exists spine($net)]} {
        set x [lindex $spine($net) 0]
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
        square via3 $x $ty 0.32
    }
    rect metal3 [expr {$x1 - 0.3}] [expr {$ty - $track_width / 2}] [expr {$x2 + 0.3}] [expr {$ty + $track_width / 2}]
}

foreach net $spine_nets {
    lassign $spine($net) x width y1 y2
    rect metal4 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# ports on the spines' upper ends
set index 0
foreach net $ports {
    lassign $spine($net) x width y1 y2
    box values [at [expr {$x - $width / 2}]] [at [expr {$y2 - 1.0}]] [at [expr {$x + $width / 2}]] [at $y2]
    label $net c metal4
    port make [incr index]
}

file mkdir $root/build/gds
gds write $root/build/gds/error_amp.gds
quit -noprompt
