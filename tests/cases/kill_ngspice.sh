# ----------------------------------------------------------------------------
# kill_ngspice.sh  ends the calling ngspice with SIGKILL
# ----------------------------------------------------------------------------
# Run from an ngspice 'shell' line. It stands in for the kernel's
# out-of-memory killer, which ends a run the same way.
process=$$
while [ "$process" != 1 ] && [ -n "$process" ]; do
    process=$(ps -o ppid= -p "$process" | tr -d ' ')
    if [ "$(ps -o comm= -p "$process")" = ngspice ]; then
        kill -9 "$process"
        exit 0
    fi
done
exit 1
