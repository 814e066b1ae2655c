haulfront layout
################

1 Floorplan
===========

Each leaf block is drawn by its own Magic Tcl script in layout/, which places
the kit's device generators and paints every wire by coordinates. ``make
layout`` runs the four scripts and writes build/gds/BLOCK.gds. No GDS is
committed. The top level is not drawn, so the blocks are placed only on paper,
as in the table below, and ip/hf_lna.spice holds an estimated load for each
wire between them. Coordinates are the lower left corner of each block, in um.

==========  ===============  ==========================================
Block       Origin           Placement
==========  ===============  ==========================================
hf_match    (0, 0)           rfin on the left edge, M1 at the right edge
hf_cancel   (190.0, -25.5)   abuts hf_match, x on the same height
hf_outbuf   (286.0, -37.2)   abuts hf_cancel, z on the same height
hf_bias     (286.0, 16.8)    mirrored, above hf_outbuf, ports to the left
==========  ===============  ==========================================

x and z cross the abutments directly. y jogs 17 um along the shared edge. The
bias lines run 6 um (vbb), 77 um (vb4), 122 um (vbn) and 230 um (vbp). Each of
these carries a large RC filter at its device, so its wire only adds a little
filtered capacitance.

2 Blocks
========

The size of each block is printed by its script, and the area is signoff's
(``CELL.area_um2``). The table below gives both as drawn with this document.

==========  ==============  ===========  ===============================
Block       Width x height  Area         Deep n-well pocket
            um              um2
==========  ==============  ===========  ===============================
hf_match    190.0 x 130.2   24,738       none
hf_cancel   96.0 x 72.6     6,970        M3, p-well tapped to z
hf_outbuf   91.9 x 54.0     4,960        M4, p-well tapped to rfout
hf_bias     189.5 x 55.9    10,586       XM12, p-well tapped to level
==========  ==============  ===========  ===============================

Every pocket is a dnwell region with an n-well ring on its edge, tied to vdd.
The isolated p-well inside is tapped by the device's guard ring to the
device's source, which is its body in the schematic. A pocket left out puts
the body on the substrate (vss), which LVS refuses. The planted fault
m3_pocket_left_out of signoff/hf_cancel.toml removes M3's pocket and is caught
by LVS.

hf_match is set by Cin, a 4 x 4 array of 30 um MIM units on the left. M1 is a
strip of 22 fingers with a dummy at each end, at the right edge, under Mp and
its gate filter. Rf lies beside M1 so that x and y stay short. hf_outbuf holds
M4 in its pocket, M5 below it and the two gate filters. hf_bias places its
devices in two rows on either side of a channel of metal4 buses, one bus a net,
and holds most of its area in dummy fingers (section 5).

3 Cancelling pair
=================

M2's 74 unit fingers are drawn as two strips of 39 fingers, 37 active fingers
with a dummy at each end, one strip above and one below M3's pocket. M3's seven
fingers sit in the pocket at the centre. x reaches the gate straps of both
strips from a metal3 trunk at the left edge, and z runs as a metal3 bus above
the pocket and joins both strips. The script takes both centroids from the
drawn finger positions and prints them. They coincide, as given below in the
block's own coordinates.

========  ===========  ===========
Device    x, um        y, um
========  ===========  ===========
M2        15.600       18.000
M3        15.600       18.000
========  ===========  ===========

The left dummy of each strip has gate, drain and source on vss. The right
dummy has both diffusions on z and so its gate is tied to z, because signoff's
LVS drops a dummy only when all three pins share one net.

4 Gates and diffusions
======================

Every finger of a wide device is contacted at both ends. Below a gate length
of 0.26 um the kit's generator contacts each finger at one end only, at
alternate ends, when a device has more than one finger. M1, M2 and M3 therefore
carry a poly strap along each end of the strip with a contact on every open
finger end, at the generator's 0.48 um pitch. M4 and its replica XM12 are
generated with the interleave turned off, which widens the pitch to 0.54 um.
The gate resistance that follows, and its term in the noise figure, are in
doc/noise_budget.rst, section 7.

M1 and M2 are strips of the same 6 um fingers at the same 0.48 um pitch, each
with a dummy at each end. Every other mirror is matched through its
diffusion-length stress, the mean over its fingers of 1/(sa + L/2) +
1/(sb + L/2). A reference of a few fingers is placed in the middle of a strip of
shorted dummies at its mirror's pitch, with as many dummies as bring its mean
to that of the mirror's strip. The table below lists the dummies on each side.

==========  ===========  ======================  ==========
Device      Mirror of    Dummies a side          Pitch, um
==========  ===========  ======================  ==========
XM12        M4           7                       0.54
XM10        M5           8                       0.79
XM6         Mp           8                       0.79
XM8         bleed        8                       0.79
XM1         XM2          4 (XM2 2)               1.29
XM13        XM3          4 (XM3 and XM4 3)       1.29
XM9, XM11   XM4          1                       1.29
XS1         XM3          5                       1.29
XM14        XM5, XM7     row of 8, as each row   4.29
==========  ===========  ======================  ==========

A dummy has its gate and both diffusions on one net, which is how signoff's
LVS recognises and drops it.

5 Diffusion-length stress
=========================

The kit's cards model diffusion-length stress only when sa, sb and sd are
given, and neither the schematic nor Magic's extraction gives them. Each
layout script therefore prints them for every transistor as drawn, and ``make
stress`` (scripts/stress.tcl) runs the whole amplifier's operating point at tt
twice, on the schematic as it is and with those lengths, with the kit's
models. The runs below were made on the drawn blocks as committed at each
step.

The first drawing placed each reference of hf_bias as a short strip, with
one dummy a side on XM10 and XM12. The second put the four references in
dummy strips matched to their mirrors. The third matched every mirror inside
hf_bias as well. The change of each current, stressed against plain, is given
in the table below.

========  ==================  ===========  ===========  ===========
Current   Device              First        Second       Third
========  ==================  ===========  ===========  ===========
i1        M1                  -7.9%        +30.5%       +2.0%
i2        M2                  -4.9%        +29.3%       +3.8%
i3        M3                  -9.6%        +29.1%       +4.6%
ib        bleed               +6.0%        +29.8%       +2.0%
i4        M4                  +11.7%       +4.7%        +0.2%
i5        M5                  +13.0%       +5.1%        +0.3%
i2/i1     M2 over M1          +3.3%        -0.9%        +1.7%
========  ==================  ===========  ===========  ===========

The second drawing matched the reference mirrors, but the bias core moved by
14% and the sinks XM5 and XM7 by 31%, because a threshold difference between
XM1 and XM2 appears across Rb. In the third the core moved by -0.1%, the sink
mirror XM13 by +0.4%, XM9 by +0.4%, XM11 by -0.7% and the vbp sink XM5 by
+2.2%, and every current of the amplifier stays within 5% of the schematic's.
Note that BSIM4 takes XM5 and XM7 (nf = 32) as one strip, while they are drawn
as four rows of 8 like XM14. Their printed lengths are the row ends, which
model less stress than the drawn rows, and most of i3's +4.6% comes from this
difference of the printout, not of the drawing.

6 Checks
========

Each block has its own configuration of kind analog (signoff/BLOCK.toml), which
runs DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen,
capacitance extraction, and one row on the block alone at the four corners.
signoff/haulfront.toml simulates every bench on the four extracted netlists,
with the estimated wires of ip/hf_lna.spice between them. The rows of the block
configurations are given in the table below, with the worst figure of the
whole CI run named in the README.

==========  ================  ====================================  ===================
Block       Row               Limit                                 Worst, extracted
==========  ================  ====================================  ===================
hf_match    s11_alone         worst S11 of the stage alone with an  -11.20 dB, ff_cold
                              M2 stand-in, at most -10 dB
hf_cancel   follower_share    I3/I2 from 0.55 to 0.80               0.651 to 0.728
hf_outbuf   follower_gain     gain from z to rfout at 900 MHz, at   -1.12 dB, tt
                              least -1.5 dB
hf_bias     startup_release   injector current after a 10 us        7.0e-4 uA, ff_cold
                              ramp, at most 1 uA
==========  ================  ====================================  ===================

Every block passes DRC in both decks and LVS in that run. The extracted wiring
capacitance is 1990 fF in hf_match, 741 fF in hf_cancel, 482 fF in hf_outbuf
and 1040 fF in hf_bias.

7 Pictures
==========

``make pictures`` (scripts/layout_png.py, with KLayout's Python module and the
kit's layer properties) draws each block from its GDS into
doc/figures/BLOCK_layout.png. The pictures are committed with their generator.

.. image:: figures/hf_match_layout.png
.. image:: figures/hf_cancel_layout.png
.. image:: figures/hf_outbuf_layout.png
.. image:: figures/hf_bias_layout.png
