#!/bin/sh
# Stand-in for ngspice in the function tests; FAKE_MODE picks the fault.
case "$FAKE_MODE" in
    error)   ngspice "$@"; echo "Error: no such vector"; exit 0 ;;
    exit)    ngspice "$@"; exit 1 ;;
    singular) ngspice "$@" | sed '/^TM start untied state 1$/a Warning: singular matrix:  check node y'; exit 0 ;;
    missing) ngspice "$@" | sed '/^TM begin untied 1$/,/^TM end$/d'; exit 0 ;;
    garbage) echo "%% no operating point here %%"; exit 0 ;;
    nan)     ngspice "$@" | sed '/^TM begin tied 0$/,/^TM end$/s/^y = .*/y = nan/'; exit 0 ;;
    *)       exec ngspice "$@" ;;
esac
