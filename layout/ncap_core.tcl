# ----------------------------------------------------------------------
# ncap_core.tcl  Magic layout of the negative-capacitance core
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- sizes
# The pair, cascode and tail are each drawn as two halves (ABBA rows).
set pair      {w 80   l 0.25 nf 16}
set cascode   {w 480  l 1    nf 32}
set tail      {w 480  l 1    nf 32}
set refresh_n {w 1    l 0.15 nf 1}
set refresh_p {w 2    l 0.15 nf 1}
set switches  {
    {w 2  l 0.15 nf 1}
    {w 4  l 0.15 nf 1}
    {w 8  l 0.15 nf 2}
    {w 16 l 0.15 nf 4}
}
set coupling  {w 13.1 l 13.1}
set unit      {w 4.85 l 4.85}

# array sites by weight, top row first; -1 is the dummy
set sites {
    {2  3  3  2}
    {3  0  1  3}
    {3  1 -1  3}
    {2  3  3  2}
}
# array row beside the switches of each weight
set switch_row {1 2 0 3}

# ---------------------------------------------------------------- rules
set gap          0.5
set strap_pitch  0.56
set track_pitch  0.7
set bus_pitch    1.0
set bus_width    0.4
set column_gap   1.3
set gate_gap     1.6
set finger_count 2
set finger_pitch 5.0
set finger_width 0.4
# Magic wants 1.34 um from a capm to any m3 edge but its own plate's, so
# plates are left only through the generator's m4 strip or by m4.
set zone         1.45
set plate_clear  1.8

# pairs whose wiring is drawn mirrored about x = 0
set partners {gp gn  gn gp  outp outn  outn outp  sp sn  sn sp  tp tn  tn tp  vss vss:r  vss:r vss}

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "ncap_core.gds"}]

# ---------------------------------------------------------------- drawing
source [file join [file dirname [info script]] common.tcl]

# labels go between the two lowest vias of a wire, off any contact
proc between {ys} {
    set ys [lsort -real -unique $ys]
    if {[llength $ys] < 2} { return [lindex $ys 0] }
    return [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
}

proc between_taps {net} {
    global taps
    return [between [dict get $taps $net]]
}

# span of a wire together with its mirror image about x = 0
proc mirrored {xs} {
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    return [list [expr {min($x0, -$x1)}] [expr {max($x1, -$x0)}]]
}

# places of a net's partner in a dict of places, if it has one
proc partner_xs {places net} {
    global partners
    if {![dict exists $partners $net]} { return {} }
    set other [dict get $partners $net]
    if {![dict exists $places $other]} { return {} }
    return [dict get $places $other]
}

# ---------------------------------------------------------------- devices
set devices [dict create]

# Every call needs a fresh instance name: gencell redraws an existing
# instance of the same name in place, which would change a placed device.
# gencell also names a cell by a short hash of its parameters, and draws a
# second device into the first one's cell when two hashes collide.
set scratch 0
set drawn [dict create]
proc generate {kind params} {
    global scratch drawn
    incr scratch
    box values 0 0 0 0
    magic::gencell sky130::$kind scratch$scratch {*}$params m 1 full_metal 1
    select cell scratch$scratch
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    set bbox [select bbox]
    delete
    select clear
    if {[dict exists $drawn $def]} { error "$kind $params: cell $def already holds [dict get $drawn $def]" }
    dict set drawn $def "$kind $params"
    return [list $def [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
                      [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
}

# A MOS record: def, w, l, nf, finger width, finger pitch, half width, half height.
# The generator takes w per finger, and stretches the finger pitch of a
# multi-finger device as if l were at least 0.19 um.
proc mos {kind w l nf guard} {
    global devices
    set key "$kind $w $l $nf $guard"
    if {[dict exists $devices $key]} { return [dict get $devices $key] }
    set wf [expr {double($w) / $nf}]
    lassign [generate $kind [list w $wf l $l nf $nf guard $guard]] def width height
    set pitch [expr {($nf > 1 ? max($l, 0.19) : $l) + 0.29}]
    set record [dict create def $def w $w l $l nf $nf wf $wf \
        dx $pitch hw [expr {$width / 2.0}] hh [expr {$height / 2.0}]]
    dict set devices $key $record
    return $record
}

proc mim {w l} {
    global devices
    set key "mim $w $l"
    if {[dict exists $devices $key]} { return [dict get $devices $key] }
    lassign [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny 1]] def width height
    # top plate centre and the generator's bottom-plate m4 strip, from the cell centre
    set record [dict create def $def w $w l $l hw [expr {$width / 2.0}] hh [expr {$height / 2.0}] \
        top_x [expr {-$width / 2.0 + 0.2 + $w / 2.0}] top_hw [expr {$w / 2.0 - 0.195}] \
        top_hh [expr {$l / 2.0 - 0.195}] bottom_x [expr {$width / 2.0 - 0.26}]]
    dict set devices $key $record
    return $record
}

proc place {record name x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell [dict get $record def] h child 0 0 parent [u $x] [u $y]
    } else {
        getcell [dict get $record def] child 0 0 parent [u $x] [u $y]
    }
    identify $name
    select clear
}

proc stripes {record x} {
    set nf [dict get $record nf]
    set dx [dict get $record dx]
    set list {}
    for {set i 0} {$i <= $nf} {incr i} { lappend list [expr {$x + ($i - $nf / 2.0) * $dx}] }
    return $list
}

proc bar_y {record y side} {
    return [expr {$y + $side * ([dict get $record wf] / 2.0 + 0.275)}]
}

# Gate contacts alternate top and bottom below 0.26 um, so both bars are drawn.
proc bars {record x y} {
    set nf [dict get $record nf]
    set dx [dict get $record dx]
    set reach [expr {max(($nf - 1) / 2.0 * $dx + 0.145, 0.2)}]
    set x0 [expr {$x - $reach}]
    set x1 [expr {$x + $reach}]
    foreach side {1 -1} {
        set yb [bar_y $record $y $side]
        rect metal1 $x0 [expr {$yb - 0.115}] $x1 [expr {$yb + 0.115}]
    }
}

proc split_gate {record} {
    return [expr {[dict get $record l] < 0.26 && [dict get $record nf] > 1}]
}

# ---------------------------------------------------------------- buses
set bus_x [dict create]
set taps [dict create]

proc tap {net y {via via2}} {
    global taps bus_x
    dict lappend taps $net $y
    set x [dict get $bus_x $net]
    if {$via eq "via3"} { cut via3 $x $y } else { cut via2 $x $y }
}

# which: both, left or right
proc strap_to {net y x {which both}} {
    global bus_x taps
    foreach key [list $net ${net}:r] {
        if {![dict exists $bus_x $key]} { continue }
        set xb [dict get $bus_x $key]
        if {($which eq "left" && $xb > 0) || ($which eq "right" && $xb < 0)} { continue }
        hwire metal2 $y $x $xb
        dict lappend taps $key $y
        cut via2 $xb $y
    }
}

# ---------------------------------------------------------------- start
load ncap_core
snap internal

# ---------------------------------------------------------------- rows
# A half takes nf / 2 fingers, or all nf fingers at half width when nf is odd.
proc half_of {kind params} {
    set nf [dict get $params nf]
    set fingers [expr {$nf % 2 ? $nf : $nf / 2}]
    return [mos $kind [expr {[dict get $params w] / 2.0}] [dict get $params l] $fingers 0]
}

set pair_half    [half_of sky130_fd_pr__nfet_01v8_lvt $pair]
set cascode_half [half_of sky130_fd_pr__nfet_01v8 $cascode]
set tail_half    [half_of sky130_fd_pr__nfet_01v8 $tail]

proc dummy_of {kind record} {
    return [mos $kind [dict get $record wf] [dict get $record l] 1 0]
}

proc row_width {half dummy} {
    global gap
    return [expr {4 * 2 * [dict get $half hw] + 2 * 2 * [dict get $dummy hw] + 5 * $gap}]
}

set pair_dummy    [dummy_of sky130_fd_pr__nfet_01v8_lvt $pair_half]
set cascode_dummy [dummy_of sky130_fd_pr__nfet_01v8 $cascode_half]
set tail_dummy    [dummy_of sky130_fd_pr__nfet_01v8 $tail_half]

set rows_half 0
foreach {half dummy} [list $pair_half $pair_dummy $cascode_half $cascode_dummy $tail_half $tail_dummy] {
    set rows_half [expr {max($rows_half, [row_width $half $dummy] / 2.0 + 1.0)}]
}

# ---------------------------------------------------------------- array plan
set unit_cell [mim [dict get $unit w] [dict get $unit l]]
set plate_w [expr {2 * [dict get $unit_cell hw]}]
set plate_h [expr {2 * [dict get $unit_cell hh]}]
set column_pitch [expr {$plate_w + $column_gap}]

# Every row has one track per weight above it for the top plates and one
# below it for the bottom plates, in the same order, with the dummy last.
proc row_tracks {row} {
    set weights [lsort -integer -unique [lsearch -all -inline -not $row -1]]
    if {[lsearch $row -1] >= 0} { lappend weights -1 }
    return $weights
}

set tracks 0
foreach row $sites {
    set tracks [expr {max($tracks, [llength [row_tracks $row]])}]
}
set channel [expr {2 * ($zone + $track_pitch * $tracks) + $gate_gap}]
set row_pitch [expr {$plate_h + $channel}]

set array_left [expr {-2 * $column_pitch + $column_gap / 2.0}]
set array_right [expr {-$array_left}]
proc collector_x {side weight} {
    global array_right
    return [expr {$side * ($array_right + 1.6 + 0.8 * $weight)}]
}

set switch_cells {}
set switch_half 0
foreach params $switches {
    set record [mos sky130_fd_pr__nfet_01v8_lvt [dict get $params w] [dict get $params l] [dict get $params nf] 1]
    lappend switch_cells $record
    set switch_half [expr {max($switch_half, [dict get $record hw])}]
}
set switch_x [expr {[collector_x 1 3] + 1.2 + $switch_half}]

# ---------------------------------------------------------------- bus columns
set side_base [expr {max($rows_half + 0.5, $switch_x + $switch_half + 1.6)}]
set k 0
foreach net {gp outp tp sp vss} {
    dict set bus_x $net [expr {-($side_base + $bus_pitch * $k)}]
    incr k
}
set k 0
foreach net {gn outn tn sn vss:r} {
    dict set bus_x $net [expr {$side_base + $bus_pitch * $k}]
    incr k
}

# ---------------------------------------------------------------- array
set edge_channel [expr {$zone + $track_pitch * $tracks + $gate_gap / 2.0 + 0.5}]
set array_bottom 0.0
proc row_y {r} {
    global array_bottom edge_channel plate_h row_pitch
    return [expr {$array_bottom + $edge_channel + $plate_h / 2.0 + (3 - $r) * $row_pitch}]
}
# array switch gates run between the track groups below their row
proc gate_track_y {r} {
    global plate_h zone track_pitch tracks gate_gap
    return [expr {[row_y $r] - $plate_h / 2.0 - $zone - $track_pitch * $tracks - $gate_gap / 2.0}]
}
set array_top [expr {[row_y 0] + $plate_h / 2.0 + $edge_channel}]

# The bottom plate faces the substrate and the top plate does not. Two m2
# fingers hung from the top plate under the edges of each unit give it a
# like share; their width and pitch balance the plates in extraction.
proc fingers {xc yc xs} {
    global plate_h zone finger_count finger_pitch finger_width
    set y_top [expr {$yc + $plate_h / 2.0 + $zone}]
    set y_end [expr {$yc - $plate_h / 2.0}]
    set span [expr {($finger_count - 1) / 2.0 * $finger_pitch}]
    hwire metal2 $y_top [expr {$xc - $span}] [expr {$xc + $span}] $finger_width
    for {set i 0} {$i < $finger_count} {incr i} {
        vwire metal2 [expr {$xc + ($i - ($finger_count - 1) / 2.0) * $finger_pitch}] $y_top $y_end $finger_width
    }
    cut via2 $xs $y_top
}

# plate leads: m4 off the plate, then an m3 jog under the nearer tracks
set top_x [dict get $unit_cell top_x]
set bottom_x [dict get $unit_cell bottom_x]
set top_leads [dict create]
set bottom_leads [dict create]
for {set r 0} {$r < 4} {incr r} {
    set yc [row_y $r]
    set row [lindex $sites $r]
    set order [row_tracks $row]
    for {set c 0} {$c < 4} {incr c} {
        set weight [lindex $row $c]
        set xc [expr {($c - 1.5) * $column_pitch}]
        place $unit_cell unit_${r}_${c} $xc $yc
        set index [lsearch $order $weight]

        set xs [expr {$xc + $top_x}]
        set ya [expr {$yc + $plate_h / 2.0 + $zone}]
        set yt [expr {$ya + $track_pitch * ($index + 1)}]
        vwire metal4 $xs [expr {$yc + [dict get $unit_cell top_hh] - 0.3}] $ya
        cut via3 $xs $ya
        vwire metal3 $xs $ya $yt
        cut via3 $xs $yt
        dict lappend top_leads "$r $weight" $xs

        set xb [expr {$xc + $bottom_x}]
        set ya [expr {$yc - $plate_h / 2.0 - $zone}]
        set yt [expr {$ya - $track_pitch * ($index + 1)}]
        vwire metal4 $xb [expr {$yc - $plate_h / 2.0 + 0.3}] $ya
        cut via3 $xb $ya
        vwire metal3 $xb $ya $yt
        cut via3 $xb $yt
        dict lappend bottom_leads "$r $weight" $xb

        fingers $xc $yc $xs
    }
}

# Top-plate tracks run left and bottom-plate tracks right. Each reaches
# as far as its partner's mirror image, so both carry the same length.
set collector_span [dict create]
for {set r 0} {$r < 4} {incr r} {
    set yc [row_y $r]
    set order [row_tracks [lindex $sites $r]]
    foreach weight $order {
        set index [lsearch $order $weight]
        set y_top [expr {$yc + $plate_h / 2.0 + $zone + $track_pitch * ($index + 1)}]
        set y_bottom [expr {$yc - $plate_h / 2.0 - $zone - $track_pitch * ($index + 1)}]
        set reach [lindex [mirrored [concat [dict get $top_leads "$r $weight"] \
            [dict get $bottom_leads "$r $weight"]]] 1]
        if {$weight < 0} {
            # dummy plates to vss on both sides
            hwire metal4 $y_top $reach [dict get $bus_x vss] 0.4
            tap vss $y_top via3
            hwire metal4 $y_bottom [expr {-$reach}] [dict get $bus_x vss:r] 0.4
            tap vss:r $y_bottom via3
            continue
        }
        foreach side {-1 1} y [list $y_top $y_bottom] {
            set xk [collector_x $side $weight]
            hwire metal4 $y [expr {-$side * $reach}] $xk 0.4
            cut via3 $xk $y
            dict lappend collector_span "$side $weight" $y
        }
    }
}

# ---------------------------------------------------------------- array switches
# Each weight's switches sit beside an array row, so their collector vias
# land where no track passes.
for {set k 0} {$k < 4} {incr k} {
    set record [lindex $switch_cells $k]
    set r [lindex $switch_row $k]
    set y [row_y $r]
    set ring_dx [expr {[dict get $record hw] - 0.265}]
    set y_plate [expr {$y + 0.28}]
    set y_source [expr {$y - 0.28}]
    foreach side {-1 1} {
        set x [expr {$side * $switch_x}]
        set net [expr {$side < 0 ? "sp" : "sn"}]
        place $record switch_${k}_[expr {$side < 0 ? "p" : "n"}] $x $y
        bars $record $x $y

        # stripes: outer ones on the plate side
        set list [stripes $record $x]
        if {$side > 0} { set list [lreverse $list] }
        set plate_xs {}
        set source_xs {}
        set i 0
        foreach xs $list {
            if {$i % 2 == 0} {
                cut via1 $xs $y_plate
                lappend plate_xs $xs
            } else {
                cut via1 $xs $y_source
                lappend source_xs $xs
            }
            incr i
        }

        # plate strap to its collector
        set xk [collector_x $side $k]
        hwire metal2 $y_plate [lindex $plate_xs 0] $xk
        cut via2 $xk $y_plate
        dict lappend collector_span "$side $k" $y_plate

        # source strap to the sp or sn bus
        hwire metal2 $y_source [tcl::mathfunc::min {*}$source_xs] [tcl::mathfunc::max {*}$source_xs]
        set far [expr {$side < 0 ? [tcl::mathfunc::min {*}$source_xs] : [tcl::mathfunc::max {*}$source_xs]}]
        strap_to $net $y_source $far

        # guard ring to vss on the outer side
        set xr [expr {$x + $side * $ring_dx}]
        tie $xr $y_plate
        strap_to vss $y_plate $xr [expr {$side < 0 ? "left" : "right"}]

        # gate down in m3 to its track, off the plates
        set bottom [bar_y $record $y -1]
        set end $bottom
        cut via1 $x $bottom
        cut via2 $x $bottom
        if {[split_gate $record]} {
            set end [bar_y $record $y 1]
            cut via1 $x $end
            cut via2 $x $end
        }
        set yg [gate_track_y $r]
        vwire metal3 $x $yg $end
        cut via2 $x $yg
    }
    hwire metal2 $yg [expr {-$switch_x}] $switch_x
    set switch_gate_y($k) $yg
}

# collectors, each as long as its partner
dict for {key ys} $collector_span {
    lassign $key side weight
    set ys [concat $ys [dict get $collector_span "[expr {-$side}] $weight"]]
    vwire metal3 [collector_x $side $weight] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# ---------------------------------------------------------------- ABBA rows
# instances left to right: dummy, A, B, B, A, dummy
set gate_tracks [dict create]
proc abba {name y half dummy gates sources drains} {
    global gap strap_pitch track_pitch bus_x gate_tracks gate_label_x
    set hw [dict get $half hw]
    set dw [dict get $dummy hw]
    set wf [dict get $half wf]
    set width [row_width $half $dummy]
    set x [expr {-$width / 2.0}]
    set cells {}
    foreach role {D A B B A D} {
        set record [expr {$role eq "D" ? $dummy : $half}]
        set h [dict get $record hw]
        lappend cells [list $role [expr {$x + $h}] $record]
        set x [expr {$x + 2 * $h + $gap}]
    }

    # Straps, one per net over the fingers: the A nets below vss and the
    # B nets above it in mirror order, drains outermost. A pair whose
    # straps sit at unequal distances from the row centre extracts
    # several fF apart to ground.
    set below {}
    foreach net [list [lindex $drains 0] [lindex $sources 0]] {
        if {$net ne "vss"} { lappend below $net }
    }
    set above {}
    foreach net [list [lindex $sources 1] [lindex $drains 1]] {
        if {$net ne "vss"} { lappend above $net }
    }
    set nets [concat $below vss $above]
    set count [llength $nets]
    set pitch $strap_pitch
    if {($count - 1) * $pitch + 0.5 > $wf} { error "$name: fingers of $wf um are too short for $count straps" }
    set strap_y [dict create]
    set k 0
    foreach net $nets {
        dict set strap_y $net [expr {$y + ($k - ($count - 1) / 2.0) * $pitch}]
        incr k
    }

    set gate_nets [lsort -unique $gates]
    set gate_xs [dict create]
    set via_xs [dict create]
    set n 0
    foreach cell $cells {
        lassign $cell role xc record
        place $record ${name}_$n $xc $y
        bars $record $xc $y
        set i 0
        foreach xs [stripes $record $xc] {
            if {$role eq "D"} {
                set net vss
            } else {
                set side [expr {$role eq "A" ? 0 : 1}]
                set net [lindex [expr {$i % 2 ? $drains : $sources}] $side]
            }
            cut via1 $xs [dict get $strap_y $net]
            dict lappend via_xs $net $xs
            incr i
        }
        if {$role eq "D"} {
            # dummy gate shorted to its stripes
            set xl [expr {[lindex [stripes $record $xc] 0] - 0.115}]
            set xr [expr {[lindex [stripes $record $xc] end] + 0.115}]
            foreach side {1 -1} {
                set yb [bar_y $record $y $side]
                rect metal1 $xl [expr {$y + $side * ($wf / 2.0 - 0.2)}] $xr [expr {$yb + $side * 0.115}]
            }
        } else {
            set gate [lindex $gates [expr {$role eq "A" ? 0 : 1}]]
            dict lappend gate_xs $gate $xc
        }
        incr n
    }

    # An inner (B) strap spans the whole row like the outer (A) one, so
    # that the two halves of a pair see the same wiring.
    dict for {net xs} $via_xs {
        set ys [dict get $strap_y $net]
        lassign [mirrored [concat $xs [partner_xs $via_xs $net]]] x0 x1
        hwire metal2 $ys $x0 $x1
        strap_to $net $ys [expr {[dict exists $bus_x $net] && [dict get $bus_x $net] > 0 ? $x1 : $x0}]
    }

    # Gate tracks above and below, one per gate net. With two gates, the
    # nearer track is the first gate's above and the second's below.
    set count [llength $gate_nets]
    set i 0
    foreach net $gate_nets {
        set xs [dict get $gate_xs $net]
        lassign [mirrored [concat $xs [partner_xs $gate_xs $net]]] x0 x1
        set gate_label_x($net) [tcl::mathfunc::min {*}[lmap x $xs {expr {abs($x)}}]]
        set ends {}
        foreach side {1 -1} {
            set k [expr {$side > 0 ? $i + 1 : $count - $i}]
            set yt [expr {[bar_y $half $y $side] + $side * $track_pitch * $k}]
            foreach xc $xs {
                vwire metal1 $xc [bar_y $half $y $side] $yt 0.26
                cut via1 $xc $yt
            }
            hwire metal2 $yt $x0 $x1
            if {[dict exists $bus_x $net]} {
                strap_to $net $yt [expr {[dict get $bus_x $net] > 0 ? $x1 : $x0}]
            }
            lappend ends $yt
            dict lappend gate_tracks $net $yt
        }
        if {![dict exists $bus_x $net]} {
            # a gate with no bus: both tracks joined on the axis
            foreach yt $ends { cut via2 0 $yt }
            vwire metal3 0 {*}$ends
        }
        incr i
    }

    # substrate ring, tied to vss where the vss strap crosses it
    set reach [expr {$wf / 2.0 + 0.275 + $track_pitch * [llength $gate_nets] + 0.6}]
    set x0 [expr {-$width / 2.0 - 0.6}]
    set x1 [expr {$width / 2.0 + 0.6}]
    box values [u $x0] [u [expr {$y - $reach}]] [u $x1] [u [expr {$y + $reach}]]
    sky130::subconn_guard_draw
    set yv [dict get $strap_y vss]
    tie $x0 $yv
    tie $x1 $yv
    return [expr {$reach + 0.1}]
}

proc row_reach {half gates} {
    global track_pitch
    return [expr {[dict get $half wf] / 2.0 + 0.275 + $track_pitch * [llength [lsort -unique $gates]] + 0.7}]
}

set y [expr {$array_top + 1.5 + [row_reach $tail_half {tailbias tailbias}]}]
abba tail $y $tail_half $tail_dummy {tailbias tailbias} {vss vss} {tp tn}
set y [expr {$y + [row_reach $tail_half {tailbias}] + 1.0 + [row_reach $cascode_half {tailcas}]}]
abba cascode $y $cascode_half $cascode_dummy {tailcas tailcas} {tp tn} {sp sn}
set y [expr {$y + [row_reach $cascode_half {tailcas}] + 1.0 + [row_reach $pair_half {gp gn}]}]
abba pair $y $pair_half $pair_dummy {gp gn} {sp sn} {outp outn}
set rows_top [expr {$y + [row_reach $pair_half {gp gn}]}]

# ---------------------------------------------------------------- coupling capacitors
# C1 (gp over outn) on the left, C2 its mirror image on the right. Each
# bottom plate crosses to the far output bus on two tracks that swap on
# the axis, so outp and outn each take the lower track for half the way.
set coupling_cell [mim [dict get $coupling w] [dict get $coupling l]]
set cross_low [expr {$rows_top + 0.8}]
set cross_high [expr {$cross_low + 0.7}]
set swap 0.7
set cy [expr {$cross_high + 2.0 + [dict get $coupling_cell hh]}]
set cx [expr {-[dict get $bus_x gp] - $plate_clear - [dict get $coupling_cell hw]}]
place $coupling_cell coupling_p [expr {-$cx}] $cy
place $coupling_cell coupling_n $cx $cy 1

foreach side {-1 1} gate {gp gn} {
    set xc [expr {$side * $cx}]
    set xt [expr {$xc - $side * [dict get $coupling_cell top_x]}]
    # top plate to the gate bus
    set edge [expr {$xt + $side * [dict get $coupling_cell top_hw]}]
    hwire metal4 $cy [expr {$edge - $side * 0.5}] [dict get $bus_x $gate] 0.6
    tap $gate $cy via3
    # bottom plate down to the lower track
    set xb [expr {$xc - $side * [dict get $coupling_cell bottom_x]}]
    vwire metal4 $xb [expr {$cy - [dict get $coupling_cell hh] + 0.3}] $cross_low
    cut via3 $xb $cross_low
    cut via2 $xb $cross_low
    rect metal3 [expr {$xb - 0.21}] [expr {$cross_low - 0.3}] [expr {$xb + 0.21}] [expr {$cross_low + 0.3}]
    set plate_x($side) $xb
}

# outp: right on the lower track, up in m2 on the axis, left on the upper
hwire metal2 $cross_low $plate_x(1) 0
vwire metal2 0 $cross_low $cross_high 0.36
strap_to outp $cross_high 0

# outn: left on the lower track, over the axis in m3, right on the upper
hwire metal2 $cross_low $plate_x(-1) [expr {-$swap}]
cut via2 [expr {-$swap}] $cross_low
hwire metal3 $cross_low [expr {-$swap}] $swap 0.42
vwire metal3 $swap $cross_low $cross_high 0.42
cut via2 $swap $cross_high
strap_to outn $cross_high $swap
set caps_top [expr {$cy + [dict get $coupling_cell hh]}]

# ---------------------------------------------------------------- refresh switches
set nref [mos sky130_fd_pr__nfet_01v8_lvt [dict get $refresh_n w] [dict get $refresh_n l] [dict get $refresh_n nf] 1]
set pref [mos sky130_fd_pr__pfet_01v8 [dict get $refresh_p w] [dict get $refresh_p l] [dict get $refresh_p nf] 1]
set yr [expr {$caps_top + 1.0 + max([dict get $nref hh], [dict get $pref hh])}]
set y_gate [expr {$yr + 0.26}]
set y_vgb [expr {$yr - 0.26}]
set xn [expr {-[dict get $bus_x gp] - 1.0 - [dict get $nref hw]}]
set xp [expr {$xn - [dict get $nref hw] - 0.8 - [dict get $pref hw]}]
set y_rfr [bar_y $nref $yr -1]
set y_rfrb [bar_y $pref $yr -1]
if {$y_rfr - $y_rfrb < 0.5} { set y_rfrb [expr {$y_rfr - 0.5}] }

foreach side {-1 1} gate {gp gn} {
    foreach record [list $nref $pref] x [list $xn $xp] name {n p} {
        set xc [expr {$side * $x}]
        place $record refresh_${name}_[expr {$side < 0 ? "p" : "n"}] $xc $yr
        bars $record $xc $yr
        set list [stripes $record $xc]
        if {$side > 0} { set list [lreverse $list] }
        set i 0
        foreach xs $list {
            cut via1 $xs [expr {$i % 2 ? $y_vgb : $y_gate}]
            if {$i % 2 == 0} { strap_to $gate $y_gate $xs }
            incr i
        }
        set yb [bar_y $record $yr -1]
        cut via1 $xc $yb
        set track [expr {$name eq "n" ? $y_rfr : $y_rfrb}]
        if {$track != $yb} {
            vwire metal1 $xc $yb $track 0.26
            cut via1 $xc $track
        }
    }
    # The PMOS n-well has its own tie and m2 stub above the gate track, and
    # reaches vgb through one short m2 jumper, so that the well can be moved
    # to another net by redrawing that jumper alone.
    set x_well [expr {$side * ($xp - [dict get $pref hw] + 0.265)}]
    set x_jumper [expr {$side * ($xp - [dict get $pref hw] - 0.6)}]
    set y_well [expr {$y_gate + 0.7}]
    tie $x_well $y_well
    hwire metal2 $y_well $x_well $x_jumper
    vwire metal2 $x_jumper $y_well $y_vgb 0.3

    # p-tap ring of the NMOS on vss
    set xr [expr {$side * ($xn + [dict get $nref hw] - 0.265)}]
    tie $xr $y_vgb
    strap_to vss $y_vgb $xr [expr {$side < 0 ? "left" : "right"}]
}
set first [expr {$xn - [dict get $nref dx] / 2.0}]
hwire metal2 $y_vgb [expr {-$first}] $first
hwire metal2 $y_rfr [expr {-$xn}] $xn
hwire metal2 $y_rfrb [expr {-$xp}] $xp

# ---------------------------------------------------------------- buses and ports
# each bus as long as its partner
dict for {net ys} $taps {
    if {[dict exists $partners $net] && [dict exists $taps [dict get $partners $net]]} {
        set ys [concat $ys [dict get $taps [dict get $partners $net]]]
    }
    vwire metal3 [dict get $bus_x $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $bus_width
}

label_port outp     metal3 [dict get $bus_x outp] [between_taps outp] 1
label_port outn     metal3 [dict get $bus_x outn] [between_taps outn] 2
label_port vgb      metal2 0 $y_vgb 3
label_port rfr      metal2 0 $y_rfr 4
label_port rfrb     metal2 0 $y_rfrb 5
for {set k 0} {$k < 4} {incr k} {
    label_port b$k metal2 0 $switch_gate_y($k) [expr {6 + $k}]
}
# tail gates on their upper tracks, off the vias
foreach net {tailbias tailcas} index {10 11} {
    label_port $net metal2 [expr {$gate_label_x($net) / 2.0}] [tcl::mathfunc::max {*}[dict get $gate_tracks $net]] $index
}
label_port vss      metal3 [dict get $bus_x vss] [between_taps vss] 12

# inner nets that benches probe
foreach net {gp gn sp sn tp tn} {
    box values [u [dict get $bus_x $net]] [u [between_taps $net]] [u [dict get $bus_x $net]] [u [between_taps $net]]
    label $net c metal3
}
dict for {key ys} $collector_span {
    lassign $key side weight
    set x [collector_x $side $weight]
    set y [between $ys]
    box values [u $x] [u $y] [u $x] [u $y]
    label [expr {$side < 0 ? "xp$weight" : "xn$weight"}] c metal3
}

# ---------------------------------------------------------------- write
select top cell
set bbox [select bbox]
puts [format "ncap_core: %.3f x %.3f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
select clear
gds write $out
quit -noprompt
