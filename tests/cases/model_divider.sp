model test, resistor divider with a known ratio
* ---------------------------------------------------------------------------
* model_divider.sp    3 kOhm over 1 kOhm, FB at a quarter of VOUT
* ---------------------------------------------------------------------------

vvout   VOUT  0     1.2
rupper  VOUT  FB    3k
rlower  FB    0     1k

.control
set wr_vecnames
set wr_singlescale
dc vvout 1.195 1.205 5m
wrdata divider.dat v(FB) i(vvout)
.endc

.end
