# Tests write under build/tests only, never into config/ or the source tree.
proc scratch {name} {
    return [file join $::tidemark::home build tests $name-[pid]]
}
