#!/bin/sh
# Stand-in for ngspice in the chain tests; FAKE_MODE picks the fault. The
# unsettled mode answers every round before round FAKE_ROUNDS as unsettled.
case "$FAKE_MODE" in
    missing)   ngspice "$@" | sed '/^TM stage u1 /d'; exit 0 ;;
    garbled)   ngspice "$@" | sed 's/^TM path .*/TM path 7.4E-11ps/'; exit 0 ;;
    twice)     ngspice "$@" | sed 's/^TM stage .*/&\n&/'; exit 0 ;;
    unsettled)
        round=${PWD##*/round}
        if [ "$round" -lt "$FAKE_ROUNDS" ]; then
            echo "TM start chain rise"; echo "TM unsettled 1e-9"; echo "TM stop"; exit 0
        fi
        exec ngspice "$@" ;;
    *)         exec ngspice "$@" ;;
esac
