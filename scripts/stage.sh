#!/usr/bin/env bash
# ==============================================================================
# stage.sh  runs one build stage and prints its CPU seconds
# ==============================================================================

# usage: scripts/stage.sh NAME COMMAND...
# CPU seconds are user plus system time of the command and its children, so
# the figure holds on a machine with any number of cores.
set -u
name=$1
shift
log=build/cpu_seconds.txt
mkdir -p build

TIMEFORMAT='%U %S'
{ time "$@" 1>&3 2>&4; } 3>&1 4>&2 2> build/.stage_time
status=$?
read -r user system < build/.stage_time
seconds=$(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.1f", u + s }')
printf 'cpu: %-12s %8s s\n' "$name" "$seconds"
printf '%-12s %8s\n' "$name" "$seconds" >> "$log"
exit $status
