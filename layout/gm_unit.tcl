cellname rename (UNNAMED) gm_unit

# coordinates in um on the 5 nm grid
snap internal

proc um {v} {format %.3fum $v}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    rect m2 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}

# horizontal metal2 and vertical metal3
proc hline {y xa xb} {
    rect m2 [expr {min($xa, $xb) - 0.2}] [expr {$y - 0.15}] [expr {max($xa, $xb) + 0.2}] [expr {$y + 0.15}]
}
proc vline {x ya yb} {
    rect m3 [expr {$x - 0.2}] [expr {min($ya, $yb) - 0.25}] [expr {$x + 0.2}] [expr {max($ya, $yb) + 0.25}]
}

# a metal3 trunk at x joining metal2 spans {y xa xb}
proc trunk {x args} {
    set ys {}
    foreach span $args {
        lassign $span y xa xb
        hline $y [expr {min($xa, $xb, $x)}] [expr {max($xa, $xb, $x)}]
        via2 $x $y
        lappend ys $y
    }
    vline $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# diffusion width as the generator draws it
proc diffwidth {l nf args} {
    set leff $l
    if {$nf > 1} {
        set leff [expr {max($l, [expr {[dict exists $args min_effl] ? [dict get $args min_effl] : 0.185}])}]
    }
    expr {$nf * ($leff + 0.29) + 0.29}
}

# transistor with the lower left corner of its diffusion at x y, gate contacts on top only
# the generator's box starts 0.13 um (nfet) or 0.31 um (pfet, with its n-well) below the diffusion,
# its first stripe lies 0.145 um inside the diffusion, and its gate contacts sit 0.165 um (nfet)
# or 0.18 um (pfet) below the top of the box
proc fet {name type w l nf x y args} {
    global xs ybot ytop ygate xgate
    set p [string match p* $type]
    set well [expr {$p ? 0.18 : 0.0}]
    set wf [expr {double($w) / $nf}]
    set x0 [um [expr {$x - $well}]]
    set y0 [um [expr {$y - ($p ? 0.31 : 0.13)}]]
    box $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__$type $name w $wf l $l nf $nf guard 0 botc 0 {*}$args
    lassign [lmap v [box values] {magic::i2u $v}] x0 y0 x1 y1
    set pitch [expr {($x1 - $x0 - 2 * $well - 0.29) / $nf}]
    set xs($name) {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs($name) [expr {$x0 + $well + 0.145 + $k * $pitch}]}
    set ybot($name) $y
    set ytop($name) [expr {$y + $wf}]
    set ygate($name) [expr {$y1 - ($p ? 0.18 : 0.165)}]
    set xgate($name) [expr {($x0 + $x1) / 2}]
    rect m1 [lindex $xs($name) 0] [expr {$ygate($name) - 0.115}] [lindex $xs($name) end] [expr {$ygate($name) + 0.115}]
    return [expr {$x1 - $well}]
}

# rows of devices, each item {name type w l nf ?options?}, growing right or left from x
proc rightward {x y gap items} {
    foreach item $items {
        set x [expr {[fet {*}[lrange $item 0 4] $x $y {*}[lrange $item 5 end]] + $gap}]
    }
    return $x
}
proc leftward {x y gap items} {
    foreach item $items {
        lassign $item name type w l nf
        set x [expr {$x - [diffwidth $l $nf {*}[lrange $item 5 end]]}]
        fet {*}[lrange $item 0 4] $x $y {*}[lrange $item 5 end]
        set x [expr {$x - $gap}]
    }
    return $x
}

# a row of devices centred on x = 0
proc centred {y gap items} {
    set width [expr {-$gap}]
    foreach item $items {
        lassign $item name type w l nf
        set width [expr {$width + [diffwidth $l $nf {*}[lrange $item 5 end]] + $gap}]
    }
    rightward [expr {-$width / 2}] $y $gap $items
    return [expr {$width / 2}]
}

# stripes of a device: first 0 takes the even ones, 1 the odd ones
proc stripes {name first} {
    set out {}
    for {set k $first} {$k < [llength $::xs($name)]} {incr k 2} {lappend out [lindex $::xs($name) $k]}
    return $out
}

# via1 on every second stripe at height y below the device, each stripe carried down on metal1
proc tap {name first y} {
    set xl [stripes $name $first]
    foreach x $xl {
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$::ybot($name) + 0.2}]
        via1 $x $y
    }
    list $y [lindex $xl 0] [lindex $xl end]
}

# metal1 from every second stripe down to the rail
proc drop {name first rail} {
    foreach x [stripes $name $first] {
        rect m1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $::ybot($name)
    }
}

# gate strap to the first stripe (dummy)
proc tie {name} {
    set x [lindex $::xs($name) 0]
    rect m1 [expr {$x - 0.115}] $::ytop($name) [expr {$x + 0.115}] $::ygate($name)
}

# gate up to a metal2 track, returns the span
proc gate {name y} {
    set x $::xgate($name)
    rect m1 [expr {$x - 0.13}] $::ygate($name) [expr {$x + 0.13}] $y
    via1 $x $y
    list $y $x $x
}

proc dummy {name rail} {
    drop $name 0 $rail
    drop $name 1 $rail
    tie $name
}

# guard ring on the centre line of its contacts, with metal1 over it
proc ring {kind x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    if {$kind eq "n"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        if {$a == $c} {
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        } else {
            rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        }
    }
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

# inner nets keep the schematic's names
proc netname {net layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net c $layer
}

# spans on one track joined by metal2
proc bus {args} {
    set xl {}
    foreach span $args {lappend xl {*}[lrange $span 1 2]}
    hline [lindex $args 0 0] [tcl::mathfunc::min {*}$xl] [tcl::mathfunc::max {*}$xl]
}

proc passive {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# every row has a field of metal2 tracks under its devices, one track per net, and gate tracks above
# them, so that every stripe reaches its track on metal1 and no two nets share a track in a row
array set tracks {tail {tail_drain cancel_drain tail cancel_tail}
    input {cancel_tail left_drain right_drain left_source right_source}
    switch {outp outn left_drain right_drain inp inn left_gate right_gate cm on_b pol_b}
    pmos {outp outn return_left return_right inp inn left_gate right_gate cm on_b pol_b return_enable}}
array set gatetracks {tail {nbias on} input {left_gate right_gate} switch {pol_b pol on on_b}
    pmos {preturn on_b on pol}}
array set height {tail 7.5 input 8 switch 4 pmos 8}

proc track {row net} {expr {$::base($row) + 0.45 + 0.6 * [lsearch -exact $::tracks($row) $net]}}
proc gatetrack {row net} {expr {$::gates($row) + 0.6 * [lsearch -exact $::gatetracks($row) $net]}}

set rail(tail) 0
foreach {row next gap} {tail input 0.6 input switch 0.6 switch pmos 2.6 pmos top 0.6} {
    set base($row) [expr {$rail($row) + 0.7}]
    set device($row) [expr {$base($row) + 0.6 * [llength $tracks($row)]}]
    set gates($row) [expr {$device($row) + $height($row) + 1.2}]
    set rail($next) [expr {$gates($row) + 0.6 * [llength $gatetracks($row)] + $gap}]
}
set ptop [expr {$rail(pmos) - 2.0}]

# tail row, with the cancellation tail between the four unit tails
set tail {nfet_01v8 7.5 1 1}
centred $device(tail) 0.5 [list "taildummy1 $tail" "xtail1 $tail" "xtail2 $tail" {xcancel_tail nfet_01v8 2.6 3 1} \
    "xtail3 $tail" "xtail4 $tail" "taildummy2 $tail"]
leftward [expr {[lindex $xs(taildummy1) 0] - 0.145 - 1.0}] $device(tail) 0.5 {{xtail_switch nfet_01v8 4 0.15 1}}
rightward [expr {[lindex $xs(taildummy2) end] + 0.145 + 1.0}] $device(tail) 0.5 {{xcancel_switch nfet_01v8 0.42 0.15 1}}
foreach name {xtail1 xtail2 xtail3 xtail4 xcancel_tail} {drop $name 1 $rail(tail)}
dummy taildummy1 $rail(tail)
dummy taildummy2 $rail(tail)

# input row, pair halves in common centroid, the cancellation pair beside it
set dummy {nfet_01v8_lvt 8 0.35 1}
set half {nfet_01v8_lvt 32 0.35 4}
set edge [centred $device(input) 0.5 [list "inputdummy1 $dummy" "pairlefta $half" "pairrighta $half" \
    "pairrightb $half" "pairleftb $half" "inputdummy2 $dummy"]]
set dummy {nfet_01v8_lvt 2 0.5 1}
rightward [expr {$edge + 1.0}] $device(input) 0.5 [list "canceldummy1 $dummy" {xcancel_left nfet_01v8_lvt 2 0.5 1} \
    {xcancel_right nfet_01v8_lvt 2 0.5 1} "canceldummy2 $dummy"]
foreach name {inputdummy1 inputdummy2 canceldummy1 canceldummy2} {dummy $name $rail(input)}

# switch row, the commutator between the gate switches, mirrored about the axis
set short {min_allc 0 min_effl 0.55}
set dummy {nfet_01v8_lvt 3 0.15 1}
set commutator "nfet_01v8_lvt 6 0.15 2 $short"
set edge [centred $device(switch) 0.5 [list "switchdummy1 $dummy" "xstraight_left $commutator" \
    "xcross_left $commutator" "xcross_right $commutator" "xstraight_right $commutator" "switchdummy2 $dummy"]]
leftward [expr {-$edge - 1.0}] $device(switch) 0.5 [list "xpass_left nfet_01v8_lvt 8 0.15 2 $short" \
    {xhold_left nfet_01v8 0.42 0.15 1} {xon_inv_n nfet_01v8 1 0.15 1}]
rightward [expr {$edge + 1.0}] $device(switch) 0.5 [list "xpass_right nfet_01v8_lvt 8 0.15 2 $short" \
    {xhold_right nfet_01v8 0.42 0.15 1} {xpol_inv_n nfet_01v8 0.42 0.15 1}]
drop xon_inv_n 1 $rail(switch)
drop xpol_inv_n 1 $rail(switch)
dummy switchdummy1 $rail(switch)
dummy switchdummy2 $rail(switch)

# pmos row, return halves in common centroid, gate switches mirrored about the axis
set dummy {pfet_01v8_lvt 8 1 1}
set half {pfet_01v8_lvt 8 1 1}
set edge [centred $device(pmos) 0.5 [list "returndummy1 $dummy" "returnlefta $half" "returnrighta $half" \
    "returnrightb $half" "returnleftb $half" "returndummy2 $dummy"]]
leftward [expr {-$edge - 1.0}] $device(pmos) 1.0 [list {xselect_left pfet_01v8_lvt 24 0.35 4} \
    {xmute_left pfet_01v8 1 0.15 1} {xon_inv_p pfet_01v8 2 0.15 1} "xreturn_switch pfet_01v8 8 0.15 2 $short"]
rightward [expr {$edge + 1.0}] $device(pmos) 1.0 [list {xselect_right pfet_01v8_lvt 24 0.35 4} \
    {xmute_right pfet_01v8 1 0.15 1} {xpol_inv_p pfet_01v8 1 0.15 1} {xreturn_balance pfet_01v8_lvt 6 1 2}]
drop xon_inv_p 1 $rail(pmos)
drop xpol_inv_p 1 $rail(pmos)
drop xreturn_switch 0 $rail(pmos)
dummy returndummy1 $rail(pmos)
dummy returndummy2 $rail(pmos)

# device extent
set inner(left) 0
set inner(right) 0
foreach name [array names xs] {
    set inner(left) [expr {min($inner(left), [lindex $xs($name) 0] - 0.145)}]
    set inner(right) [expr {max($inner(right), [lindex $xs($name) end] + 0.145)}]
}

# trunk columns, the resistor nets outermost on the right
set x [expr {$inner(left) - 1.2}]
foreach net {outp left_drain left_gate cm inp on on_b} {
    set column($net) $x
    set x [expr {$x - 0.8}]
}
set left [expr {$x - 0.6}]
set x [expr {$inner(right) + 1.2}]
foreach net {outn right_drain right_gate inn pol pol_b cancel_tail tail left_source right_source
        return_left return_right return_enable} {
    set column($net) $x
    set x [expr {$x + 0.8}]
}
set right [expr {$x + 0.6}]

# guard rings, with the resistors in a ring of their own
ring p $left $rail(tail) $right $rail(input)
ring p $left $rail(input) $right $rail(switch)
ring p $left $rail(switch) $right $ptop
ring n $left $rail(pmos) $right $rail(top)
set resistors [expr {$right + 1.5}]

# resistors, each matched pair side by side between two dummies
# the generator's heads are 2.1 um of metal1 at both ends of the body, and a dummy's heads are
# strapped on metal1 to the ring below and above it
set x [expr {$resistors + 1.5}]
foreach {length y names} [list 30 [expr {$rail(tail) + 1.5}] \
        {resistordummy1 xreturn_degeneration_left xreturn_degeneration_right resistordummy2} \
        5 [expr {$rail(tail) + 4.5}] {resistordummy3 xdegeneration_left xdegeneration_right resistordummy4}] {
    foreach name $names {
        passive $name res_high_po_1p41 $x $y w 1.41 l $length guard 0
        set xres($name) [expr {$x + 0.705}]
        if {[string match resistordummy* $name]} {
            rect m1 [expr {$x + 0.4}] $rail(tail) [expr {$x + 1.01}] [expr {$y + 1.0}]
            rect m1 [expr {$x + 0.4}] [expr {$y + $length + 3.0}] [expr {$x + 1.01}] $ptop
        }
        set x [expr {$x + 2.3}]
    }
    set x [expr {$x + 0.8}]
}
set resistorsend [expr {$x - 0.8 - 2.3 + 1.41 + 1.5}]

proc head {name y} {
    via1 $::xres($name) $y
    list $y $::xres($name) $::xres($name)
}
ring p $resistors $rail(tail) $resistorsend $ptop

set low [expr {$rail(tail) + 1.5}]
set high(return) [expr {$low + 33.08}]
set high(pair) [expr {$low + 3.0 + 8.08}]

# tail nets
trunk $column(tail) [tap xtail_switch 0 [track tail tail]] [head xdegeneration_left $high(pair)] \
    [head xdegeneration_right $high(pair)]
bus [tap xtail_switch 1 [track tail tail_drain]] [tap xtail1 0 [track tail tail_drain]] \
    [tap xtail2 0 [track tail tail_drain]] [tap xtail3 0 [track tail tail_drain]] [tap xtail4 0 [track tail tail_drain]]
bus [tap xcancel_tail 0 [track tail cancel_drain]] [tap xcancel_switch 1 [track tail cancel_drain]]
trunk $column(cancel_tail) [tap xcancel_switch 0 [track tail cancel_tail]] \
    [tap xcancel_left 1 [track input cancel_tail]] [tap xcancel_right 1 [track input cancel_tail]]
bus [gate xtail1 [gatetrack tail nbias]] [gate xtail2 [gatetrack tail nbias]] [gate xcancel_tail [gatetrack tail nbias]] \
    [gate xtail3 [gatetrack tail nbias]] [gate xtail4 [gatetrack tail nbias]]

# pair sources to their degeneration
trunk $column(left_source) [tap pairlefta 0 [track input left_source]] [tap pairleftb 0 [track input left_source]] \
    [head xdegeneration_left [expr {$low + 3.0 + 0.6}]]
trunk $column(right_source) [tap pairrighta 0 [track input right_source]] \
    [tap pairrightb 0 [track input right_source]] [head xdegeneration_right [expr {$low + 3.0 + 1.6}]]

# pair drains to the commutator
trunk $column(left_drain) [tap pairlefta 1 [track input left_drain]] [tap pairleftb 1 [track input left_drain]] \
    [tap xcancel_right 0 [track input left_drain]] \
    [tap xstraight_left 0 [track switch left_drain]] [tap xcross_left 0 [track switch left_drain]]
trunk $column(right_drain) [tap pairrighta 1 [track input right_drain]] [tap pairrightb 1 [track input right_drain]] \
    [tap xcancel_left 0 [track input right_drain]] \
    [tap xstraight_right 0 [track switch right_drain]] [tap xcross_right 0 [track switch right_drain]]

# pair gates
trunk $column(left_gate) [gate pairlefta [gatetrack input left_gate]] [gate pairleftb [gatetrack input left_gate]] \
    [gate xcancel_left [gatetrack input left_gate]] \
    [tap xpass_left 1 [track switch left_gate]] [tap xhold_left 0 [track switch left_gate]] \
    [tap xselect_left 1 [track pmos left_gate]] [tap xmute_left 0 [track pmos left_gate]]
trunk $column(right_gate) [gate pairrighta [gatetrack input right_gate]] \
    [gate pairrightb [gatetrack input right_gate]] [gate xcancel_right [gatetrack input right_gate]] \
    [tap xpass_right 1 [track switch right_gate]] [tap xhold_right 0 [track switch right_gate]] \
    [tap xselect_right 1 [track pmos right_gate]] [tap xmute_right 0 [track pmos right_gate]]

# inputs and the quadrature common mode
trunk $column(inp) [tap xpass_left 0 [track switch inp]] [tap xselect_left 0 [track pmos inp]]
trunk $column(inn) [tap xpass_right 0 [track switch inn]] [tap xselect_right 0 [track pmos inn]]
trunk $column(cm) [tap xhold_left 1 [track switch cm]] [tap xhold_right 1 [track switch cm]] \
    [tap xmute_left 1 [track pmos cm]] [tap xmute_right 1 [track pmos cm]]

# outputs
trunk $column(outp) [tap xstraight_left 1 [track switch outp]] [tap xcross_right 1 [track switch outp]] \
    [tap returnlefta 0 [track pmos outp]] [tap returnleftb 0 [track pmos outp]]
trunk $column(outn) [tap xcross_left 1 [track switch outn]] [tap xstraight_right 1 [track switch outn]] \
    [tap returnrighta 0 [track pmos outn]] [tap returnrightb 0 [track pmos outn]]

# return sources to their degeneration and the enable
trunk $column(return_left) [tap returnlefta 1 [track pmos return_left]] [tap returnleftb 1 [track pmos return_left]] \
    [head xreturn_degeneration_left [expr {$low + 0.6}]]
trunk $column(return_right) [tap returnrighta 1 [track pmos return_right]] \
    [tap returnrightb 1 [track pmos return_right]] [head xreturn_degeneration_right [expr {$low + 1.6}]]
trunk $column(return_enable) [tap xreturn_switch 1 [track pmos return_enable]] \
    [head xreturn_degeneration_left $high(return)] [head xreturn_degeneration_right $high(return)]
bus [gate returnlefta [gatetrack pmos preturn]] [gate returnrighta [gatetrack pmos preturn]] \
    [gate returnrightb [gatetrack pmos preturn]] [gate returnleftb [gatetrack pmos preturn]] \
    [gate xreturn_balance [gatetrack pmos preturn]]

# controls
trunk $column(on) [gate xtail_switch [gatetrack tail on]] [gate xcancel_switch [gatetrack tail on]] \
    [gate xpass_left [gatetrack switch on]] [gate xpass_right [gatetrack switch on]] [gate xon_inv_n [gatetrack switch on]] \
    [gate xmute_left [gatetrack pmos on]] [gate xmute_right [gatetrack pmos on]] [gate xon_inv_p [gatetrack pmos on]]
trunk $column(on_b) [tap xon_inv_n 0 [track switch on_b]] \
    [gate xhold_left [gatetrack switch on_b]] [gate xhold_right [gatetrack switch on_b]] \
    [tap xon_inv_p 0 [track pmos on_b]] [tap xreturn_balance 0 [track pmos on_b]] [tap xreturn_balance 1 [track pmos on_b]] \
    [gate xselect_left [gatetrack pmos on_b]] [gate xselect_right [gatetrack pmos on_b]] \
    [gate xreturn_switch [gatetrack pmos on_b]]
trunk $column(pol) [gate xcross_left [gatetrack switch pol]] [gate xcross_right [gatetrack switch pol]] \
    [gate xpol_inv_n [gatetrack switch pol]] [gate xpol_inv_p [gatetrack pmos pol]]
trunk $column(pol_b) [tap xpol_inv_n 0 [track switch pol_b]] [tap xpol_inv_p 0 [track pmos pol_b]] \
    [gate xstraight_left [gatetrack switch pol_b]] [gate xstraight_right [gatetrack switch pol_b]]

# ports
pin vdd m1 0 $rail(top)
pin vss m1 0 $rail(tail)
pin inp m3 $column(inp) [track switch inp]
pin inn m3 $column(inn) [track switch inn]
pin cm m3 $column(cm) [track switch cm]
pin outp m3 $column(outp) [track switch outp]
pin outn m3 $column(outn) [track switch outn]
pin on m3 $column(on) [gatetrack switch on]
pin pol m3 $column(pol) [gatetrack switch pol]
pin nbias m2 $xgate(xcancel_tail) [gatetrack tail nbias]
pin preturn m2 $xgate(xreturn_balance) [gatetrack pmos preturn]

# inner nets
foreach {net row} {left_drain input right_drain input left_gate switch right_gate switch cancel_tail tail tail tail
        left_source input right_source input return_left pmos return_right pmos return_enable pmos on_b pmos pol_b pmos} {
    netname $net m3 $column($net) [track $row $net]
}
netname tail_drain m2 [lindex $xs(xtail1) 0] [track tail tail_drain]
netname cancel_drain m2 [lindex $xs(xcancel_tail) 0] [track tail cancel_drain]

select top cell
file mkdir build/gds
gds write build/gds/gm_unit.gds
quit -noprompt
