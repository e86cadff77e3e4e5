# ---------------------------------------------------------------------------
# extract.tcl      Magic extraction of a built cell for the tests
# ---------------------------------------------------------------------------

# env MIMGA_MAG names the .mag file, MIMGA_SPICE the netlist to write;
# MIMGA_CAPS keeps the wiring capacitance in it
if {[catch {
    set folder [file dirname [file normalize $env(MIMGA_MAG)]]
    set cell [file rootname [file tail $env(MIMGA_MAG)]]
    cd $folder
    load $cell -silent
    select top cell
    if {![info exists env(MIMGA_CAPS)]} {
        extract no all
    }
    extract all
    ext2spice lvs
    if {[info exists env(MIMGA_CAPS)]} {
        ext2spice cthresh 0
    }
    ext2spice -o [file normalize $env(MIMGA_SPICE)]
} message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
