#!/bin/sh
# Stand-in for ngspice that prints one line and exits with status 3.
echo "stand-in simulator stopping"
exit 3
