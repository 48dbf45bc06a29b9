CI budget
=========

CI must end within 60 minutes on a two-core machine. The budget is kept as
run counts times run times measured on this machine, and CI's log prints the
time of each step. This page holds what has been measured so far. The whole
budget, with characterisation and the routed block, comes with the routed
block of pcd_buf.

Chain bench
-----------

The chain bench runs by hand today (benches/chain_study.py), and goes into
CI as a signoff bench with pcd_buf's energy and levels step. Its runs were
timed on 2026-12-22 on the extracted pcd_buf, once with two workers pinned to
two cores (``taskset -c 0,1 python3 benches/chain_study.py --cell
build/extracted/pcd_buf.spice --workers 2``) and once with four workers on
the eight-core machine while a second study used four more. Both gave
identical levels.

=====================================  =====  ==============  ===============  =============
part                                   runs   time, 2 cores   per run, 1 core  time, 4 workers
=====================================  =====  ==============  ===============  =============
nine-cell chain, nominal               24     1 min 2 s       5.2 s            41 s
four-cell chain, 30 mismatch seeds     240    3 min 59 s      2.0 s            2 min 12 s
=====================================  =====  ==============  ===============  =============

The nominal runs are the six corners of doc/chain_study.rst at 1, 5, 50 and
200 MHz, and the mismatch runs are tt and ss at the same four frequencies.
The plan's reference form, nominal at one corner, adds four runs of the
nine-cell chain at schematic level, about 10 s on two cores. The chain bench
therefore needs about 5 minutes of the two-core budget for each pcd cell
that it carries. A run's time does not depend on the clock frequency,
because every run covers ten clock periods in steps of 1/400 of a period.

Schematic study
---------------

The width search and the comparison of the two stage forms run only by hand
and never in CI. On four workers the search took 8 min 22 s for 432 runs and
its screen 5 min 43 s for 288 runs (doc/chain_study.rst).

CI today
--------

========  ==========================================================  ==================
step      what it runs                                                time, 8 cores
========  ==========================================================  ==================
unit      99 unit tests, two of them ngspice runs of the chain bench  27 s
all       xschem netlist, Magic layout and LEF of pcd_buf             1 s
template  template check on the committed and the built LEF           1 s
signoff   ``signoff run signoff/vireo.toml``, with the fault          10 s
========  ==========================================================  ==================

These times are from ``make test`` after ``make clean``, on 2026-12-22. The
whole of ``.ci/run`` on a fresh clone with an empty HOME took 35 s, and 37 s
pinned to two cores (``taskset -c 0,1``), on the same day.
