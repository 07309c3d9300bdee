model test, a sweep of a source that does not exist
* ---------------------------------------------------------------------------
* model_broken.sp    ngspice must report an error
* ---------------------------------------------------------------------------

vvout   VOUT  0     1.2
rupper  VOUT  FB    3k
rlower  FB    0     1k

.control
set wr_vecnames
set wr_singlescale
dc vmissing 0 1 0.1
wrdata divider.dat v(FB)
.endc

.end
