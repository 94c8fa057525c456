# Write the LEF of a top cell, arm_bias unless LEF_CELL names another

set source [file normalize [file dirname [info script]]]
set root [file dirname $source]
set cells [file join $root build mag]
if {[info exists env(MAG_OUT)]} {
    set cells [file normalize $env(MAG_OUT)]
}
set output [file join $root build lef]
if {[info exists env(LEF_OUT)]} {
    set output [file normalize $env(LEF_OUT)]
}
file mkdir $output
set cell arm_bias
if {[info exists env(LEF_CELL)]} {
    set cell $env(LEF_CELL)
}

# Load the top cell from its folder so that its subcells are found by name
cd $cells
if {$cells ne [file join $root build mag]} {
    addpath [file join $root build mag]
}
addpath $source
load $cell -silent

# Write the pins on their own metal and cover everything else with obstructions.
# The -hide option draws the OBS as one blanket per layer instead of every shape.
set path [file join $output $cell.lef]
lef write $path -hide

# Report what was written
set handle [open $path]
set text [read $handle]
close $handle
regexp {SIZE (\S+) BY (\S+) ;} $text -> width height
puts "lef: wrote $path, macro $cell $width x $height um"
foreach {-> pin body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $text] {
    set layers [lsort -unique [regexp -all -inline {LAYER \S+} $body]]
    puts "lef: pin $pin on [string map {"LAYER " ""} [join $layers {, }]], [regexp -all {RECT} $body] rectangles"
}
if {[regexp {OBS\n(.*?)\n  END} $text -> body]} {
    puts "lef: obstructions on [string map {"LAYER " ""} [join [regexp -all -inline {LAYER \S+} $body] {, }]]"
}
quit -noprompt
