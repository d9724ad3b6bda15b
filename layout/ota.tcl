cellname rename (UNNAMED) ota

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

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# via1 and via2 stacked on one spot
proc stack {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}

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
    # narrow devices sit on the first track
    if {$wf < 0.9} {set y [expr {$y + 0.45 - $wf / 2}]}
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

# stripes of a device: first 0 takes drains, 1 sources
proc stripes {name first} {
    set out {}
    for {set k $first} {$k < [llength $::xs($name)]} {incr k 2} {lappend out [lindex $::xs($name) $k]}
    return $out
}

# via1 on every second stripe at height y, returns the span
proc tap {name first y} {
    set xl [stripes $name $first]
    foreach x $xl {via1 $x $y}
    list $y [lindex $xl 0] [lindex $xl end]
}

# metal1 from every second stripe down to the rail
proc drop {name first rail} {
    foreach x [stripes $name $first] {
        rect m1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $::ybot($name)
    }
}

# gate strap to the first stripe (diode or dummy)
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

# spans on one track joined by metal2
proc bus {args} {
    set xl {}
    foreach span $args {lappend xl {*}[lrange $span 1 2]}
    hline [lindex $args 0 0] [tcl::mathfunc::min {*}$xl] [tcl::mathfunc::max {*}$xl]
}

# source and drain tracks cross a row's diffusion, gate tracks run above it
proc track {row k} {expr {$::base($row) + 0.45 + 0.6 * $k}}
proc gatetrack {row k} {expr {$::gates($row) + 0.6 * $k}}

proc passive {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# rows
set rail(common) 26.6
set base(common) [expr {$rail(common) + 0.7}]
set gates(common) [expr {$base(common) + 8.8}]
set rail(stage) [expr {$gates(common) + 3.2}]
set base(stage) [expr {$rail(stage) + 0.7}]
set gates(stage) [expr {$base(stage) + 10.8}]
set rail(input) [expr {$gates(stage) + 1.4}]
set base(input) [expr {$rail(input) + 0.7}]
set gates(input) [expr {$base(input) + 10.8}]
set rail(pmos) [expr {$gates(input) + 4.0}]
set base(pmos) [expr {$rail(pmos) + 0.8}]
set gates(pmos) [expr {$base(pmos) + 12.85}]
set top [expr {$gates(pmos) + 5.0}]

# trunk columns, with a quiet one between each output and its first stage
array set column {
    sensep -31.6 outp -30.8 pd -30.0 stagep -29.2 rst -28.4 cmdrive -26.0 nbias -25.2
    cmsource -0.4 cmrefsource 0.4
    sinkbias 28.4 stagen 29.2 cmreturn 30.0 outn 30.8 sensen 31.6
}

# guard rings
ring p -34 0 34 $rail(common)
ring p -34 $rail(common) 34 $rail(stage)
ring p -34 $rail(stage) 34 $rail(input)
ring p -34 $rail(input) 34 [expr {$gates(input) + 2.0}]
ring n -34 $rail(pmos) 34 $top

# short gates get a contact on every finger at a wider pitch, instead of alternate ones
set short {min_allc 0 min_effl 0.55}

# pmos row
set load {pfet_01v8_lvt 10 0.5 1}
set right [rightward -4.49 $base(pmos) 0.5 \
    [list "loaddummy1 $load" "loadpa $load" "loadna $load" "loadnb $load" "loadpb $load" "loaddummy2 $load"]]
leftward -5.49 $base(pmos) 1.0 [list "drivep pfet_01v8 96 0.25 8 $short" {rstbarp pfet_01v8 2 0.5 1} \
    {pdbarp pfet_01v8 1 0.5 1} {cmoff pfet_01v8 1 0.15 1} {cmdiode pfet_01v8_lvt 8 0.5 1} \
    {stageoffp pfet_01v8 2 0.15 1}]
rightward [expr {$right + 0.5}] $base(pmos) 1.0 [list "driven pfet_01v8 96 0.25 8 $short" \
    {cmreturn pfet_01v8_lvt 8 0.5 1} {sinksource pfet_01v8 48 1 4} {resetoutp pfet_01v8_lvt 20 0.35 4} \
    {resetstagep pfet_01v8_lvt 4 0.35 1} {stageoffn pfet_01v8 2 0.15 1}]
foreach name {drivep rstbarp pdbarp cmoff cmdiode stageoffp loadpa loadna loadnb loadpb driven cmreturn sinksource \
    stageoffn} {
    drop $name 1 $rail(pmos)
}
dummy loaddummy1 $rail(pmos)
dummy loaddummy2 $rail(pmos)
tie cmdiode
tie cmreturn

# input row
set dummy {nfet_01v8_lvt 8 0.18 1}
set input "nfet_01v8_lvt 32 0.18 4 $short"
set right [rightward -9.31 $base(input) 0.5 \
    [list "inputdummy1 $dummy" "inputpa $input" "inputna $input" "inputnb $input" "inputpb $input" "inputdummy2 $dummy"]]
leftward -10.31 $base(input) 0.5 {{tailuppera nfet_01v8 40 1 4} {taillowera nfet_01v8 40 1 4}}
rightward [expr {$right + 0.5}] $base(input) 0.5 {{tailupperb nfet_01v8 40 1 4} {taillowerb nfet_01v8 40 1 4}}
drop taillowera 1 $rail(input)
drop taillowerb 1 $rail(input)
dummy inputdummy1 $rail(input)
dummy inputdummy2 $rail(input)

# second-stage row
set width [diffwidth 1 2]
rightward [expr {-$width / 2}] $base(stage) 0.5 \
    {{sinkdiode nfet_01v8 16 1 2} {keepn nfet_01v8 5 1 1} {sinkn nfet_01v8 140 1 14}}
leftward [expr {-$width / 2 - 0.5}] $base(stage) 0.5 {{keepp nfet_01v8 5 1 1} {sinkp nfet_01v8 140 1 14}}
foreach name {sinkp keepp sinkdiode keepn sinkn} {drop $name 1 $rail(stage)}
tie sinkdiode

# common-mode row
set dummy {nfet_01v8_lvt 6 0.5 1}
set pair {nfet_01v8_lvt 12 0.5 2}
set right [rightward -6.07 $base(common) 0.5 \
    [list "cmdummy1 $dummy" "cmsensea $pair" "cmrefa $pair" "cmrefb $pair" "cmsenseb $pair" "cmdummy2 $dummy"]]
leftward -7.07 $base(common) 1.0 {{cmtailp nfet_01v8 8 1 1} {rstbarn nfet_01v8 1 0.5 1} {pdbarn nfet_01v8 0.5 0.5 1}}
rightward [expr {$right + 0.5}] $base(common) 1.0 [list {cmtailn nfet_01v8 8 1 1} \
    "resetoutn nfet_01v8_lvt 20 0.15 4 $short" {resetstagen nfet_01v8_lvt 4 0.15 1}]
foreach name {cmtailp rstbarn pdbarn cmtailn} {drop $name 1 $rail(common)}
dummy cmdummy1 $rail(common)
dummy cmdummy2 $rail(common)

# tail
bus [tap tailuppera 0 [track input 0]] [tap inputpa 1 [track input 0]] [tap inputna 1 [track input 0]] \
    [tap inputnb 1 [track input 0]] [tap inputpb 1 [track input 0]] [tap tailupperb 0 [track input 0]]
bus [tap tailuppera 1 [track input 2]] [tap taillowera 0 [track input 2]] \
    [tap tailupperb 1 [track input 2]] [tap taillowerb 0 [track input 2]]

# inputs
bus [gate inputpa [gatetrack input 0]] [gate inputpb [gatetrack input 0]]
bus [gate inputna [gatetrack input 1]] [gate inputnb [gatetrack input 1]]

# nbias
trunk $column(nbias) [gate tailuppera [gatetrack input 2]] [gate taillowera [gatetrack input 2]] \
    [gate tailupperb [gatetrack input 2]] [gate taillowerb [gatetrack input 2]] \
    [gate keepp [gatetrack stage 1]] [gate keepn [gatetrack stage 1]] \
    [gate cmtailp [gatetrack common 2]] [gate cmtailn [gatetrack common 2]]

# first stage
trunk $column(stagep) [tap loadpa 0 [track pmos 4]] [tap loadpb 0 [track pmos 4]] \
    [tap resetstagep 0 [track pmos 4]] [gate drivep [gatetrack pmos 4]] \
    [tap inputpa 0 [track input 3]] [tap inputpb 0 [track input 3]] [tap keepp 0 [track stage 1]] \
    [tap resetstagen 0 [track common 5]] [tap stageoffp 0 [track pmos 1]]
trunk $column(stagen) [tap loadna 0 [track pmos 5]] [tap loadnb 0 [track pmos 5]] \
    [tap resetstagep 1 [track pmos 5]] [gate driven [gatetrack pmos 6]] \
    [tap inputna 0 [track input 4]] [tap inputnb 0 [track input 4]] [tap keepn 0 [track stage 1]] \
    [tap resetstagen 1 [track common 1]] [tap stageoffn 0 [track pmos 2]]
bus [gate loadpa [gatetrack pmos 5]] [gate loadna [gatetrack pmos 5]] \
    [gate loadnb [gatetrack pmos 5]] [gate loadpb [gatetrack pmos 5]]

# outputs
trunk $column(outp) [tap drivep 0 [track pmos 2]] [tap resetoutp 0 [track pmos 2]] \
    [tap sinkp 0 [track stage 0]] [tap resetoutn 0 [track common 4]]
trunk $column(outn) [tap driven 0 [track pmos 3]] [tap resetoutp 1 [track pmos 3]] \
    [tap sinkn 0 [track stage 0]] [tap resetoutn 1 [track common 0]]

# second-stage bias
trunk $column(sinkbias) [tap sinksource 0 [track pmos 0]] [gate sinkp [gatetrack stage 0]] \
    [gate sinkn [gatetrack stage 0]] [tap sinkdiode 0 [track stage 2]]
bus [gate sinksource [gatetrack pmos 7]]

# common-mode amplifier
bus [tap cmtailp 0 [track common 0]] [tap cmsensea 1 [track common 0]] [tap cmsenseb 1 [track common 0]]
bus [tap cmtailn 0 [track common 1]] [tap cmrefa 1 [track common 1]] [tap cmrefb 1 [track common 1]]
trunk $column(cmsource) [list [track common 0] $column(cmsource) $column(cmsource)] \
    [list 24.5 $column(cmsource) $column(cmsource)]
trunk $column(cmrefsource) [list [track common 1] $column(cmrefsource) $column(cmrefsource)] \
    [list 24.5 $column(cmrefsource) $column(cmrefsource)]
trunk $column(cmdrive) [tap cmoff 0 [track pmos 0]] [tap cmdiode 0 [track pmos 0]] \
    [tap cmsensea 0 [track common 2]] [tap cmsenseb 0 [track common 2]]
trunk $column(cmreturn) [tap cmreturn 0 [track pmos 1]] [tap cmrefa 0 [track common 3]] \
    [tap cmrefb 0 [track common 3]]
bus [gate cmrefa [gatetrack common 1]] [gate cmrefb [gatetrack common 1]]
bus [gate cmsensea [gatetrack common 0]] [gate cmsenseb [gatetrack common 0]] \
    [list [gatetrack common 0] $column(sensep) $column(sensen)]

# control inverters
foreach {name row k} {pdbarn common 0 pdbarp pmos 0} {
    set drain [tap $name 0 [track $row $k]]
    trunk [lindex $drain 1] $drain [gate cmoff [gatetrack pmos 2]]
}
bus [gate cmoff [gatetrack pmos 2]] [gate stageoffp [gatetrack pmos 2]] [gate stageoffn [gatetrack pmos 2]]
foreach {name row k} {rstbarn common 0 rstbarp pmos 1} {
    set drain [tap $name 0 [track $row $k]]
    trunk [lindex $drain 1] $drain [gate resetoutp [gatetrack pmos 3]] [gate resetstagep [gatetrack pmos 3]]
}
trunk $column(pd) [gate pdbarn [gatetrack common 4]] [gate pdbarp [gatetrack pmos 0]]
trunk $column(rst) [gate rstbarn [gatetrack common 3]] [gate resetoutn [gatetrack common 3]] \
    [gate resetstagen [gatetrack common 3]] [gate rstbarp [gatetrack pmos 1]]

# passives
# metal3 keeps 1.34 um from every capacitor, so the plates are joined on metal4
foreach side {-1 1} {
    set n [expr {$side > 0 ? "n" : "p"}]
    set sense $column(sense$n)
    set out $column(out$n)
    set stage $column(stage$n)
    set null [expr {$side * 28.5}]
    set riser [expr {$side * 27.6}]
    set zero [expr {$side * 26.2}]

    # miller capacitor by the axis, its bottom plate strip towards it
    # the generator's box is 1.86 um wider and 0.4 um taller than the plate
    set size 22
    set x [expr {$side > 0 ? 0.64 : -0.64 - $size - 1.86}]
    passive miller$n cap_mim_m3_1 $x [expr {23.4 - $size - 0.4}] w $size l $size
    if {$side > 0} {select cell miller$n; sideways}
    via3 $out 24.0
    rect m4 [expr {min($out, $side * 0.9)}] 23.75 [expr {max($out, $side * 0.9)}] 24.25
    rect m4 [expr {$side * 0.66}] 23.0 [expr {$side * 1.14}] 24.25

    # nulling resistor, its far end to the top plate
    passive null$n res_high_po_1p41 [expr {$null - 0.705}] 17.7 w 1.41 l 3.6 guard 0
    via1 $null 24.5
    trunk $stage [list 24.5 $stage $null] [list [track common 5] $stage $stage]
    via1 $null 18.78
    hline 18.78 $null $zero
    via2 $zero 18.78
    via3 $zero 18.78
    rect m4 [expr {min($zero, $side * 3.0)}] 18.53 [expr {max($zero, $side * 3.0)}] 19.03

    # sense resistor in two bars joined at the bottom
    passive sense${n}1 res_high_po_0p35 [expr {$side * 32.9 - 0.175}] 1.3 w 0.35 l 20 guard 0
    passive sense${n}2 res_high_po_0p35 [expr {$side * 32.1 - 0.175}] 1.3 w 0.35 l 20 guard 0
    rect m1 [expr {$side * 32.5 - 0.525}] 2.2 [expr {$side * 32.5 + 0.525}] 2.6
    via1 [expr {$side * 32.9}] 24.5
    via1 [expr {$side * 32.1}] 25.1
    trunk $out [list 24.5 [expr {$side * 32.9}] $out] [list 24.0 $out $out] [list [track common 4] $out $out]
    trunk $sense [list 25.1 [expr {$side * 32.1}] $sense] [list [gatetrack common 0] $sense $sense]
    vline $sense 3.0 25.1

    # sense capacitor, its bottom plate strip under the sense trunk
    passive sensec$n cap_mim_m3_1 [expr {$side > 0 ? 25.74 : -31.6}] 1.0 w 4 l 4
    if {$side < 0} {select cell sensec$n; sideways}
    rect m4 [expr {$riser - 0.25}] 3.0 [expr {$riser + 0.25}] 24.25

    # degeneration in two bars joined at the bottom
    set inner $column([expr {$side > 0 ? "cmrefsource" : "cmsource"}])
    passive degeneration$n res_high_po_0p35 [expr {$inner - 0.175}] 11.3 w 0.35 l 10 guard 0
    stack $inner 24.5
}
rect m1 -0.525 12.2 0.525 12.6

# ports
pin vdd m1 -20 $rail(pmos)
pin vss m1 -20 0
pin inp m2 $xgate(inputpa) [gatetrack input 0]
pin inn m2 $xgate(inputna) [gatetrack input 1]
pin outp m3 $column(outp) $base(stage)
pin outn m3 $column(outn) $base(stage)
pin vcm m2 $xgate(cmrefa) [gatetrack common 1]
pin nbias m2 $column(nbias) [gatetrack input 2]
pin pbias m2 $xgate(sinksource) [gatetrack pmos 7]
pin rst m2 $xgate(rstbarp) [gatetrack pmos 1]
pin pd m2 $xgate(pdbarp) [gatetrack pmos 0]
pin cmdrive m2 [lindex [stripes cmdiode 0] 0] [track pmos 0]
pin cmgate m2 $xgate(loadpa) [gatetrack pmos 5]

select top cell
file mkdir build/gds
gds write build/gds/ota.gds
quit -noprompt
