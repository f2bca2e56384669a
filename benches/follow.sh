#!/usr/bin/env bash
# Bench run with its progress
# signoff sim prints only when the bench ends, so the bench's own log is followed meanwhile.
set -u
bench=$1
corner=$2
log=build/signoff/boctide.sim.$bench/spec/$bench/$corner/command.log

rm -f "$log"
signoff sim signoff/boctide.toml "$bench" --corner "$corner" >"build/$bench.$corner.sim.txt" 2>&1 &
pid=$!
tail -n +1 --pid=$pid -F "$log" 2>/dev/null &
wait $pid
status=$?
sleep 1
cat "build/$bench.$corner.sim.txt"
exit $status
