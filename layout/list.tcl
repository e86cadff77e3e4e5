# ---------------------------------------------------------------------------
# list.tcl      Prints the names of the listed cells
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] cells.tcl]
puts [dict keys $mimga::cells]
