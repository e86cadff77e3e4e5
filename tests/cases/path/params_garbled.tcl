# params.tcl with a garbled Cs, for tests/path.test
namespace eval mimga {
    variable sized {
        vout_cm 0.537
        design {cs 15pF ti 20e-9 vcm 0.2 signal_peak 0.1}
    }
}
