* ------------------------------------------------------------------------------
* extracted_core.spice   Flat netlist with extraction-style device names
* ------------------------------------------------------------------------------

.SUBCKT hf_core vin vout vdd vss
* matching device, split over two lines
X0 vout_m1 vin vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=0.15
X1 vout_m1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 ; current-source load
+ w = 2 l = 0.5
X2 vin vout_m1 vss sky130_fd_pr__res_high_po w=0.69 l=4

* cancelling pair
X3 VOUT X_N1 VSS VSS
+ sky130_fd_pr__nfet_01v8
+ w=4 l=0.15
X4 vout_m1 vin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
m5 vdd vout_m1 x_n1 vss nfet_lv w=1u l=0.15u
C0 vin vss 1.2f
.ENDS

.subckt hf_other a b
X0 vout_m1 vin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
