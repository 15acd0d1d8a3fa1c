* node b floats at DC, so only the transient that starts from an operating point warns
V1 in 0 pwl(0 0 1n 0 1.1n 1)
R1 in a 1k
C1 a b 1f
C2 b 0 1f

.control
echo TM start point 0 0 rise
tran 1p 3n uic
echo TM stop
echo TM start point 0 1 rise
tran 1p 3n
echo TM stop
.endc
.end
