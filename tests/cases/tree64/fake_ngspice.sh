#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fake_ngspice.sh
# Stand-in for ngspice -b DECK in the tree64 tests, by FAKE_NGSPICE_MODE
# ---------------------------------------------------------------------------
#
# fail     prints an error and exits 1
# error    prints an Error: line and exits 0
# kill     kills itself with SIGKILL
# empty    prints a log without measurements and exits 0
# canned   prints the log FAKE_NGSPICE_LOG and exits 0
# named    prints FAKE_NGSPICE_LOGS/<deck name>.log and exits 0
# hang     writes its pid to FAKE_NGSPICE_MARKER, then sleeps

deck=${2:-}
if [[ $1 != -b || ! -f $deck ]]; then
    echo "fake ngspice: expected -b DECK in $PWD, got $*"
    exit 2
fi

echo "******"
echo "** ngspice-45 (fake) : Circuit level simulation program"
echo "******"
echo
echo "Circuit: $(head -n 1 "$deck")"
echo

case ${FAKE_NGSPICE_MODE:-} in
    fail)
        echo "fake ngspice: cannot go on"
        exit 1 ;;
    error)
        echo "Error: unknown subckt: xl1_0 d0 d1 s1 s1_n y vdd 0 wt_tgmux2_1"
        echo "Note: Simulation executed from .control section"
        exit 0 ;;
    kill)
        kill -KILL $$ ;;
    empty)
        echo "No. of Data Rows : 0"
        echo "Note: Simulation executed from .control section"
        exit 0 ;;
    canned)
        cat "$FAKE_NGSPICE_LOG"
        exit 0 ;;
    named)
        cat "$FAKE_NGSPICE_LOGS/${deck%.sp}.log"
        exit 0 ;;
    hang)
        echo $$ > "$FAKE_NGSPICE_MARKER.part"
        mv "$FAKE_NGSPICE_MARKER.part" "$FAKE_NGSPICE_MARKER"
        exec sleep 60 ;;
    *)
        echo "fake ngspice: no mode ${FAKE_NGSPICE_MODE:-}"
        exit 2 ;;
esac
