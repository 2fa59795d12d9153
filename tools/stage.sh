#!/bin/sh
# tools/stage.sh NAME COMMAND... -- run one stage of the make flow and print
# how long it took.
name=$1; shift
t0=$(date +%s)
echo "== stage $name"
"$@"
st=$?
echo "== stage $name: $(( $(date +%s) - t0 )) s"
exit $st
