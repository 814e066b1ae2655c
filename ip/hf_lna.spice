* ------------------------------------------------------------------------------
* hf_lna.spice   Noise-cancelling LNA macro
* ------------------------------------------------------------------------------

* vss_in is the input stage's own return, bonded apart from vss: the source's
* ground, the lower ESD diode, Cin's tap ring, M1, M2 and the bleed's rail
* capacitor reach the board through it. The decoupling, the output stage and
* the bias return on vss, so their supply current puts no ground bounce on the
* input's reference.
.subckt hf_lna rfin rfout en vdd vss vss_in

xmatch  rfin x y vbp vdd vss_in         hf_match
xcancel x y z vbb vddb vdd vss_in       hf_cancel
xrail   vdd vddb vss_in                 hf_rail
xoutbuf z rfout vb4 vbn vdd vss         hf_outbuf
xbias   vbp vbb vb4 vbn en vdd vss      hf_bias
xdecap  vdd vss                         hf_decap

.ends hf_lna
