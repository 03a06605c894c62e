Design notes
============

Each note records a failure met while designing, its cause and the change that fixed it. CPU times are those of the runs named, on one thread of this machine.

Loop, behavioural
-----------------

bench/loop_behavioural.sp closes the loop on ideal elements (phase-integrating oscillator at 80 MHz/V, divider by 30, tri-state PFD with an 80 ps reset, ideal differential pump of 100 µA) around the filter values of the plan. Started 30.5 ps late from the lock point, its phase error falls to 1.45 ps over the last ten reference cycles of an 800 ns run, with a start frequency error of 0.004 MHz (make behavioural, model/lock.py). It took 8 s.

The first behavioural run could not be measured: wrdata prints nine significant digits, so near 477 ns two samples 2 fs apart were written with the same time and the crossing search refused the time axis. The benches now set numdgt to 15 and wr_singlescale before every wrdata.
