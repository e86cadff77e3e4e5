# ---------------------------------------------------------------------------
# xschemrc      Kit set-up plus the Mimga cell table
# ---------------------------------------------------------------------------

source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname [file normalize [info script]]]] layout cells.tcl]

# The kit opens a waveform-viewer socket; batch netlisting needs none
set bespice_listen_port {}
