# ==============================================================================
# bench_output.py : figure lines and side-by-side runs of the benches
# ==============================================================================
"""Figure and progress lines of the benches, and jobs run side by side.

A job that runs in a thread beside others may hold its lines with
hold_lines until the bench prints them in order with print_lines.
"""

import math
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

WORKERS = 4                           # threads side by side, one ngspice run each

# Lines held by the thread that runs beside others
_held = threading.local()


def emit(text, stream):
    lines = getattr(_held, "lines", None)
    if lines is None:
        print(text, file=stream, flush=True)
    else:
        lines.append((stream, text))


def hold_lines(function, *args):
    """(result, lines) of function(*args), with every line that it reports held back."""
    _held.lines = []
    try:
        return function(*args), _held.lines
    finally:
        del _held.lines


def print_lines(lines):
    for stream, text in lines:
        print(text, file=stream, flush=True)


def progress(message):
    emit(f"progress: {time.strftime('%H:%M:%S')} {message}", sys.stderr)


def report(name, value, digits=6):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    emit(f"{name} = {value + 0.0:.{digits}g}", sys.stdout)


def side_by_side(jobs):
    """{name: result} of independent jobs, {name: (function, *args)}, each in
    a thread of its own. A job that raises is raised here once every job has
    ended. The jobs print nothing to stdout."""
    with ThreadPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
    return {name: future.result() for name, future in futures.items()}
