# Write one cell to GDS
path search +mag
path search +build/mag
if {[catch {load $env(CELL)} message] || [cellname list exists $env(CELL)] == 0} {
    puts "write_gds: cannot load $env(CELL)"
    quit -noprompt
}
gds write build/gds/$env(CELL).gds
puts "write_gds: wrote build/gds/$env(CELL).gds"
quit -noprompt
