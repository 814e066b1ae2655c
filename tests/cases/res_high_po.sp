lone res_high_po noise
* ------------------------------------------------------------------------------
* res_high_po.sp   Thermal noise of one high-sheet poly resistor
* ------------------------------------------------------------------------------

* pdk_models.spice is written beside the deck and includes the model files
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include pdk_models.spice
.temp 27

ibias 0 top dc 10u ac 1
xr    top 0 0 sky130_fd_pr__res_high_po w=0.69 l=4

.control
op
noise v(top) ibias dec 1 1k 10k
write res_high_po.raw op1.all noise1.all
.endc

.end
