"""The closing CPU line of a bench, which scripts/cpu_table.py reads"""

import resource


def closing_line(seconds, runs, tool):
    """The bench's last line: its tool runs' CPU time, and that of the process and of all its children."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return (f"CPU: {seconds / 60:.2f} min in {runs} {tool} runs; {(own.ru_utime + own.ru_stime) / 60:.2f} min in "
            f"the bench's own Python and {(children.ru_utime + children.ru_stime) / 60:.2f} min in all its children")
