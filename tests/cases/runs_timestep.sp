* the exponential source runs away after the step at 1 ns, so only the longer transient stops
V1 in 0 pwl(0 0 1n 0 1.0001n 5)
B1 a 0 I = 1e3*exp(40*v(a)) - 1e3*v(in)
C1 a 0 1f
R1 in a 1

.control
echo TM start point 0 0 rise
tran 1p 0.5n
echo TM stop
echo TM start point 0 0 fall
tran 1p 3n
echo TM stop
echo TM start point 0 1 rise
tran 1p 0.5n
echo TM stop
.endc
.end
