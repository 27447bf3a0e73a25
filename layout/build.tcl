# ----------------------------------------------------------------------------
# build.tcl    Batch driver: draws one cell and writes its GDS
# ----------------------------------------------------------------------------
# Run from an empty work folder with LAYOUT_CELL, LAYOUT_SOURCE (the layout/
# folder) and LAYOUT_GDS set. Magic keeps going after a Tcl error in batch
# mode, so every step is caught here and turned into a non-zero exit.

set source $env(LAYOUT_SOURCE)
set cell   $env(LAYOUT_CELL)
set gds    $env(LAYOUT_GDS)

if {[catch {
    source $source/lib.tcl
    load $cell -silent
    source $source/$cell.tcl
    select top cell
    gds write $gds
} message]} {
    puts stderr "layout $cell: $message"
    exit 1
}
exit 0
