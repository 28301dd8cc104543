# Reference ladder layout: Magic Tcl, run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ladder.tcl
# Reads build/layout/ladder_params.tcl (written by design/levels/gen_ladder.py --tcl from the
# levels table: unit size, units per segment, decoupling size) and writes build/layout/ladder.gds.
#
# Plan (the ADAMOD architecture, section Layout):
# - Every unit is the kit's own res_high_po_5p73 cell from Magic's sky130 device generator
#   (no guard ring of its own), placed at the generator's own array pitch (w + res_spacing).
# - The string's two halves are mirror images about a vertical axis: the left half runs from
#   VREFN to TAP7, the right half from VREFP to TAP7, unit k of one at the mirror place of unit k
#   of the other.  A gradient across the axis then moves TAP_i and TAP_(14-i) alike (the
#   differential thresholds keep); one along the axis moves them oppositely about VCM and keeps
#   their common mode.
# - Each half is a serpentine of M units a row (M odd) over R rows, units side by side, joined
#   head to head on metal1, alternately at the top and at the bottom; a row ends where the next
#   row begins.  One dummy unit sits at each row end (both heads on VSS); the slots left over in
#   the last row are dummies too.
# - Taps leave at the segment boundaries: a metal2 stub from the head into the channel between
#   rows, a metal3 track along the channel to the tap's own column, a metal4 column down to its
#   decoupling capacitor.  VREFN and VREFP leave on metal3 at the array's left and right edges.
# - A p+ substrate ring (VSS) surrounds the resistors and sets their body; the 15 tap capacitors
#   (cap_mim_m3_1 from the same generator) stand in a row below, TAP0 at the left, their bottom
#   plates joined by a metal3 bus to the ring.
# No router: every wire is placed here by rule.

source build/layout/ladder_params.tcl

set NAME ladder
set OUT build/layout

proc um {x} { return [expr {int(round($x * 200.0))}] }   ;# internal units are 5 nm

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A square contact of side s centred at (x, y), with pads of side p on its two metals.
proc via {cut lower upper x y} {
    set s [um 0.40]; set p [um 0.60]
    rect $lower [expr {$x - $p/2}] [expr {$y - $p/2}] [expr {$x + $p/2}] [expr {$y + $p/2}]
    rect $upper [expr {$x - $p/2}] [expr {$y - $p/2}] [expr {$x + $p/2}] [expr {$y + $p/2}]
    rect $cut [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}]
}

units internal
snap internal
drc off

# ---- The kit's cells ------------------------------------------------------------------------
set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
              w $ladder_unit_w l $ladder_unit_l guard 0]
set pair [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
              w $ladder_unit_w l $ladder_unit_l guard 0 nx 2]
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
             w $ladder_decap_w l $ladder_decap_w]

# Geometry of the unit as the generator drew it (internal units, about its centre).
load $unit
select top cell
lassign [select bbox] ux1 uy1 ux2 uy2
set fw [expr {$ux2 - $ux1}]
set fh [expr {$uy2 - $uy1}]
box values -100000 0 100000 100000
select area metal1
lassign [select bbox] hx1 hy1 hx2 hy2          ;# the top head's metal1; the bottom one is its mirror
select clear
load $pair
select top cell
lassign [select bbox] px1 py1 px2 py2
set dx [expr {($px2 - $px1) - $fw}]            ;# the generator's own array pitch
select clear
load $cap
box values -1000000 -1000000 1000000 1000000
select area mimcap
lassign [select bbox] cx1 cy1 cx2 cy2          ;# the capacitor's plate
select area metal3
lassign [select bbox] bx1 by1 bx2 by2          ;# its bottom plate (metal3)
select clear

# ---- The string's plan ----------------------------------------------------------------------
set nseg [llength $ladder_counts]
if {$nseg != 16} { error "expected 16 segments, got $nseg" }
set half [expr {$ladder_units / 2}]
set nodes {}                                  ;# node index (units from the half's start) of each tap
set acc 0
for {set s 0} {$s < 8} {incr s} {
    incr acc [lindex $ladder_counts $s]
    lappend nodes $acc
}
if {$acc != $half} { error "the first eight segments hold $acc units, not half of $ladder_units" }
for {set s 0} {$s < 8} {incr s} {
    if {[lindex $ladder_counts $s] != [lindex $ladder_counts [expr {15 - $s}]]} {
        error "the segment counts are not symmetric about TAP7"
    }
}

# Units per row M (odd, so that each row ends on the side opposite its start) and rows R:
# the fewest spare slots, then an array about three times as wide as a half is tall.
set best {}
for {set m 5} {$m <= $half} {incr m 2} {
    set r [expr {($half + $m - 1) / $m}]
    if {$m < 2 * $r || $m > 5 * $r} { continue }
    set key [list [expr {$r * $m - $half}] [expr {abs($m - 3 * $r)}]]
    if {$best eq {} || [lindex $key 0] < [lindex $best 0] ||
        ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1])} {
        set best [list {*}$key $m $r]
    }
}
if {$best eq {}} { error "no row plan for $half units a half" }
lassign $best spare _ M R
puts "LADDER plan: $half units a half, M = $M units a row, R = $R rows, $spare spare slots a half"

# Slot of unit k of a half: row, column from the outer side, and the head where it ends.
proc slot {k} {
    global M
    set r [expr {$k / $M}]
    set j [expr {$k % $M}]
    set c [expr {$r % 2 == 0 ? $j : $M - 1 - $j}]
    set exit [expr {$j % 2 == 0 ? "bottom" : "top"}]
    return [list $r $c $exit]
}

# Global column g: 0 the left dummy, 1..M the left half (outer to inner), M+1..2M the right
# half (inner to outer), 2M+1 the right dummy.  Its x, and a row's y (row 0 at the top).
set gap_rows [um 0.52]                         ;# at least the generator's end-to-end space
set tp [um 1.00]                               ;# track pitch in a channel (metal3 0.4 um wide)
set xw [um 0.40]
proc gx {g} { global dx; return [expr {$g * $dx}] }
proc col {half c} { global M; return [expr {$half == 0 ? 1 + $c : 2 * $M - $c}] }

# Every net's points: stubs (x, channel, head y) and, for taps, the column that goes to its capacitor.
set taps {}
for {set i 0} {$i < 15} {incr i} { lappend taps TAP$i }
set xc [expr {[gx $M] + $dx / 2}]              ;# the mirror axis
set cp [expr {($cx2 - $cx1) + [um 3.5]}]       ;# capacitor pitch
array set column {}
for {set i 0} {$i < 15} {incr i} { set column(TAP$i) [expr {$xc + ($i - 7) * $cp}] }

# stubs(net) = list of {g row side}
array set stubs {}
lappend stubs(VREFN) [list [col 0 0] 0 top]
lappend stubs(VREFP) [list [col 1 0] 0 top]
for {set i 0} {$i < 8} {incr i} {
    lassign [slot [expr {[lindex $nodes $i] - 1}]] r c side
    lappend stubs(TAP$i) [list [col 0 $c] $r $side]
    lappend stubs(TAP[expr {14 - $i}]) [list [col 1 $c] $r $side]
}
# Channel ch lies above row ch (channel R below the last row).
proc chan {r side} { return [expr {$side eq "top" ? $r : $r + 1}] }

# Two stubs of different nets in one channel must not share a column (their metal2 would meet).
array set seen {}
foreach net [array names stubs] {
    foreach s $stubs($net) {
        lassign $s g r side
        set key "[chan $r $side],$g"
        if {[info exists seen($key)] && $seen($key) ne $net} { error "$net and $seen($key) meet at channel/column $key" }
        set seen($key) $net
    }
}

# Track assignment: in each channel, nets whose spans overlap take different tracks.
set lx [expr {[gx 0] - $dx}]
set rx [expr {[gx [expr {2 * $M + 1}]] + $dx}]
array set span {}
array set netchan {}
foreach net [concat VREFN VREFP $taps] {
    set xs {}
    set chs {}
    foreach s $stubs($net) {
        lassign $s g r side
        lappend xs [gx $g]
        lappend chs [chan $r $side]
    }
    if {[llength [lsort -unique $chs]] != 1} { error "$net has stubs in two channels" }
    if {$net eq "VREFN"} { lappend xs $lx } elseif {$net eq "VREFP"} { lappend xs $rx } else { lappend xs $column($net) }
    set span($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    set netchan($net) [lindex $chs 0]
}
array set track {}
set ntr 1
for {set ch 0} {$ch <= $R} {incr ch} {
    set here {}
    foreach net [array names netchan] { if {$netchan($net) == $ch} { lappend here [list $net {*}$span($net)] } }
    set ends {}                                  ;# right end of each track so far
    foreach item [lsort -integer -index 1 $here] {
        lassign $item net a b
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + [um 1.0] >= $a} { incr t }
        if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
        set track($net) $t
    }
    set ntr [expr {max($ntr, [llength $ends])}]
}
set chh [expr {$ntr * $tp + [um 1.0]}]         ;# channel height
set dy [expr {$fh + max($gap_rows, $chh)}]     ;# row pitch
proc ry {r} { global dy; return [expr {-$r * $dy}] }
# Track t of channel ch: tracks from the top of the channel down.
proc ty {ch t} {
    global dy fh tp
    set top [expr {[ry $ch] + $dy - $fh / 2}]   ;# lower edge of the row above (or where it would be)
    return [expr {$top - [um 1.0] / 2 - $tp / 2 - $t * $tp}]
}
puts "LADDER rows: pitch [expr {$dx * 0.005}] x [expr {$dy * 0.005}] um, $ntr tracks a channel"

# ---- Drawing --------------------------------------------------------------------------------
load $NAME -silent
box values 0 0 0 0

# Head metal1 of the unit at (g, r): {x1 y1 x2 y2}
proc head {g r side} {
    global hx1 hy1 hx2 hy2
    set x [gx $g]; set y [ry $r]
    if {$side eq "top"} { return [list [expr {$x + $hx1}] [expr {$y + $hy1}] [expr {$x + $hx2}] [expr {$y + $hy2}]] }
    return [list [expr {$x + $hx1}] [expr {$y - $hy2}] [expr {$x + $hx2}] [expr {$y - $hy1}]]
}
proc headmid {g r side} {
    lassign [head $g $r $side] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

set G [expr {2 * $M + 2}]
for {set r 0} {$r < $R} {incr r} {
    for {set g 0} {$g < $G} {incr g} {
        getcell $unit child 0 0 parent [gx $g] [ry $r]
    }
}

# Series joints and row turns, the same in both halves.
for {set h 0} {$h < 2} {incr h} {
    for {set k 0} {$k < $half - 1} {incr k} {
        lassign [slot $k] r c side
        lassign [slot [expr {$k + 1}]] r2 c2
        set g [col $h $c]; set g2 [col $h $c2]
        if {$r2 == $r} {
            lassign [head $g $r $side] x1 y1 x2 y2
            lassign [head $g2 $r $side] u1 v1 u2 v2
            rect metal1 [expr {min($x1, $u1)}] $y1 [expr {max($x2, $u2)}] $y2
        } else {
            # row turn: the bottom head of this row to the top head of the next, same column
            lassign [head $g $r bottom] x1 y1 x2 y2
            lassign [head $g $r2 top] u1 v1 u2 v2
            rect metal1 $x1 $v1 $x2 $y2
        }
    }
}

# Substrate ring (VSS) around the resistors: p+ tap, local interconnect, metal1.
set ax1 [expr {[gx 0] + $ux1 - [um 1.0]}]
set ax2 [expr {[gx [expr {$G - 1}]] + $ux2 + [um 1.0]}]
set ay2 [expr {[ry 0] + $fh / 2 + $chh}]
set ay1 [expr {[ry [expr {$R - 1}]] - $fh / 2 - $chh}]
proc ring {layer x1 y1 x2 y2 w} {
    rect $layer [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1
    rect $layer [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]
    rect $layer [expr {$x1 - $w}] $y1 $x1 $y2
    rect $layer $x2 $y1 [expr {$x2 + $w}] $y2
}
# Outward from the array: metal1 over mcon (0.4 um), local interconnect throughout, then
# the p+ tap; the tap's contacts stop short of the corners, which are plain p+ under
# local interconnect, as in the generator's own guard ring.
set rw1 [um 0.40]; set rw2 [um 0.30]; set rw3 [um 0.30]
set e [um 0.06]
set o [expr {$rw1 + $rw2 + $rw3}]
ring locali $ax1 $ay1 $ax2 $ay2 $o
ring metal1 $ax1 $ay1 $ax2 $ay2 $rw1
ring viali [expr {$ax1 - $e}] [expr {$ay1 - $e}] [expr {$ax2 + $e}] [expr {$ay2 + $e}] [expr {$rw1 - 2 * $e}]
set i1 [expr {$rw1 + $rw2}]
ring psubdiff [expr {$ax1 - $i1}] [expr {$ay1 - $i1}] [expr {$ax2 + $i1}] [expr {$ay2 + $i1}] $rw3
set cut [expr {$rw3 + [um 0.2]}]
set x1 [expr {$ax1 - $o}]; set x2 [expr {$ax2 + $o}]; set y1 [expr {$ay1 - $o}]; set y2 [expr {$ay2 + $o}]
rect psubdiffcont [expr {$x1 + $cut}] $y1 [expr {$x2 - $cut}] [expr {$y1 + $rw3}]
rect psubdiffcont [expr {$x1 + $cut}] [expr {$y2 - $rw3}] [expr {$x2 - $cut}] $y2
rect psubdiffcont $x1 [expr {$y1 + $cut}] [expr {$x1 + $rw3}] [expr {$y2 - $cut}]
rect psubdiffcont [expr {$x2 - $rw3}] [expr {$y1 + $cut}] $x2 [expr {$y2 - $cut}]
set ringout [list [expr {$ax1 - $o}] [expr {$ay1 - $o}] [expr {$ax2 + $o}] [expr {$ay2 + $o}]]

# Dummies: both heads on the ring (row ends) or strapped and taken down to it (spare slots).
for {set r 0} {$r < $R} {incr r} {
    foreach side {top bottom} {
        lassign [head 0 $r $side] x1 y1 x2 y2
        rect metal1 $ax1 $y1 $x2 $y2
        lassign [head [expr {$G - 1}] $r $side] x1 y1 x2 y2
        rect metal1 $x1 $y1 $ax2 $y2
    }
}
for {set h 0} {$h < 2} {incr h} {
    for {set k $half} {$k < $R * $M} {incr k} {
        lassign [slot $k] r c
        set g [col $h $c]
        lassign [head $g $r top] x1 y1 x2 y2
        set x [gx $g]
        rect metal1 [expr {$x - [um 0.5]}] $ay1 [expr {$x + [um 0.5]}] $y2
        lassign [head $g $r bottom] x1 y1 x2 y2
        rect metal1 $x1 $y1 $x2 $y2
        if {$r != $R - 1} { error "a spare slot outside the last row" }
    }
}

# Stubs, tracks and columns.
foreach net [concat VREFN VREFP $taps] {
    set ch $netchan($net)
    set y [ty $ch $track($net)]
    foreach s $stubs($net) {
        lassign $s g r side
        lassign [headmid $g $r $side] x hy
        via via1 metal1 metal2 $x $hy
        rect metal2 [expr {$x - $xw/2}] $hy [expr {$x + $xw/2}] $y
        via via2 metal2 metal3 $x $y
    }
    lassign $span($net) a b
    rect metal3 $a [expr {$y - $xw/2}] $b [expr {$y + $xw/2}]
    if {[info exists column($net)]} {
        via via3 metal3 metal4 $column($net) $y
    }
}

# Capacitors in a row below the ring, mirrored about the axis; a metal3 bus joins their bottom
# plates and reaches under the ring's lower side, where via stacks tie it to metal1.
set capgap [um 3.0]
set ytopcap [expr {[lindex $ringout 1] - $capgap}]
set ycap [expr {$ytopcap - $by2}]
for {set i 0} {$i < 15} {incr i} {
    set x $column(TAP$i)
    if {$i > 7} {
        getcell $cap h child 0 0 parent $x $ycap
    } else {
        getcell $cap child 0 0 parent $x $ycap
    }
    # the column: metal4 from its track to the plate's metal4
    set y [ty $netchan(TAP$i) $track(TAP$i)]
    rect metal4 [expr {$x - [um 0.5]}] [expr {$ycap}] [expr {$x + [um 0.5]}] [expr {$y + [um 0.3]}]
}
set busx1 [expr {min($ax1 - $o, $column(TAP0) - $bx2)}]
set busx2 [expr {max($ax2 + $o, $column(TAP14) + $bx2)}]
rect metal3 $busx1 [expr {$ytopcap - [um 0.5]}] $busx2 [expr {$ay1}]
# stacks from the ring's metal1 to the bus, between the columns
set ym [expr {$ay1 - $rw1 / 2}]
for {set i 0} {$i <= 15} {incr i} {
    set x [expr {$xc + ($i - 7.5) * $cp}]
    if {$x < $ax1 || $x > $ax2} { continue }
    via via1 metal1 metal2 $x $ym
    via via2 metal2 metal3 $x $ym
}

# p-well marker over the ring and what it holds, as the generator draws around its own ring.
lassign $ringout x1 y1 x2 y2
rect pwell [expr {$x1 - [um 0.2]}] [expr {$y1 - [um 0.2]}] [expr {$x2 + [um 0.2]}] [expr {$y2 + [um 0.2]}]

# ---- Ports, on metal, in the schematic's order ----------------------------------------------
set order [concat VREFP VREFN $taps VSS]
proc port_label {name layer x y n} {
    box values [expr {$x - [um 0.2]}] [expr {$y - [um 0.2]}] [expr {$x + [um 0.2]}] [expr {$y + [um 0.2]}]
    label $name c $layer
    select area label
    port make $n
    select clear
}
set n 1
foreach net $order {
    if {$net eq "VREFN"} {
        port_label VREFN metal3 [expr {$lx + [um 0.5]}] [ty $netchan(VREFN) $track(VREFN)] $n
    } elseif {$net eq "VREFP"} {
        port_label VREFP metal3 [expr {$rx - [um 0.5]}] [ty $netchan(VREFP) $track(VREFP)] $n
    } elseif {$net eq "VSS"} {
        port_label VSS metal1 [expr {$ax1 - $rw1 / 2}] [expr {($ay1 + $ay2) / 2}] $n
    } else {
        port_label $net metal4 $column($net) [expr {[lindex $ringout 1] - $capgap / 2}] $n
    }
    incr n
}

# ---- Check and write ------------------------------------------------------------------------
select top cell
lassign [select bbox] x1 y1 x2 y2
puts "LADDER size: [expr {($x2 - $x1) * 0.005}] x [expr {($y2 - $y1) * 0.005}] um"
select clear
# The GDS is written before Magic's own check: after `drc style drc(full)` and a check, this
# Magic wrote the units' cell without its resistor implant (RPM), and the units read back as
# generic poly resistors.
file mkdir $OUT
gds write $OUT/$NAME.gds
puts "LADDER wrote $OUT/$NAME.gds"
drc style drc(full)
drc on
drc check
drc catchup
set errs [drc list count total]
puts "LADDER magic drc: $errs"
if {$errs > 0} { foreach {why boxes} [drc listall why] { puts "LADDER drc: $why ([llength $boxes]): [lrange $boxes 0 2]" } }
quit -noprompt
