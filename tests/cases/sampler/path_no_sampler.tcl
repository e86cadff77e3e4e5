# path.tcl, written by sizing/path.tcl; do not edit
namespace eval mimga {
    variable path_sized {
        mixer {w 2.00 l 0.15 fingers 4}
    }
}
