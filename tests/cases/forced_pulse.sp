* Forced gate pulse for the known-answer test of `waves.py step`.
* A PWL source drives node g through 1 kOhm into 1 pF (tau = 1 ns) with
* 10 ns linear edges, so the gate has real RC-rounded edges, not steps.
* The supply step is at tstep = 40 us; the first pulse starts 2 us after it
* and lasts 3 us (edge start to edge start), the optional re-fire starts
* 12 us after it and lasts 1 us. Each run ends 35 us after the step.
* Three runs, tables written to the working directory as `time gate`:
*   flat.dat   first pulse 0.05 V, no re-fire   (never crosses 0.1 V)
*   pulse.dat  first pulse 1 V, no re-fire      (release 2 + 3 us + edge)
*   refire.dat first pulse 1 V, re-fire 1 V     (release 12 + 1 us + edge)

.param tstep=40u tr=10n
.param t1={tstep+2u} w1=3u v1=0.05
.param t2={tstep+12u} w2=1u v2=0

Vs s 0 pwl(0 0
+ {t1} 0 {t1+tr} {v1} {t1+w1} {v1} {t1+w1+tr} 0
+ {t2} 0 {t2+tr} {v2} {t2+w2} {v2} {t2+w2+tr} 0)
Rs s g 1k   $ source resistance: with Cg, tau = 1 ns, well under the edges
Cg g 0 1p   $ gate load

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* tmax 2 ns: edges and the 1 ns RC tail are sampled finely enough for
* linear interpolation of the 0.1 V crossing to within a fraction of 1 ns
tran 2n 75u 0 2n
let gate = v(g)
wrdata flat.dat gate

alterparam v1=1
reset
tran 2n 75u 0 2n
let gate = v(g)
wrdata pulse.dat gate

alterparam v2=1
reset
tran 2n 75u 0 2n
let gate = v(g)
wrdata refire.dat gate
quit
.endc
.end
