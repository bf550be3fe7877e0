# ngspice errors were missed by the trim back end

## Symptom

A deck with a missing include failed, and the bench stopped only because ngspice exited non-zero.
Its message said "ngspice exited with an error" and quoted none of the log lines, although the log
held `Error: Could not find include file`.

## Cause

The log scan used `\b` for a word boundary. In Tcl regular expressions `\b` is a backspace, so the
pattern `^\s*error\b` could never match. A run that logs an error yet exits with status 0 would have
been accepted.

## Fix

The pattern now uses `\y`, the Tcl word boundary (`\m` and `\M` mark the start and end of a word).
The bench quotes the matching log lines in its message, and any of them fails the run whatever the
exit status.
