# ----------------------------------------------------------------------
# strongarm.tcl  Magic layout of the StrongARM comparator
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- sizes
# w is the width of one instance; the pair is drawn as two halves a device
set pair       {w 12   l 0.5  nf 4}
set neutral    {w 21   l 0.5  nf 7}
set tail       {w 4    l 0.15 nf 2}
set latch_n    {w 12   l 0.25 nf 2}
set latch_p    {w 8    l 0.15 nf 2}
set small_p    {w 1    l 0.15 nf 1}
set small_n    {w 1    l 0.15 nf 1}
set inverter_n {w 0.5  l 0.15 nf 1}

# ---------------------------------------------------------------- rules
set gap          0.6
set strap_pitch  0.56
set track_pitch  0.7
set narrow_pitch 1.2
set bus_pitch    1.0
set bus_width    0.4
set ring_margin  0.6
set row_gap      1.0
set well_gap     1.6

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "strongarm.gds"}]

# ---------------------------------------------------------------- drawing
source [file join [file dirname [info script]] common.tcl]

proc um {i} { return [expr {$i / 200.0}] }

proc label_net {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# ---------------------------------------------------------------- devices
# Every call needs a fresh instance name, and gencell must not find a cell
# of the same parameters drawn already (see ncap_core.tcl).
set scratch 0
set drawn [dict create]

# Bounds of one layer of a placed device, in um from its origin.
proc probe {layer} {
    box values [u -100] [u -100] [u 100] [u 100]
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    return [lmap value $bbox {um $value}]
}

# A MOS record: def, wf, l, nf, the device's extent from its origin
# (left right bottom top), the centre of its diffusion (diff_y), its
# gate contact rows (gate_low, gate_high), first stripe and stripe pitch.
# The pfet's gate contacts sit further out than the nfet's, and a device
# with one gate contact row is not centred on its diffusion, so all of
# these are read from the drawn cell.
proc mos {kind w l nf {params {}}} {
    global scratch drawn
    set wf [expr {double($w) / $nf}]
    incr scratch
    box values 0 0 0 0
    magic::gencell sky130::$kind scratch$scratch w $wf l $l nf $nf guard 0 m 1 full_metal 1 {*}$params
    select cell scratch$scratch
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    select clear
    if {[dict exists $drawn $def]} { error "$kind $w $l $nf: cell $def already holds [dict get $drawn $def]" }
    dict set drawn $def "$kind $w $l $nf"

    # probe a copy with its origin at 0 0
    box values 0 0 0 0
    getcell $def child 0 0 parent 0 0
    identify probe
    # select area sees paint only in an expanded instance
    expand
    select clear
    set type [expr {[string match *pfet* $kind] ? "p" : "n"}]
    lassign [probe ${type}diff] dl db dr dt
    lassign [probe ${type}dc] cl cb cr ct
    lassign [probe pc] gl gb gr gt
    select cell probe
    lassign [lmap value [select bbox] {um $value}] left bottom right top
    delete
    select clear

    return [dict create def $def kind $kind wf $wf l $l nf $nf \
        left $left right $right bottom $bottom top $top \
        diff_y [expr {($db + $dt) / 2.0}] diff_top $dt diff_bottom $db \
        gate_low [expr {$gb + 0.085}] gate_high [expr {$gt - 0.085}] \
        first [expr {$cl + 0.085}] dx [expr {($cr - $cl - 0.17) / $nf}]]
}

proc dummy_of {record} {
    return [mos [dict get $record kind] [dict get $record wf] [dict get $record l] 1]
}

proc half_width {record} {
    return [expr {max(-[dict get $record left], [dict get $record right])}]
}

# Devices are placed by the centre of their diffusion.
proc place {record name x y} {
    box values 0 0 0 0
    getcell [dict get $record def] child 0 0 parent [u $x] [u [expr {$y - [dict get $record diff_y]}]]
    identify $name
    select clear
}

proc stripes {record x} {
    set list {}
    for {set i 0} {$i <= [dict get $record nf]} {incr i} {
        lappend list [expr {$x + [dict get $record first] + $i * [dict get $record dx]}]
    }
    return $list
}

proc gate_y {record y side} {
    set key [expr {$side > 0 ? "gate_high" : "gate_low"}]
    return [expr {$y - [dict get $record diff_y] + [dict get $record $key]}]
}

# one m1 bar over the gate contacts on each side
proc bars {record x y {sides {1 -1}}} {
    set reach [expr {max(([dict get $record nf] - 1) / 2.0 * [dict get $record dx] + 0.145, 0.2)}]
    foreach side $sides {
        set yb [gate_y $record $y $side]
        rect metal1 [expr {$x - $reach}] [expr {$yb - 0.115}] [expr {$x + $reach}] [expr {$yb + 0.115}]
    }
}

# dummy gate shorted to its stripes
proc short_dummy {record x y} {
    set list [stripes $record $x]
    set xl [expr {[lindex $list 0] - 0.115}]
    set xr [expr {[lindex $list end] + 0.115}]
    set h [expr {[dict get $record wf] / 2.0}]
    foreach side {1 -1} {
        set yb [gate_y $record $y $side]
        rect metal1 $xl [expr {$y + $side * ($h - 0.05)}] $xr [expr {$yb + $side * 0.115}]
    }
}

# ---------------------------------------------------------------- nets
# Side nets come as left and right pairs, mirrored about x = 0. A
# generic name resolves to a net by side; a name ending in "~" is the
# other side's net, as at the cross-coupled gates.
set pairs {
    in  {inp  inn}
    x   {x1   x2}
    out {outa outb}
    i   {ia   ib}
    s   {sa   sb}
    q   {q    qb}
    n   {n1   n2}
}
proc net_of {generic side} {
    global pairs
    set other [string match *~ $generic]
    set name [string trimright $generic ~]
    if {![dict exists $pairs $name]} { return $name }
    if {$other} { set side [expr {-$side}] }
    return [lindex [dict get $pairs $name] [expr {$side < 0 ? 0 : 1}]]
}

# ---------------------------------------------------------------- buses
# m3 columns outside the rows, inner first; common nets have one each
# side. The input buses sit between the supplies, away from the clock.
set bus_order {x out i s q clk vdd in vss}
set common {clk vdd vss}
set bus_x [dict create]
set taps [dict create]

proc buses_for {net} {
    global common
    if {$net in $common} { return [list $net $net:r] }
    return [list $net]
}

proc tap {key y} {
    global bus_x taps
    set x [dict get $bus_x $key]
    cut via2 $x $y
    dict lappend taps $key $y
}

# An m2 run at y over xs out to the net's buses, with a via1 at each of
# via_xs. reach widens the run to keep the two sides of a pair alike.
proc run {net y xs {via_xs {}} {reach {}}} {
    global bus_x
    foreach x $via_xs { cut via1 $x $y }
    set ends [concat $xs $via_xs $reach]
    foreach key [buses_for $net] {
        if {[dict exists $bus_x $key]} {
            lappend ends [dict get $bus_x $key]
            tap $key $y
        }
    }
    hwire metal2 $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
}

# ---------------------------------------------------------------- start
load strongarm
snap internal

# ---------------------------------------------------------------- records
proc sized {kind spec {params {}}} {
    return [mos $kind [dict get $spec w] [dict get $spec l] [dict get $spec nf] $params]
}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set pair_half   [sized $nfet $pair]
set pair_dummy  [dummy_of $pair_half]
set neutral_dev [sized $nfet $neutral {topc 0}]
set tail_dev    [sized $nfet $tail]
set latch_ndev  [sized $nfet $latch_n]
set latch_pdev  [sized $pfet $latch_p]
# narrow devices have their gate contact below only, so their stripes
# can run up to the tracks above
set small_pdev    [sized $pfet $small_p {topc 0}]
set small_ndev    [sized $nfet $small_n {topc 0}]
set inverter_ndev [sized $nfet $inverter_n {topc 0}]

# ---------------------------------------------------------------- rows
# Wide rows carry one m2 strap for each net over their fingers and gate
# tracks above and below. Narrow rows run every stripe up in m1 to a
# track for its net, and every gate down to a track for its net.

# pair row, instances left to right: dummy, A, B, B, A, dummy
set pair_cells {}
set x [expr {-(4 * 2 * [half_width $pair_half] + 2 * 2 * [half_width $pair_dummy] + 5 * $gap) / 2.0}]
foreach role {D A B B A D} {
    set record [expr {$role eq "D" ? $pair_dummy : $pair_half}]
    set h [half_width $record]
    lappend pair_cells [list $role [expr {$x + $h}] $record]
    set x [expr {$x + 2 * $h + $gap}]
}
set pair_half_span [expr {-[lindex [lindex $pair_cells 0] 1] + [half_width $pair_dummy]}]

# neutraliser row: M19, M0, M20
set neutral_x [expr {[half_width $tail_dev] + $gap + [half_width $neutral_dev]}]
set neutral_half_span [expr {$neutral_x + [half_width $neutral_dev]}]

# latch rows
set latch_n_x [expr {[half_width $latch_ndev] + $gap / 2.0}]
set latch_p_x [expr {[half_width $latch_pdev] + $gap / 2.0}]

# narrow rows, centre outwards: left and right device, record, gate,
# inner and outer stripe
set switch_row [list \
    [list M12 M16 $small_pdev q~  q   vdd] \
    [list M11 M15 $small_pdev s   q   vdd] \
    [list M25 M27 $small_pdev i   s   vdd] \
    [list M21 M23 $small_pdev out i   vdd] \
    [list M7  M8  $small_pdev clk out vdd] \
    [list M9  M10 $small_pdev clk x   vdd]]
set switch_levels {vdd x out i s q}
set switch_gates  {clk out i s q~:-1 q~:1}
set logic_row [list \
    [list M14 M18 $small_ndev    q~  n   vss] \
    [list M13 M17 $small_ndev    s   q   n] \
    [list M26 M28 $inverter_ndev i   s   vss] \
    [list M22 M24 $inverter_ndev out i   vss]]
set logic_levels {vss n q s i}
set logic_gates  {out i s q~:1 q~:-1}
set narrow_half_span [expr {[llength $switch_row] * $narrow_pitch}]

# ---------------------------------------------------------------- bus columns
set core_half [tcl::mathfunc::max $pair_half_span $neutral_half_span $narrow_half_span \
    [expr {$latch_n_x + [half_width $latch_ndev]}] [expr {$latch_p_x + [half_width $latch_pdev]}]]
set ring_half [expr {$core_half + $ring_margin}]
set bus_base  [expr {$ring_half + 1.6}]
set k 0
foreach generic $bus_order {
    foreach side {-1 1} {
        set net [net_of $generic $side]
        set key [expr {$generic in $common && $side > 0 ? "$net:r" : $net}]
        dict set bus_x $key [expr {$side * ($bus_base + $bus_pitch * $k)}]
    }
    incr k
}

# ---------------------------------------------------------------- rings
# A supply track along each side of a ring keeps the outer tracks of
# neighbouring rows from coupling, which would differ between the sides.
proc p_ring {y0 y1} {
    global ring_half
    box values [u -$ring_half] [u $y0] [u $ring_half] [u $y1]
    sky130::subconn_guard_draw
    run vss $y0 {}
    run vss $y1 {}
}

proc n_ring {y0 y1} {
    global ring_half
    box values [u -$ring_half] [u $y0] [u $ring_half] [u $y1]
    sky130::nwell_draw
    run vdd $y0 {}
    run vdd $y1 {}
}

proc ring_ties {net y} {
    global ring_half
    tie -$ring_half $y
    tie $ring_half $y
    run $net $y [list -$ring_half $ring_half]
}

# ---------------------------------------------------------------- neutraliser row
# M19 and M20 mirrored about the tail device, every stripe on clk
set y 0.0
set levels [dict create clk [expr {$y + $strap_pitch}] tail $y vss [expr {$y - $strap_pitch}]]
set clk_xs {}
foreach side {-1 1} name {M19 M20} {
    set xc [expr {$side * $neutral_x}]
    place $neutral_dev $name $xc $y
    bars $neutral_dev $xc $y {-1}
    set clk_xs [concat $clk_xs [stripes $neutral_dev $xc]]
}
place $tail_dev M0 0 $y
bars $tail_dev 0 $y
lassign [stripes $tail_dev 0] source0 drain source1
run clk  [dict get $levels clk]  {} $clk_xs
run tail [dict get $levels tail] {} [list $drain]
set tail_low [dict get $levels tail]

# Gate tracks: M19 and M20 have their gate contacts below only, which
# keeps their inp and inn tracks clear of the clock tracks above; every
# fF between inp and clk moves the kickback by about 1.8 fC at tt.
set bar [expr {$y - [gate_y $neutral_dev $y -1]}]
set y_in [expr {$y - $bar - $track_pitch}]
foreach s {-1 1} {
    set xc [expr {$s * $neutral_x}]
    vwire metal1 $xc [gate_y $neutral_dev $y -1] $y_in 0.26
    run [net_of in $s] $y_in {} [list $xc]
}
run vss [expr {$y - $bar - 2 * $track_pitch}] {}
set y_clk [expr {$y - $bar - 3 * $track_pitch}]
vwire metal1 0 [gate_y $tail_dev $y -1] $y_clk 0.26
run clk $y_clk {} [list 0]
set top [expr {max([gate_y $tail_dev $y 1], $y - [dict get $neutral_dev diff_y] + [dict get $neutral_dev top]) + $track_pitch}]
vwire metal1 0 [gate_y $tail_dev $y 1] $top 0.26
run clk $top {} [list 0]
p_ring [expr {$y_clk - $ring_margin}] [expr {$top + $ring_margin}]
ring_ties vss [dict get $levels vss]
cut via1 $source0 [dict get $levels vss]
cut via1 $source1 [dict get $levels vss]
set reach [expr {$top + $ring_margin - $y}]
set row_top [expr {$y + $reach}]

# ---------------------------------------------------------------- pair row
# x1 above the tail strap and x2 below, each between tail and vss
set bar [expr {[gate_y $pair_half 0 1]}]
set y [expr {$row_top + $row_gap + $bar + 2 * $track_pitch + $ring_margin}]
set levels [dict create vss:t [expr {$y + 2 * $strap_pitch}] x1 [expr {$y + $strap_pitch}] tail $y \
    x2 [expr {$y - $strap_pitch}] vss:b [expr {$y - 2 * $strap_pitch}]]
set via_xs [dict create]
set gate_xs [dict create]
set n 0
foreach cell $pair_cells {
    lassign $cell role xc record
    place $record pair_$n $xc $y
    set i 0
    foreach xs [stripes $record $xc] {
        if {$role eq "D"} {
            dict lappend via_xs vss:t $xs
            dict lappend via_xs vss:b $xs
        } elseif {$i % 2 == 0} {
            dict lappend via_xs tail $xs
        } else {
            dict lappend via_xs [expr {$role eq "A" ? "x1" : "x2"}] $xs
        }
        incr i
    }
    if {$role eq "D"} {
        short_dummy $record $xc $y
    } else {
        bars $record $xc $y
        dict lappend gate_xs [expr {$role eq "A" ? "inp" : "inn"}] $xc
    }
    incr n
}

# x1 reaches as far right as x2 reaches left, and the gate tracks alike
set outer [tcl::mathfunc::max {*}[dict get $via_xs x1]]
run x1   [dict get $levels x1] {} [dict get $via_xs x1] [list $outer]
run x2   [dict get $levels x2] {} [dict get $via_xs x2] [list -$outer]
run tail [dict get $levels tail] {} [dict get $via_xs tail]
foreach key {vss:t vss:b} { run vss [dict get $levels $key] {} [dict get $via_xs $key] }
set tail_high [dict get $levels tail]

set a_outer [tcl::mathfunc::max {*}[dict get $gate_xs inp]]
foreach side {1 -1} order {{inp inn} {inn inp}} {
    set k 1
    foreach net $order {
        set yt [expr {$y + $side * ($bar + $track_pitch * $k)}]
        foreach xc [dict get $gate_xs $net] {
            vwire metal1 $xc [gate_y $pair_half $y $side] $yt 0.26
            cut via1 $xc $yt
        }
        run $net $yt [dict get $gate_xs $net] {} [list [expr {$net eq "inp" ? $a_outer : -$a_outer}]]
        incr k
    }
}
set reach [expr {$bar + 2 * $track_pitch + $ring_margin}]
p_ring [expr {$y - $reach}] [expr {$y + $reach}]
ring_ties vss [dict get $levels vss:t]
tie -$ring_half [dict get $levels vss:b]
tie $ring_half [dict get $levels vss:b]
set row_top [expr {$y + $reach}]

# Tail from M0 up to the pair, and on to the top of the pair's ring, so
# that it crosses the x1 strap as it crosses the x2 strap.
vwire metal3 0 $tail_low $row_top $bus_width
cut via2 0 $tail_low
cut via2 0 $tail_high

# ---------------------------------------------------------------- latch rows
# Each pair is mirrored about x = 0, with the output strap between two
# source straps. A gate reaches the other side's output on the first
# track above and the second below, and its mirror the other way round,
# so the row is the same when turned by 180 degrees with outa and outb
# exchanged.
proc latch_row {record names y source} {
    global latch_n_x latch_p_x strap_pitch track_pitch ring_margin
    set xd [expr {[string match *pfet* [dict get $record kind]] ? $latch_p_x : $latch_n_x}]
    foreach side {-1 1} name $names {
        set xc [expr {$side * $xd}]
        place $record $name $xc $y
        bars $record $xc $y
        lassign [stripes $record $xc] outer0 middle outer1
        foreach vertical {1 -1} {
            run [net_of $source $side] [expr {$y + $vertical * 2 * $strap_pitch}] {} [list $outer0 $outer1]
        }
        run [net_of out $side] $y {} [list $middle]
    }
    set bar [expr {[gate_y $record $y 1] - $y}]
    foreach vertical {1 -1} {
        foreach side {-1 1} {
            set k [expr {$side * $vertical < 0 ? 1 : 2}]
            set xc [expr {$side * $xd}]
            set yt [expr {$y + $vertical * ($bar + $track_pitch * $k)}]
            vwire metal1 $xc [gate_y $record $y $vertical] $yt 0.26
            run [net_of out~ $side] $yt {} [list $xc]
        }
    }
    return [expr {$bar + 2 * $track_pitch + $ring_margin}]
}

set bar [expr {[gate_y $latch_ndev 0 1]}]
set y [expr {$row_top + $row_gap + $bar + 2 * $track_pitch + $ring_margin}]
set reach [latch_row $latch_ndev {M3 M4} $y x]
p_ring [expr {$y - $reach}] [expr {$y + $reach}]
ring_ties vss [expr {$y + 3 * $strap_pitch}]
ring_ties vss [expr {$y - 3 * $strap_pitch}]
set row_top [expr {$y + $reach}]

# PMOS latch and the narrow PMOS row share one n-well ring
set well_bottom [expr {$row_top + $well_gap}]
set bar [expr {[gate_y $latch_pdev 0 1]}]
set y [expr {$well_bottom + $bar + 2 * $track_pitch + $ring_margin}]
set reach [latch_row $latch_pdev {M5 M6} $y vdd]
ring_ties vdd [expr {$y + 2 * $strap_pitch}]
ring_ties vdd [expr {$y - 2 * $strap_pitch}]
set row_top [expr {$y + $reach}]
run vdd $row_top {}

# ---------------------------------------------------------------- narrow rows
# Levels are counted from the row: stripe tracks upwards from above the
# highest diffusion, gate tracks downwards from below the lowest contact.
proc level_index {levels generic side} {
    set index [lsearch -exact $levels $generic:$side]
    if {$index < 0} { set index [lsearch -exact $levels $generic] }
    if {$index < 0} { error "no track for $generic" }
    return $index
}

proc narrow_bounds {devices y} {
    set top -1e9
    set bottom 1e9
    foreach device $devices {
        set record [lindex $device 2]
        set top [expr {max($top, $y - [dict get $record diff_y] + [dict get $record diff_top])}]
        set bottom [expr {min($bottom, [gate_y $record $y -1])}]
    }
    return [list [expr {$bottom - 0.5}] [expr {$top + 0.5}]]
}

proc narrow_row {devices levels gates y} {
    global narrow_pitch track_pitch
    lassign [narrow_bounds $devices $y] gate_base level_base
    set sd_xs [dict create]
    set gate_xs [dict create]
    foreach side {-1 1} {
        set k 0
        foreach device $devices {
            lassign $device left_name right_name record gate inner outer
            set xc [expr {$side * ($k + 0.5) * $narrow_pitch}]
            place $record [expr {$side < 0 ? $left_name : $right_name}] $xc $y
            lassign [stripes $record $xc] left right
            set stripe_inner [expr {$side < 0 ? $right : $left}]
            set stripe_outer [expr {$side < 0 ? $left : $right}]
            foreach generic [list $inner $outer] xs [list $stripe_inner $stripe_outer] {
                set level [expr {$level_base + $track_pitch * [level_index $levels $generic $side]}]
                vwire metal1 $xs $y $level 0.23
                dict lappend sd_xs "$generic $side" $xs
            }
            set level [expr {$gate_base - $track_pitch * [level_index $gates $gate $side]}]
            vwire metal1 $xc [gate_y $record $y -1] $level 0.26
            dict lappend gate_xs "$gate $side" $xc
            incr k
        }
    }
    dict for {key xs} $sd_xs {
        lassign $key generic side
        run [net_of $generic $side] [expr {$level_base + $track_pitch * [level_index $levels $generic $side]}] {} $xs
    }
    dict for {key xs} $gate_xs {
        lassign $key generic side
        run [net_of $generic $side] [expr {$gate_base - $track_pitch * [level_index $gates $generic $side]}] {} $xs
    }
}

# PMOS switches, inverters and latch loads, in the n-well of the PMOS latch
lassign [narrow_bounds $switch_row 0] gate_base level_base
set y [expr {$row_top + 0.6 - $gate_base + $track_pitch * ([llength $switch_gates] - 1)}]
narrow_row $switch_row $switch_levels $switch_gates $y
set vdd_y [expr {$y + $level_base}]
set well_top [expr {$vdd_y + $track_pitch * ([llength $switch_levels] - 1) + 0.7}]
n_ring $well_bottom $well_top
ring_ties vdd $vdd_y
set row_top $well_top

# NMOS inverters and latch
lassign [narrow_bounds $logic_row 0] gate_base level_base
set y [expr {$row_top + $well_gap + 0.7 - $gate_base + $track_pitch * ([llength $logic_gates] - 1)}]
narrow_row $logic_row $logic_levels $logic_gates $y
set vss_y [expr {$y + $level_base}]
set ring_bottom [expr {$y + $gate_base - $track_pitch * ([llength $logic_gates] - 1) - 0.7}]
set ring_top [expr {$vss_y + $track_pitch * ([llength $logic_levels] - 1) + 0.7}]
p_ring $ring_bottom $ring_top
ring_ties vss $vss_y

# ---------------------------------------------------------------- buses and ports
# each bus spans its mirror's taps too, so the two sides see the same tracks
proc mirror_key {key} {
    global pairs
    if {[string match *:r $key]} { return [string range $key 0 end-2] }
    dict for {generic nets} $pairs {
        set index [lsearch -exact $nets $key]
        if {$index >= 0} { return [lindex $nets [expr {1 - $index}]] }
    }
    return $key:r
}

dict for {key ys} $taps {
    set all [concat $ys [dict get $taps [mirror_key $key]]]
    vwire metal3 [dict get $bus_x $key] [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] $bus_width
}

# labels go between the two lowest vias of a bus, off any contact
proc between {key} {
    global taps
    set ys [lsort -real -unique [dict get $taps $key]]
    if {[llength $ys] < 2} { return [lindex $ys 0] }
    return [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
}

set index 1
foreach net {inp inn clk q qb vdd vss} {
    label_port $net metal3 [dict get $bus_x $net] [between $net] $index
    incr index
}
foreach net {x1 x2 outa outb ia ib sa sb} {
    label_net $net metal3 [dict get $bus_x $net] [between $net]
}
label_net tail metal3 0 [expr {($tail_low + $tail_high) / 2.0}]

# ---------------------------------------------------------------- write
select top cell
set bbox [select bbox]
puts [format "strongarm: %.3f x %.3f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
select clear
gds write $out
quit -noprompt
