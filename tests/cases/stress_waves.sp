synthetic node voltages for the stress control lines
* ==========================================================================
* stress_waves.sp   known peaks on a, b and xdut.mid
* ==========================================================================

* a peaks at 7 V at 1 us, b at 0.5 V at 2.5 us, xdut.mid at 1 V at 1 us
VA a 0 PWL(0 0 1u 7 2u 0 3u 0)
VB b 0 PWL(0 0 1u 0.2 2u 0 2.5u 0.5 3u 0)
VM xdut.mid 0 PWL(0 0 1u 1 3u 0)
VW xdut.well 0 0
VN xdut.nw 0 0
RA a 0 1k
RB b 0 1k
RM xdut.mid 0 1k
RW xdut.well 0 1k
RN xdut.nw 0 1k

.control
set num_threads=1
tran 10n 3u
source $STRESS_CONTROL
.endc
.end
