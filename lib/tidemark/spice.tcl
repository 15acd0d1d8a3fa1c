namespace eval tidemark::spice {}

# DECK TEMPLATES
proc tidemark::spice::template {name} {
    return [tidemark::read_file [file join $::tidemark::home decks $name]]
}

proc tidemark::spice::fill {text fields} {
    dict for {key value} $fields {
        set text [string map [list @$key@ $value] $text]
    }
    if {[regexp {@[A-Z_]+@} $text field]} {
        tidemark::fail "deck field $field has no value"
    }
    return $text
}

# RUN FOLDERS
# Each run gets its own folder with the kit's .spiceinit, because ngspice reads
# it from the current directory only.
proc tidemark::spice::prepare {dir deck} {
    file delete -force $dir
    file mkdir $dir
    file copy -force [tidemark::kit_file spiceinit] [file join $dir .spiceinit]
    tidemark::write_file [file join $dir deck.sp] $deck
    return $dir
}

# TIDEMARK_NGSPICE names another simulator binary (the tests use a stand-in
# that prints canned output).
proc tidemark::spice::command {dir} {
    set binary ngspice
    if {[info exists ::env(TIDEMARK_NGSPICE)]} {
        set binary $::env(TIDEMARK_NGSPICE)
    }
    return [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 /usr/bin/time -f "TM cpu %U %S" $binary -b deck.sp]
}

# OUTPUT CHECKS
proc tidemark::spice::check {dir output code} {
    if {$code != 0} {
        tidemark::fail "$dir: ngspice exited with $code"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {failed!\s*$} $line]
            || [regexp -nocase {^\s*warning: .*(singular|timestep too small)} $line]} {
            tidemark::fail "$dir: ngspice: [string trim $line]"
        }
    }
    return $output
}

proc tidemark::spice::run {dir} {
    lassign [dict get [tidemark::pool::run [list $dir]] $dir] code output
    return [check $dir $output $code]
}

# CPU seconds of one run, from the time wrapper's line
proc tidemark::spice::cpu {output} {
    foreach record [records $output] {
        if {[lindex $record 0] eq "cpu"} {
            return [expr {[number [lindex $record 1]] + [number [lindex $record 2]]}]
        }
    }
    tidemark::fail "run output has no CPU time line"
}

# RESULT LINES
# Decks echo 'TM key value ...' lines; everything else in the output is ngspice's.
proc tidemark::spice::records {output} {
    set records {}
    foreach line [split $output \n] {
        if {[string match "TM *" $line]} {
            lappend records [lrange $line 1 end]
        }
    }
    return $records
}

proc tidemark::spice::number {text} {
    if {![string is double -strict $text]} {
        tidemark::fail "ngspice value '$text' is not a number"
    }
    return [expr {double($text)}]
}
