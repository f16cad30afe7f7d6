# usage: sta -no_init -no_splash -exit lib_arcs.tcl, with OVLET_LIBS holding the Liberty paths
foreach path $env(OVLET_LIBS) {
    read_liberty $path
}
foreach library [get_libs *] {
    foreach cell [get_lib_cells [get_name $library]/*] {
        puts "CELL [get_name $library] [get_name $cell]"
        report_lib_cell [get_full_name $cell]
    }
}
