# Netgen setup for Kipin's LVS: the kit's sky130A setup, then the parasitic
# capacitors that Magic's ext2spice writes into circuit 1 (the extracted
# netlist) are left out of the comparison. Template filled by
# kipin.netlists.extract (string.Template).

source {${kit_setup}}

if {[lsearch [cells list -all -circuit1] c] >= 0} {
    ignore class "-circuit1 c"
}
