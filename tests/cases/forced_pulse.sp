* Forced gate pulse: known answers for the release measure of benches/step.sp (the same lines
* stand in latchon.sp and pupfire.sp). A PWL source drives node g through 1 kOhm into 1 pF
* (tau = 1 ns) with 10 ns linear edges, so the gate has real RC-rounded edges, not steps.
* The supply step is at 40 us; the first pulse starts 2 us after it and lasts 3 us (edge start to
* edge start), the re-fire starts 12 us after it and lasts w2. The run ends 35 us after the step.
* tests/test_release_measure.py sets v1, v2 and w2 and puts the bench's measure lines in place of
* the RELEASE MEASURE line.

.param tstep=40u tr=10n
.param t1={tstep+2u} w1=3u v1=0.05
.param t2={tstep+12u} w2=1u v2=0

Vs s 0 pwl(0 0
+ {t1} 0 {t1+tr} {v1} {t1+w1} {v1} {t1+w1+tr} 0
+ {t2} 0 {t2+tr} {v2} {t2+w2} {v2} {t2+w2+tr} 0)
Rs s g 1k   $ source resistance: with Cg, tau = 1 ns, well under the edges
Cg g 0 1p   $ gate load

.control
* tmax 2 ns: the edges and the 1 ns RC tail are sampled finely enough for the 0.1 V crossing
tran 2n 75u 0 2n
* RELEASE MEASURE
quit
.endc
.end
