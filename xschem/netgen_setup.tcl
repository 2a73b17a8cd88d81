# The kit's setup drops ng from the MOSFET comparison. We keep it, because a
# wrong finger count changes the drawn device and its matching, and we sum it
# over parallel devices as the width is summed.
set path $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
set file [open $path]
set text [read $file]
close $file
if {[regsub -all {delete ng } $text {delete } text] != 2} {
    error "$path no longer deletes ng for the MOSFETs in two places"
}
eval $text

foreach device {sg13_lv_nmos sg13_lv_pmos} {
    foreach circuit {1 2} {
        if {[lsearch [set cells$circuit] $device] >= 0} {
            property "-circuit$circuit $device" parallel {ng add}
        }
    }
}
