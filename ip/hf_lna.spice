* ------------------------------------------------------------------------------
* hf_lna.spice   Noise-cancelling LNA top level
* ------------------------------------------------------------------------------

.subckt hf_lna rfin rfout vdd vss

xmatch  rfin x y vbp vdd vss        hf_match
xcancel x y z vbb vdd vss           hf_cancel
xoutbuf z rfout vb4 vbn vdd vss     hf_outbuf
xbias   vbp vbb vb4 vbn vdd vss     hf_bias

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* x and y run from M1 to the M2 and M3 centroid, z to the follower
Cwx     x vss       20f
Cwy     y vss       20f
Cwz     z vss       30f
Cwout   rfout vss   30f
Cwbp    vbp vss     10f
Cwbb    vbb vss     10f
Cwb4    vb4 vss     10f
Cwbn    vbn vss     10f

.ends hf_lna
