#!/usr/bin/env python3
import resource
import subprocess
import sys

# The bench's own CPU and that of every simulator it waited for, for CI's run budget. With --log FILE
# the line also goes to FILE, for the test stages whose output nothing else keeps.
argv = sys.argv[1:]
log = None
if argv[:1] == ["--log"]:
    log, argv = argv[1], argv[2:]
done = subprocess.run(argv)
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
line = f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}"
print(line, flush=True)
if log:
    with open(log, "w") as stream:
        stream.write(line + "\n")
sys.exit(done.returncode)
