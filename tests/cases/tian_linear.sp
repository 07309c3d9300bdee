tian_linear two-pole loop for the Tian post-processor
* ---------------------------------------------------------------------------
* tian_linear.sp    two-pole linear loop broken like bench/loop.sp
* ---------------------------------------------------------------------------

* 60 dB with poles at 1 kHz and 1 MHz; driver and load of 20 kOhm each make
* a single injection read T wrong by about a factor of 2
.param gm1 = 1e-3  r1 = 1e6    c1 = 159.154943e-12
.param gm2 = 1e-4  r2 = 2e4    c2 = 5.9154943e-12
.param rl  = 2e4   cl = 10e-12

* first pole, non-inverting
g1     0       n1   gate  0  {gm1}
rn1    n1      0    {r1}
cn1    n1      0    {c1}

* second pole, inverting, with a driver impedance of its own
g2     gatedrv 0    n1    0  {gm2}
rdrv   gatedrv 0    {r2}
cdrv   gatedrv 0    {c2}

* probe, as in bench/loop.sp
vprobe gatedrv gate dc 0 ac 1
iprobe 0       gatedrv dc 0 ac 0

* load side of the break
rload  gate    0    {rl}
cload  gate    0    {cl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gatedrv) i(vprobe)
ac dec 40 1 1g
wrdata tian_voltage.dat v(gatedrv) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
wrdata tian_current.dat v(gatedrv) i(vprobe)
.endc
.end
