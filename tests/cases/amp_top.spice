* ------------------------------------------------------------------------------
* amp_top.spice   Four-block amplifier top for the netlist reader
* ------------------------------------------------------------------------------

.subckt hf_lna rfin rfout vdd vss
xmatch  rfin x y vbp vdd vss        hf_match
xcancel x y z vbb vdd vss           hf_cancel
xoutbuf z rfout vb4 vbn vdd vss     hf_outbuf
xbias   vbp vbb vb4 vbn vdd vss     hf_bias
Cwx     x vss   1f
Cwout   rfout vss 10f
.ends hf_lna
