* ------------------------------------------------------------------------------
* amp_top.spice   Macro top level for the netlist reader
* ------------------------------------------------------------------------------

.subckt hf_lna rfin rfout en vdd vss vss_in
xmatch  rfin x y vbp vdd vss_in         hf_match
xcancel x y z vbb vddb vdd vss_in       hf_cancel
xrail   vdd vddb vss_in                 hf_rail
xoutbuf z rfout vb4 vbn vdd vss         hf_outbuf
xbias   vbp vbb vb4 vbn en vdd vss      hf_bias
xdecap  vdd vss                         hf_decap
.ends hf_lna
