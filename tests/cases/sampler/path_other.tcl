# path.tcl, written by sizing/path.tcl; do not edit
namespace eval mimga {
    variable path_sized {
        mixer {w 2.00 l 0.15 fingers 4}
        sampler {phi_w 3.00 phi_l 0.15 phi_fingers 6 reset_w 4.00 reset_l 0.15 reset_fingers 40 cap_w 16.00 cap_l 20.00 units 16}
    }
}
