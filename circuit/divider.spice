* ---------------------------------------------------------------------------
* divider.spice    2:1 feedback divider of matched res_high_po units
* ---------------------------------------------------------------------------
.subckt divider VOUT FB VSS

* upper half, 13 units of 23.3 kOhm
xru1  VOUT u1  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru2  u1   u2  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru3  u2   u3  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru4  u3   u4  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru5  u4   u5  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru6  u5   u6  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru7  u6   u7  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru8  u7   u8  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru9  u8   u9  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru10 u9   u10 VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru11 u10  u11 VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru12 u11  u12 VSS sky130_fd_pr__res_high_po w=1.41 l=100
xru13 u12  FB  VSS sky130_fd_pr__res_high_po w=1.41 l=100

* lower half, the same units
xrl1  FB   l1  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl2  l1   l2  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl3  l2   l3  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl4  l3   l4  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl5  l4   l5  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl6  l5   l6  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl7  l6   l7  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl8  l7   l8  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl9  l8   l9  VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl10 l9   l10 VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl11 l10  l11 VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl12 l11  l12 VSS sky130_fd_pr__res_high_po w=1.41 l=100
xrl13 l12  VSS VSS sky130_fd_pr__res_high_po w=1.41 l=100

* cancels the input pole of FB against the pair's gate capacitance
* top plate on FB, bottom plate on VOUT
xcf   FB VOUT sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* estimated wire load
cwf   FB VSS 10f

.ends divider
