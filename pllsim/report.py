# ============================================================================
# report.py  how the command benches print their figures and end
# ============================================================================
"""Figures go to stdout as 'name = value' lines, the form that signoff reads;
notes as 'note: text' lines. A bench that fails for any reason ends with a
non-zero status and one line on stderr."""
import resource
import sys


def say(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


def cpu_minutes():
    """CPU time (min) of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def run(main, bench):
    """Run a bench's main; any exception ends it with status 1."""
    try:
        main()
    except Exception as error:  # every failure must end the bench with a non-zero status
        print(f"{bench} bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
