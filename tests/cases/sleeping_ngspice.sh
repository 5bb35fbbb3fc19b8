#!/bin/sh
# Sleeping ngspice stand-in
#
# Answers the version query, then writes its process ID to $AMTAIL_CHILD_PID and sleeps in place of a run.
if [ "$1" = "-v" ]; then
    echo "ngspice-45"
    exit 0
fi
echo $$ > "$AMTAIL_CHILD_PID"
exec sleep 60
