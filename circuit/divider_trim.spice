* ---------------------------------------------------------------------------
* divider_trim.spice    2:1 feedback divider with a 5-bit trim ladder
* ---------------------------------------------------------------------------
.subckt divider_trim VOUT FB VSS
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31

* upper half, 13 units of 23.3 kOhm, as in the untrimmed divider
xru1  VOUT u1   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru2  u1   u2   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru3  u2   u3   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru4  u3   u4   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru5  u4   u5   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru6  u5   u6   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru7  u6   u7   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru8  u7   u8   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru9  u8   u9   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru10 u9   u10  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru11 u10  u11  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru12 u11  u12  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru13 u12  t0   VSS sky130_fd_pr__res_high_po w=1.41 l=100

* trim ladder, 32 units of 265 Ohm between the halves
* A step moves VOUT by its resistance over the 307 kOhm below code 16, about
* 1.03 mV. Units are 5.73 um wide so that the 59 Ohm head, which has no
* temperature coefficient in the kit's model, is under a quarter of a unit.
* l = 3.40 um gives 265.3 Ohm at tt, 27 C. The 262 Ohm of the plan left the
* short side 0.31 mV over its 15 mV at ff_rchigh (schematic, divider alone
* with VOUT held at 1.2 V), so the unit is 1.3 % longer.
* Tap k is selected by SEL k. Code 0 sits at the top, so codes below 16 raise
* the FB fraction and lower VOUT. The last unit joins tap 31 to the lower
* half with no tap of its own, which puts code 16 at the exact midpoint, with
* 16 steps down and 15 steps up.
xrt0  t0   t1   VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt1  t1   t2   VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt2  t2   t3   VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt3  t3   t4   VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt4  t4   t5   VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt5  t5   t6   VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt6  t6   t7   VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt7  t7   t8   VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt8  t8   t9   VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt9  t9   t10  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt10 t10  t11  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt11 t11  t12  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt12 t12  t13  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt13 t13  t14  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt14 t14  t15  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt15 t15  t16  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt16 t16  t17  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt17 t17  t18  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt18 t18  t19  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt19 t19  t20  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt20 t20  t21  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt21 t21  t22  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt22 t22  t23  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt23 t23  t24  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt24 t24  t25  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt25 t25  t26  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt26 t26  t27  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt27 t27  t28  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt28 t28  t29  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt29 t29  t30  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt30 t30  t31  VSS sky130_fd_pr__res_high_po w=5.73 l=3.40
xrt31 t31  lb   VSS sky130_fd_pr__res_high_po w=5.73 l=3.40

* lower half, the same units as the upper half
xrl1  lb   l1   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl2  l1   l2   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl3  l2   l3   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl4  l3   l4   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl5  l4   l5   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl6  l5   l6   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl7  l6   l7   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl8  l7   l8   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl9  l8   l9   VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl10 l9   l10  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl11 l10  l11  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl12 l11  l12  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl13 l12  VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=100

* tap switches to FB, gates at VIN level from the trim logic
* No DC current flows through the selected switch, because FB drives MOS gates
* only. W = 1 um at minimum length gives at most 5.9 kOhm at ss_cold, with
* 1.62 V on the gate and 0.6 V on the channel, under a tenth of the 150 kOhm
* at FB. The 31 off switches then move VOUT by at most 13 uV at ff_rchigh
* (schematic, divider alone, gmin 1e-15 so that only device leakage counts).
xsw0  t0   SEL0  FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1  t1   SEL1  FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2  t2   SEL2  FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3  t3   SEL3  FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4  t4   SEL4  FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw5  t5   SEL5  FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw6  t6   SEL6  FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw7  t7   SEL7  FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw8  t8   SEL8  FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw9  t9   SEL9  FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw10 t10  SEL10 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw11 t11  SEL11 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw12 t12  SEL12 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw13 t13  SEL13 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw14 t14  SEL14 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw15 t15  SEL15 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw16 t16  SEL16 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw17 t17  SEL17 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw18 t18  SEL18 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw19 t19  SEL19 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw20 t20  SEL20 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw21 t21  SEL21 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw22 t22  SEL22 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw23 t23  SEL23 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw24 t24  SEL24 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw25 t25  SEL25 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw26 t26  SEL26 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw27 t27  SEL27 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw28 t28  SEL28 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw29 t29  SEL29 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw30 t30  SEL30 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw31 t31  SEL31 FB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cancels the input pole of FB against the pair's gate capacitance
* top plate on FB, bottom plate on VOUT
xcf   FB VOUT sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* estimated wire load, the FB bus along the 32 switches
cwf   FB VSS 20f

.ends divider_trim
