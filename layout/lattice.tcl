cellname rename (UNNAMED) lattice

# coordinates in um on the 5 nm grid
# The p arm is drawn below the resistor row and the n arm is its mirror image above it,
# so every y below is given for the p side and passed through my for the n side.
snap internal

proc um {v} {format %.3fum $v}

proc my {side y} {
    if {$side eq "p"} {return $y}
    expr {2 * $::middle - $y}
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    rect m2 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# metal1 up to metal3 on one spot
proc stack {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}

# horizontal metal2, vertical metal1, metal3 and metal4
proc hline {y xa xb} {rect m2 [expr {$xa - 0.2}] [expr {$y - 0.15}] [expr {$xb + 0.2}] [expr {$y + 0.15}]}
proc vline1 {x ya yb} {rect m1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb}
proc vline3 {x ya yb} {rect m3 [expr {$x - 0.2}] $ya [expr {$x + 0.2}] $yb}
proc vline4 {x ya yb} {rect m4 [expr {$x - 0.25}] $ya [expr {$x + 0.25}] $yb}

# one generator call for each distinct device, later copies as instances of its cell,
# because the 372 feed bars took most of the run as generator calls
proc place {name device x y args} {
    global drawn
    box [um $x] [um $y] [um $x] [um $y]
    set key [list $device {*}$args]
    if {[info exists drawn($key)]} {
        getcell $drawn($key)
        identify $name
    } else {
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
        select cell $name
        set drawn($key) [instance list celldef]
    }
}

# substrate-tap ring on the centre line of its contacts, metal1 on the vertical sides only,
# so that metal1 can cross the horizontal sides
proc ring {x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::subconn_guard_draw
    foreach x [list $x0 $x1] {
        rect m1 [expr {$x - 0.115}] [expr {$y0 - 0.115}] [expr {$x + 0.115}] [expr {$y1 + 0.115}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    }
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

# sizes as the generators draw them
set fetwidth 3.45
set fetheight 13.57
set capwidth 12.86
set capheight 11.4
set barheight 8.19
set feedbars 31
set feedlength 22.58
set feedheight [expr {$feedlength + 4.16}]

# rows, p side
set vtbus 3.0
set feedbase 2.0
set ringbottom [expr {$feedbase + $feedheight + 2.2}]
set gaterail [expr {$ringbottom + 0.4}]
set rowbase [expr {$ringbottom + 1.0}]
set capbase [expr {$rowbase + 1.5}]
proc track {k} {expr {$::rowbase + 15.0 + 0.6 * $k}}
set resistorbase [expr {$rowbase + 20.5}]
set middle [expr {$resistorbase + $barheight / 2}]

# columns
set ringleft 0.0
set pitch 33.0
set gap 1.2
set first 4.0
proc slice {k} {expr {$::first + ($k - 1) * $::pitch}}
proc centre {k} {expr {[slice $k] + $::capwidth + $::gap + $::fetwidth / 2}}
set ringright [expr {[slice 7] + 1.5}]

# track spans, chain nodes of each arm on tracks 0 to 6 and vss on track 7
set spans {}
proc reach {side k x} {
    global spans
    set key $side,$k
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] xa xb
        dict set spans $key [list [expr {min($xa, $x)}] [expr {max($xb, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# guard ring around both shunt rows and the resistor row
ring $ringleft $ringbottom $ringright [my n $ringbottom]

foreach side {p n} {
    set fettype [expr {$side eq "p" ? "botc 1 topc 0" : "botc 0 topc 1"}]
    set fety [expr {$side eq "p" ? $rowbase : [my n $rowbase] - $fetheight}]
    set capy [expr {$side eq "p" ? $capbase : [my n $capbase] - $capheight}]
    set feedy [expr {$side eq "p" ? $feedbase : [my n $feedbase] - $feedheight}]
    set strap [my $side [expr {$rowbase + 0.165}]]
    set diffnear [my $side [expr {$rowbase + 0.44}]]
    set difffar [my $side [expr {$rowbase + 13.44}]]

    # shunts, each between its two bootstrap capacitors
    for {set k 1} {$k <= 6} {incr k} {
        set c [centre $k]
        set x0 [expr {$c - $fetwidth / 2}]
        place t$side$k nfet_01v8_lvt $x0 $fety w 13 l 0.5 nf 4 guard 0 {*}$fettype
        set stripes {}
        for {set s 0} {$s <= 4} {incr s} {lappend stripes [expr {$x0 + 0.145 + 0.79 * $s}]}
        rect m1 [lindex $stripes 0] [expr {$strap - 0.115}] [lindex $stripes end] [expr {$strap + 0.115}]

        # sources on the even stripes, drains on the odd ones
        foreach x $stripes s {0 1 2 3 4} {
            set j [expr {$k - 1 + $s % 2}]
            set y [my $side [track $j]]
            vline1 $x $difffar [expr {$y + ($side eq "p" ? 0.165 : -0.165)}]
            via1 $x $y
            reach $side $j $x
        }

        # source capacitor to the left, drain capacitor mirrored to the right,
        # each bottom-plate strip facing the shunt
        set left [slice $k]
        set right [expr {$x0 + $fetwidth + $gap}]
        place cs$side$k cap_mim_m3_1 $left $capy w 11 l 11
        place cd$side$k cap_mim_m3_1 $right $capy w 11 l 11
        select cell cd$side$k
        sideways
        foreach x [list [expr {$left + 12.6}] [expr {$right + 0.26}]] j [list [expr {$k - 1}] $k] {
            set y [my $side [track $j]]
            vline4 $x [my $side [expr {$capbase + 11.34}]] $y
            via3 $x $y
            via2 $x $y
            reach $side $j $x
        }

        # gate to both top plates on metal4 and down to the feed
        set rail [my $side $gaterail]
        set platenear [my $side [expr {$capbase + 0.6}]]
        foreach x [list [expr {$left + 5.7}] [expr {$right + 7.16}]] {
            rect m4 [expr {$x - 0.5}] $rail [expr {$x + 0.5}] $platenear
        }
        rect m4 [expr {$left + 5.2}] [expr {$rail - 0.25}] [expr {$right + 7.66}] [expr {$rail + 0.25}]
        stack $c $rail
        via3 $c $rail
        vline1 $c $rail $strap

        # feed from vt in bars joined alternately at the far and the near end, 31 x 22.58 = 699.98 um
        set feedx [expr {$c - 0.4 * ($feedbars - 1) - 0.175}]
        for {set b 0} {$b < $feedbars} {incr b} {
            place rg$side${k}_$b res_high_po_0p35 [expr {$feedx + 0.8 * $b}] $feedy w 0.35 l $feedlength guard 0
        }
        for {set b 0} {$b < $feedbars - 1} {incr b} {
            set end [expr {$b % 2 == 0 ? $feedheight - 1.8 : 1.0}]
            set ya [my $side [expr {$feedbase + $end}]]
            set yb [my $side [expr {$feedbase + $end + 0.3}]]
            rect m1 [expr {$feedx + 0.8 * $b + 0.05}] $ya [expr {$feedx + 0.8 * ($b + 1) + 0.3}] $yb
        }
        via1 [expr {$feedx + 0.175}] [my $side $vtbus]
        set last [expr {$feedx + 0.8 * ($feedbars - 1) + 0.175}]
        vline1 $last [my $side [expr {$feedbase + $feedheight - 0.8}]] $rail
        rect m1 $c [expr {$rail - 0.15}] $last [expr {$rail + 0.15}]
    }

    # dummy shunts at the row ends, every terminal on the ring
    foreach x [list [expr {$ringleft + 1.0}] [expr {$ringright - 2.08}]] name {dummyleft dummyright} \
        edge [list $ringleft $ringright] {
        place $name$side nfet_01v8_lvt $x $fety w 13 l 0.5 nf 1 guard 0 {*}$fettype
        set xa [expr {$x + 0.145}]
        set xb [expr {$x + 0.935}]
        rect m1 [expr {$xa - 0.115}] [expr {$strap - 0.115}] [expr {$xb + 0.115}] [expr {$strap + 0.115}]
        foreach xs [list $xa $xb] {vline1 $xs $strap $diffnear}
        set y [my $side [expr {$rowbase + 7.0}]]
        rect m1 [expr {min($edge, $xa)}] [expr {$y - 0.15}] [expr {max($edge, $xb)}] [expr {$y + 0.15}]
    }

    # vt along the feeds
    hline [my $side $vtbus] [expr {$ringleft - 2.0}] [expr {[centre 6] - 0.4 * ($feedbars - 1)}]
    via2 [expr {$ringleft - 2.0}] [my $side $vtbus]
}

# arm segments, interleaved with a dummy at each end
set order {dummy p1 n1 n2 p2 p3 n3 n4 p4 p5 n5 n6 p6 dummy}
set barpitch 4.45
# 2.2 um right of centre, so that no drop passes within 0.3 um of a capacitor's via stack
set clusterleft [expr {([centre 3] + [centre 4]) / 2 - 28.13}]
foreach bar $order index [lsearch -all $order *] {
    set x [expr {$clusterleft + $index * $barpitch}]
    if {$bar eq "dummy"} {
        set name dummy[expr {$index == 0 ? "left" : "right"}]bar
        set side p
        set nearnode 7
        set farnode 7
    } else {
        set side [string index $bar 0]
        set k [string index $bar 1]
        set name r$bar
        set nearnode [expr {$k - 1}]
        set farnode $k
    }
    place $name res_high_po_2p85 $x $resistorbase w 2.85 l 4.03 guard 0

    # both heads down to the tracks of their own arm on metal3
    foreach xs [list [expr {$x + 0.6}] [expr {$x + 2.25}]] y [list [my $side [expr {$resistorbase + 1.08}]] \
        [my $side [expr {$resistorbase + 7.1}]]] j [list $nearnode $farnode] {
        set yt [my $side [track $j]]
        stack $xs $y
        vline3 $xs [expr {min($y, $yt) - 0.2}] [expr {max($y, $yt) + 0.2}]
        via2 $xs $yt
        reach $side $j $xs
    }
}

# tracks, vss on the ring's metal1 at both ends
foreach side {p n} {
    for {set j 0} {$j < 7} {incr j} {
        lassign [dict get $spans $side,$j] xa xb
        hline [my $side [track $j]] $xa $xb
    }
    set y [my $side [track 7]]
    hline $y $ringleft $ringright
    via1 $ringleft $y
    via1 $ringright $y
}

# cross arms, sixteen units each, columns in A B B A A B B A order between two dummy columns
# each column's top plates leave at the top and its bottom plates at the bottom
set arrayleft [expr {$ringright + 8.0}]
set columnpitch 29.31
set rowpitch 27.85
set arraybottom [expr {$middle - 2 * $rowpitch + 1.0}]
set arraytop [expr {$arraybottom + 4 * $rowpitch - 2.0}]
set topbus(inp) [expr {$arraytop + 2.0}]
set topbus(inn) [expr {$arraytop + 3.0}]
set bottombus(outn) [expr {$arraybottom - 2.0}]
set bottombus(outp) [expr {$arraybottom - 3.0}]
set count(p) 0
set count(n) 0
set count(dummy) 0
foreach column {0 1 2 3 4 5 6 7 8 9} arm {dummy p n n p p n n p dummy} {
    set x [expr {$arrayleft + $column * $columnpitch}]
    set plate [expr {$x + 12.9}]
    set strip [expr {$x + 27.05}]
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$arraybottom + $row * $rowpitch}]
        set name [expr {$arm eq "dummy" ? "dummycap" : "c$arm"}]
        place $name[incr count($arm)] cap_mim_m3_1 $x $y w 25.45 l 25.45
        if {$row > 0} {
            rect m4 [expr {$plate - 1.0}] [expr {$y - $rowpitch + 25.4}] [expr {$plate + 1.0}] [expr {$y + 0.45}]
            vline4 $strip [expr {$y - $rowpitch + 25.7}] [expr {$y + 0.15}]
        }
    }
    if {$arm eq "dummy"} continue
    set top [expr {$arm eq "p" ? "inp" : "inn"}]
    set bottom [expr {$arm eq "p" ? "outn" : "outp"}]
    vline4 $plate [expr {$arraytop - 0.5}] [expr {$topbus($top) + 0.25}]
    via3 $plate $topbus($top)
    vline4 $strip [expr {$bottombus($bottom) - 0.25}] [expr {$arraybottom + 0.15}]
    via3 $strip $bottombus($bottom)
}

# trunks from the arms' end tracks to the buses, the farther bus on the outer trunk
array set trunk [list inn [expr {$ringright + 2.0}] outp [expr {$ringright + 3.0}] \
    inp [expr {$ringright + 4.0}] outn [expr {$ringright + 5.0}]]
set arrayright [expr {$arrayleft + 9 * $columnpitch + 27.31}]
foreach net {inp inn outp outn} side {p n p n} j {0 0 6 6} {
    set y [my $side [track $j]]
    hline $y [lindex [dict get $spans $side,$j] 1] $trunk($net)
    via2 $trunk($net) $y
    if {[info exists topbus($net)]} {set bus $topbus($net)} else {set bus $bottombus($net)}
    vline3 $trunk($net) [expr {min($y, $bus) - 0.2}] [expr {max($y, $bus) + 0.2}]
    rect m3 [expr {$trunk($net) - 0.2}] [expr {$bus - 0.25}] [expr {$arrayright - $columnpitch - 0.2}] [expr {$bus + 0.25}]
}

# dummy columns on vss, through the gap between the middle rows on metal4 and a metal2 line from the ring
set outerleft [expr {$arrayleft - 1.5}]
set outerright [expr {$arrayright + 1.5}]
via1 $ringright $middle
hline $middle $ringright $outerright
foreach x [list $outerleft $outerright] {
    via2 $x $middle
    via3 $x $middle
}
rect m4 $outerleft [expr {$middle - 0.25}] [expr {$arrayleft + 27.3}] [expr {$middle + 0.25}]
rect m4 [expr {$arrayright - 27.31 + 11.9}] [expr {$middle - 0.25}] $outerright [expr {$middle + 0.25}]

# vt between the two feed rows
vline3 [expr {$ringleft - 2.0}] [expr {$vtbus - 0.2}] [expr {[my n $vtbus] + 0.2}]

# ports
pin vss m1 $ringleft $middle
pin vt m3 [expr {$ringleft - 2.0}] $middle
foreach net {inp inn outp outn} side {p n p n} j {0 0 6 6} {pin $net m3 $trunk($net) [my $side [track $j]]}

select top cell
file mkdir build/gds
gds write build/gds/lattice.gds
quit -noprompt
