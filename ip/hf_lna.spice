* ------------------------------------------------------------------------------
* hf_lna.spice   Noise-cancelling LNA top level
* ------------------------------------------------------------------------------

.subckt hf_lna rfin rfout vdd vss

xmatch  rfin x y vbp vdd vss        hf_match
xcancel x y z vbb vdd vss           hf_cancel
xoutbuf z rfout vb4 vbn vdd vss     hf_outbuf
xbias   vbp vbb vb4 vbn vdd vss     hf_bias

* ------------------------------------------------------------------------------
* Wires between the blocks
* ------------------------------------------------------------------------------

* Each block is extracted with its own wiring, so only the runs between
* blocks are estimated here, from the floorplan: hf_match at (0, 0),
* hf_cancel abutting its right edge 25.5 um lower so that x lines up,
* hf_outbuf abutting hf_cancel with z lined up, and hf_bias mirrored above
* hf_outbuf with its ports facing hf_cancel. Metal2 1 um wide over field
* is taken at 0.093 fF/um (17.5 aF/um2 and 37.8 aF/um an edge).
Cwx     x vss       1f      $ across the abutment
Cwy     y vss       2f      $ 17 um jog on the shared edge
Cwz     z vss       1f      $ across the abutment
Cwout   rfout vss   10f     $ 100 um to the mixer switches
Cwbp    vbp vss     22f     $ 230 um to the top edge of hf_match
Cwbb    vbb vss     1f      $ 6 um to the top edge of hf_cancel
Cwb4    vb4 vss     7f      $ 77 um into hf_outbuf
Cwbn    vbn vss     11f     $ 122 um into hf_outbuf

.ends hf_lna
