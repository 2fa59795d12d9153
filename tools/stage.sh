#!/bin/sh
# tools/stage.sh NAME COMMAND... -- run one stage of the make flow and print
# how long it took (issue 8: every stage's time is printed).
name=$1; shift
t0=$(date +%s)
echo "== stage $name"
"$@"
st=$?
echo "== stage $name: $(( $(date +%s) - t0 )) s"
exit $st
