import resource


def cpu_seconds():
    """User plus system CPU of this process and of every child it has waited for (ngspice, the logic simulator)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def report(name="cpu_seconds"):
    print(f"{name} = {cpu_seconds():.1f}")
