nevis-rail bias block and EN buffer
* ---------------------------------------------------------------------------
* bias.sp    bias block wake, settle and power-down
* ---------------------------------------------------------------------------

.include fixture.spice

* supplies
* vmeas feeds only the VIN pins of the two cells under test.
vin    vin   0     {vdd}
vmeas  vin   vcell 0

* sources, EN low 2 us, high 5 us, low again
xsrc   vin   vin   ibias 0 ibias_source
xdrv   en    0     en_driver start=0 level={vdd} delay=2u width=5u

* cells under test
* VIN_OK is tied high; the undervoltage detector has its own bench.
xen    vcell 0 en vcell enf enbf end enbd en_buffer
xbias  vcell 0 ibias enf enbd end pbias nbias ncas bias

* enable loads, the gates of the other cells' switches
cenf   enf   0     5f
cend   end   0     20f
cenbd  enbd  0     20f

* PBIAS load, stage 1 tail of 8 units
xt1    tail  pbias vin   vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2    tail  pbias vin   vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3    tail  pbias vin   vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4    tail  pbias vin   vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5    tail  pbias vin   vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6    tail  pbias vin   vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7    tail  pbias vin   vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt8    tail  pbias vin   vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtail  tail  0     1.2

* NBIAS load, 4 units
xs1    sink  nbias 0     0   sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2    sink  nbias 0     0   sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3    sink  nbias 0     0   sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4    sink  nbias 0     0   sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsink  sink  0     0.6

* NCAS load, cascoded mirror with its diode side fed 4 uA by a kit mirror
iref4  ref4  0     4u
xmr4   ref4  ref4  vin   vin sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo4   d1    ref4  vin   vin sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1    d1    ncas  s1    0   sky130_fd_pr__nfet_01v8 w=4 l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1    s1    d1    0     0   sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2    n1    ncas  s2    0   sky130_fd_pr__nfet_01v8 w=4 l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2    s2    d1    0     0   sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
vn1    n1    0     0.8

.save v(vin) v(en) v(end) v(nbias) v(pbias) v(s1) i(vmeas) i(vtail) i(vsink)

.control
tran 1n 8u

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* Each result starts outside its possible range, so a meas that fails leaves
* a value that the check below rejects.
let half = 0.5*v(vin)[0]
let t_en = -1
let t_end = -1
let tail = -1
let sink = 1
let bottom = -1
let nbias_peak = -1
let ioff = -1
let ion = -1
let pleg = -1
meas tran t_en   when v(en)=$&half  rise=1 > /dev/null
meas tran t_end  when v(end)=$&half rise=1 > /dev/null
meas tran tail   avg i(vtail)       from=6u   to=6.9u > /dev/null
meas tran sink   avg i(vsink)       from=6u   to=6.9u > /dev/null
meas tran bottom avg v(s1)          from=6u   to=6.9u > /dev/null
meas tran pleg   avg v(pbias)       from=6u   to=6.9u > /dev/null
meas tran nbias_peak max v(nbias)   from=2u   to=6.99u > /dev/null
meas tran ioff   avg i(vmeas)       from=1u   to=1.99u > /dev/null
meas tran ion    avg i(vmeas)       from=6u   to=6.9u > /dev/null

let ok = 1
if t_en < 0
  let ok = 0
end
if t_end < t_en
  let ok = 0
end
if tail < 0
  let ok = 0
end
if sink > 0
  let ok = 0
end
if bottom < 0
  let ok = 0
end
if pleg < 0
  let ok = 0
end
if nbias_peak < 0
  let ok = 0
end
if ion < 0
  let ok = 0
end
if ioff < -0.5
  let ok = 0
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
if ok = 1
  let en_delay_ns  = 1e9*(t_end - t_en)
  let tail_ua      = 1e6*tail
  let sink_ua      = -1e6*sink
  let bottom_vds_v = bottom
  let nbias_peak_v = nbias_peak
  let ivin_off_ua  = 1e6*ioff
  let ivin_on_ua   = 1e6*ion
  let pleg_vds_v   = pleg
  echo "en_delay_ns = $&en_delay_ns"
  echo "tail_ua = $&tail_ua"
  echo "sink_ua = $&sink_ua"
  echo "bottom_vds_v = $&bottom_vds_v"
  echo "nbias_peak_v = $&nbias_peak_v"
  echo "ivin_off_ua = $&ivin_off_ua"
  echo "ivin_on_ua = $&ivin_on_ua"
  echo "pleg_vds_v = $&pleg_vds_v"
else
  echo "error: a measurement failed"
  quit 1
end
.endc

.end
