* sine through an RC, for the start-up bench's paused run
* The sine source puts no breakpoint where the run pauses.
v1 a 0 sin(0.6 0.6 1.37g)
r1 a b 1k
c1 b 0 0.2p
.tran 10p 40n
.end
