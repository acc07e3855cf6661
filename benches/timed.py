#!/usr/bin/env python3
import resource
import subprocess
import sys

# The bench's own CPU and that of every simulator it waited for, for CI's run budget.
done = subprocess.run(sys.argv[1:])
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}", flush=True)
sys.exit(done.returncode)
