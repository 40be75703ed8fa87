two-pole return ratio for the loop measurement test
* ---------------------------------------------------------------------------
* measure_two_pole_loop.sp   T0 = 1000, poles at 100 Hz and 100 kHz
* ---------------------------------------------------------------------------
* Run from tests/cases with ngspice -b to rewrite measure_two_pole_loop.txt.
* The sources are ideal on purpose, since this deck models no circuit.
.param f1=100 f2=100k twopi=6.283185307179586

vin  in  0   dc 0 ac 1
egain a   0   in 0 1000
r1   a   b   1k
c1   b   0   {1/(twopi*1k*f1)}
ebuf c   0   b 0 1
r2   c   out 1k
c2   out 0   {1/(twopi*1k*f2)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 100meg
let tre = real(v(out))
let tim = imag(v(out))
wrdata measure_two_pole_loop.txt tre tim
.endc
.end
