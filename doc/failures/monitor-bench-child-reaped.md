# monitor bench: children reaped behind the bench's back

The monitor bench starts its ngspice runs with subprocess.Popen and collects them with os.wait4, keeping only their process ids. With three runs at once and runs of a few seconds, two split runs stopped with "[Errno 3] No such process" and "[Errno 10] No child processes" and no figure.

Cause: a Popen object that is collected while its process runs is put on subprocess's list of children to reap, and the next Popen reaps it, so os.wait4 never returns it and the bench then waited for or signalled a process that was gone. The full bench's runs of eight minutes had not met it.

Fix: both modes keep each Popen with its job until os.wait4 returns it, and mark it collected.
