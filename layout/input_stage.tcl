# UNIT KINDS
# device, finger width, length, fingers, pitch in a row
# Two-finger units are drain, source, drain. The tails are single fingers
# because M3b has seven of them.
set kinds {
    pair    {nmos 9.375 0.6 2 2.56}
    tail    {nmos 8     1   1 1.98}
    mirror  {pmos 9.375 0.5 2 2.36}
    source  {pmos 8.5   0.5 2 2.36}
    cascode {pmos 6.25  0.4 2 2.16}
}

# token: kind, gate side, gate, drain, source (D marks a dummy)
proc roles {plain} {
    set roles [dict create \
        A   {pair top inp d1 tail} \
        B   {pair bottom inn d2 tail} \
        a   {pair top inp sense tailr} \
        b   {pair bottom inn sense tailr} \
        T   {tail top vbn tail vss} \
        R   {tail bottom vbnr tailr vss} \
        M7  {mirror top sense inject vdd} \
        M6  {mirror bottom sense sense6 vdd} \
        P   {source top vbp sense vdd} \
        C   {cascode top vbpc tail inject} \
        K   {cascode top vbpc sense sense6} \
        M5  {cascode bottom vdd tailr vdd}]

    # The plain stage holds its injector off and has neither the fixed
    # source M10b nor the held-off copy M5b, whose places take dummies.
    if {$plain} {
        dict set roles M7 {mirror top vdd inject vdd}
        dict set roles P D
        dict set roles M5 D
    }
    return $roles
}

# vertical metal3 lines: x and width
set trunks {
    tail {0 1.0}  tailr {-2 0.5}  sense {2 0.5}
    d1 {-4 0.5}   d2 {4 0.5}      inp {-6 0.5}  inn {6 0.5}
    vbn {-4 0.5}  vbnr {4 0.5}    sense6 {-4 0.5}  inject {4 0.5}
}

# GEOMETRY HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc pin {x0 y0 x1 y1 layer name} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    select area label
    port make
    select clear
}

# via box: half width hx, half height hy
proc via {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Place one unit with its active area centred on (x, y).
proc place {name kind side x y} {
    global kinds
    lassign [dict get $kinds $kind] device width length fingers
    set topc [expr {$side ne "bottom"}]
    set botc [expr {$side ne "top"}]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_hv_$device $name w $width l $length nf $fingers m 1 \
        viasrc 0 viadrn 0 viagate 0 topc $topc botc $botc conn_gates 1 guard 0
    select cell $name
    lassign [box values] x0 y0 x1 y1

    # The NMOS outline is set by the poly, which reaches further on the
    # contacted side. The PMOS outline is its own NWell, centred on the active.
    set offset 0
    if {$device eq "nmos" && $side eq "top"} { set offset 0.095 }
    if {$device eq "nmos" && $side eq "bottom"} { set offset -0.095 }
    set dx [expr {$x - ($x0 + $x1) / 2.0}]
    set dy [expr {$y + $offset - ($y0 + $y1) / 2.0}]
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    select clear

    set height [expr {$y1 - $y0}]
    if {$device eq "pmos"} {
        return [expr {$height - 1.24}]
    }
    return [expr {$height - 0.18 - 0.19 * ($topc + $botc)}]
}

# Substrate or well tie strip along x or y, centred on the given line.
proc tie {type x0 y0 x1 y1} {
    set contact [expr {$type eq "hvpsd" ? "hvpsc" : "hvnsc"}]
    if {$y1 - $y0 < $x1 - $x0} {
        set y [expr {($y0 + $y1) / 2.0}]
        rect $type $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
        rect $contact [expr {$x0 + 0.25}] [expr {$y - 0.08}] [expr {$x1 - 0.25}] [expr {$y + 0.08}]
        rect m1 [expr {$x0 + 0.2}] [expr {$y - 0.15}] [expr {$x1 - 0.2}] [expr {$y + 0.15}]
    } else {
        set x [expr {($x0 + $x1) / 2.0}]
        rect $type [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
        rect $contact [expr {$x - 0.08}] [expr {$y0 + 0.7}] [expr {$x + 0.08}] [expr {$y1 - 0.7}]
        rect m1 [expr {$x - 0.15}] [expr {$y0 + 0.2}] [expr {$x + 0.15}] [expr {$y1 - 0.2}]
    }
}

# ROWS
# A row is a list of tokens placed at a fixed pitch. Each unit records its
# centre, so that the straps below can find the contact columns.
proc row {cell index kind tokens first y rail} {
    global kinds units
    set role [roles [string match *plain $cell]]
    lassign [dict get $kinds $kind] device width length fingers pitch
    set x $first
    set number 0
    foreach token $tokens {
        set name ${index}_[incr number]
        if {$token eq "D" || [dict get $role $token] eq "D"} {
            set active [place $name $kind both $x $y]
            lappend units [list $index D $kind $x $y $active $rail $rail $rail]
        } else {
            lassign [dict get $role $token] unit_kind side gate drain source
            set active [place $name $unit_kind $side $x $y]
            lappend units [list $index $side $unit_kind $x $y $active $gate $drain $source]
        }
        set x [expr {$x + $pitch}]
    }
}

# contact columns of a unit, each with its terminal
proc columns {kind x} {
    global kinds
    lassign [dict get $kinds $kind] device width length fingers
    if {$fingers == 1} {
        set step [expr {$length / 2.0 + 0.19}]
        return [list [expr {$x - $step}] drain [expr {$x + $step}] source]
    }
    set step [expr {$length + 0.38}]
    return [list [expr {$x - $step}] drain $x source [expr {$x + $step}] drain]
}

proc half_width {kind} {
    return [expr {[lindex [columns $kind 0] end-1] + 0.15}]
}

# A strap of metal2 across a row, with a via1 on every contact column of its
# net and a via2 where the net's metal3 line crosses it.
proc strap {index net offset height {reach {}}} {
    global units trunks crossings
    set hv [expr {$height / 2.0 - 0.045}]
    set xs $reach
    set y ""
    foreach unit $units {
        lassign $unit row side kind x cy active gate drain source
        if {$row != $index} continue
        set y [expr {$cy + $offset}]
        foreach {column terminal} [columns $kind $x] {
            if {[set $terminal] eq $net} {
                via via1 $column $y 0.1 $hv
                lappend xs $column
            }
        }
    }
    if {[llength $xs] == [llength $reach]} return
    if {[dict exists $trunks $net]} {
        lassign [dict get $trunks $net] x width
        via via2 $x $y [expr {$width > 0.5 ? 0.305 : 0.1}] $hv
        lappend xs $x
        dict lappend crossings $net $y
    }
    foreach x $reach {
        via via1 $x $y 0.1 $hv
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $height / 2.0}] \
        [expr {[lindex $xs end] + 0.3}] [expr {$y + $height / 2.0}]
}

# Metal1 gate straps, one per gate net and side of a row. The contacted
# poly pads sit 0.14 um to 0.30 um beyond the active edge.
proc gates {index {ties {}}} {
    global units trunks crossings
    set groups [dict create]
    foreach unit $units {
        lassign $unit row side kind x cy active gate
        if {$row != $index || $side eq "D"} continue
        set sign [expr {$side eq "top" ? 1 : -1}]
        set edge [expr {$cy + $sign * $active / 2.0}]
        set half [expr {[half_width $kind] - 0.15}]
        dict lappend groups "$side $gate" [list [expr {$x - $half}] [expr {$x + $half}] $edge $sign]
    }
    dict for {key spans} $groups {
        lassign $key side gate
        set x0 1e9
        set x1 -1e9
        foreach span $spans {
            lassign $span left right edge sign
            set x0 [expr {min($x0, $left)}]
            set x1 [expr {max($x1, $right)}]
        }
        set y0 [expr {$edge + $sign * 0.14}]
        set y1 [expr {$edge + $sign * 0.44}]
        set y [expr {($y0 + $y1) / 2.0}]
        if {[dict exists $trunks $gate]} {
            set x [lindex [dict get $trunks $gate] 0]
            set x0 [expr {min($x0, $x - 0.2)}]
            set x1 [expr {max($x1, $x + 0.2)}]
            via via1 $x $y 0.1 0.1
            rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
            via via2 $x $y 0.1 0.1
            dict lappend crossings $gate $y
        }
        if {[dict exists $ties $key]} {
            lassign [dict get $ties $key] tie0 tie1
            set x0 [expr {min($x0, $tie0)}]
            set x1 [expr {max($x1, $tie1)}]
        }
        rect m1 $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
    }
}

# Dummies: one metal1 block over the whole unit shorts gate, source and
# drain, and reaches to the tie strips between y0 and y1 where given.
proc dummies {index {y0 {}} {y1 {}}} {
    global units
    set blocks {}
    foreach unit $units {
        lassign $unit row side kind x cy active
        if {$row != $index || $side ne "D"} continue
        set half [half_width $kind]
        set bottom [expr {$cy - $active / 2.0 - 0.44}]
        set top [expr {$cy + $active / 2.0 + 0.44}]
        if {$y0 ne ""} { set bottom [expr {min($bottom, $y0)}] }
        if {$y1 ne ""} { set top [expr {max($top, $y1)}] }
        rect m1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        lappend blocks [list [expr {$x - $half}] [expr {$x + $half}]]
    }
    return $blocks
}

proc unit_x {index number} {
    global units
    set count 0
    foreach unit $units {
        if {[lindex $unit 0] == $index && [incr count] == $number} {
            return [lindex $unit 3]
        }
    }
    error "row $index has no unit $number"
}

proc row_extent {index} {
    global units
    set x0 1e9
    set x1 -1e9
    foreach unit $units {
        lassign $unit row side kind x
        if {$row != $index} continue
        set half [half_width $kind]
        set x0 [expr {min($x0, $x - $half)}]
        set x1 [expr {max($x1, $x + $half)}]
    }
    return [list $x0 $x1]
}

# CELL
proc draw_stage {cell} {
    global kinds units trunks crossings
    set units {}
    set crossings [dict create]
    set plain [string match *plain $cell]
    load $cell

    # tail array: M3 (T) and M3b (R) in one common-centroid pattern
    if {$plain} {
        set tails {
            {D T T R T T T R T T D}
            {D T R T T R T T R T D}
            {D T T R T T T R T T D}
        }
    } else {
        set tails {
            {D T T T R T T T T T T R T T T T T D}
            {D T T R T T T T R T T T T R T T D}
            {D T T T T T R T T T T T T R T T T D}
        }
    }
    set pair_rows {
        {D A B A B a b B A B A D}
        {D B A B A b a A B A B D}
    }
    set envelope 0.44
    set tie_gap [expr {0.3 + 0.4 + $envelope}]
    set row_gap [expr {2 * $envelope + 0.5}]

    # VERTICAL STACK
    set tie0 0.0
    set y [expr {$tie0 + $tie_gap + 4.0}]
    set index 0
    foreach tokens $tails {
        incr index
        set first [expr {-([llength $tokens] - 1) / 2.0 * 1.98}]
        row $cell $index tail $tokens $first $y vss
        set tail_y($index) $y
        set y [expr {$y + 8.0 + $row_gap}]
    }
    set tie1 [expr {$tail_y(3) + 4.0 + $tie_gap}]
    set pair_y(1) [expr {$tie1 + $tie_gap + 4.69}]
    set pair_y(2) [expr {$pair_y(1) + 9.38 + $row_gap}]
    set tie2 [expr {$pair_y(2) + 4.69 + $tie_gap}]
    foreach number {1 2} tokens $pair_rows {
        row $cell p$number pair $tokens [expr {-5.5 * 2.56}] $pair_y($number) vss
    }
    set well_bottom [expr {$tie2 + 1.3}]
    set ntie0 [expr {$well_bottom + 0.92}]
    set cascode_y [expr {$ntie0 + $tie_gap + 3.125}]
    set ntie1 [expr {$cascode_y + 3.125 + $tie_gap}]
    set mirror_y [expr {$ntie1 + $tie_gap + 4.69}]
    set ntie2 [expr {$mirror_y + 4.69 + $tie_gap}]
    row $cell c cascode {D C C C C K C C C C D M5 D} [expr {-5 * 2.16}] $cascode_y vdd
    row $cell m mirror {D M7 M7 M7 M7 M6 M7 M7 M7 M7 D P P D} [expr {-5 * 2.36}] $mirror_y vdd

    # TIES
    set x0 1e9
    set x1 -1e9
    foreach index {1 2 3 p1 p2} {
        lassign [row_extent $index] left right
        set x0 [expr {min($x0, $left)}]
        set x1 [expr {max($x1, $right)}]
    }
    set substrate_left [expr {$x0 - 0.9}]
    set substrate_right [expr {$x1 + 0.9}]
    tie hvpsd [expr {$substrate_left - 0.3}] $tie0 [expr {$substrate_right + 0.3}] $tie0
    tie hvpsd [expr {$substrate_left - 0.3}] $tie1 [expr {$substrate_right + 0.3}] $tie1
    tie hvpsd [expr {$substrate_left - 0.3}] $tie2 [expr {$substrate_right + 0.3}] $tie2
    tie hvpsd $substrate_left [expr {$tie0 - 0.3}] $substrate_left [expr {$tie2 + 0.3}]
    tie hvpsd $substrate_right [expr {$tie0 - 0.3}] $substrate_right [expr {$tie2 + 0.3}]

    set x0 1e9
    set x1 -1e9
    foreach index {c m} {
        lassign [row_extent $index] left right
        set x0 [expr {min($x0, $left)}]
        set x1 [expr {max($x1, $right)}]
    }
    set well_left [expr {$x0 - 0.9}]
    set well_right [expr {$x1 + 0.9}]
    foreach ytie [list $ntie0 $ntie1 $ntie2] {
        tie hvnsd [expr {$well_left - 0.3}] $ytie [expr {$well_right + 0.3}] $ytie
    }
    tie hvnsd $well_left [expr {$ntie0 - 0.3}] $well_left [expr {$ntie2 + 0.3}]
    tie hvnsd $well_right [expr {$ntie0 - 0.3}] $well_right [expr {$ntie2 + 0.3}]
    rect nwell [expr {$well_left - 0.92}] $well_bottom [expr {$well_right + 0.92}] [expr {$ntie2 + 0.92}]

    # TAIL ROWS
    foreach index {1 2 3} {
        strap $index tail 2.4 0.7
        strap $index vss 0 0.7 [list $substrate_left $substrate_right]
        strap $index tailr -2.4 0.7
        gates $index
        foreach block [dummies $index] {
            lassign $block left right
            via via1 [expr {($left + $right) / 2.0}] $tail_y($index) 0.1 0.305
        }
    }

    # PAIR ROWS
    foreach index {p1 p2} {
        strap $index d1 3.2 0.7
        strap $index sense 1.6 0.7
        strap $index tail 0 0.7
        strap $index tailr -1.6 0.7
        strap $index d2 -3.2 0.7
        gates $index
    }
    dummies p1 [expr {$tie1 - 0.15}] {}
    dummies p2 {} [expr {$tie2 + 0.15}]

    # CASCODE ROW
    strap c tail 2.4 0.6
    strap c inject 1.2 0.6
    strap c sense6 0 0.6
    strap c sense -1.2 0.6
    strap c tailr -2.4 0.6
    set blocks [dummies c [expr {$ntie0 - 0.15}] [expr {$ntie1 + 0.15}]]
    if {$plain} {
        gates c
    } else {
        # M5b is held off: its gate and source go to the last dummy
        set last [lindex $blocks end]
        set held [unit_x c 12]
        gates c [dict create "bottom vdd" [list $held [lindex $last 0]]]
        rect m1 [expr {$held - 0.13}] [expr {$cascode_y - 3.125 - 0.3}] \
            [expr {$held + 0.13}] [expr {$cascode_y - 3.125 + 0.3}]
    }

    # MIRROR ROW
    strap m vdd 2.4 0.7 [list $well_left $well_right]
    strap m inject 0.8 0.7
    strap m sense6 -0.8 0.7
    strap m sense -2.4 0.7
    set blocks [dummies m [expr {$ntie1 - 0.15}] [expr {$ntie2 + 0.15}]]
    set ties [dict create]
    if {$plain} {
        # the injector is held off: its gate strap runs on to both dummies
        dict set ties "top vdd" [list [lindex $blocks 0 1] [lindex $blocks 1 0]]
    }
    gates m $ties

    # METAL3 LINES
    dict for {net ys} $crossings {
        lassign [dict get $trunks $net] x width
        set ys [lsort -real $ys]
        rect m3 [expr {$x - $width / 2.0}] [expr {[lindex $ys 0] - 0.4}] \
            [expr {$x + $width / 2.0}] [expr {[lindex $ys end] + 0.4}]
    }

    # PORTS
    pin [expr {$well_left}] [expr {$ntie2 - 0.15}] [expr {$well_left + 2}] [expr {$ntie2 + 0.15}] metal1 vdd
    pin [expr {$substrate_left}] [expr {$tie0 - 0.15}] [expr {$substrate_left + 2}] [expr {$tie0 + 0.15}] metal1 vss
    foreach net {inp inn d1 d2 vbn vbnr} {
        lassign [dict get $trunks $net] x width
        set y [lindex [lsort -real [dict get $crossings $net]] 0]
        pin [expr {$x - 0.25}] [expr {$y - 0.1}] [expr {$x + 0.25}] [expr {$y + 0.1}] metal3 $net
    }
    set x [unit_x m 12]
    set y [expr {$mirror_y + 4.25 + 0.29}]
    if {$plain} {
        # vbp has no device here, so its port is a lone pad
        set y [expr {$mirror_y + 4.69 + 0.8}]
        rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        pin [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}] metal2 vbp
    } else {
        pin [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}] metal1 vbp
    }
    set x [unit_x c 2]
    set y [expr {$cascode_y + 3.125 + 0.29}]
    pin [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}] metal1 vbpc

    select top cell
    gds write build/layout/$cell.gds
}

# Magic stops a failing script but still exits with 0, so exit here.
file mkdir build/layout
if {[catch {
    foreach cell {input_stage input_stage_plain} {
        draw_stage $cell
    }
} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
