"""CPU time of a command bench, printed last as "cpu_s = N" for the CI time table."""

import resource


def seconds():
    """User and system seconds of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def line():
    return f"cpu_s = {seconds():.1f}"
