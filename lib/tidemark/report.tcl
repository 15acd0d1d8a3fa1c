namespace eval tidemark::report {
    # Accuracy gates fail CI when missed and never stand on the pending list.
    variable gates {*:reference *:reference:* *:arcs *median* *held*out* *unseen* *path*delay* *accuracy*}
}

# PENDING LIST
# One row a line: a key, white space, and the reason. Returns the rows as
# {key reason} pairs, or fails on a row without a reason, a repeated key or an
# accuracy gate.
proc tidemark::report::pending {path} {
    variable gates
    set rows {}
    set number 0
    foreach line [split [tidemark::read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            tidemark::fail "$path line $number: a row needs a key and a reason: '$line'"
        }
        foreach pattern $gates {
            if {[string match -nocase $pattern $key]} {
                tidemark::fail "$path line $number: $key is an accuracy gate and cannot stand on the pending list"
            }
        }
        if {[dict exists $rows $key]} {
            tidemark::fail "$path line $number: $key is listed twice"
        }
        dict set rows $key $reason
    }
    return $rows
}
