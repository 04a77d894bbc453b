#!/usr/bin/env bash
# Tests of the model bench's arguments (benches/model.sh): none (the `model` bench) or --for-lane (the
# lane bench's model steps); anything else is refused with exit 2, a message and nothing on stdout,
# and a run outside signoff (no SIGNOFF_DIR) fails with a message that names it, before any
# simulation starts.
# Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
MODEL=$ROOT/benches/model.sh
[ -f "$MODEL" ] || { fail setup "$MODEL not found"; exit 1; }
# refused2 CASE: exit 2, a message on stderr, nothing on stdout
refused2() {
    if [ "$RC" -eq 2 ] && [ -n "$ERR" ] && [ -z "$OUT" ]; then ok "$1"
    else fail "$1" "want exit 2, a message and no output; got exit $RC, stdout '$OUT', stderr '$ERR'"; fi
}
cd "$TMP"
run env -u SIGNOFF_DIR bash "$MODEL" --bogus
refused2 unknown_argument
run env -u SIGNOFF_DIR bash "$MODEL" --for-lane extra
refused2 extra_argument
run env -u SIGNOFF_DIR bash "$MODEL" --FOR-LANE
refused2 argument_case
run env -u SIGNOFF_DIR bash "$MODEL" --for-lane
if [ "$RC" -ne 0 ] && [ -z "$OUT" ]; then ok lane_steps_outside_signoff
else fail lane_steps_outside_signoff "want a failure and no output; got exit $RC, stdout '$OUT'"; fi
case "$ERR" in *SIGNOFF_DIR*) ok lane_steps_names_what_is_missing ;; *) fail lane_steps_names_what_is_missing "stderr '$ERR'" ;; esac
