# path.tcl, written by sizing/path.tcl; do not edit
namespace eval mimga {
    variable path_sized {
        sampler {phi_w 2.00 phi_l 0.15 phi_fingers 4 reset_w 5.00 reset_l 0.15 reset_fingers 4b cap_w 16.00 cap_l 28.88 units 16}
    }
}
