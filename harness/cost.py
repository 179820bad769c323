"""A bench's own wall and CPU time, printed as figures when it ends."""

import resource
import time
from contextlib import contextmanager


def cpu_seconds():
    """User plus system time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextmanager
def measured():
    """Print bench_wall_min and bench_cpu_min when the block ends, failed or not."""
    start = time.monotonic()
    try:
        yield
    finally:
        print(f"bench_wall_min = {(time.monotonic() - start) / 60:.4g}", flush=True)
        print(f"bench_cpu_min = {cpu_seconds() / 60:.4g}", flush=True)
