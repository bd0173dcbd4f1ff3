#!/bin/bash
# One stage of `make test`: run the command, keep its output (terminal and build/ci/<name>.out),
# and append "<name> <exit status> <wall s> <cpu s>" to build/ci/stages.txt for the test runner,
# which counts each stage as a test and prints the time table.  Exits 0: the runner judges.
#   flow/ci_stage.sh NAME COMMAND ...
name=$1; shift
ci=build/ci
mkdir -p $ci
t0=$(date +%s)
"$@" 2>&1 | tee $ci/$name.out
rc=${PIPESTATUS[0]}
t1=$(date +%s)
# CPU of the finished children (user + sys) from bash's `times`, second line
times > $ci/.times   # a builtin in this shell (in a pipe it would see a subshell's children)
cpu=$(sed -n 2p $ci/.times | awk '{ s = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); s += a[1] * 60 + a[2] } printf "%.0f", s }')
echo "$name $rc $((t1 - t0)) $cpu" >> $ci/stages.txt
exit 0
