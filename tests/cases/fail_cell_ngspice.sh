#!/bin/sh
# Stand-in for ngspice that fails every deck of the cells matched by FAIL_CELL
# and runs the real ngspice on the rest.
if grep -q "of $FAIL_CELL" deck.sp; then
    echo "Error: stand-in failure of $FAIL_CELL"
    exit 1
fi
exec ngspice "$@"
