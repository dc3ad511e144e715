# Magic script: write the LEF abstract of one cell from its GDS (edgetherm_hvgen/write/lef.py runs it).
# Environment: LEF_CELL, LEF_GDS, LEF_OUT, LEF_CLASS, LEF_SITE, LEF_PINS ("NAME:direction:use ...").
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc lef_write.tcl
set cell $env(LEF_CELL)
gds read $env(LEF_GDS)
load $cell
select top cell
property LEFclass $env(LEF_CLASS)
property LEFsite $env(LEF_SITE)
property LEFsymmetry "X Y"
# ports numbered in the CDL's order, so the LEF lists its pins in that order
set i 1
foreach p $env(LEF_PINS) {
    lassign [split $p :] name dir use
    if {[catch {port $name index $i} err]} {
        puts stderr "lef_write: no port $name in $cell: $err"
        exit 3
    }
    port $name class $dir
    port $name use $use
    incr i
}
lef write $env(LEF_OUT)
quit -noprompt
