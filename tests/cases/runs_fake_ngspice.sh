#!/bin/sh
# Stand-in for ngspice in the run tests; it reads the arc deck and prints what
# each point would, without simulating. The delay is 15 ps, plus 1 ps per fF
# of load, plus a tenth of the input ramp, plus 2 ps on a falling input, and
# the transition is 10 ps plus 2 ps per fF, so no two points of a grid agree.
# FAKE_MODE picks the fault:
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
    falling = ($7 == "fall")
    print "TM start point " current
    if (mode == "line" && current == point) print line
    next
}
/^let tm_wait = / {
    wait = (NF == 4 && $4 ~ /^[0-9.eE+-]+$/) ? $4 : "1e-09"
    next
}
/^alter @vin\[pwl\] = / { ramp = $9 - $7; next }
/^alter @cload\[capacitance\] = / { load = $4; next }
/^echo TM point .* ok / {
    if (mode == "missing" && current == point) next
    if (wait + 0 < settle + 0) next
    delay = sprintf("%.6g", 1.5e-11 + 1e3 * load + 0.1 * ramp + 2e-12 * falling)
    if (mode == "value" && current == point) delay = value
    printf "TM point %s ok %s %.6g -4.5e-15\n", current, delay, 1e-11 + 2e3 * load
    next
}
/^echo TM point .* unsettled / {
    if (mode == "missing" && current == point) next
    if (wait + 0 < settle + 0) print "TM point " current " unsettled " wait
    next
}
/^echo TM stop/ { print "TM stop" }
' "$2"
