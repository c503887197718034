set cell [lindex $argv 0]
if {$cell eq ""} {
    puts stderr "usage: tclsh tcl/plot_layout.tcl CELL"
    exit 1
}
file mkdir doc/plots

# Magic's plot pnm runs under the NULL device but has no display styles there and draws
# every layer white, so KLayout draws the picture with the kit's layer colours.
set program {
import sys
import klayout.lay as lay
gds, png, lyp = sys.argv[1:]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
box = view.cellview(0).cell.dbbox()
height = round(800 * box.height() / box.width())
view.resize(800, height)
view.zoom_fit()
view.save_image(png, 800, height)
}
exec $::env(PYTHON_EXE) -c $program build/layout/$cell.gds doc/plots/$cell.png \
    $::env(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
