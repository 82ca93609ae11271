# Orrfoldsense core layout

# device sizes from cells/*.spice: type, W, L, nf, m
set sizes {
    pair     {nfet_01v8_lvt 80    0.25 2  1}
    balance  {nfet_01v8_lvt 40    0.25 1  1}
    tail     {nfet_01v8     168   5.6  8  1}
    halftail {nfet_01v8     84    5.6  4  1}
    source   {pfet_01v8     405   3    54 1}
    cascode  {pfet_01v8     54    0.35 18 1}
    foldeq   {pfet_01v8     30    0.15 6  1}
    diode    {nfet_01v8     0.45  2.1  1  32}
    branch   {nfet_01v8     0.45  2.1  1  1}
    diodeq   {nfet_01v8_lvt 16    0.15 4  1}
    select   {nfet_01v8     2     0.15 1  1}
    release  {nfet_01v8     1     0.15 1  1}
    invp     {pfet_01v8     1     0.15 1  1}
    invn     {nfet_01v8     0.5   0.15 1  1}
    nbtcap   {nfet_01v8_lvt 200   5    20 1}
    pcascap  {pfet_01v8     120   5    12 1}
}

# branch units of network output 4i+j from F(i) F(i+1) B(i-1) B(i+1) B(i) B(i+2)
set weights {
    {12 0 4 4 0 0}
    {9  3 3 3 1 1}
    {6  6 2 2 2 2}
    {3  9 1 1 3 3}
}
set nbtcaps 8

# quarter-unit trim of network output 4i+j, a stack of four units on F(i+offset)
set trims {{} 1 {} 0}

# latch-up: no diffusion more than 15 um from a tap
set islandlength 24
set tapspacing 26

# longest rows in um
set rowlength(folder) 120
set rowlength(decap) 200

# wire widths
set supplies {VDD VSS}
set width(m2) 0.28
set width(m3) 0.34
set width(m4) 0.4
set width(supply,m2) 0.28
set width(supply,m3) 0.8
set width(supply,m4) 2.0

# Trunks run side by side for up to 200 um, so they are kept 1.5 um apart to cut their coupling.
set trunkspace 1.5

proc ongrid {value} {expr {round($value * 200) / 200.0}}
proc um {value} {return "[ongrid $value]um"}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc pad {layer x y across along {direction v}} {
    if {$direction eq "h"} {lassign [list $along $across] across along}
    rect $layer [expr {$x - $across / 2.0}] [expr {$y - $along / 2.0}] \
        [expr {$x + $across / 2.0}] [expr {$y + $along / 2.0}]
}

# vias centred on a point, each metal stretched along its wire
proc via1 {x y {lower v} {upper v}} {
    pad via1 $x $y 0.26 0.26
    pad m1 $x $y 0.26 0.32 $lower
    pad m2 $x $y 0.26 0.32 $upper
}

proc via2 {x y {lower v}} {
    pad via2 $x $y 0.28 0.28
    pad m2 $x $y 0.28 0.37 $lower
    pad m3 $x $y 0.33 0.33
}

proc via3 {x y} {
    pad via3 $x $y 0.32 0.32
    pad m3 $x $y 0.32 0.38 h
    pad m4 $x $y 0.33 0.33
}

proc trackwidth {net layer} {
    global supplies width
    if {$net in $supplies} {return $width(supply,$layer)}
    return $width($layer)
}

proc unique {items} {
    set result {}
    foreach item $items {if {$item ni $result} {lappend result $item}}
    return $result
}

# finger of a size entry: type, finger width, length
proc kind {name} {
    global sizes
    lassign [dict get $sizes $name] type width length nf
    list $type [ongrid [expr {double($width) / $nf}]] $length
}

proc fingercount {name} {
    global sizes
    lassign [dict get $sizes $name] type width length nf m
    expr {$nf * $m}
}

# fingers of one device, the source side first
proc fingers {name left gate right {count {}}} {
    if {$count eq {}} {set count [fingercount $name]}
    lrepeat $count [list [kind $name] $left $gate $right]
}

# nodes that only diffusion joins, inside series stacks
set shared {}

# whether two fingers meet on such a node
proc joined {finger other} {
    global shared
    foreach net [lrange $finger 1 3] {
        if {$net in $shared && $net in [lrange $other 1 3]} {return 1}
    }
    return 0
}

# islands of shared diffusion along a finger list, short enough for taps between them
proc chain {fingerlist} {
    global islandlength
    set islands {}
    set kind {}
    set strips {}
    set count [llength $fingerlist]
    for {set k 0} {$k < $count} {incr k} {
        set finger [lindex $fingerlist $k]
        lassign $finger next left gate right
        set last [lindex $strips end]

        # A series stack has no wire on its inner nodes, so the island must take all of it.
        set run 1
        while {$k + $run < $count && [joined [lindex $fingerlist [expr {$k + $run - 1}]] \
                [lindex $fingerlist [expr {$k + $run}]]]} {incr run}
        set long [expr {([llength $strips] + $run - 1) * ([lindex $next 2] + 0.29) + 0.29 > $islandlength}]

        # turn a stack round when only its far end meets the island
        set end [expr {$k + $run - 1}]
        if {$run > 1 && $last ni [list $left $right] && $last in [lrange [lindex $fingerlist $end] 1 3]} {
            set fingerlist [lreplace $fingerlist $k $end {*}[lreverse [lrange $fingerlist $k $end]]]
            set finger [lindex $fingerlist $k]
            lassign $finger next left gate right
        }
        if {$next eq $kind && !$long && $last eq $left} {
            lappend strips $right
        } elseif {$next eq $kind && !$long && $last eq $right} {
            lappend strips $left
        } else {
            if {$kind ne {}} {lappend islands [list $kind $strips $gates]}
            set kind $next
            set strips [list $left $right]
            if {$run > 1 && [joined [list {} $left] [lindex $fingerlist [expr {$k + 1}]]]} {
                set strips [list $right $left]
            }
            set gates {}
        }
        lappend gates $gate
    }
    lappend islands [list $kind $strips $gates]
}

# split a finger list into rows no longer than the limit, counting a break and a tap per island
proc fold {fingerlist limit} {
    global islandlength
    set pitch [expr {max([lindex $fingerlist 0 0 2], 0.185) + 0.29}]
    set island [expr {max(1, int(($islandlength - 0.29) / $pitch))}]
    set pitch [expr {$pitch + (max($pitch, 0.79) + max($pitch, 0.745)) / $island}]
    set rows [expr {int(ceil([llength $fingerlist] * $pitch / $limit))}]
    set size [expr {int(ceil(double([llength $fingerlist]) / $rows))}]
    set result {}
    for {set first 0} {$first < [llength $fingerlist]} {incr first $size} {
        lappend result [lrange $fingerlist $first [expr {$first + $size - 1}]]
    }
    return $result
}

proc single {subrows} {
    lmap subrow $subrows {list [chain $subrow] {}}
}

# pair sub-rows to face each other
proc facing {subrows} {
    set result {}
    for {set k 0} {$k < [llength $subrows]} {incr k 2} {
        set upper [lindex $subrows [expr {$k + 1}]]
        lappend result [list [chain [lindex $subrows $k]] [expr {$upper eq {} ? {} : [chain $upper]}]]
    }
    return $result
}

# generate a device once, gates contacted on one side where its length allows, and find its terminals
proc device {kind count side} {
    global devices
    lassign $kind type finger length
    set key [list $type $finger $length $count $side]
    if {[info exists devices($key)]} {return $devices($key)}

    # Clear the selection first, because a selected instance stands in for the cell being drawn.
    select clear
    set parent [cellname list self]
    load scratch
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type scratch_device w $finger l $length nf $count \
        guard 0 topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]
    set cell [instance list celldef scratch_device]
    select cell scratch_device
    delete
    load $cell

    # find the strips from the contacts
    set contact [expr {[string match pfet* $type] ? "pdc" : "ndc"}]
    lassign [extent $contact -1e3 -1e3 1e3 1e3] x0 y0 x1 y1
    set strips {}
    set step [expr {($x1 - $x0 - 0.17) / $count}]
    for {set k 0} {$k <= $count} {incr k} {lappend strips [expr {$x0 + 0.085 + $k * $step}]}
    set bottom [expr {$y0 - 0.06}]
    set top [expr {$y1 + 0.06}]

    # find the gate contacts
    set gates {}
    set sides {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + 0.085 + ($k + 0.5) * $step}]
        lappend gates $x
        set found {}
        if {[extent pc [expr {$x - 0.02}] $top [expr {$x + 0.02}] 1e3] ne {}} {lappend found top}
        if {[extent pc [expr {$x - 0.02}] -1e3 [expr {$x + 0.02}] $bottom] ne {}} {lappend found bottom}
        lappend sides $found
    }
    set above [extent m1 -1e3 [expr {$top + 0.005}] 1e3 1e3]
    set below [extent m1 -1e3 -1e3 1e3 [expr {$bottom - 0.005}]]
    load $parent

    set devices($key) [dict create cell $cell bottom $bottom top $top strips $strips \
        gates $gates sides $sides above [expr {$above eq {} ? $top : [lindex $above 3]}] \
        below [expr {$below eq {} ? $bottom : [lindex $below 1]}]]
}

# bounding box in um of one layer inside a box, empty if none
proc extent {layer x0 y0 x1 y1} {
    select clear
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select area $layer
    if {[lindex [what -list] 0] eq {}} {return {}}
    lmap value [select bbox] {expr {$value / 200.0}}
}

# substrate or well tap as a vertical strip
proc tap {well x y0 y1} {
    if {$well eq "nwell"} {lassign {nsc nsd} contact diffusion} else {lassign {psc psd} contact diffusion}
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y0 + 0.04}] [expr {$x + 0.085}] [expr {$y1 - 0.04}]
    rect $diffusion [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    rect m1 [expr {$x - 0.115}] [expr {$y0 + 0.06}] [expr {$x + 0.115}] [expr {$y1 - 0.06}]
}

# tracks of one layer, stacked from y in the given direction
proc band {nets layer y direction} {
    set tracks {}
    set edge $y
    foreach net $nets {
        set half [expr {[trackwidth $net $layer] / 2.0}]
        set centre [expr {$edge + $direction * ($half + 0.22)}]
        dict set tracks $net $centre
        set edge [expr {$centre + $direction * ($half + 0.22)}]
    }
    list $tracks $edge
}

# Place islands with their diffusion from y, with taps between them. In a facing row each strip
# sits on a grid of the finger pitch, offset by the given fraction of it, so that the strips of
# the two rows never share an x.
proc place {islands x y side {offset {}}} {
    global tapspacing
    set well psub
    foreach island $islands {
        if {[string match pfet* [lindex $island 0 0]]} {set well nwell}
    }
    set supply [expr {$well eq "nwell" ? "VDD" : "VSS"}]
    set strips {}
    set gates {}
    set top $y
    set above $y
    set below $y
    if {$offset eq {}} {
        set pitch 0.5
        set taps [list $x]
        set cursor [expr {$x + 0.745}]
    } else {
        set pitch [expr {[lindex $islands 0 0 2] + 0.29}]
        if {$pitch < 0.85} {error "layout: facing rows need a finger pitch of 0.85 um, not $pitch"}
        set taps [list [expr {$x + $offset * $pitch}]]
        set cursor [expr {[lindex $taps 0] + $pitch}]
    }
    foreach island $islands {
        lassign $island kind nets gatenets
        set shape [device $kind [llength $gatenets] $side]
        set first [lindex [dict get $shape strips] 0]
        set last [lindex [dict get $shape strips] end]
        if {$cursor + $last - $first - [lindex $taps end] > $tapspacing} {
            lappend taps $cursor
            set cursor [expr {$cursor + max($pitch, 0.745)}]
        }
        set ox [expr {$cursor - $first}]
        set oy [expr {$y - [dict get $shape bottom]}]
        box values [um $ox] [um $oy] [um $ox] [um $oy]
        getcell [dict get $shape cell] child 0 0 parent [um $ox] [um $oy]

        set striptop [expr {$oy + [dict get $shape top]}]
        set top [expr {max($top, $striptop)}]
        foreach sx [dict get $shape strips] net $nets {
            lappend strips [list $net [expr {$ox + $sx}] $y $striptop]
        }
        set padtop [expr {$oy + [dict get $shape above]}]
        set padbottom [expr {$oy + [dict get $shape below]}]
        foreach gx [dict get $shape gates] found [dict get $shape sides] net $gatenets {
            if {"top" in $found} {lappend gates [list $net [expr {$ox + $gx}] top $padtop]}
            if {"bottom" in $found} {lappend gates [list $net [expr {$ox + $gx}] bottom $padbottom]}
        }
        set above [expr {max($above, $padtop)}]
        set below [expr {min($below, $padbottom)}]
        set cursor [expr {$ox + $last + max($pitch, 0.79)}]
    }
    set right [expr {$cursor - max($pitch, 0.79) + max($pitch, 0.745)}]
    lappend taps $right

    # draw taps as tall as the tallest device
    foreach tx $taps {
        tap $well $tx $y $top
        lappend strips [list $supply $tx $y $top]
    }
    dict create well $well strips $strips gates $gates right $right top $top above $above below $below
}

# depth of pads and gate tracks below a row's diffusion
proc depth {islands side} {
    set depth 0.4
    set nets {}
    foreach island $islands {
        lassign $island kind strips gates
        set shape [device $kind [llength $gates] $side]
        set depth [expr {max($depth, [dict get $shape bottom] - [dict get $shape below])}]
        foreach found [dict get $shape sides] net $gates {
            if {"bottom" in $found} {lappend nets $net}
        }
    }
    set nets [unique $nets]
    if {$nets eq {}} {return [list [expr {$depth + 0.4}] {}]}
    list [expr {$depth + 0.4 + [lindex [band $nets m2 0 1] 1]}] $nets
}

# One row from y up, its strips on metal3 tracks above it and its gates on metal2 tracks beyond.
# An upper row may face it across the strip tracks and share them; the lower row then has its
# gates contacted below and the upper one above.
proc row {lower upper x y} {
    global shared
    set lowerside [expr {$upper eq {} ? "top" : "bottom"}]
    lassign [depth $lower $lowerside] drop lowgates
    set first [place $lower $x [expr {$y + $drop}] $lowerside [expr {$upper eq {} ? {} : 0}]]
    set well [dict get $first well]
    set right [dict get $first right]
    set spans {}

    # assign the strip tracks, none for the inner nodes of stacks
    set vias {}
    foreach strip [dict get $first strips] {
        lassign $strip net sx y0 y1
        if {$net ni $shared} {lappend vias [list $net $sx [expr {$y1 - 0.16}]]}
    }
    set nets [lmap via $vias {lindex $via 0}]
    foreach island $upper {
        foreach net [lindex $island 1] {if {$net ni $shared} {lappend nets $net}}
    }
    if {$upper ne {}} {lappend nets [expr {$well eq "nwell" ? "VDD" : "VSS"}]}
    set start [expr {max([dict get $first top], [dict get $first above]) + 0.4}]
    lassign [band [unique $nets] m3 $start 1] striptracks edge
    set pins [dict get $first gates]

    # place the facing row
    if {$upper ne {}} {
        set second [place $upper $x [expr {$edge + 0.4}] top 0.5]
        set right [expr {max($right, [dict get $second right])}]
        foreach strip [dict get $second strips] {
            lassign $strip net sx y0 y1
            if {$net ni $shared} {lappend vias [list $net $sx [expr {$y0 + 0.16}]]}
        }
        set pins [concat $pins [dict get $second gates]]
        set edge [dict get $second above]
    }

    # connect the strips
    foreach via $vias {
        lassign $via net sx vy
        set ty [dict get $striptracks $net]
        via1 $sx $vy
        rect m2 [expr {$sx - 0.13}] [expr {min($vy, $ty) - 0.185}] [expr {$sx + 0.13}] [expr {max($vy, $ty) + 0.185}]
        via2 $sx $ty
        dict lappend spans [list $net m3 $ty] $sx
    }

    # connect the gates below and above
    set thickness [lindex [band $lowgates m2 0 1] 1]
    set lowtracks [lindex [band $lowgates m2 [expr {$y + $thickness}] -1] 0]
    set highgates {}
    foreach pin $pins {if {[lindex $pin 2] eq "top"} {lappend highgates [lindex $pin 0]}}
    lassign [band [unique $highgates] m2 [expr {$edge + 0.6}] 1] hightracks edge
    foreach pin $pins {
        lassign $pin net gx side padedge
        if {$side eq "top"} {
            set ty [dict get $hightracks $net]
            rect m1 [expr {$gx - 0.13}] [expr {$padedge - 0.2}] [expr {$gx + 0.13}] $ty
        } else {
            set ty [dict get $lowtracks $net]
            rect m1 [expr {$gx - 0.13}] $ty [expr {$gx + 0.13}] [expr {$padedge + 0.2}]
        }
        via1 $gx $ty v h
        dict lappend spans [list $net m2 $ty] $gx
    }

    # cover the row with one well, merging with the next row
    if {$well eq "nwell"} {
        rect nwell [expr {$x - 0.5}] [expr {$y - 0.8}] [expr {$right + 0.5}] [expr {$edge + 0.8}]
    }
    set tracks {}
    dict for {key xs} $spans {
        lappend tracks [concat $key [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    list $tracks $right $edge
}

# stack rows upwards from y
proc rows {stack x y} {
    set tracks {}
    set right $x
    set bottom $y
    foreach entry $stack {
        lassign $entry lower upper
        lassign [row $lower $upper $x $y] rowtracks rowright rowtop
        set tracks [concat $tracks $rowtracks]
        set right [expr {max($right, $rowright)}]
        set y [expr {$rowtop + 1.5}]
    }
    list $tracks $right $bottom [expr {$y - 1.5}]
}

proc channelwidth {tracks} {
    global trunkspace
    set total 1.0
    foreach net [unique [lmap track $tracks {lindex $track 0}]] {
        set total [expr {$total + [trackwidth $net m4] + $trunkspace}]
    }
    return $total
}

# Run a metal4 trunk for each net from x on, over or beside the rows, and extend each pin's
# trunk to the cell edge.
proc trunks {tracks x bottom top pins} {
    global trunkspace

    # Start on the grid, because Magic cuts no via under a trunk centred half a grid step off.
    set edge [expr {[ongrid $x] + 1.0}]
    set result {}
    foreach net [unique [lmap track $tracks {lindex $track 0}]] {
        set w [trackwidth $net m4]
        set tx [expr {$edge + $w / 2.0}]
        set edge [expr {$tx + $w / 2.0 + $trunkspace}]
        set ys {}
        foreach track $tracks {
            lassign $track name layer ty x0 x1
            if {$name ne $net} {continue}
            lappend ys $ty
            set half [expr {[trackwidth $net $layer] / 2.0}]
            set x0 [expr {min($x0 - 0.2, $tx - $w / 2.0 - 0.5)}]
            set x1 [expr {max($x1 + 0.2, $tx + $w / 2.0)}]
            rect $layer $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]
            if {$layer eq "m2"} {
                via2 [expr {$tx - $w / 2.0 - 0.25}] $ty h
                rect m3 [expr {$tx - $w / 2.0 - 0.5}] [expr {$ty - 0.2}] [expr {$tx + $w / 2.0}] [expr {$ty + 0.2}]
            }
            set count [expr {max(1, int(($w - 0.1) / 0.6))}]
            for {set k 0} {$k < $count} {incr k} {
                via3 [expr {$tx + ($k - ($count - 1) / 2.0) * 0.6}] $ty
            }
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        if {[dict exists $pins $net]} {
            if {[dict get $pins $net] eq "up"} {set y1 $top} else {set y0 $bottom}
            lappend result [list $net $tx [dict get $pins $net]]
        }
        rect m4 [expr {$tx - $w / 2.0}] $y0 [expr {$tx + $w / 2.0}] $y1
    }
    list $result $edge
}

proc report {name right bottom top} {
    puts [format "layout: %s %.1f um x %.1f um" $name $right [expr {$top - $bottom}]]
}

# folder: interdigitated tails, common-centroid pairs, cascodes and common-mode sources
proc folder {} {
    global rowlength
    load folder

    # interdigitate the tails, the two half tails of the balance source and the two cascode
    # floors, which are half tails too
    set tails {}
    set drains {S0 S1 S2 S3 S4 S5 S6 S7 SB1 SB2 OUTP OUTN}
    foreach net $drains {set left($net) [fingercount [expr {[regexp {^(SB|OUT)} $net] ? "halftail" : "tail"}]]}
    for {set pass 0} {[llength [array names left]] > 0} {incr pass} {
        foreach net [expr {$pass % 2 ? [lreverse $drains] : $drains}] {
            if {![info exists left($net)]} {continue}
            lappend tails {*}[fingers [expr {[regexp {^(SB|OUT)} $net] ? "halftail" : "tail"}] VSS NBT $net 1]
            if {[incr left($net) -1] == 0} {unset left($net)}
        }
    }

    # Chain the balance devices and the eight pairs on shared diffusion. Each pair is ABBA with
    # its source in the middle of each half and the device that drains to XP outside.
    if {[fingercount pair] % 2} {error "layout: the pairs need an even finger count"}
    set pairs [concat [fingers balance SB2 R7 XP] [fingers balance XP VIN SB1] [fingers balance SB1 R3 XP]]
    for {set m 0} {$m < 8} {incr m} {
        set outer [expr {$m % 2 ? "VIN" : "R$m"}]
        set inner [expr {$m % 2 ? "R$m" : "VIN"}]
        for {set k 0} {$k < [fingercount pair] / 2} {incr k} {
            lappend pairs [list [kind pair] XP $outer S$m] [list [kind pair] S$m $inner XN] \
                [list [kind pair] XN $inner S$m] [list [kind pair] S$m $outer XP]
        }
    }

    # put the equalizer between the cascodes
    set cascodes [concat [fingers cascode XP PCAS OUTP] [fingers foldeq XP FEQB XN] \
        [fingers cascode XN PCAS OUTN]]

    # interdigitate the common-mode sources two fingers at a time
    set sources {}
    set count(XP) [fingercount source]
    set count(XN) [fingercount source]
    while {$count(XP) + $count(XN) > 0} {
        foreach net {XP XN} {
            for {set k 0} {$k < 2 && $count($net) > 0} {incr k; incr count($net) -1} {
                lappend sources {*}[fingers source VDD PCM $net 1]
            }
        }
    }

    # stack the rows, trunks over their right end
    set stack [concat [single [fold $tails $rowlength(folder)]] \
        [single [list $pairs $cascodes]] [facing [fold $sources $rowlength(folder)]]]
    lassign [rows $stack 0 0] tracks right bottom top
    set bottom [expr {$bottom - 1}]
    set top [expr {$top + 1}]
    set pins {VIN up NBT down PCM down PCAS down FEQB down OUTP down OUTN down VDD down VSS down}
    for {set m 0} {$m < 8} {incr m} {dict set pins R$m up}
    set channel [expr {max(0, $right - [channelwidth $tracks])}]
    lassign [trunks $tracks $channel $bottom $top $pins] pinlist edge
    set right [expr {max($edge, $right)}]
    report folder $right $bottom $top
    list $pinlist $right $bottom $top
}

# ring node: F(4) is F(0) with its sides swapped
proc ring {prefix index side} {
    if {($index / 4) % 2} {set side [expr {$side eq "P" ? "N" : "P"}]}
    return $prefix[expr {$index % 4}]$side
}

# network: one mirror array on each folder output, its diode at the centre
proc network {} {
    global weights trims shared
    load network

    # collect the branches on each diode node: output, gate, units
    foreach i {0 1 2 3} {
        foreach j {0 1 2 3} {
            foreach side {P N} {
                set gates [list [ring F $i $side] [ring F [expr {$i + 1}] $side] \
                    [ring B [expr {$i - 1}] $side] [ring B [expr {$i + 1}] $side] \
                    [ring B $i $side] [ring B [expr {$i + 2}] $side]]
                foreach gate $gates units [lindex $weights $j] {
                    if {$units > 0} {
                        dict lappend branches [string range $gate 1 end] \
                            [list O[expr {4 * $i + $j}]$side $gate $units]
                    }
                }
                set offset [lindex $trims $j]
                if {$offset ne {}} {
                    set gate [ring F [expr {$i + $offset}] $side]
                    dict lappend branches [string range $gate 1 end] \
                        [list O[expr {4 * $i + $j}]$side $gate stack]
                }
            }
        }
    }

    # deal the units of every branch into four quarters, mirrored about the diode halves
    set dummy [fingers branch VSS VSS VSS 1]
    set stack {}
    foreach node {0P 0N 1P 1N 2P 2N 3P 3N} {
        set quarters {{} {} {} {}}
        set turn 0
        foreach branch [lsort -index 0 -dictionary [dict get $branches $node]] {
            lassign $branch out gate units

            # Put a stack after the first unit of its output in the quarter of its last unit, so
            # that it shares drains with its own output and sources with the next unit. Dealing
            # goes on as if it were not there, so no other unit moves to another quarter.
            if {$units eq "stack"} {
                set nodes [list $out {*}[lmap suffix {A B C} {string cat Q [string range $out 1 end] $suffix}] VSS]
                lappend shared {*}[lrange $nodes 1 3]
                set series {}
                foreach left [lrange $nodes 0 3] right [lrange $nodes 1 4] {
                    lappend series {*}[fingers branch $left $gate $right 1]
                }
                set last [expr {($turn + 3) % 4}]
                set quarter [lindex $quarters $last]
                set at [expr {[lsearch -exact -index 3 $quarter $out] + 1}]
                lset quarters $last [linsert $quarter $at {*}$series]
                continue
            }
            for {set k 0} {$k < $units} {incr k} {
                lset quarters $turn [concat [lindex $quarters $turn] [fingers branch VSS $gate $out 1]]
                set turn [expr {($turn + 1) % 4}]
            }
        }
        set half [expr {[fingercount diode] / 2}]
        set lower [concat $dummy [lreverse [lindex $quarters 0]] \
            [fingers diode VSS F$node F$node $half] [lindex $quarters 1] $dummy]
        set upper [concat $dummy [lreverse [lindex $quarters 2]] \
            [fingers diode VSS F$node F$node [expr {[fingercount diode] - $half}]] [lindex $quarters 3] $dummy]
        lappend stack [list [chain $lower] [chain $upper]]
    }

    # add the switches, equalizers and AVG_EN inverter
    set switches {}
    foreach i {0 1 2 3} {
        foreach side {P N} {
            lappend switches {*}[fingers select F$i$side AVG_EN B$i$side] \
                {*}[fingers release VSS AVG_ENB B$i$side]
        }
        lappend switches {*}[fingers diodeq F${i}P FEQ F${i}N]
    }
    lappend switches {*}[fingers invn VSS AVG_EN AVG_ENB]
    lappend stack {*}[single [list $switches [fingers invp VDD AVG_EN AVG_ENB]]]

    # stack the rows, trunks over the diodes
    lassign [rows $stack 0 0] tracks right bottom top
    set bottom [expr {$bottom - 1}]
    set top [expr {$top + 1}]
    set pins {AVG_EN down FEQ down VDD up VSS up}
    foreach node {0P 0N 1P 1N 2P 2N 3P 3N} {dict set pins F$node up}
    for {set n 0} {$n < 16} {incr n} {
        foreach side {P N} {dict set pins O$n$side down}
    }
    set centre [expr {[tcl::mathfunc::max {*}[lmap track $tracks {lindex $track 4}]] / 2.0}]
    set channel [expr {$centre - [channelwidth $tracks] / 2.0}]
    set pinlist [lindex [trunks $tracks $channel $bottom $top $pins] 0]
    report network $right $bottom $top
    list $pinlist $right $bottom $top
}

# decoupling arrays on NBT and PCAS
proc decap {} {
    global nbtcaps rowlength
    load decap
    set caps {}
    for {set k 0} {$k < $nbtcaps} {incr k} {lappend caps {*}[fingers nbtcap VSS NBT VSS]}
    set stack [single [concat [fold $caps $rowlength(decap)] \
        [fold [fingers pcascap VDD PCAS VDD] $rowlength(decap)]]]
    lassign [rows $stack 0 0] tracks right bottom top
    set bottom [expr {$bottom - 1}]
    set top [expr {$top + 1}]
    lassign [trunks $tracks $right $bottom $top {NBT up VSS up PCAS up VDD up}] pinlist right
    report decap $right $bottom $top
    list $pinlist $right $bottom $top
}

# labelled port on metal in the core
proc portlabel {net layer x0 y0 x1 y1} {
    global portorder
    rect $layer $x0 $y0 $x1 $y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    port make [expr {[lsearch -exact $portorder $net] + 1}]
}

# metal4 stub from a cell edge to a channel line
proc stub {net x y0 y1} {
    set w [trackwidth $net m4]
    rect m4 [expr {$x - $w / 2.0}] [expr {min($y0, $y1) - 0.2}] [expr {$x + $w / 2.0}] [expr {max($y0, $y1) + 0.2}]
    set count [expr {max(1, int(($w - 0.1) / 0.6))}]
    for {set k 0} {$k < $count} {incr k} {
        via3 [expr {$x + ($k - ($count - 1) / 2.0) * 0.6}] $y1
    }
}

# first offset from x at which no stub rising from below crosses one dropping from above
proc clear {x rising dropping liney} {
    while 1 {
        set hit 0
        foreach up $rising {
            lassign $up net ux
            foreach down $dropping {
                lassign $down other dx
                if {$net eq $other} {continue}
                set room [expr {([trackwidth $net m4] + [trackwidth $other m4]) / 2.0 + 0.5}]
                if {abs($x + $ux - $dx) < $room && [dict get $liney $other] < [dict get $liney $net] + 1.0} {
                    set hit 1
                }
            }
        }
        if {!$hit} {return $x}
        set x [expr {$x + 0.5}]
    }
}

# core: four folders over a channel, the network and the decoupling below it
proc core {} {
    global portorder
    lassign [folder] folderpins folderwidth folderbottom foldertop
    lassign [network] networkpins networkwidth networkbottom networktop
    lassign [decap] decappins decapwidth decapbottom decaptop
    load core

    # order the channel lines, those of the network lowest
    set lines {F0P F0N F1P F1N F2P F2N F3P F3N VSS VDD NBT PCAS PCM FEQB}
    set edge [expr {$networktop + 1.0}]
    foreach net $lines {
        set half [expr {[trackwidth $net m3] / 2.0 + 0.1}]
        dict set liney $net [expr {$edge + 0.5 + $half}]
        set edge [expr {$edge + 1.0 + 2 * $half}]
    }
    set foldery [expr {$edge + 1.0 - $folderbottom}]

    # place the network and the decoupling where their stubs miss those of the folders
    set pitch [expr {$folderwidth + 3}]
    set dropping {}
    foreach i {0 1 2 3} {
        foreach pin $folderpins {
            lassign $pin net x side
            if {$net in {OUTP OUTN}} {set net F$i[string index $net 3]}
            if {$side eq "down"} {lappend dropping [list $net [expr {$i * $pitch + $x}]]}
        }
    }
    set networkx [clear 0 [lsearch -all -inline -index 2 $networkpins up] $dropping $liney]
    set decapx [clear [expr {$networkx + $networkwidth + 3}] \
        [lsearch -all -inline -index 2 $decappins up] $dropping $liney]
    set decapy [expr {$networktop - $decaptop}]
    getcell network child 0 0 parent [um $networkx] 0um
    getcell decap child 0 0 parent [um $decapx] [um $decapy]

    # place the folders: outputs and bias down to the channel, VIN and taps up
    set vinline [expr {$foldery + $foldertop + 1.5}]
    foreach i {0 1 2 3} {
        set x0 [expr {$i * $pitch}]
        getcell folder child 0 0 parent [um $x0] [um $foldery]
        foreach pin $folderpins {
            lassign $pin net x side
            set x [expr {$x0 + $x}]
            if {$side eq "down"} {
                if {$net in {OUTP OUTN}} {set net F$i[string index $net 3]}
                stub $net $x [expr {$foldery + $folderbottom}] [dict get $liney $net]
                dict lappend reach $net $x
            } elseif {$net eq "VIN"} {
                stub VIN $x [expr {$foldery + $foldertop}] $vinline
                dict lappend reach VIN $x
            } else {
                set tap T[expr {$i + 4 * [string range $net 1 end]}]
                portlabel $tap m4 [expr {$x - 0.2}] [expr {$foldery + $foldertop - 0.6}] \
                    [expr {$x + 0.2}] [expr {$foldery + $foldertop}]
            }
        }
    }

    # connect the network and the decoupling up, label outputs and controls below
    foreach {pins x0 bottom top} [list $networkpins $networkx $networkbottom $networktop \
            $decappins $decapx [expr {$decapy + $decapbottom}] [expr {$decapy + $decaptop}]] {
        foreach pin $pins {
            lassign $pin net x side
            set x [expr {$x0 + $x}]
            if {$side eq "up"} {
                stub $net $x $top [dict get $liney $net]
                dict lappend reach $net $x
            } else {
                portlabel $net m4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.6}]
            }
        }
    }

    # draw the lines between their outermost stubs, ports labelled at the left end
    dict set liney VIN $vinline
    foreach net [concat $lines VIN] {
        set y [dict get $liney $net]
        set half [expr {[trackwidth $net m3] / 2.0}]
        set x0 [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 1.5}]
        set x1 [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 1.5}]
        rect m3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        if {$net in $portorder} {
            portlabel $net m3 $x0 [expr {$y - $half}] [expr {$x0 + 1}] [expr {$y + $half}]
        }
    }
}

# read the port order of the core's schematic
set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [open $root/cells/core.spice]
set text [string map {"\n+" " "} [read $netlist]]
close $netlist
if {![regexp -line {^\.subckt core (.*)$} $text line ports]} {error "layout: no .subckt core in cells/core.spice"}
set portorder [regexp -all -inline {\S+} $ports]

# draw and write the core
drc off
core
load core
file mkdir $root/build/layout
gds write $root/build/layout/core.gds
select top cell
lassign [box values] x0 y0 x1 y1
report core [expr {($x1 - $x0) / 200.0}] 0 [expr {($y1 - $y0) / 200.0}]
puts "layout: wrote build/layout/core.gds"
quit -noprompt
