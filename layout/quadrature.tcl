cellname rename (UNNAMED) quadrature

# coordinates in um on the 5 nm grid
snap internal

proc um {v} {format %.3fum $v}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    rect m2 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

# metal2 up to a metal4 bus through via2 and via3
proc rise {x y} {
    square m2 $x $y 0.2
    square via2 $x $y 0.14
    square m3 $x $y 0.25
    square via3 $x $y 0.16
    square m4 $x $y 0.25
}

# metal4 to metal5, the metal5 pad at its minimum width
proc via4 {x y} {
    square via4 $x $y 0.59
    square m5 $x $y 0.8
}

# vertical metal5 track and horizontal metal4 bus
proc track {x ya yb} {rect m5 [expr {$x - 0.8}] $ya [expr {$x + 0.8}] $yb}
proc bus {y xa xb} {rect m4 [expr {$xa - 0.7}] [expr {$y - 0.7}] [expr {$xb + 0.7}] [expr {$y + 0.7}]}

# guard ring on the centre line of its contacts, with metal1 over it
proc ring {x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::subconn_guard_draw
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        if {$a == $c} {
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        } else {
            rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        }
    }
}

# metal1 ring up to a metal5 track
proc ground {x y} {
    via1 $x $y
    rise $x $y
    square m4 $x $y 0.7
    via4 $x $y
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

# capacitor array
# eight columns of five units in common centroid, a dummy column at each end. Columns face in pairs,
# so that each pair's bottom-plate strips share one channel of metal5 tracks, and the top plates
# take their own tracks from above.
set size 28.64
set width 30.5
set height 29.04
set narrow 2.0
set channel 12.0
set rowpitch [expr {$height + 2.0}]
set left 8.0
set base 30.0

# i: top ip, bottom in; p: top inp, bottom qp; n: top inn, bottom qn
set pattern {
    {p n i p n i p n}
    {n p n p n p n p}
    {p i n i i n i p}
    {p n p n p n p n}
    {n p i n p i n p}
}
array set top {i ip p inp n inn d vss}
array set bottom {i in p qp n qn d vss}

# buses below the array, nearest first
set buses {ip inp inn in qp qn}
set k 0
foreach net $buses {
    set busy($net) [expr {$base - 3.0 - 2.4 * $k}]
    set busx($net) {}
    incr k
}
set ringmiddle [expr {$busy(qn) - 2.5}]

# column origins, even columns mirrored so that their strip lies on the left
set x $left
for {set column 0} {$column < 10} {incr column} {
    set colx($column) $x
    set x [expr {$x + $width + ($column % 2 ? $channel : $narrow)}]
}
set right [expr {$x - $narrow}]

proc place {column row kind} {
    global colx base rowpitch size top bottom stubs tops
    set x $colx($column)
    set y [expr {$base + $row * $rowpitch}]
    set name [expr {$kind eq "d" ? "cdummy${column}_$row" : "c${column}_$row"}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    set mirrored [expr {$column % 2 == 0}]
    if {$mirrored} {
        select cell $name
        sideways
        set strip [expr {$x + 0.26}]
    } else {
        set strip [expr {$x + 30.24}]
    }
    # top plate on its net's track over the plate
    lappend tops($column,$top($kind)) $y
    # bottom plate by a metal4 stub into the channel
    set stub [expr {$y + ($mirrored ? 9.0 : 20.0)}]
    lappend stubs($column,$bottom($kind)) [list $strip $stub]
}

for {set row 0} {$row < 5} {incr row} {
    place 0 $row d
    place 9 $row d
    set row_kinds [lindex $pattern $row]
    for {set c 0} {$c < 8} {incr c} {place [expr {$c + 1}] $row [lindex $row_kinds $c]}
}

# top-plate tracks over each column
# inp and inn straddle the plate centre, and ip lies further out, away from the channel
foreach column {0 1 2 3 4 5 6 7 8 9} {
    set mirrored [expr {$column % 2 == 0}]
    set centre [expr {$colx($column) + ($mirrored ? 15.98 : 14.52)}]
    set offsets [list ip -9.0 inp -3.0 inn 3.0 vss 0.0]
    foreach {net offset} $offsets {
        if {![info exists tops($column,$net)]} continue
        set tx [expr {$centre + ($mirrored ? -$offset : $offset)}]
        foreach y $tops($column,$net) {via4 $tx [expr {$y + 14.5}]}
        set ytop [expr {[tcl::mathfunc::max {*}$tops($column,$net)] + 14.5 + 0.8}]
        if {$net eq "vss"} {
            track $tx $ringmiddle $ytop
            set ground($column) $tx
        } else {
            track $tx [expr {$busy($net) - 0.8}] $ytop
            via4 $tx $busy($net)
            lappend busx($net) $tx
        }
    }
}

# bottom-plate tracks in each channel between a pair of columns
foreach {a b} {1 2 3 4 5 6 7 8} {
    set start [expr {$colx($a) + $width}]
    set k 0
    foreach net {in qp qn} {
        set tx [expr {$start + 2.8 + 3.2 * $k}]
        incr k
        set ys {}
        foreach column [list $a $b] {
            if {![info exists stubs($column,$net)]} continue
            foreach stub $stubs($column,$net) {
                lassign $stub sx sy
                rect m4 $sx [expr {$sy - 0.7}] [expr {$tx + ($sx < $tx ? 0.7 : -0.7)}] [expr {$sy + 0.7}]
                via4 $tx $sy
                lappend ys $sy
            }
        }
        if {$ys eq {}} continue
        track $tx [expr {$busy($net) - 0.8}] [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
        via4 $tx $busy($net)
        lappend busx($net) $tx
    }
}

# dummy bottom plates on an outer track
foreach {column side} {0 -1 9 1} {
    set tx [expr {[lindex $stubs($column,vss) 0 0] + $side * 3.0}]
    foreach stub $stubs($column,vss) {
        lassign $stub sx sy
        rect m4 $sx [expr {$sy - 0.7}] [expr {$tx + $side * 0.7}] [expr {$sy + 0.7}]
        via4 $tx $sy
    }
    track $tx $ringmiddle [expr {$base + 4 * $rowpitch + 20.8}]
    set outer($column) $tx
}

# resistors
# the i and q series resistors in i q q i order between dummies, the tap resistors beside them
set resbottom [expr {$busy(qn) - 18.0}]
set respitch 6.0
set resx0 [expr {($left + $right) / 2 - 2.5 * $respitch}]
set k 0
foreach name {rdummy1 rip rqp rqn rin rdummy2} {
    set rx($name) [expr {$resx0 + $k * $respitch}]
    box [um [expr {$rx($name) - 1.425}]] [um $resbottom] [um [expr {$rx($name) - 1.425}]] [um $resbottom]
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 $name w 2.85 l 9.28 guard 0
    incr k
}
# heads of a 2.85 um bar, from its lower edge
set headlow [expr {$resbottom + 1.08}]
set headhigh [expr {$resbottom + 12.36}]

# upper heads straight up to their buses
foreach {name net} {rip inp rqp qp rqn qn rin inn} {
    set hx [expr {$rx($name) - 0.8}]
    via1 $hx $headhigh
    rect m2 [expr {$hx - 0.15}] $headhigh [expr {$hx + 0.15}] $busy($net)
    rise $hx $busy($net)
    lappend busx($net) $hx
}
# lower heads of the i resistors up beside the upper stack
foreach {name net} {rip ip rin in} {
    set hx [expr {$rx($name) + 0.8}]
    via1 $hx $headlow
    rect m2 [expr {$hx - 0.15}] $headlow [expr {$hx + 0.15}] $busy($net)
    rise $hx $busy($net)
    lappend busx($net) $hx
}
# lower heads of the q resistors joined on metal1 for cm
rect m1 [expr {$rx(rqp) - 1.4}] [expr {$headlow - 0.2}] [expr {$rx(rqn) + 1.4}] [expr {$headlow + 0.2}]

# dummies on vss
foreach name {rdummy1 rdummy2} {
    set hx $rx($name)
    rect m1 [expr {$hx - 0.3}] [expr {$resbottom - 3.0}] [expr {$hx + 0.3}] $headhigh
}

# tap resistors, horizontal and side by side
set tapx [expr {$rx(rdummy2) + 4.0}]
set k 0
foreach name {rcp rcn} {
    set ty($name) [expr {$resbottom + 4.0 + 3.0 * $k}]
    box [um $tapx] [um [expr {$ty($name) - 0.345}]] [um $tapx] [um [expr {$ty($name) - 0.345}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name w 0.69 l 43 guard 0
    select cell $name
    clockwise 90
    incr k
}
set tapleft [expr {$tapx + 1.08}]
foreach {name net hx} [list rcp inp [expr {$tapx + 46.6}] rcn inn [expr {$tapx + 45.5}]] {
    via1 $hx $ty($name)
    rect m2 [expr {$hx - 0.15}] $ty($name) [expr {$hx + 0.15}] $busy($net)
    rise $hx $busy($net)
    lappend busx($net) $hx
}
# cm on metal2 under the resistors
set cmy [expr {$resbottom - 1.0}]
foreach name {rcp rcn} {via1 $tapleft $ty($name)}
rect m2 [expr {$tapleft - 0.15}] $cmy [expr {$tapleft + 0.15}] $ty(rcn)
via1 $rx(rqp) $headlow
rect m2 [expr {$rx(rqp) - 0.15}] $cmy [expr {$rx(rqp) + 0.15}] $headlow
rect m2 $rx(rqp) [expr {$cmy - 0.15}] $tapleft [expr {$cmy + 0.15}]

# buses
foreach net $buses {
    bus $busy($net) [tcl::mathfunc::min {*}$busx($net)] [tcl::mathfunc::max {*}$busx($net)]
}

# guard rings, one round the array and one round the resistors
set ringleft [expr {$left - 6.0}]
set ringright [expr {$right + 6.0}]
set ringlow [expr {$resbottom - 3.0}]
set ringtop [expr {$base + 4 * $rowpitch + $height + 2.5}]
ring $ringleft $ringmiddle $ringright $ringtop
ring $ringleft $ringlow $ringright $ringmiddle
foreach column {0 9} {
    ground $outer($column) $ringmiddle
    ground $ground($column) $ringmiddle
}

# ports
pin vss m1 $ringleft [expr {($ringlow + $ringmiddle) / 2}]
foreach net $buses {
    pin $net m4 [lindex $busx($net) 0] $busy($net)
}
pin cm m2 $tapleft $cmy

select top cell
file mkdir build/gds
gds write build/gds/quadrature.gds
quit -noprompt
