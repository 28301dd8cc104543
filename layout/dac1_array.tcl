# dac1_array layout: the first DAC's unit capacitors and INT1's integrating capacitor Ci1 in one
# common-centroid grid (Magic, sky130A).
#
# Run from the project's root (the Makefile's 'layout' target does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac1_array.tcl
# Writes build/layout/dac1_array.gds (and the .mag views) and build/layout/dac1_array.place
# (the placement as text: one line per unit).
#
# What it draws (ADAMOD architecture, section Layout; design review R3, S3):
# - Unit: one cap_mim_m3_1 of the kit's own device generator (sky130::..._draw through
#   magic::gencell_makecell), w = l = the schematic's unit.  The unit size, the element
#   counts and Ci1's count are read from the generated schematic ip/dac1_array.sp, the element
#   counts checked against design/levels/levels.json, so a new level table redraws the array.
# - Ci1: its units (P side from CITP to CIBP, N side from CITN to CIBN) are units of the
#   same cell with the same stub as the elements', so that INT1's coefficient C_tot1 / Ci1 is
#   a ratio of identical drawn units, each with its share of the bottom-plate stub's coupling
#   to its own top plate.  A column's units share one top-plate strap, so a column holds
#   either element units (top plate TOPP or TOPN) or Ci1 units (CITP or CITN): the element
#   columns and the Ci1 columns are interleaved evenly, in a plan symmetric about the array's
#   centre, so that both have their centroids there.
# - Grid: R active rows by C active columns, C even.  Columns alternate P (even) and N (odd).
#   Each P unit at (r, c) has its N twin at (R-1-r, C-1-c): the union of an element's P and N
#   units is point-symmetric about the array's centre, so a linear gradient leaves every
#   differential element weight c_i = C_Pi + C_Ni proportional to n_i.  Within the P columns
#   (R by C/2) the units of an element also come in point-symmetric pairs, so each side's
#   element has its centroid at its side's centre too (odd counts: the single unit sits next
#   to the centre).  The pairs are dealt to the elements along a serpentine scan in an
#   evenly interleaved order, so every element is spread over the array.  In the Ci1 columns
#   the same placement deals Ci1's pairs (Ci1 as one element).
# - One ring of dummy units around the grid (and the spare slots, at column ends), both
#   plates tied to VSS.
# - Top plates: an m4 strap over each column's top-plate pads (one net per column: TOPP or
#   CITP on P columns, TOPN or CITN on N columns), carried by an m5 stripe to its bus: the
#   TOPP (m4) and CITP (m5, outside it) buses above the array, TOPN (m4) and CITN (m5) below.
#   A Ci1 stripe crosses its side's element bus on m5 over m4: TOPP and CITP are both the P
#   summing node in PHI2, when the charge moves.
# - Bottom plates: every unit has the same stub, the generator's m3 extension with one via2 at
#   the same place, and an m2 jog to its element's m1 track in the column.  The tracks run
#   under the bottom plates (m3) and under m2 VSS strips in every gap between rows, down to
#   the element trunks (m2, one per element) in a field under an m3 VSS plane below the
#   array.  So no trunk or track sees a top plate, and each element's coupling to the top
#   plates is that of its units' identical stubs: it scales with n_i.  Ci1's bottom plates
#   have a track in each Ci1 column and a trunk a side (CIBP, CIBN) after the elements'.
# - m4 VSS shields in the gaps between columns, so that no bottom plate sees the top plate of
#   the other side in the next column.
# - Ports labelled in the top cell: TOPP, TOPN (m4 buses), CITP, CITN (m5 buses), BP0.., BN0..,
#   CIBP, CIBN (m2 trunk ends), VSS (m3).
# No router: this script computes the placement and draws every wire.

set root [pwd]
set out "$root/build/layout"
file mkdir $out

proc slurp {path} {
    set f [open $path r]
    set s [read $f]
    close $f
    return $s
}

# Snap a length in um to Magic's internal grid (0.005 um) and format it.
proc um {v} {
    return [format "%.3fum" [expr {round($v / 0.005) * 0.005}]]
}
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# ---- The level table and the schematic ----------------------------------------------------
set js [slurp "$root/design/levels/levels.json"]
if {![regexp {"n"\s*:\s*\[([^\]]*)\]} $js -> nbody]} { error "levels.json: no n list" }
if {![regexp {"N"\s*:\s*([0-9]+)} $js -> N]} { error "levels.json: no N" }
set n {}
foreach v [split $nbody ,] { lappend n [string trim $v] }
set E [llength $n]
set sum 0
foreach v $n { incr sum $v }
if {$sum != $N} { error "levels.json: sum of n ($sum) is not N ($N)" }

set sp [slurp "$root/ip/dac1_array.sp"]
set uw ""
foreach line [split $sp \n] {
    if {[regexp {^XC([PN])([0-9]+)_[0-9]+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)} \
             $line -> sd el top bot w l]} {
        if {![info exists cnt($sd,$el)]} { set cnt($sd,$el) 0 }
        incr cnt($sd,$el)
        if {$uw eq ""} { set uw $w; set ul $l }
        if {$w ne $uw || $l ne $ul} { error "ip/dac1_array.sp: units of unequal size" }
    }
    if {[regexp {^XCI([PN])_[0-9]+\s+CIT([PN])\s+CIB([PN])\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)} \
             $line -> sd st sb w l]} {
        if {$st ne $sd || $sb ne $sd} { error "ip/dac1_array.sp: Ci1 unit on the other side's net: $line" }
        if {![info exists cnt($sd,ci)]} { set cnt($sd,ci) 0 }
        incr cnt($sd,ci)
        if {$w ne $uw || $l ne $ul} { error "ip/dac1_array.sp: Ci1 units unlike the elements' units" }
    }
}
for {set i 0} {$i < $E} {incr i} {
    foreach sd {P N} {
        if {![info exists cnt($sd,$i)] || $cnt($sd,$i) != [lindex $n $i]} {
            error "ip/dac1_array.sp does not hold n_$i = [lindex $n $i] units on side $sd: run make levels"
        }
    }
}
if {![info exists cnt(P,ci)] || ![info exists cnt(N,ci)] || $cnt(P,ci) != $cnt(N,ci)} {
    error "ip/dac1_array.sp: no Ci1 units, or unequal counts on the two sides: run make levels"
}
set NCI $cnt(P,ci)
puts "dac1_array: N = $N, n = $n, Ci1 $NCI units a side, unit $uw x $ul um"

# ---- The unit cell from the kit's generator ----------------------------------------------
set ucell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $uw l $ul nx 1 ny 1]
load $ucell
units microns
box values -50um -50um 50um 50um
foreach L {mimcap mimcapcontact metal3 via3} {
    select clear
    select area $L
    set bb($L) [select bbox]
}
select clear
lassign $bb(metal3) m3x0 m3y0 m3x1 m3y1
lassign $bb(mimcap) cpx0 cpy0 cpx1 cpy1
lassign $bb(mimcapcontact) ccx0 ccy0 ccx1 ccy1
lassign $bb(via3) v3x0 v3y0 v3x1 v3y1
# Top-plate pad (m4 over the cap contact) and the bottom plate's m4 strip over its via3.
set padx0 [expr {$ccx0 - 0.005}]; set pady0 [expr {$ccy0 - 0.005}]
set padx1 [expr {$ccx1 + 0.005}]; set pady1 [expr {$ccy1 + 0.005}]
set bsx0 [expr {$v3x0 - 0.08}];   set bsx1 [expr {$v3x1 + 0.08}]
set W3 [expr {$m3x1 - $m3x0}]
set H3 [expr {$m3y1 - $m3y0}]

# Pitch: the generator's own spacing between devices (1.2 um both ways), which keeps every
# cap 1.4 um from another unit's bottom plate (capm.11: 1.34 um).
set GAP 1.2
set PX [expr {$W3 + $GAP}]
set PY [expr {$H3 + $GAP}]

# ---- Grid size ----------------------------------------------------------------------------
# R rows by K = C/2 columns a side: KD element columns and KI Ci1 columns.  At most TMAX
# different elements can share an element column (m1 tracks at a pitch TP under the column,
# each jog clear of the next column's), so R <= TMAX; a Ci1 column has one track.  Among
# those, the fewest spare slots, then the squarest array.
set TP 0.46
set TMAX [expr {int(floor(($PX - 0.63) / $TP)) + 1}]

# The column plan of a side: K kinds, D (elements) or I (Ci1), the KD D columns evenly spread
# and symmetric about the side's centre (k and K-1-k of one kind); "" if there is none.
proc colplan {K KD} {
    set kinds {}
    for {set k 0} {$k < $K} {incr k} { lappend kinds I }
    if {$KD % 2 == 1 && $K % 2 == 0} { return "" }
    for {set j 0} {$j < $KD / 2} {incr j} {
        set p [expr {int(floor(($j + 0.5) * $K / double($KD)))}]
        lset kinds $p D
        lset kinds [expr {$K - 1 - $p}] D
    }
    if {$KD % 2 == 1} { lset kinds [expr {($K - 1) / 2}] D }
    if {[llength [lsearch -all -exact $kinds D]] != $KD} { return "" }
    return $kinds
}
set best ""
for {set R 2} {$R <= $TMAX} {incr R} {
    set KD [expr {($N + $R - 1) / $R}]
    set KI [expr {($NCI + $R - 1) / $R}]
    set K [expr {$KD + $KI}]
    if {[colplan $K $KD] eq ""} { continue }
    set S [expr {$R * $K - $N - $NCI}]
    set aspect [expr {(2.0 * $K * $PX) / ($R * $PY)}]
    set score [expr {$S + 4.0 * abs(log($aspect))}]
    if {$best eq "" || $score < [lindex $best 0]} { set best [list $score $R $KD $KI] }
}
if {$best eq ""} { error "no grid with a symmetric column plan" }
lassign $best - R KD KI
set K [expr {$KD + $KI}]
set C [expr {2 * $K}]
set kinds [colplan $K $KD]
# Side column k's index among its kind's columns.
set nd 0
set ni 0
for {set k 0} {$k < $K} {incr k} {
    if {[lindex $kinds $k] eq "D"} { set sub($k) $nd; incr nd } else { set sub($k) $ni; incr ni }
}
puts "dac1_array: grid $R rows x $C columns ($K a side: $KD element, $KI Ci1; plan [join $kinds {}])"

# ---- Placement in a kind's columns (R x Kx on the P side), then mirrored to N --------------
# place NAME Kx {id count ...} fills the array NAME(r,k) of an R x Kx subgrid with the ids
# and "spare".  Slot (r, k) pairs with (R-1-r, Kx-1-k); a kind's columns sit symmetrically in
# the side, so a pair is point-symmetric about the side's centre.
proc place {name Kx elist} {
    global R PX PY
    upvar 1 $name slot
    set K $Kx
    set tot 0
    foreach {id cnt} $elist { incr tot $cnt }
    set S [expr {$R * $K - $tot}]
    if {$S < 0} { error "placement: $tot units in $R x $K slots" }
    for {set r 0} {$r < $R} {incr r} {
        for {set k 0} {$k < $K} {incr k} { set slot($r,$k) "" }
    }
    # Spares: at column ends (top row of the P side, so that a P column's strap simply stops
    # short of it; its N twin then sits at the bottom of an N column).  A pair of spares takes
    # a top slot and its partner in the bottom row; an odd spare leaves its partner to the
    # single unit of the largest odd element.
    set spare_left $S
    set k 0
    while {$spare_left >= 2} {
        set slot([expr {$R - 1}],$k) spare
        set slot(0,[expr {$K - 1 - $k}]) spare
        incr spare_left -2
        incr k
    }
    # Single units of odd elements, largest first.
    set odd {}
    foreach {id cnt} $elist {
        if {$cnt % 2} { lappend odd [list $cnt $id] }
    }
    set odd [lsort -integer -decreasing -index 0 $odd]
    set singles {}
    foreach o $odd { lappend singles [lindex $o 1] }
    if {$spare_left == 1} {
        set slot([expr {$R - 1}],$k) spare
        set slot(0,[expr {$K - 1 - $k}]) [lindex $singles 0]
        set singles [lrange $singles 1 end]
    }
    # The remaining singles go to the free slots nearest the centre, two elements sharing a
    # symmetric pair (the centre slot, if the subgrid has one, takes one of them).
    set cr [expr {($R - 1) / 2.0}]
    set ck [expr {($K - 1) / 2.0}]
    set free {}
    for {set r 0} {$r < $R} {incr r} {
        for {set k 0} {$k < $K} {incr k} {
            if {$slot($r,$k) eq ""} {
                # Distance in um on the P side (a P column every two columns).
                set d [expr {hypot(($r - $cr) * $PY, ($k - $ck) * 2 * $PX)}]
                lappend free [list $d $r $k]
            }
        }
    }
    set free [lsort -real -index 0 $free]
    foreach f $free {
        if {[llength $singles] == 0} { break }
        lassign $f d r k
        if {$slot($r,$k) ne ""} { continue }
        set slot($r,$k) [lindex $singles 0]
        set singles [lrange $singles 1 end]
        set pr [expr {$R - 1 - $r}]
        set pk [expr {$K - 1 - $k}]
        if {"$pr,$pk" ne "$r,$k" && [llength $singles] > 0} {
            set slot($pr,$pk) [lindex $singles 0]
            set singles [lrange $singles 1 end]
        }
    }
    if {[llength $singles] > 0} { error "placement: single units left over" }
    # Whole pairs: each element's floor(n_i/2) pairs, interleaved evenly (element i at keys
    # (j + 0.5) / m_i), dealt along a serpentine scan of the bottom half's free slots.
    set seq {}
    foreach {id cnt} $elist {
        set m [expr {$cnt / 2}]
        for {set j 0} {$j < $m} {incr j} { lappend seq [list [expr {($j + 0.5) / $m}] $id] }
    }
    set seq [lsort -real -index 0 $seq]
    set scan {}
    for {set r 0} {$r < $R} {incr r} {
        for {set kk 0} {$kk < $K} {incr kk} {
            set k [expr {($r % 2) ? ($K - 1 - $kk) : $kk}]
            set pr [expr {$R - 1 - $r}]
            set pk [expr {$K - 1 - $k}]
            if {$slot($r,$k) ne "" || $slot($pr,$pk) ne ""} { continue }
            if {$pr * $K + $pk < $r * $K + $k} { continue }
            lappend scan [list $r $k]
        }
    }
    if {[llength $scan] != [llength $seq]} {
        error "placement: [llength $scan] free pairs for [llength $seq] pairs"
    }
    foreach sc $scan e $seq {
        lassign $sc r k
        set i [lindex $e 1]
        set slot($r,$k) $i
        set slot([expr {$R - 1 - $r}],[expr {$K - 1 - $k}]) $i
    }
}
set elist {}
for {set i 0} {$i < $E} {incr i} { lappend elist $i [lindex $n $i] }
place dslot $KD $elist
place islot $KI [list ci $NCI]
# Full grid: elem(r,c) = element index, "ci", "spare" or (ring) "dummy"; side(r,c) = P or N.
for {set r -1} {$r <= $R} {incr r} {
    for {set c -1} {$c <= $C} {incr c} {
        set elem($r,$c) dummy
        set side($r,$c) ""
    }
}
for {set r 0} {$r < $R} {incr r} {
    for {set k 0} {$k < $K} {incr k} {
        set cP [expr {2 * $k}]
        set rN [expr {$R - 1 - $r}]
        set cN [expr {$C - 1 - 2 * $k}]
        if {[lindex $kinds $k] eq "D"} { set e $dslot($r,$sub($k)) } else { set e $islot($r,$sub($k)) }
        set elem($r,$cP) $e
        set elem($rN,$cN) $e
        set side($r,$cP) P
        set side($rN,$cN) N
    }
}
# A unit: an element's or Ci1's.
proc isunit {e} { return [expr {[string is integer -strict $e] || $e eq "ci"}] }
# Check the counts, and write the placement.
set pf [open "$out/dac1_array.place" w]
puts $pf "# dac1_array placement: written by layout/dac1_array.tcl (row column side element)"
for {set r 0} {$r < $R} {incr r} {
    for {set c 0} {$c < $C} {incr c} {
        set e $elem($r,$c)
        puts $pf "$r $c $side($r,$c) $e"
        if {[isunit $e]} {
            if {![info exists placed($side($r,$c),$e)]} { set placed($side($r,$c),$e) 0 }
            incr placed($side($r,$c),$e)
        }
    }
}
close $pf
for {set i 0} {$i < $E} {incr i} {
    foreach sd {P N} {
        if {$placed($sd,$i) != [lindex $n $i]} { error "placement: $sd$i has $placed($sd,$i) units" }
    }
}
foreach sd {P N} {
    if {$placed($sd,ci) != $NCI} { error "placement: Ci1 has $placed($sd,ci) units on side $sd" }
}

# ---- Drawing ------------------------------------------------------------------------------
cellname create dac1_array
load dac1_array
units microns
snap internal
box values 0 0 0 0

proc ux {c} { global PX; return [expr {$c * $PX}] }
proc uy {r} { global PY; return [expr {$r * $PY}] }

# Units, the ring of dummies included.
for {set r -1} {$r <= $R} {incr r} {
    for {set c -1} {$c <= $C} {incr c} {
        box values 0 0 0 0
        getcell $ucell child 0 0 parent [um [ux $c]] [um [uy $r]]
    }
}

# Stub: one via2 in the bottom plate's extension, 0.3 um clear of the cap (capm.8), the same
# in every unit; the unit's m2 jog starts there.
set v2x0 [expr {$cpx1 + 0.3}]
set v2x1 [expr {$v2x0 + 0.28}]
set v2h 0.14
# m2 jogs 0.38 um wide and m1 tracks 0.32 um wide: 0.085 um around each via cut on two
# adjacent edges (via.5a, via2.5).  The first track under the bottom plate's left edge, then
# one every TP.
set jh 0.19
set th 0.16
proc trackx {c t} {
    global m3x0 TP th
    return [expr {[ux $c] + $m3x0 + $th + $t * $TP}]
}

# Bottom-plate trunks, below the array: one m2 line per element (P0..P14, then N0..N14),
# then Ci1's (Pci, Nci).
set yDB [expr {[uy -1] + $m3y0}]
set yPL [expr {$yDB - $GAP}]
set xL [expr {[ux -1] + $m3x0}]
set xR [expr {[ux $C] + $m3x1}]
set trunks {}
foreach sd {P N} {
    for {set i 0} {$i < $E} {incr i} { lappend trunks $sd$i }
}
lappend trunks Pci Nci
set ti 0
foreach t $trunks {
    set trunky($t) [expr {$yPL - 1.0 - $ti * 0.4}]
    incr ti
}
set yTB [expr {$yPL - 1.0 - ($ti - 1) * 0.4}]

# Tracks and jogs.
for {set c 0} {$c < $C} {incr c} {
    set used {}
    for {set r [expr {$R - 1}]} {$r >= 0} {incr r -1} {
        set e $elem($r,$c)
        if {![isunit $e]} { continue }
        set key $side($r,$c)$e
        if {[lsearch -exact $used $key] < 0} {
            lappend used $key
            set toprow($c,$key) $r
        }
    }
    if {[llength $used] > $TMAX} { error "column $c needs [llength $used] tracks" }
    # Track order: as the elements first appear from the top (no crossing matters: jogs are m2).
    set t 0
    foreach key $used {
        set tx [trackx $c $t]
        set tk($c,$key) $tx
        rect metal1 [expr {$tx - $th}] [expr {$trunky($key) - $th}] \
            [expr {$tx + $th}] [expr {[uy $toprow($c,$key)] + $th}]
        rect m2contact [expr {$tx - 0.13}] [expr {$trunky($key) - 0.13}] \
            [expr {$tx + 0.13}] [expr {$trunky($key) + 0.13}]
        incr t
    }
    for {set r 0} {$r < $R} {incr r} {
        set e $elem($r,$c)
        if {![isunit $e]} { continue }
        set key $side($r,$c)$e
        set tx $tk($c,$key)
        set y [uy $r]
        set x [ux $c]
        rect m3contact [expr {$x + $v2x0}] [expr {$y - $v2h}] [expr {$x + $v2x1}] [expr {$y + $v2h}]
        set jx0 [expr {min($tx - $th - 0.085, $x + $v2x0 - 0.1)}]
        set jx1 [expr {max($tx + $th + 0.085, $x + $v2x1 + 0.1)}]
        rect metal2 $jx0 [expr {$y - $jh}] $jx1 [expr {$y + $jh}]
        rect m2contact [expr {$tx - 0.13}] [expr {$y - 0.13}] [expr {$tx + 0.13}] [expr {$y + 0.13}]
    }
}

# Trunks (m2), from the left edge (port labels) to their element's last track.
foreach key $trunks {
    set xmax $xL
    for {set c 0} {$c < $C} {incr c} {
        if {[info exists tk($c,$key)]} { set xmax [expr {max($xmax, $tk($c,$key))}] }
    }
    set y $trunky($key)
    rect metal2 [expr {$xL - 2.0}] [expr {$y - 0.13}] [expr {$xmax + $th + 0.1}] [expr {$y + 0.13}]
    box values [um [expr {$xL - 2.0}]] [um [expr {$y - 0.13}]] [um [expr {$xL - 1.6}]] [um [expr {$y + 0.13}]]
    if {[string range $key 1 end] eq "ci"} {
        set port CIB[string index $key 0]
    } else {
        set port [expr {[string index $key 0] eq "P" ? "BP" : "BN"}][string range $key 1 end]
    }
    label $port c metal2
}

# VSS: m2 strips in every gap between rows, from below the bottom dummy row to above the top
# one, over the tracks; the dummies' stubs reach them through via2 and a vertical m2 piece.
set sx0 [expr {$xL - 0.5}]
set sx1 [expr {$xR + 0.5}]
for {set r -1} {$r <= $R + 1} {incr r} {
    # gap below row r
    set g0 [expr {[uy [expr {$r - 1}]] + $m3y1}]
    set g1 [expr {[uy $r] + $m3y0}]
    set y0 [expr {$g0 - 0.4}]
    set y1 [expr {$g1 + 0.4}]
    if {$r == -1} { set y0 [expr {$yPL - 0.6}]; set y1 [expr {$yDB + 0.4}] }
    if {$r == $R + 1} { set y0 [expr {[uy $R] + $m3y1 - 0.4}]; set y1 [expr {[uy $R] + $m3y1 + $GAP + 0.6}] }
    rect metal2 $sx0 $y0 $sx1 $y1
}
for {set r -1} {$r <= $R} {incr r} {
    for {set c -1} {$c <= $C} {incr c} {
        if {[isunit $elem($r,$c)]} { continue }
        set x [ux $c]
        set y [uy $r]
        rect m3contact [expr {$x + $v2x0}] [expr {$y - $v2h}] [expr {$x + $v2x1}] [expr {$y + $v2h}]
        rect metal2 [expr {$x + $v2x0}] [expr {$y - $PY / 2.0}] [expr {$x + $v2x1}] [expr {$y + $PY / 2.0}]
        # top plate to bottom plate, on m4
        rect metal4 [expr {$x + $padx1 - 0.1}] [expr {$y - 0.5}] [expr {$x + $bsx0 + 0.1}] [expr {$y + 0.5}]
    }
}
# m4 VSS shields in the gaps between columns, between each unit's bottom-plate m4 strip and
# the next column's top-plate strap, from the bottom dummy row to the top one and tied to the
# dummies there.  Without them each bottom plate coupled about 0.17 fF to the other side's
# top plate in the next column, and the units at the array's edge, with a dummy column beside
# them, lacked that coupling on one side: up to 0.35 fF off n_i's share per element.
set shx0 [expr {$bsx1 + 0.6}]
set shx1 [expr {$PX + $padx0 - 0.6}]
for {set c -1} {$c < $C} {incr c} {
    set x [ux $c]
    rect metal4 [expr {$x + $shx0}] [expr {[uy -1] - 0.5}] [expr {$x + $shx1}] [expr {[uy $R] + 0.5}]
    foreach r [list -1 $R] {
        rect metal4 [expr {$x + $bsx1 - 0.1}] [expr {[uy $r] - 0.5}] [expr {$x + $shx0 + 0.1}] [expr {[uy $r] + 0.5}]
    }
}
# m3 VSS planes below (over the trunks) and above the array, 1.2 um from the dummies' plates,
# under the top-plate buses.
set yPT [expr {[uy $R] + $m3y1 + $GAP}]
set px0 [expr {$xL - 2.5}]
set px1 [expr {$xR + 1.0}]
rect metal3 $px0 [expr {$yTB - 1.0}] $px1 $yPL
rect metal3 $px0 $yPT $px1 [expr {$yPT + 10.0}]
for {set x [expr {$sx0 + 1.0}]} {$x < $sx1 - 1.0} {set x [expr {$x + 5.0}]} {
    rect m3contact $x [expr {$yPL - 0.44}] [expr {$x + 0.28}] [expr {$yPL - 0.16}]
    rect m3contact $x [expr {$yPT + 0.16}] [expr {$x + 0.28}] [expr {$yPT + 0.44}]
}
box values [um [expr {$px0 + 0.2}]] [um [expr {$yPT + 3.0}]] [um [expr {$px0 + 1.0}]] [um [expr {$yPT + 3.8}]]
label VSS c metal3

# Top plates: m4 strap per column over the pads, ending 0.4 um short of the next pad beyond
# the column's last unit (met4.5b: 0.4 um beside a pad over 3 um wide); via4 on the end pad
# and an m5 stripe to the column's bus.  Element columns end on the m4 bus of their side next
# to the array (TOPP above, TOPN below) through a second via4; Ci1 columns cross it on m5 to
# the m5 bus beyond (CITP above, CITN below), 2 um clear of the element stripes' ends (met5.2:
# 1.6 um).
set ext [expr {$PY - ($pady1 - $pady0) - 0.4}]
set padcx [expr {($padx0 + $padx1) / 2.0}]
set padcy [expr {($pady0 + $pady1) / 2.0}]
set bus(TOPP) [list [expr {$yPT + 0.8}] [expr {$yPT + 4.0}]]
set bus(CITP) [list [expr {$yPT + 6.0}] [expr {$yPT + 9.2}]]
set bus(TOPN) [list [expr {$yPL - 4.0}] [expr {$yPL - 0.8}]]
set bus(CITN) [list [expr {$yPL - 9.2}] [expr {$yPL - 6.0}]]
for {set c 0} {$c < $C} {incr c} {
    set rows {}
    for {set r 0} {$r < $R} {incr r} {
        if {[isunit $elem($r,$c)]} { lappend rows $r }
    }
    set r0 [lindex $rows 0]
    set r1 [lindex $rows end]
    set sd $side($r0,$c)
    set net [expr {$elem($r0,$c) eq "ci" ? "CIT$sd" : "TOP$sd"}]
    foreach r $rows {
        if {($elem($r,$c) eq "ci") != ($elem($r0,$c) eq "ci")} {
            error "column $c holds element units and Ci1 units"
        }
    }
    set x [ux $c]
    rect metal4 [expr {$x + $padx0}] [expr {[uy $r0] + $pady0 - $ext}] \
        [expr {$x + $padx1}] [expr {[uy $r1] + $pady1 + $ext}]
    set sx [expr {$x + $padcx}]
    lassign $bus($net) b0 b1
    set bc [expr {($b0 + $b1) / 2.0}]
    if {$sd eq "P"} {
        set y [expr {[uy $r1] + $padcy}]
        rect metal5 [expr {$sx - 0.8}] [expr {$y - 0.8}] [expr {$sx + 0.8}] $b1
    } else {
        set y [expr {[uy $r0] + $padcy}]
        rect metal5 [expr {$sx - 0.8}] $b0 [expr {$sx + 0.8}] [expr {$y + 0.8}]
    }
    rect via4 [expr {$sx - 0.59}] [expr {$y - 0.59}] [expr {$sx + 0.59}] [expr {$y + 0.59}]
    if {[string match TOP* $net]} {
        rect via4 [expr {$sx - 0.59}] [expr {$bc - 0.59}] [expr {$sx + 0.59}] [expr {$bc + 0.59}]
    }
    if {![info exists bx0($net)]} { set bx0($net) [expr {$sx - 0.8}] }
    set bx1($net) [expr {$sx + 0.8}]
}
foreach {net layer} {TOPP metal4 TOPN metal4 CITP metal5 CITN metal5} {
    lassign $bus($net) b0 b1
    rect $layer $bx0($net) $b0 $bx1($net) $b1
    box values [um $bx0($net)] [um $b0] [um [expr {$bx0($net) + 1.6}]] [um $b1]
    label $net c $layer
}

select top cell
puts "dac1_array: bbox [box values] (um)"
cd $out
save dac1_array
load $ucell
save $ucell
load dac1_array
gds write dac1_array.gds
puts "dac1_array: wrote $out/dac1_array.gds"
quit -noprompt
