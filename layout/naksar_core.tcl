# naksar_core.tcl: draws the comparator core of naksar, naksar_preamp and naksar_latch, into
# build/gds/naksar_preamp.gds and build/gds/naksar_latch.gds. Magic in batch, from the project's
# root through `make layout`, which runs it in build/layout/ (Magic's scratch files stay there):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/naksar_core.tcl
# Devices come from the kit's generators (magic::gencell sky130::...); every wire, via, tap and
# label is drawn here. Ports are labelled on metal in each cell's top, in the schematic's names.

set out [file normalize [file join [pwd] .. gds]]
file mkdir $out

# ---- common ---------------------------------------------------------------------------------

# ---- naksar_preamp --------------------------------------------------------------------------

# ---- naksar_latch ---------------------------------------------------------------------------

quit -noprompt
