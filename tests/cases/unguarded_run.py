# Runs a job at module level, with no main guard; run as `python unguarded_run.py ROOT`.
import sys

from edgeaccess.runs import Job, Point, run_jobs

deck = "* RC step\nv1 in 0 pulse(0 1 0 1f 1f 1 2)\nr1 in out 1k\nc1 out 0 1p\n.end\n"
run_jobs([Job(deck, [Point(["tran 1p 3n"], ["v(out)"])])], cores=1, root=sys.argv[1])
print("finished")
