#!/bin/sh
# Recording ngspice wrapper
#
# Appends the run folder at the start and at the end of every run to $AMTAIL_RUN_LOG, then returns the
# real ngspice's exit code.
echo "start $PWD" >> "$AMTAIL_RUN_LOG"
"$AMTAIL_REAL_NGSPICE" "$@"
status=$?
echo "end $PWD" >> "$AMTAIL_RUN_LOG"
exit $status
