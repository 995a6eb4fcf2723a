# writes small PNG pictures of the drawn blocks for the documents
# usage: tclsh scripts/layout_png.tcl OUTDIR LAYOUT.gds ...
# KLayout's Python module renders each GDS with the kit's layer colours

proc render_script {} {
    return {
import sys
import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
}
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/layout_png.tcl OUTDIR LAYOUT.gds ..."
    exit 2
}

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set layers [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
set outdir [lindex $argv 0]
file mkdir $outdir

foreach gds [lrange $argv 1 end] {
    if {![file readable $gds]} {
        puts stderr "error: no layout $gds"
        exit 1
    }
    set png [file join $outdir [file rootname [file tail $gds]]_layout.png]
    if {[catch {exec $python -c [render_script] $gds $layers $png 2>@ stderr} message]} {
        puts stderr "error: rendering $gds failed: $message"
        exit 1
    }
    if {![file exists $png] || [file size $png] == 0} {
        puts stderr "error: no picture written for $gds"
        exit 1
    }
    puts "wrote $png"
}
