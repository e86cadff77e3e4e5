# path.tcl with a garbled Ro at ss_cold, for tests/path.test
namespace eval mimga {
    variable path_sized {
        mixer {w 2.00 l 0.15 fingers 2}
        reset {w 5.00 l 0.15 fingers 32}
        sampler {phi_w 2.00 phi_l 0.15 phi_fingers 2 reset_w 5.00 reset_l 0.15 reset_fingers 32 cap_w 16.00 cap_l 28.88 units 16}
        level 0.537
        vcm 0.2
        timing {ti 20e-9}
        corners {
            tt {c_gm 1.9e-13 c_sw 7e-15 ro 1.5e5 i_dc 1.5e-4 i_fs 9e-5 ron 200 r_reset 4 collapse 0.9 cs 1.5e-11}
            ss_cold {c_gm 2e-13 c_sw 7e-15 ro 1.5e5kohm i_dc 1e-4 i_fs 6e-5 ron 300 r_reset 5 collapse 0.8 cs 1.6e-11}
        }
    }
}
