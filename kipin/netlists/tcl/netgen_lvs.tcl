# Netgen batch script: LVS of one extracted cell (circuit 1) against the
# kit's netlist of the same cell (circuit 2). Template filled by
# kipin.netlists.extract (string.Template); run as
#   netgen -batch source <this file>

if {[catch {
    lvs {{${extracted}} ${subckt}} {{${reference}} ${subckt}} {${setup}} {${report}}
} err]} {
    puts stdout "KIPIN_NETGEN_ERROR: $$err"
    exit 1
}
puts stdout "KIPIN_NETGEN_DONE"
exit 0
