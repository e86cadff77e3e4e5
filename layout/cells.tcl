# ---------------------------------------------------------------------------
# cells.tcl      Signed-off cells and their generator parameters
# ---------------------------------------------------------------------------

set mimga_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $mimga_root mimga mimga.tcl]
source [file join $mimga_root layout gm_stage.tcl]
source [file join $mimga_root layout mixer.tcl]
source [file join $mimga_root layout sampler.tcl]
source [file join $mimga_root layout fe_path.tcl]

# Cells at their sized values name the entry of build/sizing/params.tcl
# that sizing/sizing.tcl wrote (sized), or of build/sizing/path.tcl that
# sizing/path.tcl wrote (path); the others test the generators at a second
# size and in their other mode.
namespace eval mimga {
    variable cells {
        pfet_pair         {generator pfet_pair schematic pfet_pair        sized input_pair params {}}
        pfet_pair_f8      {generator pfet_pair schematic pfet_pair        params {fingers 8}}
        pfet_pair_shared  {generator pfet_pair schematic pfet_pair_shared params {mode shared}}
        res_array         {generator res_array schematic res_array        sized legs params {}}
        res_array_u6      {generator res_array schematic res_array        params {units 6}}
        guard_ring        {generator guard_ring  schematic guard_ring_ptap  params {}}
        guard_ring_wide   {generator guard_ring  schematic guard_ring_ptap  params {width 1.0 pitch 1.0 inner_w 20.0 inner_h 3.0}}
        guard_ring_nwell  {generator guard_ring  schematic guard_ring_nwell params {kind nwell}}
        guard_ring_nwell_wide {generator guard_ring schematic guard_ring_nwell params {kind nwell width 0.8 spacing 1.0 inner_w 12.0 inner_h 8.0}}
        guard_ring_dnw    {generator guard_ring  schematic guard_ring_dnw   params {kind dnw}}
        guard_ring_dnw_wide {generator guard_ring schematic guard_ring_dnw  params {kind dnw width 0.6 spacing 1.0 inner_w 16.0 inner_h 10.0}}
        switch_quad       {generator switch_quad schematic switch_quad      params {}}
        switch_quad_f8    {generator switch_quad schematic switch_quad      params {fingers 8 w 2.0}}
        mim_array         {generator mim_array   schematic mim_array        params {}}
        mim_array_c2      {generator mim_array   schematic mim_array        params {caps 2 units 8 w 8 l 8}}
        mos_row           {generator mos_row     schematic mos_row          params {}}
        mos_row_n         {generator mos_row     schematic mos_row          params {type nfet w 4.0 l 1.0 fingers 2}}
        res_array_xhigh   {generator res_array   schematic res_array        params {kind xhigh w 0.35 l 6.0 units 2}}
        mim_pair          {generator mim_pair    schematic mim_pair         params {}}
        mim_pair_small    {generator mim_pair    schematic mim_pair         params {w 3.0 l 4.0}}
        mos_row_w         {generator mos_row     schematic mos_row          params {w 12.0 fingers 10}}
        gm_stage          {generator gm_stage    schematic gm_stage         sized design params {}}
        gm_stage_small    {generator gm_stage    schematic gm_stage         sized design params {fingers_in 12 fingers_bias 12 fingers_replica 6 rs_l 3.0 weak_load_units 4 filter_cap_w 30.0}}
        mixer             {generator mixer       schematic mixer            path mixer params {}}
        mixer_wide        {generator mixer       schematic mixer            params {w 4.0 fingers 4}}
        sampler           {generator sampler     schematic sampler          path sampler params {}}
        sampler_small     {generator sampler     schematic sampler          params {cap_l 18.0}}
        fe_path           {generator fe_path     schematic fe_path          params {}}
    }
    variable sized_file [file join $mimga_root build sizing params.tcl]
    variable path_file  [file join $mimga_root build sizing path.tcl]
}

proc mimga::cell_entry {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no cell '$cell' in the cell table"
    }
    dict get $cells $cell
}

# Parameters of a listed cell before the generator's check
proc mimga::cell_values {cell} {
    variable sized_file
    variable path_file
    set entry [mimga::cell_entry $cell]
    set values {}
    if {[dict exists $entry path]} {
        if {![info exists mimga::path_sized]} {
            if {![file readable $path_file]} {
                error "$cell takes path sizing values, and $path_file is missing;\
                    run make build/sizing/path.tcl"
            }
            source $path_file
        }
        set key [dict get $entry path]
        if {![dict exists $mimga::path_sized $key]} {
            error "$path_file holds no entry $key"
        }
        set values [dict get $mimga::path_sized $key]
    } elseif {[dict exists $entry sized]} {
        if {![info exists mimga::sized]} {
            if {![file readable $sized_file]} {
                error "$cell takes sized values, and $sized_file is missing; run make sizing"
            }
            source $sized_file
        }
        set key [dict get $entry sized]
        if {![dict exists $mimga::sized $key]} {
            error "$sized_file holds no entry $key"
        }
        set values [dict get $mimga::sized $key]
    }
    dict merge $values [dict get $entry params]
}

# Checked parameters of a listed cell
proc mimga::cell_params {cell} {
    set entry [mimga::cell_entry $cell]
    mimga::[dict get $entry generator]_check [mimga::cell_values $cell]
}

proc mimga::cell_value {cell key} {
    dict get [mimga::cell_params $cell] $key
}

# Schematic value of the cell named like the schematic being netlisted
proc mimga::sch {key} {
    set cell [file rootname [file tail [xschem get schname]]]
    set entry [mimga::cell_entry $cell]
    set values [mimga::[dict get $entry generator]_schematic [mimga::cell_params $cell]]
    dict get $values $key
}
