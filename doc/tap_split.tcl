#!/usr/bin/env tclsh
# Split of the top tap's Monte Carlo spread
#
# Reads the sample runs of the split bench (bench/distributor_split.spice, which prints vr1_mv, vr2_mv, ir1_ua
# and ir2_ua, the drops across R1 and R2 of the reference and their currents, beside tap3_v and iladder_ua), and
# splits the spread of tap3 into the PTAT voltage, the CTAT voltage, the legs' copy of the core currents and the
# ratio of the ladder to R1 and R2. make split runs it on the samples of signoff/split.toml.
# Usage: tclsh doc/tap_split.tcl SPEC_FOLDER GP_UNITS GC_UNITS

proc figures {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach name {tap3_v iladder_ua vr1_mv vr2_mv ir1_ua ir2_ua} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            error "$path gives no $name"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

lassign $argv folder np nc
if {[llength $argv] != 3 || ![string is integer -strict $np] || ![string is integer -strict $nc]} {
    puts stderr "usage: tclsh doc/tap_split.tcl SPEC_FOLDER GP_UNITS GC_UNITS"
    exit 1
}
set base [figures [file join $folder split tt run.log]]
set samples [lsort -dictionary [glob -directory [file join $folder split] tt_sample_*]]
dict with base {
    set share [expr {$np * $ir1_ua / ($np * $ir1_ua + $nc * $ir2_ua)}]
    set r1 [expr {$vr1_mv / $ir1_ua}]
    set r2 [expr {$vr2_mv / $ir2_ua}]
    set ladder [expr {$tap3_v / $iladder_ua}]
    set tap [set tap3_v]
    set current [set iladder_ua]
    set ptat [set vr1_mv]
    set ctat [set vr2_mv]
    set core1 [set ir1_ua]
    set core2 [set ir2_ua]
}
set terms {total {} ptat {} ctat {} legs {} ratio {}}
foreach sample $samples {
    set run [figures [file join $sample run.log]]
    dict with run {
        set d_tap [expr {log($tap3_v / $tap)}]
        set d_ptat [expr {$share * log($vr1_mv / $ptat)}]
        set d_ctat [expr {(1 - $share) * log($vr2_mv / $ctat)}]
        set d_legs [expr {log($iladder_ua / $current) - $share * log($ir1_ua / $core1) - (1 - $share) * log($ir2_ua / $core2)}]
        set d_ratio [expr {log($tap3_v / $iladder_ua / $ladder) - $share * log($vr1_mv / $ir1_ua / $r1) - (1 - $share) * log($vr2_mv / $ir2_ua / $r2)}]
    }
    foreach {name value} [list total $d_tap ptat $d_ptat ctat $d_ctat legs $d_legs ratio $d_ratio] {
        dict lappend terms $name $value
    }
}
puts [format "%d samples, PTAT share of the ladder current %.3f" [llength $samples] $share]
foreach {name label} {total "top tap" ptat "PTAT voltage across R1" ctat "CTAT voltage across R2" legs "legs against the core" ratio "ladder against R1 and R2"} {
    puts [format "  %-26s %.3f%% sigma" $label [expr {100 * [sigma [dict get $terms $name]]}]]
}
