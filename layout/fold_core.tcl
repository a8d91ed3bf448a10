# fold_core drawn from cells/fold_core.sp
# make core-layout runs: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fold_core.tcl

# devices, as in the schematic (w is the total width, ng the finger count)
set pairs 13
array set pair   {w 24  l 0.5 ng 4}
array set tail   {w 24  l 8   ng 4}
array set diode  {w 12  l 8   ng 2}
array set rept   {w 24  l 8   ng 4}
array set unit   {w 8   l 2   ng 1}
array set turn   {w 32  l 2   ng 4}
array set source {w 120 l 1.6 ng 15}
array set repc   {w 29.4 l 0.8 ng 42}
array set repp   {w 16  l 1.6 ng 2}
array set cap    {w 36  l 36}

# generator pitches: a finger's column pitch is its length plus the contact column, and the
# rows of an m > 1 cell are its finger width plus the row gap apart
set contact_column 0.38
set row_gap 0.44
set row_offset 0.37
set gate_row 0.15
set well_offset 0.31

set out build/layout
file mkdir $out

# a fixed seed keeps the generated cell names, and so the GDS, the same from run to run
random seed 1
drc off
snap internal
load fold_core

# helpers
# a failed check must stop make, and Magic exits 0 on a script error
proc fail {message} {
    puts stderr $message
    exit 1
}

proc on_grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect_box {x1 y1 x2 y2} { box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2] }

proc rect {layer x1 y1 x2 y2} {
    rect_box $x1 $y1 $x2 $y2
    paint $layer
}

# metal pads and cuts from metal $from up to metal $to, centred on x y
# on a poly contact row the metal1 pad keeps the row's own height, clear of the diffusion strips
proc stack {x y from to {row 0}} {
    for {set m $from} {$m <= $to} {incr m} {
        set h [expr {($m == 1 && $row) ? 0.105 : 0.2}]
        rect metal$m [expr {$x - 0.2}] [expr {$y - $h}] [expr {$x + 0.2}] [expr {$y + $h}]
    }
    for {set m $from} {$m < $to} {incr m} {
        rect via$m [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
    }
}

proc hline {layer x1 x2 y {width 0.2}} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 {width 0.3}} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc tap {kind x1 x2 y} {
    rect ${kind}d $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ${kind}c [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
}

proc text {name layer x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $name c $layer
}

# one kit cell a device type, placed by centre x and bottom y
proc make {key device args} {
    global size
    box values 0 0 0 0
    magic::gencell sg13g2::$device ${key}_proto {*}$args viasrc 0 viadrn 0 viagate 0 doports 0
    set def [instance list celldef ${key}_proto]
    lassign [box values] x1 y1 x2 y2
    set size($def) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    select cell ${key}_proto
    delete
    return $def
}

proc place {def cx by {orient 0}} {
    global size
    lassign $size($def) w h
    if {$orient == 90} { lassign [list $h $w] w h }
    box values [on_grid [expr {$cx - $w / 2.0}]] [on_grid $by] [on_grid [expr {$cx + $w / 2.0}]] [on_grid [expr {$by + $h}]]
    if {$orient == 90} { getcell $def 90 } else { getcell $def }
}

proc height {def} { global size; return [lindex $size($def) 1] }
proc width {def} { global size; return [lindex $size($def) 0] }

# column x of a generator cell with nf fingers of length l, centred on cx
proc column {cx l nf c} { global contact_column; return [expr {$cx + ($c - $nf / 2.0) * ($l + $contact_column)}] }

# kit cells
set fw_pair [expr {double($pair(w)) / $pair(ng)}]
set fw_tail [expr {double($tail(w)) / $tail(ng)}]
set fw_src  [expr {double($source(w)) / $source(ng)}]
set nf_pair [expr {2 * $pair(ng)}]
set nf_turn [expr {2 * $turn(ng)}]
# the replica's two fingers add one drain column to each source row, the other row's a dummy
set nf_src  [expr {2 * $source(ng) + $repp(ng)}]

set pair_cell [make pair sg13_lv_nmos w $fw_pair l $pair(l) nf [expr {$nf_pair + 2}] topc 1 botc 0]
set tail_cell [make tail sg13_lv_nmos w $fw_tail l $tail(l) nf 1 m $tail(ng) poverlap 1]
set src_cell [make src sg13_lv_pmos w $fw_src l $source(l) nf $nf_src m 2 poverlap 1 conn_gates 1]
set src_dummy [make srcdummy sg13_lv_pmos w $fw_src l $source(l) nf 2 m 2 poverlap 1 conn_gates 1]
set turn_cell [make turn sg13_lv_pmos w [expr {double($turn(w)) / $turn(ng)}] l $turn(l) nf [expr {$nf_turn + 2}] topc 1 botc 0]
set unit_cell [make unit sg13_lv_nmos w [expr {double($unit(w)) / $unit(ng)}] l $unit(l) nf $unit(ng) topc 1 botc 0]
set repc_cell [make repc sg13_lv_pmos w [expr {double($repc(w)) / $repc(ng)}] l $repc(l) nf $repc(ng) conn_gates 1 topc 1 botc 0]
foreach key {cap} {
    upvar 0 $key dims
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim ${key}_proto w $dims(w) l $dims(l) wmax $dims(w) lmax $dims(l) doports 0
    set ${key}_cell [instance list celldef ${key}_proto]
    lassign [box values] x1 y1 x2 y2
    set size([set ${key}_cell]) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    select cell ${key}_proto
    delete
}

# floorplan: one column a pair and its tail, dummies at both ends and in the middle
# the replica tail is the centre column, a whole tail; the tail diode's two fingers are the top rows
# of the two end columns, the rows below them dummies
set columns [expr {2 * $pairs + 3}]
set centre [expr {$pairs + 1}]
set half_tail [expr {($tail(l) + $contact_column) / 2.0}]
set pitch [expr {max([width $tail_cell], [width $pair_cell]) + 0.72}]
proc xcol {j} { global pitch; return [expr {5.0 + $j * $pitch}] }
set left [expr {[xcol 0] - $pitch / 2.0}]
set right [expr {[xcol [expr {$columns - 1}]] + $pitch / 2.0}]

set y_tap0 0.5
set y_tail 1.5
set tail_top [expr {$y_tail + [height $tail_cell]}]
set y_tap1 [expr {$tail_top + 0.8}]
set y_pair [expr {$tail_top + 1.6}]
set pair_bottom [expr {$y_pair + 0.18}]
set pair_top [expr {$pair_bottom + $fw_pair}]
set y_gate [expr {$y_pair + [height $pair_cell] - $gate_row}]
set y_tailbar [expr {$pair_bottom + 0.8}]
# summing lines over the pair drains, both folders mirrored about a VDD line
set sum_tracks {IA IAN VDD IBN IB}
foreach name $sum_tracks k {0 1 2 3 4} {
    set y [expr {$pair_bottom + 1.5 + $k * ($fw_pair - 2.5) / 4.0}]
    if {$name eq "VDD"} { set y_sum_shield $y } else { set y_sum($name) $y }
}
set y_track(p) [expr {$y_gate + 0.6}]
set y_track(n) [expr {$y_gate + 1.2}]
set y_jog [expr {$y_gate + 1.7}]
set y_ntail [expr {$y_gate + 2.3}]
set y_ntap [expr {$y_gate + 3.2}]
set y_band [expr {$y_gate + 4.0}]

proc row_bottom {y0 w r} { global row_offset row_gap; return [expr {$y0 + $row_offset + $r * ($w + $row_gap)}] }

# substrate taps below, between and above the tail array
tap ps $left $right $y_tap0
tap ps $left $right $y_tap1

# tail array
set y_ngate [expr {$tail_top - $gate_row}]
set ntail_x1 [expr {[xcol 0] - $half_tail - 0.2}]
set ntail_x2 [expr {[xcol [expr {$columns - 1}]] + $half_tail + 0.2}]
hline metal1 $ntail_x1 $ntail_x2 $y_ngate 0.21
set y_top_row [expr {[row_bottom $y_tail $fw_tail [expr {$tail(ng) - 1}]] + $fw_tail / 2.0}]
for {set j 0} {$j < $columns} {incr j} {
    set x [xcol $j]
    place $tail_cell $x $y_tail
    set xl [expr {$x - $half_tail}]
    set xr [expr {$x + $half_tail}]
    for {set r 0} {$r < $tail(ng)} {incr r} {
        set ym [expr {[row_bottom $y_tail $fw_tail $r] + $fw_tail / 2.0}]
        stack $xl $ym 1 2
        stack $xr $ym 1 2
    }
    set y_first [expr {[row_bottom $y_tail $fw_tail 0] + $fw_tail / 2.0}]
    vline metal2 $xr $y_tap0 $y_tap1
    if {$j == 0} { text VSS metal2 $xr [expr {($y_tap0 + $y_tap1) / 2.0}] }
    stack $xr $y_tap0 1 2
    stack $xr $y_tap1 1 2
    if {$j == 0 || $j == $columns - 1} {
        # end column: dummy rows on VSS, the top row one finger of the tail diode
        set y_dummy_top [expr {[row_bottom $y_tail $fw_tail [expr {$tail(ng) - 2}]] + $fw_tail / 2.0}]
        vline metal2 $xl $y_tap0 [expr {$y_dummy_top + 0.2}]
        stack $xl $y_tap0 1 2
        vline metal2 $xl [expr {$y_top_row - 0.2}] $y_ngate
        stack $xl $y_ngate 1 2 1
    } elseif {$j == $centre} {
        # replica tail, its drains up to the sources' gate line; the copy's drain reaches the
        # tails' gate line here
        set y_rept $y_top_row
        vline metal2 $xl [expr {$y_first - 0.2}] [expr {$y_rept + 0.2}]
        stack $xl $y_rept 2 3
        stack $xl $y_ngate 1 2 1
        vline metal2 $xl $y_ngate $y_ntail
        set x_ntail $xl
        set x_psrc $xl
        set y_psrc0 $y_rept
    } else {
        vline metal2 $xl [expr {$y_first - 0.2}] $y_tailbar
    }
}

# the tail row draws the replica tail as a whole tail and the tail diode as one top row in each end column
if {$rept(w) != $tail(w) || $rept(l) != $tail(l) || $rept(ng) != $tail(ng)} { fail "the replica tail is drawn as a tail, but its sizes differ" }
if {$diode(ng) != 2 || $diode(l) != $tail(l) || double($diode(w)) / $diode(ng) != $fw_tail} { fail "the tail diode is drawn as two tail fingers, but its sizes differ" }

# pair row: each pair's fingers ABBA about its tail node, drains shared by two fingers
proc pattern {k} { return [expr {(($k + 1) / 2) % 2}] }
set pair_l [expr {$pair(l) + $contact_column}]
for {set j 0} {$j < $columns} {incr j} {
    set x [xcol $j]
    place $pair_cell $x $y_pair
    set xl [expr {$x - $half_tail}]
    if {$j == 0 || $j == $centre || $j == $columns - 1} {
        # dummy pair on VSS
        # the outer columns reach VSS through the gate line, clear of the ntail riser beside them
        for {set c 0} {$c <= $nf_pair} {incr c} { stack [column $x $pair(l) $nf_pair $c] $y_tailbar 1 2 }
        hline metal2 [column $x $pair(l) $nf_pair 0] [column $x $pair(l) $nf_pair $nf_pair] $y_tailbar 0.3
        foreach c [list -1 [expr {$nf_pair + 1}]] { vline metal1 [column $x $pair(l) $nf_pair $c] [expr {$pair_bottom + $fw_pair / 2.0}] $y_gate 0.3 }
        hline metal1 [column $x $pair(l) $nf_pair -1] [column $x $pair(l) $nf_pair [expr {$nf_pair + 1}]] $y_gate 0.21
        stack $x $y_gate 1 2 1
        stack $x $y_tap1 1 2
        vline metal2 $x $y_gate $y_tap1
        continue
    }

    # pairs in tap order, folder B on even taps and folder A on odd ones
    set input [expr {$j < $centre ? $j - 1 : $j - 2}]
    set folder_nodes [expr {$input % 2 ? {IA IAN} : {IB IBN}}]
    set k [expr {$input / 2}]

    # tail node
    for {set c 0} {$c <= $nf_pair} {incr c 2} { stack [column $x $pair(l) $nf_pair $c] $y_tailbar 1 2 }
    set x_outer(0) [column $x $pair(l) $nf_pair -1]
    set x_outer(1) [column $x $pair(l) $nf_pair [expr {$nf_pair + 1}]]
    hline metal2 [expr {min($xl - 0.15, $x_outer(0))}] $x_outer(1) $y_tailbar 0.3

    # end dummies, gate and both sides on the tail node
    foreach side {0 1} step {0.5 -0.5} {
        set x_dummy_gate [expr {$x_outer($side) + $step * $pair_l}]
        stack $x_outer($side) $y_tailbar 1 2
        vline metal1 $x_outer($side) [expr {$pair_bottom + $fw_pair / 2.0}] $y_gate 0.3
        hline metal1 $x_outer($side) [expr {$x_dummy_gate + ($step > 0 ? 0.215 : -0.215)}] $y_gate 0.21
    }

    # drains to the summing lines, the p device on the first line in even pairs
    for {set d 0} {$d < $pair(ng)} {incr d} {
        set device [pattern $d]
        set line [expr {($device + $k) % 2}]
        set xd [column $x $pair(l) $nf_pair [expr {2 * $d + 1}]]
        set node [lindex $folder_nodes $line]
        stack $xd $y_sum($node) 1 3
        lappend drains($node) $xd
    }

    # gates, each drain's two fingers joined at the top, then to its device's track
    foreach name {p n} { set groups($name) {} }
    for {set d 0} {$d < $pair(ng)} {incr d} {
        set name [expr {[pattern $d] ? "n" : "p"}]
        set xd [column $x $pair(l) $nf_pair [expr {2 * $d + 1}]]
        hline metal1 [expr {$xd - $pair_l / 2.0 - 0.215}] [expr {$xd + $pair_l / 2.0 + 0.215}] $y_gate 0.21
        vline metal1 $xd $y_gate $y_track($name) 0.3
        stack $xd $y_track($name) 1 2
        lappend groups($name) $xd
    }
    foreach name {p n} port [list OP$input ON$input] {
        set xs [lsort -real $groups($name)]
        hline metal2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $y_track($name)
        text $port metal2 [expr {[lindex $xs 0] + 0.6}] $y_track($name)
    }
}

# summing lines over the drains, spread apart and below the gate tracks
set x_riser(IA)  [expr {[xcol $centre] - $half_tail - 1.8}]
set x_riser(IAN) [expr {[xcol $centre] - $half_tail - 1.1}]
set x_riser(IB)  [expr {[xcol $centre] + $half_tail + 1.1}]
set x_riser(IBN) [expr {[xcol $centre] + $half_tail + 1.8}]
foreach node {IA IAN IB IBN} {
    set xs [lsort -real [concat $drains($node) $x_riser($node)]]
    hline metal3 [lindex $xs 0] [lindex $xs end] $y_sum($node)
    stack $x_riser($node) $y_sum($node) 3 4
    text $node metal3 [expr {[lindex $xs 0] + 0.6}] $y_sum($node)
}
hline metal3 [xcol 0] [xcol [expr {$columns - 1}]] $y_sum_shield

# pmos band: nwell with its tie below, every source on VDD through m1 or m2
set x_src [xcol $centre]
set src_w [width $src_cell]
set dummy_w [width $src_dummy]
set x_dummy(0) [expr {$x_src - $src_w / 2.0 - 0.6 - $dummy_w / 2.0}]
set x_dummy(1) [expr {$x_src + $src_w / 2.0 + 0.6 + $dummy_w / 2.0}]
set band_top [expr {$y_band + [height $src_cell]}]
set x_unit [xcol 0]
# the replica's cascode is two cells, one on each side of the source array
set repc_w [width $repc_cell]
set x_repc(0) [expr {$x_dummy(0) - $dummy_w / 2.0 - 1.5 - $repc_w / 2.0}]
set x_repc(1) [expr {$x_dummy(1) + $dummy_w / 2.0 + 1.5 + $repc_w / 2.0}]
set x_turn [expr {$x_repc(0) - $repc_w / 2.0 - 1.5 - [width $turn_cell] / 2.0}]
set x_cap [expr {$x_repc(1) + $repc_w / 2.0 + 5.0}]
set nwell_x1 [expr {$x_turn - [width $turn_cell] / 2.0 - 0.5}]
set nwell_x2 [expr {$x_repc(1) + $repc_w / 2.0 + 0.5}]
rect nwell $nwell_x1 [expr {$y_ntap - 0.6}] $nwell_x2 [expr {$band_top - 0.06}]
tap ns [expr {$nwell_x1 + 0.5}] [expr {$nwell_x2 - 0.5}] $y_ntap
hline metal1 [expr {$nwell_x2 - 0.5}] [expr {$x_cap - 1.0}] $y_ntap 0.4
text VDD metal1 [expr {$nwell_x2 + 1.0}] $y_ntap

# the summing lines' VDD line, tied to the band's tie
set x_shield [expr {$nwell_x2 + 1.0}]
stack $x_shield $y_ntap 1 4
vline metal4 $x_shield $y_sum_shield $y_ntap
stack $x_shield $y_sum_shield 3 4

# summing-node sources, two rows, drains shared by two fingers
place $src_cell $x_src $y_band
place $src_dummy $x_dummy(0) $y_band
place $src_dummy $x_dummy(1) $y_band
set nodes {IA IAN IB IBN}

# drain columns from the left (A IA, a IAN, B IB, b IBN, R the replica's LEVEL, V a dummy on VDD)
# an odd finger count puts a one-finger drain at each end of a row and leaves every node one
# finger more in one row than in the other. each node takes one end, and the two folders lean
# to opposite rows, so IA and IAN (and IB and IBN) keep a common y centroid. the replica's two
# fingers are the middle drain column of the lower row, between source fingers like every other
# finger, and the upper row's middle column is a dummy on VDD.
set drain_table {
    AbbBBabaRbAABAaBa
    bBaaAABAVaABabbbB
}
array set letter {A IA a IAN B IB b IBN R LEVEL V VDD}
set parity [expr {$source(ng) % 2 ? 0 : 1}]
set drain_columns [expr {$nf_src / 2 + 1 - $parity}]
set source_l [expr {$source(l) + $contact_column}]

# summing lines over each row, mirrored in row 1, with a VDD line between the folders
set source_tracks {{IA IAN VDD IB IBN} {IBN IB VDD IAN IA}}
foreach node [concat $nodes LEVEL] {
    set fingers($node) 0
    set moment_x($node) 0.0
    set moment_y($node) 0.0
}
for {set r 0} {$r < 2} {incr r} {
    set yb [row_bottom $y_band $fw_src $r]
    set y_vdd [expr {$yb + $fw_src - 0.8}]
    foreach name [lindex $source_tracks $r] k {0 1 2 3 4} {
        set y [expr {$yb + 0.8 + $k * ($fw_src - 2.8) / 4.0}]
        if {$name eq "VDD"} { set y_shield $y } else { set y_src($r,[lsearch $nodes $name]) $y }
    }
    hline metal3 [column $x_src $source(l) $nf_src 0] [column $x_src $source(l) $nf_src $nf_src] $y_shield
    set vdd_x1 [column $x_dummy(0) $source(l) 2 0]
    set vdd_x2 [column $x_dummy(1) $source(l) 2 2]
    hline metal2 $vdd_x1 $vdd_x2 $y_vdd 0.3
    foreach side {0 1} { for {set c 0} {$c <= 2} {incr c} { stack [column $x_dummy($side) $source(l) 2 $c] $y_vdd 1 2 } }
    set row [lindex $drain_table $r]
    if {[string length $row] != $drain_columns} { fail "source row $r lists [string length $row] drains, not $drain_columns" }
    for {set c 0} {$c <= $nf_src} {incr c} {
        set xc [column $x_src $source(l) $nf_src $c]
        # a source column, or the upper row's dummy drain column, is on VDD
        set node [expr {$c % 2 != $parity ? "VDD" : $letter([string index $row [expr {$c / 2}]])}]
        if {$node eq "VDD"} {
            stack $xc $y_vdd 1 2
            stack $xc $y_shield 1 3
            continue
        }
        if {$node eq "LEVEL"} {
            # between the row's first two tracks, up to the LEVEL line over the band on metal4
            set y_rep [expr {$y_src($r,0) + ($fw_src - 2.8) / 8.0}]
            stack $xc $y_rep 1 4
            set x_rep $xc
            set y_rep_foot $y_rep
            incr fingers($node) 2
            continue
        }
        set i [lsearch $nodes $node]
        stack $xc $y_src($r,$i) 1 3
        lappend src_drains($r,$i) $xc
        # an end drain has its one finger on the inner side
        if {$c == 0} {
            set count 1
            set x_finger [expr {$xc + $source_l / 2.0}]
        } elseif {$c == $nf_src} {
            set count 1
            set x_finger [expr {$xc - $source_l / 2.0}]
        } else {
            set count 2
            set x_finger $xc
        }
        incr fingers($node) $count
        set moment_x($node) [expr {$moment_x($node) + $count * $x_finger}]
        set moment_y($node) [expr {$moment_y($node) + $count * ($yb + $fw_src / 2.0)}]
    }
}

# centroid check, a tenth of a finger pitch
# with an odd count one finger of row imbalance is unavoidable, so y allows that much more
set tolerance [expr {0.1 * $source_l}]
set y_allowance [expr {($source(ng) % 2) * ($fw_src + $row_gap) / (2.0 * $source(ng))}]
set y_centre [expr {([row_bottom $y_band $fw_src 0] + [row_bottom $y_band $fw_src 1] + $fw_src) / 2.0}]
foreach node $nodes {
    if {$fingers($node) != $source(ng)} { fail "source $node has $fingers($node) fingers, not $source(ng)" }
    set dx [expr {$moment_x($node) / $fingers($node) - $x_src}]
    set dy [expr {$moment_y($node) / $fingers($node) - $y_centre}]
    if {abs($dx) > $tolerance || abs($dy) > $y_allowance + $tolerance} {
        fail [format "source %s centroid is off the array centre by %.3f um in x and %.3f um in y" $node $dx $dy]
    }
    puts [format "source %s centroid %+.3f %+.3f um" $node $dx $dy]
}
if {$fingers(LEVEL) != $repp(ng)} { fail "the replica has $fingers(LEVEL) fingers in the array, not $repp(ng)" }

# risers from the pair row into both source rows
# the risers land on VDD columns, odd ones from the middle: the inner two beside the replica's column, each
# on its own side of its pair-row riser
set mid [expr {$nf_src / 2}]
foreach node $nodes offset {-9 -1 1 9} {
    set x_top [column $x_src $source(l) $nf_src [expr {$mid + $offset}]]
    set y_low $y_sum($node)
    vline metal4 $x_riser($node) $y_low $y_jog 0.3
    hline metal4 $x_riser($node) $x_top $y_jog 0.3
    vline metal4 $x_top $y_jog $y_src(1,[lsearch $nodes $node]) 0.3
    for {set r 0} {$r < 2} {incr r} {
        set i [lsearch $nodes $node]
        set xs [lsort -real [concat $src_drains($r,$i) $x_top]]
        hline metal3 [lindex $xs 0] [lindex $xs end] $y_src($r,$i)
        stack $x_top $y_src($r,$i) 3 4
    }
}

# source dummies, gates and diffusion on VDD
foreach side {0 1} {
    set x $x_dummy($side)
    for {set r 0} {$r <= 2} {incr r} {
        set yc [expr {$y_band + $gate_row + $r * ($fw_src + $row_gap)}]
        stack $x $yc 1 2 1
    }
    vline metal2 $x $y_ntap [expr {$band_top - $gate_row}]
    stack $x $y_ntap 1 2
}

# bias line for the sources: replica tail drain up to the sources' gates
set y_psrc [expr {$band_top - $gate_row}]
# psrc crosses the summing lines on metal4, below the risers' jogs
set y_cross0 [expr {$y_sum(IA) - 0.6}]
set y_cross1 [expr {$y_sum(IB) + 0.6}]
vline metal3 $x_psrc $y_psrc0 $y_cross0
stack $x_psrc $y_cross0 3 4
vline metal4 $x_psrc $y_cross0 $y_cross1
stack $x_psrc $y_cross1 3 4
vline metal3 $x_psrc $y_cross1 [expr {$y_band + $gate_row}]
stack $x_psrc [expr {$y_band + $gate_row}] 1 3 1

# tail line: nbias unit, pmos turn-around and copy interleaved, tail diode in the array
place $unit_cell $x_unit $y_band
place $turn_cell $x_turn $y_band
set unit_l [expr {$unit(l) + $contact_column}]
# a pmos cell with no bottom contact row starts at its nwell, below the diffusion
set turn_bottom [expr {$y_band + $well_offset}]
set y_copy [expr {$turn_bottom + 1.0}]
set y_turn [expr {$turn_bottom + 2.0}]
set x_unit_source [expr {$x_unit - $unit_l / 2.0}]
set x_unit_drain [expr {$x_unit + $unit_l / 2.0}]
tap ps [expr {$x_unit - 2.0}] [expr {$x_unit + 0.2}] $y_ntap
vline metal1 $x_unit_source $y_ntap [expr {$turn_bottom + 0.5}]
vline metal2 $x_unit $y_gate $y_ntap
stack $x_unit $y_ntap 1 2
set y_nbias [expr {$y_band + [height $unit_cell] - $gate_row}]
hline metal1 [expr {$x_unit - 0.3}] [expr {$x_unit + 0.3}] $y_nbias 0.21
text NBIAS metal1 $x_unit $y_nbias
set turn_x {}
set copy_x {}
for {set c 0} {$c <= $nf_turn} {incr c} {
    set xc [column $x_turn $turn(l) $nf_turn $c]
    if {$c % 2 == 0} {
        vline metal1 $xc $y_ntap [expr {$turn_bottom + 0.5}]
    } elseif {[pattern [expr {($c - 1) / 2}]]} {
        stack $xc $y_copy 1 2
        lappend copy_x $xc
    } else {
        stack $xc $y_turn 1 2
        lappend turn_x $xc
    }
}
stack $x_unit_drain $y_turn 1 2
hline metal2 $x_unit_drain [lindex $turn_x end] $y_turn 0.3
hline metal2 [lindex $copy_x 0] [lindex $copy_x end] $y_copy 0.3
set y_turn_gate [expr {$y_band + [height $turn_cell] - $gate_row}]
vline metal2 [lindex $turn_x 0] $y_turn $y_turn_gate
stack [lindex $turn_x 0] $y_turn_gate 1 2 1
set turn_l [expr {$turn(l) + $contact_column}]
hline metal1 [expr {[column $x_turn $turn(l) $nf_turn 0.5] - 0.215}] [expr {[column $x_turn $turn(l) $nf_turn [expr {$nf_turn - 0.5}]] + 0.215}] $y_turn_gate 0.21

# end dummies of the turn-around, every terminal on VDD
foreach c [list -1 [expr {$nf_turn + 1}]] step {0.5 -0.5} {
    set xc [column $x_turn $turn(l) $nf_turn $c]
    set x_dummy_gate [expr {$xc + $step * $turn_l}]
    vline metal1 $xc $y_ntap $y_turn_gate
    hline metal1 $xc [expr {$x_dummy_gate + ($step > 0 ? 0.215 : -0.215)}] $y_turn_gate 0.21
}
vline metal2 [lindex $copy_x 0] $y_copy $y_ntail
hline metal2 [lindex $copy_x 0] $x_ntail $y_ntail 0.3

# replica cascode, two cells at the top of the band, one each side of the source array
set repc_bottom [expr {$band_top - [height $repc_cell]}]
set nf_repc $repc(ng)
set y_repc_mid [expr {$repc_bottom + $well_offset + double($repc(w)) / $repc(ng) / 2.0}]
set y_repc_drain [expr {$repc_bottom - 0.8}]
set y_level [expr {$repc_bottom - 1.6}]
# over the band: LEVEL on metal4, and above it PCAS on metal4 from one cell's gate row to the other's
set y_level_line [expr {$band_top + 1.0}]
set y_pcas_line [expr {$band_top + 2.0}]
foreach side {0 1} {
    place $repc_cell $x_repc($side) $repc_bottom
    set repc_drains {}
    set repc_sources {}
    for {set c 0} {$c <= $nf_repc} {incr c} {
        set xc [column $x_repc($side) $repc(l) $nf_repc $c]
        if {$c % 2} {
            vline metal1 $xc $y_repc_mid $y_repc_drain
            stack $xc $y_repc_drain 1 2
            lappend repc_drains $xc
        } else {
            vline metal1 $xc $y_repc_mid $y_level
            stack $xc $y_level 1 2
            lappend repc_sources $xc
        }
    }
    hline metal2 [lindex $repc_drains 0] [lindex $repc_drains end] $y_repc_drain 0.3
    hline metal2 [lindex $repc_sources 0] [lindex $repc_sources end] $y_level 0.3
    # drains up to psrc at the end facing the array, LEVEL up from the far end
    set x_riser_psrc($side) [lindex $repc_drains [expr {$side ? 0 : "end"}]]
    set x_riser_level($side) [lindex $repc_sources [expr {$side ? "end" : 0}]]
    stack $x_riser_psrc($side) $y_repc_drain 2 3
    vline metal3 $x_riser_psrc($side) $y_repc_drain $y_psrc
    stack $x_riser_psrc($side) $y_psrc 3 3
    stack $x_riser_level($side) $y_level 2 4
    vline metal4 $x_riser_level($side) $y_level $y_level_line
    # gate row to PCAS
    stack $x_repc($side) $y_psrc 1 2 1
    vline metal2 $x_repc($side) $y_psrc $y_pcas_line
    stack $x_repc($side) $y_pcas_line 2 4
}
hline metal1 [expr {$x_repc(0) - 0.3}] [expr {$x_repc(0) + 0.3}] $y_psrc 0.21
text PCAS metal1 $x_repc(0) $y_psrc
hline metal4 $x_riser_level(0) $x_riser_level(1) $y_level_line 0.3
hline metal4 $x_repc(0) $x_repc(1) $y_pcas_line 0.3
# the replica's drain column in the array up to the LEVEL line
vline metal4 $x_rep $y_rep_foot $y_level_line 0.3
stack $x_src $y_psrc 1 3 1
hline metal3 $x_riser_psrc(0) [expr {$x_cap - 2.5}] $y_psrc

text LEVEL metal2 [expr {$x_riser_level(0) + 0.6}] $y_level

# psrc hold capacitor, bottom plate on VDD through a tab, top plate reached from the left
place $cap_cell [expr {$x_cap + [width $cap_cell] / 2.0}] [expr {$y_band - 1.2}]
rect metal5 [expr {$x_cap - 2.5}] [expr {$y_ntap - 0.5}] [expr {$x_cap + 0.1}] [expr {$y_ntap + 0.5}]
stack [expr {$x_cap - 1.5}] $y_ntap 1 5
stack [expr {$x_cap - 2.5}] $y_psrc 3 5
rect metal5 [expr {$x_cap - 3.0}] [expr {$y_psrc - 0.5}] [expr {$x_cap - 2.0}] [expr {$y_psrc + 0.5}]
rect metal6 [expr {$x_cap - 3.7}] [expr {$y_psrc - 1.2}] [expr {$x_cap + 2.0}] [expr {$y_psrc + 1.2}]
rect via5 [expr {$x_cap - 2.95}] [expr {$y_psrc - 0.45}] [expr {$x_cap - 2.05}] [expr {$y_psrc + 0.45}]

select top cell
puts "fold_core [box values]"
gds write $out/fold_core.gds
quit -noprompt
