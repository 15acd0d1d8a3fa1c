# Tests write under build/tests only, never into config/ or the source tree.
proc scratch {name} {
    return [file join $::tidemark::home build tests $name-[pid]]
}

# A scratch copy of config/, for TIDEMARK_CONFIG
proc config_copy {folder} {
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $::tidemark::home config] $folder
    return $folder
}

# Runs bin/tidemark and returns {exit output}, stdout and stderr together.
proc run_tidemark {args} {
    set command [list env PDK=ihp-sg13g2 TIDEMARK_JOBS=2 [info nameofexecutable] \
        [file join $::tidemark::home bin tidemark] {*}$args]
    if {![catch {exec {*}$command 2>@1} output options]} {
        return [list 0 $output]
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $status 2] $output]
}
