# ------------------------------------------------------------------------------------------------
# magic_drc.tcl: Magic's DRC of the drawn CDAC array, both rule styles
# ------------------------------------------------------------------------------------------------
# From the project root, after klayout -zz -r layout/cdac_array.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/magic_drc.tcl
# Prints the count of each style and the rule of every error. The kit's PCells are read as drawn.
gds readonly true
gds read build/layout/cdac_array.gds
load cdac_array
select top cell
foreach style {drc(fast) drc(full)} {
    drc style $style
    drc check
    drc catchup
    puts "magic $style: [drc list count total] errors"
    foreach {why boxes} [drc listall why] { puts "  [llength $boxes] x $why" }
}
quit -noprompt
