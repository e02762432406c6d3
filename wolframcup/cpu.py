import resource


def cpu_seconds():
    """user and system time of this process and of its finished children"""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def cpu_line():
    """the line that every bench ends with, which doc/cputime.py reads and signoff does not judge"""
    return f"cpu time of this run: {cpu_seconds():.2f} s"
