#!/usr/bin/env bash
set -euo pipefail

fail() {
    echo "cdu_op: $*" >&2
    exit 1
}

# ARGUMENTS
[[ $# -eq 2 ]] || fail "usage: cdu_op.sh CORNER TEMPERATURE, with CORNER one of tt ss ff sf fs"
corner=$1
temperature=$2
case $corner in
    tt | ss | ff | sf | fs) ;;
    *) fail "unknown corner '$corner', expected one of tt ss ff sf fs" ;;
esac
[[ $temperature =~ ^-?[0-9]+([.][0-9]+)?$ ]] || fail "temperature '$temperature' is not a number"

# KIT
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
spinit=$PDK_ROOT/sky130A/libs.tech/ngspice/spinit
[[ -f $library ]] || fail "corner library not found at $library"
[[ -f $spinit ]] || fail "ngspice spinit not found at $spinit"
command -v ngspice > /dev/null || fail "ngspice is not on PATH"

# RUN FOLDER
design=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$design/../.." && pwd)
run=$root/build/cdu_op/${corner}_$temperature
mkdir -p "$run"

# Without the kit's spinit (ngbehavior=hsa) ngspice bins the models by total W,
# and some nfet lvt bins fail the BSIM parameter check.
cp "$spinit" "$run/.spiceinit"

# DECK
{
    head -n 1 "$design/cdu_op.cir"
    printf '.lib "%s" %s\n' "$library" "$corner"
    printf '.temp %s\n' "$temperature"
    tail -n +2 "$design/cdu_op.cir"
} > "$run/cdu_op.cir"

# SIMULATION
cd "$run"
OMP_NUM_THREADS=1 ngspice -b cdu_op.cir > cdu_op.log 2>&1 || {
    cat cdu_op.log >&2
    fail "ngspice failed at $corner $temperature C, log in $run/cdu_op.log"
}

# ngspice can exit 0 after an error inside the control block.
if grep -qE '^[[:space:]]*(Error|Fatal)|aborted' cdu_op.log; then
    cat cdu_op.log >&2
    fail "ngspice reported an error at $corner $temperature C, log in $run/cdu_op.log"
fi
cat cdu_op.log
