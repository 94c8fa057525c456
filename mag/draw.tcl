# Drawing helpers shared by the generators

proc paint_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc port_label {name index layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}

# List the four sides of a rectangular ring as boxes
proc ring_sides {x1 y1 x2 y2 width} {
    list $x1 $y1 $x2 [expr {$y1 + $width}] \
        $x1 [expr {$y2 - $width}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $width}] $y2 \
        [expr {$x2 - $width}] $y1 $x2 $y2
}

# Paint a rectangular ring, its contacts in a strip down the middle
proc paint_ring {layers contacts x1 y1 x2 y2 width contact_width} {
    foreach {a1 b1 a2 b2} [ring_sides $x1 $y1 $x2 $y2 $width] {
        foreach layer $layers {
            paint_box $layer $a1 $b1 $a2 $b2
        }
    }
    set inset [expr {($width - $contact_width) / 2}]
    set sides [ring_sides [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] $contact_width]
    foreach {a1 b1 a2 b2} $sides {
        foreach layer $contacts {
            paint_box $layer $a1 $b1 $a2 $b2
        }
    }
}

# Report Magic's DRC of the cell in the edit window
proc drc_report {cell} {
    select top cell
    drc on
    drc style drc(full)
    drc check
    drc catchup
    puts "$cell: [drc list count total] DRC errors in Magic"
    foreach {why boxes} [drc listall why] {
        puts "$cell: [llength $boxes] x $why"
    }
    drc off
}

# Open a cell and clear what an earlier run left in it
proc fresh_cell {cell} {
    load $cell -silent
    box values -1000000 -1000000 1000000 1000000
    select area
    delete
    select clear
}

# Save a cell in the current folder, naming its generator
proc save_cell {cell generator} {
    property generator $generator
    save $cell

    # Drop the timestamps so that a redraw leaves the file unchanged
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    regsub -all -line {^timestamp .*\n} $text "" text

    # Drop the folders of the subcells, which the reader's search path finds
    regsub -all -line {^(use \S+ +\S+) +\S+$} $text {\1} text
    set handle [open $cell.mag w]
    puts -nonewline $handle $text
    close $handle
    puts "$cell: wrote [file join [pwd] $cell.mag]"
}
