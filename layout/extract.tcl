# INNER NETS
# Magic names the inner nets after device terminals. Each is given its
# schematic name here, because the track bench probes tail.
# gate, known terminal, schematic name of the other terminal
set inner {
    {inp  d1    tail}
    {vbnr vss   tailr}
    {inp  tailr sense}
    {vbpc tail  inject}
    {vbpc sense sense6}
}

proc rename_nets {lines ports inner} {
    set names [dict create]
    foreach rule $inner {
        lassign $rule gate known wanted
        set found {}
        foreach line $lines {
            if {![string match {X*} $line]} continue
            set drain [lindex $line 1]
            set source [lindex $line 3]
            if {[lindex $line 2] ne $gate} continue
            foreach {one other} [list $drain $source $source $drain] {
                set one [expr {[dict exists $names $one] ? [dict get $names $one] : $one}]
                if {$one eq $known && [lsearch -exact $ports $other] < 0} {
                    lappend found $other
                }
            }
        }
        set found [lsort -unique $found]
        if {[llength $found] == 1} {
            dict set names [lindex $found 0] $wanted
        } else {
            puts "extract: no single net for $wanted (found: $found), Magic's name kept"
        }
    }
    return $names
}

proc node {names word} {
    expr {[dict exists $names $word] ? [dict get $names $word] : $word}
}

# EXTRACTION
# The layout is flattened first, so that Magic gives each net its whole
# junction area once. Merging keeps one instance with M for every set of
# parallel fingers, as the schematic has one device with ng.
proc extract_cell {cell inner} {
    gds read ../$cell.gds
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat

    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge conservative
    ext2spice -o ${cell}_flat.spice

    set handle [open ${cell}_flat.spice]
    set lines [split [read $handle] "\n"]
    close $handle
    set ports {}
    foreach line $lines {
        if {[string match {.subckt *} $line]} {
            set ports [lrange $line 2 end]
        }
    }
    if {$ports eq {}} {
        error "no .subckt line in ${cell}_flat.spice"
    }
    set names [rename_nets $lines $ports $inner]

    # Magic's order of the capacitors varies from run to run, so they are sorted.
    set out [list "* $cell, extracted by layout/extract.tcl with parallel devices merged" \
        ".subckt $cell $ports"]
    # pre_layout=0 takes the kit's estimate of overlap and fringe capacitance
    # out of each device, as signoff does for its own extraction. Without it the
    # settling constant read 0.60 ns in place of 0.39 ns.
    set wires {}
    foreach line $lines {
        if {[string match {X*} $line]} {
            set nodes [lmap word [lrange $line 1 4] {node $names $word}]
            lappend out [join [list [lindex $line 0] {*}$nodes {*}[lrange $line 5 end] pre_layout=0]]
        } elseif {[string match {C*} $line]} {
            set nodes [lsort [lmap word [lrange $line 1 2] {node $names $word}]]
            lappend wires [list {*}$nodes [lindex $line 3]]
        }
    }
    set count 0
    foreach wire [lsort $wires] {
        lappend out "Cw$count [join $wire]"
        incr count
    }
    lappend out ".ends $cell" ""

    set handle [open ../${cell}_merged.spice w]
    puts -nonewline $handle [join $out "\n"]
    close $handle
}

# RUN
# Magic stops a failing script but still exits with 0, so exit here.
file mkdir build/layout/extract
cd build/layout/extract
if {[catch {
    foreach cell {input_stage input_stage_plain} {
        extract_cell $cell $inner
    }
} message]} {
    puts stderr "extraction failed: $message"
    exit 1
}
quit -noprompt
