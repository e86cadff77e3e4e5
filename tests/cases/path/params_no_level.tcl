# params.tcl without its output level, for tests/path.test
namespace eval mimga {
    variable sized {
        design {cs 15e-12 ti 20e-9 vcm 0.2 signal_peak 0.1}
    }
}
