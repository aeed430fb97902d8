# Script entry

import atexit
import os
import signal
import sys


def quiet_interrupt(module_name, name):
    """Stop a script on Ctrl-C with the one line "NAME: interrupted" rather than a traceback.

    Only a script run as __main__ takes it, so a module imported by a test or another script keeps
    Python's own KeyboardInterrupt, and a script started with SIGINT ignored (in the background,
    under nohup) keeps ignoring it. A script calls it before its slow imports."""
    if module_name != "__main__" or signal.getsignal(signal.SIGINT) is signal.SIG_IGN:
        return

    def stop(signum, frame):
        # a second Ctrl-C while files are cleaned up stays quiet too
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        print(f"{name}: interrupted", file=sys.stderr)
        atexit.register(die_of_interrupt)
        raise SystemExit(130)

    signal.signal(signal.SIGINT, stop)


def die_of_interrupt():
    """End by SIGINT once clean-up is done, so that make and the shell see an interrupt, not an error."""
    sys.stdout.flush()
    sys.stderr.flush()
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    os.kill(os.getpid(), signal.SIGINT)
