# Magic batch script: re-extract one standard cell from its layout, with
# parasitic capacitance, into one flat ngspice subcircuit.
# Template filled by kipin.netlists.extract (string.Template); run as
#   magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc <this file>
# from the work folder that holds the copied .mag files.
# Extraction options are left at the technology's defaults (all on): turning
# them all off and back on again gave capacitances about 100 times too large.

if {[catch {
    catch {crashbackups stop}
    drc off
    load {${magfile}}
    select top cell
    extract style ${style}
    extract do local
    extract all
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuits top on
    ext2spice cthresh 0
    ext2spice -o {${spicefile}}
} err]} {
    puts stdout "KIPIN_MAGIC_ERROR: $$err"
    quit -noprompt
}
puts stdout "KIPIN_MAGIC_DONE"
quit -noprompt
