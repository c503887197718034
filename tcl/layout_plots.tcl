set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PYTHON_EXE)]} {
    error "layout_plots: PYTHON_EXE is not set"
}

set render {
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
}

# CELLS
# Width and height in pixels, the core larger than the leaves
set cells {
    ota 480 360 cmfb 480 480 fdccii 400 600 shadow 300 600 capacitors 480 560
    dac 480 480 bias 480 480 limiter 400 440 core 800 800
}
foreach {cell width height} $cells {
    set gds [file join $root build layout $cell.gds]
    if {![file readable $gds]} {
        error "layout_plots: $gds is missing (make layout)"
    }
    set png [file join $root doc plots $cell.png]
    exec $::env(PYTHON_EXE) -c $render $gds $png $width $height
    puts "layout_plots: $png"
}
