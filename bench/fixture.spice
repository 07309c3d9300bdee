* ---------------------------------------------------------------------------
* fixture.spice    bench sources and output load of the regulator
* ---------------------------------------------------------------------------

* reference, 0.6 V behind 50 kOhm
* noisy=0 silences the source resistor, ac_magnitude=1 makes it a noise input
.subckt vref_source VREF VSS noisy=1 ac_magnitude=0
vsrc   src  VSS   dc 0.6 ac {ac_magnitude}
rsrc   src  VREF  50k noisy={noisy}
cpin   VREF VSS   2p
.ends vref_source

* bias current, 1 uA through a PMOS mirror
* The reference leg hangs on SUPPLY and the output device on SENSE, so a 0 V
* source between the two reads the output device without the reference leg.
.subckt ibias_source SUPPLY SENSE IBIAS VSS
iref   diode VSS 1u
xmref  diode diode SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L, high output resistance
xmout  IBIAS diode SENSE SENSE   sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the reference
cpin   IBIAS VSS 0.5p
.ends ibias_source

* enable, 10 ns edges behind 1 kOhm
* EN starts at start, moves to level after delay and returns after width.
.subckt en_driver EN VSS start=0 level=0 delay=0 width=1
vdrive drive VSS pulse({start} {level} {delay} 10n 10n {width} {delay+width+1})
rsrc   drive EN  1k
.ends en_driver

* output load, 100 pF MIM
.subckt output_cap VOUT VSS
xcap   VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
.ends output_cap

* trim pins held for DC benches, register in reset at code 16
.subckt trim_hold TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_LOAD RST_N VSS
rt0    TRIM0     VSS  1k
rt1    TRIM1     VSS  1k
rt2    TRIM2     VSS  1k
rt3    TRIM3     VSS  1k
rt4    TRIM4     VSS  1k
rload  TRIM_LOAD VSS  1k
rreset RST_N     VSS  1k
.ends trim_hold
