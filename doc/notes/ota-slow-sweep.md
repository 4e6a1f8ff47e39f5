# OTA bench: the slow sweep as a transient

**Seen.** The 100 ota runs of the sign-off run of commit 43a23da took 47.0 CPU minutes, 28 s a run with eight at once. In one run (ff_70C, draw 1) the two slow DC sweeps of the loop, 51 points each, took 60 of its 69 s: 82 dynamic and 22 true gmin steppings. Under the kit's HSPICE compatibility mode (ngbehavior=hsa, which signoff sets) a DC point of this loop took 270 to 700 Newton iterations against 9 without it; raising itl1 and itl2 to 500 halved the time and a 50 mV step another half, but the points still needed hundreds of iterations. The three 5-point sweeps at the test levels needed the same.

**Cause.** Not found; the loop's DC points converge slowly in the compatibility mode whatever the tolerances (reltol 1e-5 and vntol 1e-8 changed nothing).

**Fix.** benches/ota.sp keeps the DC sweeps only for the gain at the three levels (three points each, iteration limits at 500, the bias figures from the middle point instead of three more operating points) and makes the slow up and down sweep a transient: vshift ramps over the same range in 50 ms each way with cloop at 1 pF. A transient carries each branch from the last point as a DC sweep would. The loop lags the ramp through 1 GOhm and 1 pF, and read at equal out - fb the branches parted by about 2 uV at ff_70C and by 0.5 to 1.3 mV at ff, 1.62 V, 70 C, where the gain is low outside the window. Each point still lies on the OTA's DC curve where it meets the line out = inn + shift with the shift taken as out - inn, so raktia/ota.py reads both branches at equal out - inn: the parting is 2 to 6 uV at both, against the limit of 50 uV. tests/test_measure_ota.py holds a record with a 20 mV lag that reads no parting.

A stage 1 that latches oscillates in this loop during the sweep, which made the planted fault ota_latch take minutes a run. The deck leaves the slow sweep out when a test level reads a gain of the wrong sign (the figure is then 0 dB whatever the sweep shows), and stops the transient after 20,000 points (a healthy run takes about 1,000), so that a sweep cut short fails the run.

**Result.** Before vref moved, the same draws gave the same dc_gain_db to the last printed digit at tt and ss_0C as the DC sweeps of the run of 43a23da, and window edges within one 20 mV step of the window grid. A run takes about 4 s on an idle machine.
