#!/bin/sh
# Stand-in for ngspice in the run tests; it reads the arc deck and prints what
# each point would, without simulating. FAKE_MODE picks the fault:
#   settle   (default) an edge settles once its wait reaches FAKE_SETTLE seconds
#   silent   nothing at all
#   value    FAKE_VALUE in place of the delay of point FAKE_POINT
#   missing  no line for point FAKE_POINT
#   line     FAKE_LINE while point FAKE_POINT runs
# A wait given as an expression counts as 1e-09.
[ "$FAKE_MODE" = silent ] && exit 0
exec awk -v mode="${FAKE_MODE:-settle}" -v settle="${FAKE_SETTLE:-0}" -v point="$FAKE_POINT" \
    -v value="$FAKE_VALUE" -v line="$FAKE_LINE" '
/^echo TM start point / {
    current = $5 " " $6 " " $7
    print "TM start point " current
    if (mode == "line" && current == point) print line
    next
}
/^let tm_wait = / {
    wait = (NF == 4 && $4 ~ /^[0-9.eE+-]+$/) ? $4 : "1e-09"
    next
}
/^echo TM point .* ok / {
    if (mode == "missing" && current == point) next
    if (wait + 0 < settle + 0) next
    delay = (mode == "value" && current == point) ? value : "1.5e-11"
    print "TM point " current " ok " delay " 1e-11 -4.5e-15"
    next
}
/^echo TM point .* unsettled / {
    if (mode == "missing" && current == point) next
    if (wait + 0 < settle + 0) print "TM point " current " unsettled " wait
    next
}
/^echo TM stop/ { print "TM stop" }
' "$2"
