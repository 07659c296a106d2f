"""Run `lode-sizer size` and send it SIGINT at one moment of its write phase.

The first argument names the moment: "writing" interrupts the first fsync of a file
written beside its target, "renaming" the first rename of one into place. The
remaining arguments go to the command. The interrupt is sent to the process itself,
as a terminal's Ctrl-C would be.
"""
import os
import signal
import sys

from lode_sizer import files
from lode_sizer.cli import main

moment = sys.argv[1]
patched = {"writing": "fsync", "renaming": "replace"}[moment]
original = getattr(os, patched)
sent = []


def interrupting(*arguments):
    if not sent:
        sent.append(patched)
        os.kill(os.getpid(), signal.SIGINT)
    return original(*arguments)


setattr(files.os, patched, interrupting)
sys.exit(main(sys.argv[2:]))
