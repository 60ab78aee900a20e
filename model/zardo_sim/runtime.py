# ==============================================================================
# runtime.py : the last line of a bench run, its wall and CPU time
# ==============================================================================

import resource
import sys
import time


def report(started):
    """`run time: W s wall, C s CPU` on stderr, for this process with its
    threads and every child process that it waited for."""
    cpu = sum(usage.ru_utime + usage.ru_stime for usage in
              (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"run time: {time.time() - started:.0f} s wall, {cpu:.0f} s CPU", file=sys.stderr, flush=True)
